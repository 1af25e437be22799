Hoist midpoint bench: element midpoint in read mode
.include ../netlist/hoist_channel.spice
.include fixture.spice

xchan vdd vccd vss iref en boost inp inn outp outn hoist_channel

Ven en_drive 0 {vdd_dig}
Vboost boost_drive 0 0
Vsig elem_p elem_sig dc 0

* bias direction
* The channel has no dir pin yet. The deck already takes dir so that a row can set it,
* and dir only shifts this 1e12 ohm load by a fraction of an ohm.
.param dir = 0
Rdir_use mid 0 {1e12 + dir}

.control
set num_threads=1
op
let midpoint_mv = v(mid) * 1e3
echo "midpoint_mv = $&midpoint_mv"
.endc
.end
