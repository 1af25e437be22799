Hoist model bench: channel wake-up, boost held for the default hold and released
.include values.spice
.include ../../netlist/hoist_channel.spice
.include ../fixture.spice

xchan vdd vccd vss iref en boost dir inp inn outp outn hoist_channel

* en and boost from bench pulses at the sequencer's edges, dir = 0. The dc values set
* the boost-mode operating point, and the op in read mode follows it.
Vdir dir_drive 0 0
Vwake wake_request 0 pwl(0 0 {t_request} 0 {t_request + edge} {vdd_dig})
Ven en_drive 0 dc {vdd_dig} pwl(0 0 {t_enable} 0 {t_enable + edge} {vdd_dig})
Vboost boost_drive 0 dc {vdd_dig} pwl(0 0 {t_enable} 0 {t_enable + edge} {vdd_dig} {t_release} {vdd_dig} {t_release + edge} 0)
Vsig elem_p elem_sig 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let out_boost = v(outp) - v(outn)
set out_boost_value = "$&out_boost"
alter vboost dc = 0
op
let out_boost = $out_boost_value
let out_read = v(outp) - v(outn)
wrdata op.dat out_boost out_read

save outp outn wake_request boost_drive
tran 1n $&t_stop 0 2n
let out = v(outp) - v(outn)
let wake = v(wake_request)
let boost = v(boost_drive)
wrdata hold.dat out wake boost
.endc
.end
