* Hoist input stage: common-gate pair with cascodes, injection and bias sinks

.subckt input_stage vdd vss inp inn g1 g2 x y vcm ibn_is ibp_is en_hv en_hv_b boost_hv boost_hv_b

* common-gate pair
* M1 to M4 have their bodies tied to their sources, so they must be drawn in isolated
* p-wells in deep n-well. This removes the body-effect gms mismatch and the 70 mV gate offset.
XM1 drain_p g1 inp inp sky130_fd_pr__nfet_g5v0d10v5 w=3200 l=0.5 nf=200 ad=464 as=468.6 pd=3258 ps=3291 $ gm 66 mS at 4 mA, 2/gms 30 ohm
XM2 drain_n g2 inn inn sky130_fd_pr__nfet_g5v0d10v5 w=3200 l=0.5 nf=200 ad=464 as=468.6 pd=3258 ps=3291 $ gm 66 mS at 4 mA, 2/gms 30 ohm

* cascodes
XM3 x pair_casc_gate_p drain_p drain_p sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=25 ad=60.32 as=60.32 pd=423.5 ps=423.5 $ 1/gm 60 ohm against the XM1 drain node
XM4 y pair_casc_gate_n drain_n drain_n sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=25 ad=60.32 as=60.32 pd=423.5 ps=423.5 $ 1/gm 60 ohm against the XM2 drain node

* loads
* Wide units, because the R_L mismatch of the two sides sets the CMRR under mismatch.
XRload_p1 vdd x vss sky130_fd_pr__res_high_po_5p73 l=16.8 $ four 1040 ohm units, R_L 260 ohm keeps A1 at 6.3 with the drains bootstrapped
XRload_p2 vdd x vss sky130_fd_pr__res_high_po_5p73 l=16.8 $ four 1040 ohm units, R_L 260 ohm keeps A1 at 6.3 with the drains bootstrapped
XRload_p3 vdd x vss sky130_fd_pr__res_high_po_5p73 l=16.8 $ four 1040 ohm units, R_L 260 ohm keeps A1 at 6.3 with the drains bootstrapped
XRload_p4 vdd x vss sky130_fd_pr__res_high_po_5p73 l=16.8 $ four 1040 ohm units, R_L 260 ohm keeps A1 at 6.3 with the drains bootstrapped
XRload_n1 vdd y vss sky130_fd_pr__res_high_po_5p73 l=16.8 $ four 1040 ohm units, R_L 260 ohm keeps A1 at 6.3 with the drains bootstrapped
XRload_n2 vdd y vss sky130_fd_pr__res_high_po_5p73 l=16.8 $ four 1040 ohm units, R_L 260 ohm keeps A1 at 6.3 with the drains bootstrapped
XRload_n3 vdd y vss sky130_fd_pr__res_high_po_5p73 l=16.8 $ four 1040 ohm units, R_L 260 ohm keeps A1 at 6.3 with the drains bootstrapped
XRload_n4 vdd y vss sky130_fd_pr__res_high_po_5p73 l=16.8 $ four 1040 ohm units, R_L 260 ohm keeps A1 at 6.3 with the drains bootstrapped

* bias sinks
XRsink_p1 sink_p_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ four 200 ohm units in parallel, 0.2 V drop
XRsink_p2 sink_p_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ four 200 ohm units in parallel, 0.2 V drop
XRsink_p3 sink_p_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ four 200 ohm units in parallel, 0.2 V drop
XRsink_p4 sink_p_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ four 200 ohm units in parallel, 0.2 V drop
XMsink_p sink_p_mid sink_gate sink_p_source vss sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=100 ad=290 as=295.8 pd=2029 ps=2070 $ gm/Id 14 at 4 mA for a low Vdsat
XMsink_p_casc inp sink_casc_gate sink_p_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ wide for low Vdsat, inn down to 0.6 V
XRsink_n1 sink_n_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ four 200 ohm units in parallel, 0.2 V drop
XRsink_n2 sink_n_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ four 200 ohm units in parallel, 0.2 V drop
XRsink_n3 sink_n_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ four 200 ohm units in parallel, 0.2 V drop
XRsink_n4 sink_n_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ four 200 ohm units in parallel, 0.2 V drop
XMsink_n sink_n_mid sink_gate sink_n_source vss sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=100 ad=290 as=295.8 pd=2029 ps=2070 $ gm/Id 14 at 4 mA for a low Vdsat
XMsink_n_casc inn sink_casc_gate sink_n_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ wide for low Vdsat, inn down to 0.6 V

