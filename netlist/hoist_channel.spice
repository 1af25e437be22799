* Hoist read channel, analog top

.subckt hoist_channel vdd vccd vss iref en boost dir inp inn outp outn

* logic to vdd level
xshift_en vdd vccd vss en en_hv en_hv_b level_shift
xshift_boost vdd vccd vss boost boost_hv boost_hv_b level_shift
xshift_dir vdd vccd vss dir dir_hv dir_hv_b level_shift

xbias vdd vss iref en_hv en_hv_b ibn_eb ibp_eb ibn_is ibp_is ibn_ota ibn_ss bias_gen
xmid vdd vss en_hv en_hv_b boost_hv boost_hv_b vcm midpoint_ref

* signal path
xelement vdd vss inp inn ibn_eb ibp_eb en_hv en_hv_b boost_hv boost_hv_b dir_hv dir_hv_b element_bias
xinput_bias vdd vss inp inn ibn_is ibp_is en_hv en_hv_b boost_hv boost_hv_b
+ sink_gate sink_casc_gate inject_gate inject_casc_gate pair_casc_gate_p pair_casc_gate_n input_bias
xinput vdd vss inp inn g1 g2 x y
+ sink_gate sink_casc_gate inject_gate inject_casc_gate pair_casc_gate_p pair_casc_gate_n input_stage
xservo vdd vss x y g1 g2 g1 g2 vcm ibn_ota en_hv en_hv_b boost_hv boost_hv_b servo_ota
xsecond vdd vss x y outp outn ibn_ss en_hv en_hv_b second_stage

* Estimated wire loads of the nets between blocks, about 0.1 fF/um of metal 2 or 3
* with the lengths of a first floorplan. Each is named Cwire_NET so that it can be
* dropped when the nets are drawn and extracted.
Cwire_inp inp vss 150f
Cwire_inn inn vss 150f
Cwire_x x vss 60f
Cwire_y y vss 60f
Cwire_g1 g1 vss 60f
Cwire_g2 g2 vss 60f
Cwire_vcm vcm vss 80f
Cwire_outp outp vss 40f
Cwire_outn outn vss 40f
Cwire_en_hv en_hv vss 80f
Cwire_en_hv_b en_hv_b vss 80f
Cwire_boost_hv boost_hv vss 80f
Cwire_boost_hv_b boost_hv_b vss 80f
Cwire_dir_hv dir_hv vss 80f
Cwire_dir_hv_b dir_hv_b vss 80f
Cwire_ibn_eb ibn_eb vss 20f
Cwire_ibp_eb ibp_eb vss 20f
Cwire_ibn_is ibn_is vss 20f
Cwire_ibp_is ibp_is vss 20f
Cwire_ibn_ota ibn_ota vss 20f
Cwire_ibn_ss ibn_ss vss 20f
Cwire_sink_gate sink_gate vss 100f
Cwire_sink_casc_gate sink_casc_gate vss 60f
Cwire_inject_gate inject_gate vss 60f
Cwire_inject_casc_gate inject_casc_gate vss 60f
Cwire_pair_casc_gate_p pair_casc_gate_p vss 60f
Cwire_pair_casc_gate_n pair_casc_gate_n vss 60f

.ends
