Hoist release bench: output shift between the boost and read equilibria
.include ../netlist/hoist_channel.spice
.include fixture.spice

xchan vdd vccd vss iref en boost dir inp inn outp outn hoist_channel

* bias direction, 0 unless the row sets it
.param dir = 0

Ven en_drive 0 {vdd_dig}
Vboost boost_drive 0 {vdd_dig}
Vdir dir_drive 0 {dir * vdd_dig}
Vsig elem_p elem_sig 0

.control
set num_threads=1
op
let out_boost = v(outp) - v(outn)
set out_boost_value = "$&out_boost"
alter vboost dc = 0
op
let out_read = v(outp) - v(outn)
let release_step_mv = abs(out_read - $out_boost_value) * 1e3
echo "release_step_mv = $&release_step_mv"
.endc
.end