* injection sources
XRinject_p1 vdd inject_p_source vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ two 500 ohm units, 0.5 V drop
XRinject_p2 vdd inject_p_source vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ two 500 ohm units, 0.5 V drop
XMinject_p inject_p_mid inject_gate inject_p_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=50 ad=58 as=60.32 pd=414.5 ps=431.1 $ gm 6.6 mS, degenerated to about 6 pA/rtHz
XMinject_p_casc drain_p inject_casc_gate inject_p_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=25 ad=30.16 as=30.16 pd=215.5 ps=215.5 $ Vsd 0.6 V above the drain node
XRinject_n1 vdd inject_n_source vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ two 500 ohm units, 0.5 V drop
XRinject_n2 vdd inject_n_source vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ two 500 ohm units, 0.5 V drop
XMinject_n inject_n_mid inject_gate inject_n_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=50 ad=58 as=60.32 pd=414.5 ps=431.1 $ gm 6.6 mS, degenerated to about 6 pA/rtHz
XMinject_n_casc drain_n inject_casc_gate inject_n_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=25 ad=30.16 as=30.16 pd=215.5 ps=215.5 $ Vsd 0.6 V above the drain node

* reference diodes
XMref_n ibn_is ibn_is vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode, long L for mirror accuracy
XMref_p ibp_is ibp_is vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA diode, long L for mirror accuracy

* bias legs
XMleg_sink sink_bias ibp_is vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ 16 x reference, 160 uA into the sink replica
XMleg_sink_casc sink_casc ibp_is vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 5 x reference, 50 uA
XMleg_vcm vcm_bias ibp_is vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 2 x reference, 20 uA, one XM1 finger
XMleg_inject inject_bias ibn_is vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 8 x reference, 80 uA into the injection replica
XMleg_inject_casc inject_casc ibn_is vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 5 x reference, 50 uA

* sink replica, 1/25
XMrep_sink_casc sink_bias sink_casc_gate sink_rep_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 1/25 of the sink cascode
XMrep_sink sink_rep_mid sink_bias sink_rep_source vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 $ 1/25 of the sink
XRrep_sink sink_rep_source vss vss sky130_fd_pr__res_high_po_1p41 l=4.06 $ 25 x Rs of the sink

* sink cascode bias
XMcasc_sink sink_casc sink_casc sink_casc_source vss sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=0.5 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ current density of the sink cascode
XRcasc_sink sink_casc_source vss vss sky130_fd_pr__res_high_po_1p41 l=38 $ 0.45 V at 50 uA, 0.25 V across the sink

* sink cascode filter
* The gate capacitance is large against the Cgd of both sink cascodes. Otherwise inp and inn
* move the gate above the filter corner, and the sinks lose their output resistance there.
XRfilt_sink_casc_gate sink_casc sink_casc_gate vss sky130_fd_pr__res_high_po_0p35 l=2000 $ 2 Mohm with 7.3 pF, 11 kHz
XCsink_casc_gate1 sink_casc_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ four units hold the gate against the cascode Cgd
XCsink_casc_gate2 sink_casc_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ four units hold the gate against the cascode Cgd
XCsink_casc_gate3 sink_casc_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ four units hold the gate against the cascode Cgd
XCsink_casc_gate4 sink_casc_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ four units hold the gate against the cascode Cgd
XMbypass_sink_casc_gate_n sink_casc_gate boost_hv sink_casc vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the release kick below 1 uA
XMbypass_sink_casc_gate_p sink_casc_gate boost_hv_b sink_casc vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, keeps the release kick below 1 uA

* injection replica, 1/25
XRrep_inject vdd inject_rep_source vss sky130_fd_pr__res_high_po_1p41 l=26.2 $ 25 x Rs of the injection source
XMrep_inject inject_rep_mid inject_bias inject_rep_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 1/25 of the injection source
XMrep_inject_casc inject_bias inject_casc_gate inject_rep_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1/25 of the injection cascode

* injection cascode bias
XRcasc_inject vdd inject_casc_source vss sky130_fd_pr__res_high_po_1p41 l=86 $ 1.0 V at 50 uA, 0.5 V across the source
XMcasc_inject inject_casc inject_casc inject_casc_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ current density of the injection cascode

* injection cascode filter
XRfilt_inject_casc_gate inject_casc inject_casc_gate vss sky130_fd_pr__res_high_po_0p35 l=2000 $ 2 Mohm with 1.8 pF, 44 kHz
XCinject_casc_gate1 inject_casc_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one 30 x 30 unit
XMbypass_inject_casc_gate_n inject_casc_gate boost_hv inject_casc vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the release kick below 1 uA
XMbypass_inject_casc_gate_p inject_casc_gate boost_hv_b inject_casc vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, keeps the release kick below 1 uA

