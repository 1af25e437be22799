Hoist pulsed wake bench: the wake bench with en and boost from bench pulses timed as the sequencer's
.include ../netlist/hoist_channel.spice
.include fixture.spice

xchan vdd vccd vss iref en boost dir inp inn outp outn hoist_channel

* dir, as the sequencer's bias_dir, set before the wake
.param dir = 0
Vdir dir_drive 0 {dir * vdd_dig}

* The wake request at 0.2 us, en and boost at the sequencer's 0.27 us clock edge,
* and boost released hold_cycles later.
.param t_request = 0.2u
.param t_enable = 0.27u
.param hold_cycles = 100
.param t_release = {t_enable + hold_cycles * 20n}
.param edge = 200p

* The quiet window runs 152 us past the release, five times the slowest read-mode
* time constant, and the tone follows for 2 us, to the end of the tran below.
.param t_tone = 155u

Vwake wake_request 0 pwl(0 0 {t_request} 0 {t_request + edge} {vdd_dig})
Ven en_drive 0 dc {vdd_dig} pwl(0 0 {t_enable} 0 {t_enable + edge} {vdd_dig})
Vboost boost_drive 0 dc 0 pwl(0 0 {t_enable} 0 {t_enable + edge} {vdd_dig} {t_release} {vdd_dig} {t_release + edge} 0)

Vsig elem_p elem_sig dc 0 sin(0 0.5m 10Meg {t_tone})

* Step pacing. ngspice takes one tmax for the whole run, so tmax is the coarse
* limit of the quiet window: 40 ns, against read-mode time constants of 9 us and more.
* At tt and slow_hot it left every figure as at 15 ns and moved the quiet window
* by 5 uV at most, with 30% fewer points. These pulses put an edge every 4 ns from
* the enable to 0.5 us past the release and every 16 ns over the tone. ngspice
* restarts at first order with a tenth of the gap after each edge, so the steps
* stay near 1 ns and 4 ns there.
* At the coarse limit the boost-mode settling shows a step-to-step ringing of the
* trapezoidal rule, about 1.5 mV at the output.
* Against edges every 2 ns in both windows the pacing halves the points. At tt,
* slow_hot and fast_hot the release error moved by 0.02 mV at most, the wake time
* and the tone gain (to 0.01 dB) not at all, and the output after the release by
* 0.03 mV at most.
.param pace = 4n
.param pace_tone = 16n
Vpace_wake pace_mid 0 pulse(0 1 {t_enable} {pace} {pace} {pace} {4 * pace} {ceil((t_release + 0.5u - t_enable) / (4 * pace))})
Vpace_tone pace pace_mid pulse(0 1 {t_tone - 40n} {pace_tone} {pace_tone} {pace_tone} {4 * pace_tone} {ceil(2.08u / (4 * pace_tone))})
Rpace pace 0 1k

* KLU, as in the wake bench; the deck runs no .noise, which KLU breaks.
* Device bypass stays off. With .option bypass=1 the read-mode op moved the output
* from 0.22 to 1.64 mV at tt and to 63 mV at fast_hot, and the quiet window wandered.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* read-mode operating point (DC values: en high, boost low)
op
let out_read = v(outp) - v(outn)
let en_read = v(en)
let boost_read = v(boost)
let dir_read = v(dir)
wrdata wake_read.dat en_read boost_read dir_read out_read

save outp outn wake_request en boost dir elem_p elem_sig
tran 1n 157u 0 40n
let out = v(outp) - v(outn)
let wake = v(wake_request)
let en = v(en)
let boost = v(boost)
let dir = v(dir)
let sig = v(elem_p) - v(elem_sig)
wrdata wake_tran.dat out wake en boost dir sig
.endc
.end
