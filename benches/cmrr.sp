Hoist cmrr bench: differential against midpoint common-mode gain at 10 MHz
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

* common-mode drive at the element midpoint
Ccm_drive cm_drive mid 1u
Vcm cm_drive 0 dc 0 ac 0

.control
set num_threads=1
save outp outn
ac lin 1 10e6 10e6
let gain_dm = mag(v(outp) - v(outn))
set gain_dm_value = "$&gain_dm"

alter vsig acmag = 0
alter vcm acmag = 1
ac lin 1 10e6 10e6
let gain_cm = mag(v(outp) - v(outn))
let cmrr_10meg_db = 20 * log10($gain_dm_value / gain_cm)
echo "cmrr_10meg_db = $&cmrr_10meg_db"
.endc
.end
