* Hoist input stage bias: mirror legs, replicas, filters and power-down clamps

.subckt input_bias vdd vss inp inn ibn_is ibp_is en_hv en_hv_b boost_hv boost_hv_b
+ sink_gate sink_casc_gate inject_gate inject_casc_gate pair_casc_gate_p pair_casc_gate_n

* reference diodes
XMref_n ibn_is ibn_is vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode, long L for mirror accuracy
XMref_p ibp_is ibp_is vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA diode, long L for mirror accuracy

* bias legs
XMleg_sink sink_bias ibp_is vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ 16 x reference, 160 uA into the sink replica
XMleg_sink_casc sink_casc ibp_is vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ 20 x reference, 200 uA slews the 29 pF cascode line
XMleg_inject inject_bias ibn_is vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 8 x reference, 80 uA into the injection replica
XMleg_inject_casc inject_casc ibn_is vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 5 x reference, 50 uA

* sink replica, 1/25
XMrep_sink_casc sink_bias sink_casc_gate sink_rep_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 1/25 of the sink cascode
XMrep_sink sink_rep_mid sink_bias sink_rep_source vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 $ 1/25 of the sink
XRrep_sink sink_rep_source vss vss sky130_fd_pr__res_high_po_1p41 l=2.3 $ trimmed for 4.0 mA in the sinks at tt

* sink cascode bias
XMcasc_sink sink_casc sink_casc sink_casc_source vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=2 ad=7.25 as=14.5 pd=52.58 ps=105.2 $ current density of the sink cascode
XRcasc_sink sink_casc_source vss vss sky130_fd_pr__res_high_po_1p41 l=8.2 $ 0.39 V at 200 uA, with the sinks' 0.13 V of degeneration leaves the cascodes room at the low end

* sink cascode filter
* The gate capacitance is large against the Cgd of both sink cascodes. Otherwise inp and inn
* move the gate above the filter corner, and the sinks lose their output resistance there.
xfilt_sink_casc_gate vdd vss sink_casc sink_casc_gate vss boost_hv boost_hv_b bias_filter length=500 units=16 $ 0.5 Mohm with 29 pF, 11 kHz

* injection replica, 1/25
XRrep_inject vdd inject_rep_source vss sky130_fd_pr__res_high_po_1p41 l=26.2 $ 25 x Rs of the injection source
XMrep_inject inject_rep_mid inject_bias inject_rep_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=64 l=1 nf=4 ad=9.28 as=13.92 pd=66.32 ps=99.48 $ 1/25 of the injection source
XMrep_inject_casc inject_bias inject_casc_gate inject_rep_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 1/25 of the injection cascode

* injection cascode bias
XRcasc_inject vdd inject_casc_source vss sky130_fd_pr__res_high_po_1p41 l=89 $ 1.03 V at 50 uA leaves the injection sources about 0.45 V of Vsd
XMcasc_inject inject_casc inject_casc inject_casc_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ current density of the injection cascode

* injection cascode filter
xfilt_inject_casc_gate vdd vss inject_casc inject_casc_gate vdd boost_hv boost_hv_b bias_filter length=2000 units=1 $ 2 Mohm with 1.8 pF, 44 kHz

* pair cascode bias, one leg a side
* Each leg returns its 50 uA into inp or inn, which sets equal XM1 and XM2 drain-source voltages
* whatever the element drop.
XMleg_pair_casc_p pair_casc_p ibp_is vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 5 x reference, 50 uA
XMcasc_pair_p pair_casc_p pair_casc_p pair_casc_source_p pair_casc_source_p sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ current density of XM3
XRcasc_pair_p pair_casc_source_p inp vss sky130_fd_pr__res_high_po_1p41 l=25 $ 0.3 V at 50 uA is the XM1 drain-source voltage
XMleg_pair_casc_n pair_casc_n ibp_is vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 5 x reference, 50 uA
XMcasc_pair_n pair_casc_n pair_casc_n pair_casc_source_n pair_casc_source_n sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ current density of XM4
XRcasc_pair_n pair_casc_source_n inn vss sky130_fd_pr__res_high_po_1p41 l=25 $ 0.3 V at 50 uA is the XM2 drain-source voltage

* pair cascode filters
* The gate capacitors return to inp and inn rather than to vss. The XM1 and XM2 drains then
* follow their sources at every frequency, and a common-mode move sees no XM1 or XM2 gds.
* x and y follow vdd, and they reach these lines through XM3 and XM4's gate-drain capacitance
* and, in the drawn core, through 28 fF of wiring on the p line against 18 fF on the n line.
* With one unit, 1 V on vdd at 10 MHz moved the gates 82 and 79 mV against their sources
* (fast_hot), and the 3 mV between the sides reached x - y. Eight units with an eighth of the
* resistance keep the 44 kHz corner and take both about sixfold down.
xfilt_pair_casc_gate_p vdd vss pair_casc_p pair_casc_gate_p inp boost_hv boost_hv_b bias_filter length=250 units=8 $ 0.25 Mohm with 14.5 pF, 44 kHz, holds the gate within 13 mV of inp per volt of vdd at 10 MHz
xfilt_pair_casc_gate_n vdd vss pair_casc_n pair_casc_gate_n inn boost_hv boost_hv_b bias_filter length=250 units=8 $ match the p line

* sink gate filter
xfilt_sink vdd vss sink_bias sink_gate vss boost_hv boost_hv_b bias_filter length=750 units=16 $ 0.75 Mohm with 29 pF, 7 kHz, large against the gate capacitance of both sinks

* injection gate filter
xfilt_inject vdd vss inject_bias inject_gate vdd boost_hv boost_hv_b bias_filter length=3000 units=4 $ 3 Mohm with 7.2 pF, 7 kHz

* power-down clamps
XMoff_ref_n ibn_is en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_sink_bias sink_bias en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_sink_gate sink_gate en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_sink_casc sink_casc_gate en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_pair_casc_p pair_casc_gate_p en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_pair_casc_n pair_casc_gate_n en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_ref_p ibp_is en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_inject_bias inject_bias en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_inject_gate inject_gate en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_inject_casc inject_casc_gate en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only

.ends input_bias
