Hoist wake bench: wake-up from power-down, a long quiet window in read mode, then a 10 MHz tone
.include ../netlist/hoist_channel.spice
.include fixture.spice
.include sequencer.spice

xchan vdd vccd vss iref en boost dir inp inn outp outn hoist_channel

* The direction is requested at the sequencer's dir input before the wake, and its
* bias_dir drives the channel's dir.
.param dir = 0
Vdir_request dir_request 0 {dir * vdd_dig}

* The wake request at 0.2 us. The sequencer raises bias_en (en) and boost at the
* 0.27 us clock edge, three cycles on, and drops boost hold_cycles later. The
* pacing below follows those two times.
.param t_request = 0.2u
.param t_enable = 0.27u
.param hold_cycles = 100
.param t_release = {t_enable + hold_cycles * 20n}
.param edge = 200p

* The clock stops after 120 pulses, six cycles after ready, and stays low from
* 2.4 us. Each running edge forces small steps through the sequencer's 764
* transistors, and a clocked quiet window would add over two hours a run. The
* flip-flops' switching current in read mode is therefore not seen here.
.param clock_pulses = 120

* The quiet window runs 152 us past the release, five times the slowest read-mode
* time constant, and the tone follows for 2 us, to the end of the tran below.
.param t_tone = 155u

Vwake wake_request 0 pwl(0 0 {t_request} 0 {t_request + edge} {vdd_dig})

* Read-mode pulls. The op below sets them to 1 ohm, over the sequencer's outputs,
* to hold en high and boost low, and the tran opens them again.
Vread_en read_en 0 {vdd_dig}
Rread_en read_en en 1e12
Rread_boost boost 0 1e12
Vread_dir read_dir 0 {dir * vdd_dig}
Rread_dir read_dir dir 1e12

Vsig elem_p elem_sig dc 0 sin(0 0.5m 10Meg {t_tone})

* Step pacing. ngspice takes one tmax for the whole run, so tmax is the coarse
* limit of the quiet window: 100 ns, against read-mode time constants of 9 us and
* more. With Gear integration it moved no figure against 40 ns at tt, slow_cold and
* fast_cold, and the quiet window by 9 uV at most, with 20% fewer points. These pulses put
* an edge every 2 ns from the enable to 0.5 us past the release and every 16 ns
* over the tone. The pulsed wake bench takes 4 ns over the wake, but here the
* sequencer's counter needs the finer steps. With 4 ns it held boost for 102
* cycles at fast_hot.
.param pace = 2n
.param pace_tone = 16n
Vpace_wake pace_mid 0 pulse(0 1 {t_enable} {pace} {pace} {pace} {4 * pace} {ceil((t_release + 0.5u - t_enable) / (4 * pace))})
Vpace_tone pace pace_mid pulse(0 1 {t_tone - 40n} {pace_tone} {pace_tone} {pace_tone} {4 * pace_tone} {ceil(2.08u / (4 * pace_tone))})
Rpace pace 0 1k

* KLU factors the matrix with the sequencer's cells about five times faster than
* the default solver, and the deck runs no .noise, which KLU breaks. Gear
* integration, because with the trapezoidal rule and steps of 1 to 2 ns the
* flip-flops' internal nodes ring and the hold counter skipped counts at tt.
* Device bypass stays off. With .option bypass=1 the read-mode op moved the output
* from 0.22 to 1.57 mV at tt and the tone gain fell by 0.8 dB.
.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* read-mode operating point
alter rread_en = 1
alter rread_boost = 1
alter rread_dir = 1
op
let out_read = v(outp) - v(outn)
let en_read = v(en)
let boost_read = v(boost)
let dir_read = v(dir)
wrdata wake_read.dat en_read boost_read dir_read out_read
alter rread_en = 1e12
alter rread_boost = 1e12
alter rread_dir = 1e12

save outp outn wake_request en boost dir clk elem_p elem_sig
tran 1n 157u 0 100n
let out = v(outp) - v(outn)
let wake = v(wake_request)
let en = v(en)
let boost = v(boost)
let dir = v(dir)
let clock = v(clk)
let sig = v(elem_p) - v(elem_sig)
wrdata wake_tran.dat out wake en boost dir clock sig
.endc
.end
