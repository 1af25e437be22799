Hoist op seed bench: the read-mode operating point that tools/nodesets.py turns into benches/nodesets.spice
.include ../netlist/hoist_channel.spice
.include fixture.spice

xchan vdd vccd vss iref en boost dir inp inn outp outn hoist_channel

.param dir = 0

Ven en_drive 0 {vdd_dig}
Vboost boost_drive 0 0
Vdir dir_drive 0 {dir * vdd_dig}
Vsig elem_p elem_sig 0

.control
set num_threads=1
op
set wr_singlescale
set wr_vecnames
wrdata op_seed.dat all
let element_drop_mv = (v(inp) - v(inn)) * 1e3
echo "element_drop_mv = $&element_drop_mv"
.endc
.end
