Hoist model bench: channel wake-up at the short hold, quiet window and tone
.include values.spice
.include ../../netlist/hoist_channel.spice
.include ../fixture.spice

xchan vdd vccd vss iref en boost dir inp inn outp outn hoist_channel

* en and boost from bench pulses at the sequencer's edges, dir = 0. The dc values set
* the read-mode operating point.
Vdir dir_drive 0 0
Vwake wake_request 0 pwl(0 0 {t_request} 0 {t_request + edge} {vdd_dig})
Ven en_drive 0 dc {vdd_dig} pwl(0 0 {t_enable} 0 {t_enable + edge} {vdd_dig})
Vboost boost_drive 0 dc 0 pwl(0 0 {t_enable} 0 {t_enable + edge} {vdd_dig} {t_release} {vdd_dig} {t_release + edge} 0)

* The quiet window and the tone are the wake bench's.
Vsig elem_p elem_sig dc 0 sin(0 0.5m 10Meg {t_tone})

* Step pacing as the wake bench's: an edge every 2 ns from the enable to 0.5 us past
* the release, and the long benches' 40 ns step limit after that.
Vpace pace 0 pulse(0 1 {t_enable} 2n 2n 2n 8n {ceil((t_release - t_enable + 0.5u) / 8n)})
Rpace pace 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let out_read = v(outp) - v(outn)
wrdata op.dat out_read

save outp outn wake_request boost_drive elem_p elem_sig
tran 1n $&t_stop 0 40n
let out = v(outp) - v(outn)
let wake = v(wake_request)
let boost = v(boost_drive)
let sig = v(elem_p) - v(elem_sig)
wrdata wake.dat out wake boost sig
.endc
.end
