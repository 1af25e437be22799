Hoist midpoint stab bench: loop gain of the midpoint reference's amplifier loop
.include ../netlist/midpoint_core.spice

* The core in read mode, its loop opened between the amplifier output and the gate of XMND
Vsupply_vdd vdd 0 {vdd}
Ven_hv en_hv 0 {vdd}
Ven_hv_b en_hv_b 0 0
xcore vdd 0 en_hv en_hv_b amp drive iout midpoint_core

* XRvcm's 20.8 kohm in place of the replica, a load outside the loop
Rout iout 0 20.8k

* Loop probe: a series voltage source from the driving side (amp) to the gate side (drive),
* and a current source into the gate side. Two .ac runs inject one at a time, and
* Middlebrook's double injection combines them, exact for any impedance at the break.
Vprobe amp drive dc 0 ac 0
Iprobe 0 drive dc 0 ac 0

.control
set num_threads=1
op

alter vprobe acmag = 1
ac dec 40 100 1G
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 1G

* ac1 holds the voltage run and ac2 the current run. The loop gain is positive at low
* frequency, so its phase starts at 180 degrees and the margin is the phase at unity gain.
let voltage_ratio = -ac1.v(amp) / ac1.v(drive)
let current_ratio = -ac2.i(vprobe) / (ac2.i(vprobe) + 1)
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 * cph(loop) / pi + 180
meas ac loop_gain_db find loop_db at=1e3
meas ac f_unity when loop_db=0 fall=1
meas ac pm_midpoint_deg find loop_phase when loop_db=0 fall=1
meas ac gm_midpoint_db find loop_db when loop_phase=0 fall=1
let f_unity_mhz = f_unity / 1e6
let gain_margin_db = -gm_midpoint_db
echo "f_unity_mhz = $&f_unity_mhz"
echo "gain_margin_db = $&gain_margin_db"
.endc
.end
