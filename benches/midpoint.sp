Hoist midpoint bench: element midpoint in read mode
.include ../netlist/hoist_channel.spice
.include fixture.spice

xchan vdd vccd vss iref en boost dir inp inn outp outn hoist_channel

* bias direction, 0 unless the row sets it
.param dir = 0

Ven en_drive 0 {vdd_dig}
Vboost boost_drive 0 0
Vdir dir_drive 0 {dir * vdd_dig}
Vsig elem_p elem_sig dc 0

.control
set num_threads=1
op
let midpoint_mv = v(mid) * 1e3
echo "midpoint_mv = $&midpoint_mv"
.endc
.end
