Hoist model bench: input stage and its bias in read mode
.include values.spice
.include ../fixture.spice

* read mode, dir = 0
Ven_hv en_hv 0 {vdd}
Ven_hv_b en_hv_b 0 0
Vboost_hv boost_hv 0 0
Vboost_hv_b boost_hv_b 0 {vdd}
Vdir_hv dir_hv 0 0
Vdir_hv_b dir_hv_b 0 {vdd}

* fixture pins this deck leaves unused
Ven en_drive 0 0
Vboost boost_drive 0 0
Vdir dir_drive 0 0
Rpark_outp outp 0 1Meg
Rpark_outn outn 0 1Meg

xbias vdd vss iref en_hv en_hv_b ibn_eb ibp_eb ibn_is ibp_is ibn_ota ibn_ss bias_gen
xmid vdd vss en_hv en_hv_b boost_hv boost_hv_b vcm midpoint_ref
xelement vdd vss inp inn ibn_eb ibp_eb en_hv en_hv_b boost_hv boost_hv_b dir_hv dir_hv_b element_bias
xinput_bias vdd vss inp inn ibn_is ibp_is en_hv en_hv_b boost_hv boost_hv_b
+ sink_gate sink_casc_gate inject_gate inject_casc_gate pair_casc_gate_p pair_casc_gate_n input_bias
xinput vdd vss inp inn g1 g2 x y
+ sink_gate sink_casc_gate inject_gate inject_casc_gate pair_casc_gate_p pair_casc_gate_n input_stage

* channel top's wire loads
Cwire_inp inp vss {cwire_inp}
Cwire_inn inn vss {cwire_inn}
Cwire_x x vss {cwire_x}
Cwire_y y vss {cwire_y}
Cwire_g1 g1 vss {cwire_g1}
Cwire_g2 g2 vss {cwire_g2}
Cwire_vcm vcm vss {cwire_vcm}

Vsig elem_p elem_sig dc 0 ac 0

* DC-only gate hold in place of the servo. g1 up pulls x down, so g1 - g2 follows
* +(x - y), and the gates' common mode sits at vcm, where the servo's CMFB puts it.
Bhold hold_out 0 v = 1e3 * (v(x) - v(y))
Lhold hold_out gate_diff 1e12
Chold gate_diff 0 1
Vgate_diff gate_diff_ac gate_diff dc 0 ac 0
Vgate_cm gate_cm_ac 0 dc 0 ac 0
Bg1 g1 0 v = v(vcm) + v(gate_diff_ac) / 2 + v(gate_cm_ac)
Bg2 g2 0 v = v(vcm) - v(gate_diff_ac) / 2 + v(gate_cm_ac)

* probes
Iprobe_x 0 x dc 0 ac 0
Iprobe_in inn inp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let v_gate = v(g1) - v(g2)
let x_dc = v(x)
let y_dc = v(y)
let vcm_dc = v(vcm)
let inp_dc = v(inp)
let inn_dc = v(inn)
wrdata op.dat v_gate x_dc y_dc vcm_dc inp_dc inn_dc

* element signal to x - y
alter vsig acmag = 1
ac dec 20 1e4 2e9
let re = real(v(x) - v(y))
let im = imag(v(x) - v(y))
wrdata signal.dat re im
alter vsig acmag = 0

* impedance at x
alter iprobe_x acmag = 1
ac dec 20 1e4 2e9
let re = real(v(x))
let im = imag(v(x))
wrdata zx.dat re im
alter iprobe_x acmag = 0

* impedance between inp and inn
alter iprobe_in acmag = 1
ac dec 20 1e4 2e9
let re = real(v(inp) - v(inn))
let im = imag(v(inp) - v(inn))
wrdata zin.dat re im
alter iprobe_in acmag = 0

* gate difference and gate common mode to x - y
alter vgate_diff acmag = 1
ac dec 20 1e4 2e9
let re = real(v(x) - v(y))
let im = imag(v(x) - v(y))
wrdata gate_diff.dat re im
alter vgate_diff acmag = 0
alter vgate_cm acmag = 1
ac dec 20 1e4 2e9
let re = real(v(x) - v(y))
let im = imag(v(x) - v(y))
wrdata gate_cm.dat re im
alter vgate_cm acmag = 0

* input noise, squared so that the contributions add
alter vsig acmag = 1
set sqrnoise
noise v(x,y) vsig dec $&noise_points $&noise_start $&noise_stop 1
setplot previous
wrdata noise.dat all
unset sqrnoise
.endc
.end
