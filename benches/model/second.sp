Hoist model bench: second stage into the next-stage load
.include values.spice
.include ../fixture.spice

* read mode
Ven_hv en_hv 0 {vdd}
Ven_hv_b en_hv_b 0 0

* fixture pins this deck leaves unused
Ven en_drive 0 0
Vboost boost_drive 0 0
Vdir dir_drive 0 0
Vsig elem_p elem_sig 0
Rpark_mid mid 0 1Meg

xbias vdd vss iref en_hv en_hv_b ibn_eb ibp_eb ibn_is ibp_is ibn_ota ibn_ss bias_gen
xsecond vdd vss x y outp outn ibn_ss en_hv en_hv_b second_stage

* channel top's wire loads
Cwire_outp outp vss {cwire_outp}
Cwire_outn outn vss {cwire_outn}
Cwire_ibn_ss ibn_ss vss {cwire_ibn_ss}

* x and y at the front end's operating point
Vdrive drive 0 dc 0 ac 1
Bx x_source 0 v = {x_dc} + v(drive) / 2
Vprobe_x x_source x 0
By y_source 0 v = {y_dc} - v(drive) / 2
Vprobe_y y_source y 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 20 1e4 2e9
let re = real(v(outp) - v(outn))
let im = imag(v(outp) - v(outn))
let yre = real(i(vprobe_x)) * 2
let yim = imag(i(vprobe_x)) * 2
wrdata ac.dat re im yre yim

set sqrnoise
noise v(outp,outn) vdrive dec $&noise_points $&noise_start $&noise_stop 1
setplot previous
wrdata noise.dat all
unset sqrnoise
.endc
.end
