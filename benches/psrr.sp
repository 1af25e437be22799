Hoist supply rejection bench: the differential gain against the gain from vdd, read mode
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

* the element drop shows the direction in force
op
let element_drop_mv = (v(inp) - v(inn)) * 1e3
echo "element_drop_mv = $&element_drop_mv"

save outp outn

* The supply drive is the fixture's vdd source, behind its 0.1 ohm. The figure is
* input-referred: the drive on vdd that gives the output of 1 V at the element.
foreach frequency 100e3 10e6
  alter vsig acmag = 1
  alter vsupply_vdd acmag = 0
  ac lin 1 $frequency $frequency
  let gain_signal = mag(v(outp) - v(outn))
  set gain_signal_value = "$&gain_signal"
  alter vsig acmag = 0
  alter vsupply_vdd acmag = 1
  ac lin 1 $frequency $frequency
  let gain_supply = mag(v(outp) - v(outn))
  let psrr = 20 * log10($gain_signal_value / gain_supply)
  set psrr_$frequency = "$&psrr"
end
echo "psrr_100k_db = $psrr_100e3"
echo "psrr_10meg_db = $psrr_10e6"
.endc
.end
