Hoist ac bench: gain and band edges in read mode
.include ../netlist/hoist_channel.spice
.include fixture.spice

* Read-mode starting point. From ngspice's junction start each op fell back to gmin
* stepping, about 2,700 iterations; from here it takes 12 to 35.
.include nodesets.spice

xchan vdd vccd vss iref en boost dir inp inn outp outn hoist_channel

* bias direction, 0 unless the row sets it
.param dir = 0

Ven en_drive 0 {vdd_dig}
Vboost boost_drive 0 0
Vdir dir_drive 0 {dir * vdd_dig}
Vsig elem_p elem_sig dc 0 ac 1

.control
set num_threads=1
save outp outn
ac dec 40 100 2G
let gain = db(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata ac_sweep.dat gain
meas ac gain_10meg_db find gain at=10e6
meas ac gain_mid find gain at=1e6
let edge = gain_mid - 3
meas ac f_low when gain=edge rise=1
meas ac f_high when gain=edge fall=last
let f_high_mhz = f_high / 1e6
let f_low_khz = f_low / 1e3
echo "f_high_mhz = $&f_high_mhz"
echo "f_low_khz = $&f_low_khz"
.endc
.end