* pair cascode bias, one leg a side
* Each leg returns its 50 uA into inp or inn, which sets equal XM1 and XM2 drain-source voltages
* whatever the element drop.
XMleg_pair_casc_p pair_casc_p ibp_is vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 5 x reference, 50 uA
XMcasc_pair_p pair_casc_p pair_casc_p pair_casc_source_p pair_casc_source_p sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ current density of XM3
XRcasc_pair_p pair_casc_source_p inp vss sky130_fd_pr__res_high_po_1p41 l=38 $ 0.45 V at 50 uA is the XM1 drain-source voltage
XMleg_pair_casc_n pair_casc_n ibp_is vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 5 x reference, 50 uA
XMcasc_pair_n pair_casc_n pair_casc_n pair_casc_source_n pair_casc_source_n sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ current density of XM4
XRcasc_pair_n pair_casc_source_n inn vss sky130_fd_pr__res_high_po_1p41 l=38 $ 0.45 V at 50 uA is the XM2 drain-source voltage

* pair cascode filters
* The gate capacitors return to inp and inn rather than to vss. The XM1 and XM2 drains then
* follow their sources at every frequency, and a common-mode move sees no XM1 or XM2 gds.
XRfilt_pair_casc_gate_p pair_casc_p pair_casc_gate_p vss sky130_fd_pr__res_high_po_0p35 l=2000 $ 2 Mohm with 1.8 pF, 44 kHz
XCpair_casc_gate_p pair_casc_gate_p inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one 30 x 30 unit
XMbypass_pair_casc_gate_p_n pair_casc_gate_p boost_hv pair_casc_p vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the release kick below 1 uA
XMbypass_pair_casc_gate_p_p pair_casc_gate_p boost_hv_b pair_casc_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, keeps the release kick below 1 uA
XRfilt_pair_casc_gate_n pair_casc_n pair_casc_gate_n vss sky130_fd_pr__res_high_po_0p35 l=2000 $ 2 Mohm with 1.8 pF, 44 kHz
XCpair_casc_gate_n pair_casc_gate_n inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one 30 x 30 unit
XMbypass_pair_casc_gate_n_n pair_casc_gate_n boost_hv pair_casc_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the release kick below 1 uA
XMbypass_pair_casc_gate_n_p pair_casc_gate_n boost_hv_b pair_casc_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, keeps the release kick below 1 uA

* common-mode reference
* The midpoint is set near 0.92 V at tt rather than 0.8 V, because the sinks at inn
* need about 0.3 V across their cascodes to get any output resistance from these devices.
XMrep_pair vcm_bias vcm_bias vcm_source vcm_source sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one finger of XM1 at its own density
XRvcm vcm_source vss vss sky130_fd_pr__res_high_po_1p41 l=199 $ 0.92 V at 20 uA, element midpoint
XRfilt_vcm vcm_bias vcm vss sky130_fd_pr__res_high_po_0p35 l=1000 $ 1 Mohm with 3.6 pF, 44 kHz
XCvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 x 30 unit
XCvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 x 30 unit
XMbypass_vcm_n vcm boost_hv vcm_bias vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the release kick below 1 uA
XMbypass_vcm_p vcm boost_hv_b vcm_bias vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, keeps the release kick below 1 uA

* sink gate filter
XRfilt_sink sink_bias sink_gate vss sky130_fd_pr__res_high_po_0p35 l=3000 $ 3 Mohm with 7.2 pF, 7 kHz
XCsink1 sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 x 30 unit
XCsink2 sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 x 30 unit
XCsink3 sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 x 30 unit
XCsink4 sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 x 30 unit
XMbypass_sink_n sink_gate boost_hv sink_bias vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the release kick below 1 uA
XMbypass_sink_p sink_gate boost_hv_b sink_bias vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, keeps the release kick below 1 uA

* injection gate filter
XRfilt_inject inject_bias inject_gate vss sky130_fd_pr__res_high_po_0p35 l=3000 $ 3 Mohm with 7.2 pF, 7 kHz
XCinject1 inject_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 x 30 unit
XCinject2 inject_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 x 30 unit
XCinject3 inject_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 x 30 unit
XCinject4 inject_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 x 30 unit
XMbypass_inject_n inject_gate boost_hv inject_bias vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the release kick below 1 uA
XMbypass_inject_p inject_gate boost_hv_b inject_bias vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, keeps the release kick below 1 uA

* wiring estimates
Cwire_sink_gate sink_gate vss 100f
Cwire_inject_gate inject_gate vss 60f
Cwire_pair_casc_gate_p pair_casc_gate_p vss 60f
Cwire_pair_casc_gate_n pair_casc_gate_n vss 60f
Cwire_vcm vcm vss 50f

* power-down clamps
XMoff_ref_n ibn_is en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_sink_bias sink_bias en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_sink_gate sink_gate en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_sink_casc sink_casc_gate en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_pair_casc_p pair_casc_gate_p en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_pair_casc_n pair_casc_gate_n en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_vcm_bias vcm_bias en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_vcm vcm en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_ref_p ibp_is en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_inject_bias inject_bias en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_inject_gate inject_gate en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_inject_casc inject_casc_gate en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only

.ends input_stage
