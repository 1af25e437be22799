Hoist model bench: servo OTA with its outputs held at the channel's operating point
.include values.spice
.include ../fixture.spice

* read mode to start, boost set by the analyses below
Ven_hv en_hv 0 {vdd}
Ven_hv_b en_hv_b 0 0
Vboost_hv boost_hv 0 0
Vboost_hv_b boost_hv_b 0 {vdd}

* fixture pins this deck leaves unused
Ven en_drive 0 0
Vboost boost_drive 0 0
Vdir dir_drive 0 0
Vsig elem_p elem_sig 0
Rpark_mid mid 0 1Meg
Rpark_outp outp 0 1Meg
Rpark_outn outn 0 1Meg

xbias vdd vss iref en_hv en_hv_b ibn_eb ibp_eb ibn_is ibp_is ibn_ota ibn_ss bias_gen
xservo vdd vss x y g1 g2 g1 g2 vcm ibn_ota en_hv en_hv_b boost_hv boost_hv_b servo_ota

* channel top's wire loads
Cwire_x x vss {cwire_x}
Cwire_y y vss {cwire_y}
Cwire_g1 g1 vss {cwire_g1}
Cwire_g2 g2 vss {cwire_g2}
Cwire_vcm vcm vss {cwire_vcm}
Cwire_ibn_ota ibn_ota vss {cwire_ibn_ota}

* x and y at the front end's operating point
Vdrive drive 0 dc 0 ac 0
Bx x_source 0 v = {x_dc} + v(drive) / 2
Vprobe_x x_source x 0
By y_source 0 v = {x_dc} - v(drive) / 2
Vprobe_y y_source y 0
Vvcm vcm 0 {vcm_dc}

* The noise output needs a voltage, so the held gates sit behind noiseless 100 ohm.
Vg1 g1_hold 0 {vcm_dc + v_gate / 2}
Vprobe_g1 g1_hold g1_probe 0
Rhold_g1 g1_probe g1 100 noisy=0
Vg2 g2_hold 0 {vcm_dc - v_gate / 2}
Vprobe_g2 g2_hold g2_probe 0
Rhold_g2 g2_probe g2 100 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vdrive acmag = 1

* Each point of a DC sweep needs gmin stepping here, so the sweep is coarse and g0 comes from .ac.
* i_out is the current into g1 and out of g2.
alter vboost_hv dc = $&vdd_high
alter vboost_hv_b dc = 0
dc vdrive -$&servo_sweep $&servo_sweep $&servo_step
let i_out = (i(vprobe_g2) - i(vprobe_g1)) / 2
wrdata dc_boost.dat i_out
ac lin 1 $&f_servo $&f_servo
let i_out = (i(vprobe_g2) - i(vprobe_g1)) / 2
let g0 = 2 * real(i_out)
wrdata g0_boost.dat g0

alter vboost_hv dc = 0
alter vboost_hv_b dc = $&vdd_high
dc vdrive -$&servo_sweep $&servo_sweep $&servo_step
let i_out = (i(vprobe_g2) - i(vprobe_g1)) / 2
wrdata dc_read.dat i_out
ac lin 1 $&f_servo $&f_servo
let i_out = (i(vprobe_g2) - i(vprobe_g1)) / 2
let g0 = 2 * real(i_out)
wrdata g0_read.dat g0

* input admittance at x
ac dec 20 1e4 2e9
let yre = real(i(vprobe_x)) * 2
let yim = imag(i(vprobe_x)) * 2
wrdata ac.dat yre yim

set sqrnoise
noise v(g1,g2) vdrive dec $&noise_points $&noise_start $&noise_stop 1
setplot previous
wrdata noise.dat all
unset sqrnoise
.endc
.end
