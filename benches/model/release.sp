Hoist model bench: bias start and release of the front end and servo
.include values.spice
.include ../fixture.spice

* en and boost from bench pulses at the sequencer's edges, dir = 0, through the fixture's
* logic inputs and the level shifters, so that the mode lines switch as the channel's do.
* With ideal mode lines the output error just after the release came out 20% low (tt).
Ven en_drive 0 pwl(0 0 {t_enable} 0 {t_enable + edge} {vdd_dig})
Vboost boost_drive 0 pwl(0 0 {t_enable} 0 {t_enable + edge} {vdd_dig} {t_release} {vdd_dig} {t_release + edge} 0)
Vdir dir_drive 0 0
xshift_en vdd vccd vss en en_hv en_hv_b level_shift
xshift_boost vdd vccd vss boost boost_hv boost_hv_b level_shift
xshift_dir vdd vccd vss dir dir_hv dir_hv_b level_shift

* fixture pins this deck leaves unused
Rpark_outp outp 0 1Meg
Rpark_outn outn 0 1Meg

Vsig elem_p elem_sig 0

xbias vdd vss iref en_hv en_hv_b ibn_eb ibp_eb ibn_is ibp_is ibn_ota ibn_ss bias_gen
xmid vdd vss en_hv en_hv_b boost_hv boost_hv_b vcm midpoint_ref
xelement vdd vss inp inn ibn_eb ibp_eb en_hv en_hv_b boost_hv boost_hv_b dir_hv dir_hv_b element_bias
xinput_bias vdd vss inp inn ibn_is ibp_is en_hv en_hv_b boost_hv boost_hv_b
+ sink_gate sink_casc_gate inject_gate inject_casc_gate pair_casc_gate_p pair_casc_gate_n input_bias
xinput vdd vss inp inn g1 g2 x y
+ sink_gate sink_casc_gate inject_gate inject_casc_gate pair_casc_gate_p pair_casc_gate_n input_stage

* The servo's supply current follows its tail through the glide.
Vprobe_servo vdd vdd_servo 0
xservo vdd_servo vss x y g1 g2 g1 g2 vcm ibn_ota en_hv en_hv_b boost_hv boost_hv_b servo_ota

* channel top's wire loads
Cwire_inp inp vss {cwire_inp}
Cwire_inn inn vss {cwire_inn}
Cwire_x x vss {cwire_x}
Cwire_y y vss {cwire_y}
Cwire_g1 g1 vss {cwire_g1}
Cwire_g2 g2 vss {cwire_g2}
Cwire_vcm vcm vss {cwire_vcm}
Cwire_en_hv en_hv vss {cwire_en_hv}
Cwire_en_hv_b en_hv_b vss {cwire_en_hv_b}
Cwire_boost_hv boost_hv vss {cwire_boost_hv}
Cwire_boost_hv_b boost_hv_b vss {cwire_boost_hv_b}
Cwire_dir_hv dir_hv vss {cwire_dir_hv}
Cwire_dir_hv_b dir_hv_b vss {cwire_dir_hv_b}
Cwire_ibn_eb ibn_eb vss {cwire_ibn_eb}
Cwire_ibp_eb ibp_eb vss {cwire_ibp_eb}
Cwire_ibn_is ibn_is vss {cwire_ibn_is}
Cwire_ibp_is ibp_is vss {cwire_ibp_is}
Cwire_ibn_ota ibn_ota vss {cwire_ibn_ota}
Cwire_sink_gate sink_gate vss {cwire_sink_gate}
Cwire_sink_casc_gate sink_casc_gate vss {cwire_sink_casc_gate}
Cwire_inject_gate inject_gate vss {cwire_inject_gate}
Cwire_inject_casc_gate inject_casc_gate vss {cwire_inject_casc_gate}
Cwire_pair_casc_gate_p pair_casc_gate_p vss {cwire_pair_casc_gate_p}
Cwire_pair_casc_gate_n pair_casc_gate_n vss {cwire_pair_casc_gate_n}

* Step pacing as the wake bench's: an edge every 2 ns from the enable to 0.5 us past
* the release, and the long benches' 40 ns step limit after that.
Vpace pace 0 pulse(0 1 {t_enable} 2n 2n 2n 8n {ceil((t_release - t_enable + 0.5u) / 8n)})
Rpace pace 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save g1 g2 x y vprobe_servo#branch
tran 1n $&t_stop 0 40n
let gate_cm = (v(g1) + v(g2)) / 2
let gate_diff = v(g1) - v(g2)
let xy = v(x) - v(y)
let servo_current = i(vprobe_servo)
wrdata release.dat gate_cm gate_diff xy servo_current
.endc
.end
