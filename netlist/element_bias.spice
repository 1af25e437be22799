* Hoist element bias: cascoded PMOS source into inp, cascoded NMOS sink out of inn

.subckt element_bias vdd vss inp inn ibn_eb ibp_eb en_hv en_hv_b boost_hv boost_hv_b

* reference diodes
XMref_n ibn_eb ibn_eb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode, long L for mirror accuracy
XMref_p ibp_eb ibp_eb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA diode, long L for mirror accuracy

* top source bias legs
XMleg_top top_bias ibn_eb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=88 l=2 nf=22 ad=12.76 as=13.92 pd=94.38 ps=103 $ 22 x reference, 220 uA into the top replica
XMleg_top_casc top_casc ibn_eb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 5 x reference, 50 uA slews the cascode line fast

* top replica, 1/25
XRrep_top vdd top_rep_source vss sky130_fd_pr__res_high_po_1p41 l=7.99 $ 25 x Rs of the top source
XMrep_top top_rep_mid top_bias top_rep_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 1/25 of XMtop
XMrep_top_casc top_bias top_casc_gate top_rep_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 1/25 of XMtop_casc

* top cascode bias
XRcasc_top vdd top_casc_source vss sky130_fd_pr__res_high_po_1p41 l=103 $ 1.2 V at 50 uA, leaves 0.7 V across XMtop
XMcasc_top top_casc top_casc top_casc_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.5 l=0.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ current density of XMtop_casc

* top cascode filter
xfilt_top_casc_gate vdd vss top_casc top_casc_gate vdd boost_hv boost_hv_b bias_filter length=2000 units=1 $ 2 Mohm with 1.8 pF, 44 kHz

* top gate filter
xfilt_top vdd vss top_bias top_gate vdd boost_hv boost_hv_b bias_filter length=3000 units=4 $ 3 Mohm with 7.2 pF, 7 kHz

* top source
* The drop is kept to 0.48 V because the source stack sits between vdd and inp. With
* 0.6 V, XMtop ran in triode at 3.0 V with high poly resistance.
XRs_top1 vdd top_source vss sky130_fd_pr__res_high_po_5p73 l=4.8 $ four 347 ohm units in parallel, 0.48 V drop
XRs_top2 vdd top_source vss sky130_fd_pr__res_high_po_5p73 l=4.8 $ four 347 ohm units in parallel, 0.48 V drop
XRs_top3 vdd top_source vss sky130_fd_pr__res_high_po_5p73 l=4.8 $ four 347 ohm units in parallel, 0.48 V drop
XRs_top4 vdd top_source vss sky130_fd_pr__res_high_po_5p73 l=4.8 $ four 347 ohm units in parallel, 0.48 V drop
XMtop top_mid top_gate top_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ gm 14 mS, with its resistors 2% of the output noise at 10 MHz
XMtop_casc inp top_casc_gate top_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=50 ad=87 as=90.48 pd=614.5 ps=639.1 $ Vsd 1.1 V at inp 1.0 V

* bottom sink bias legs
XMleg_bottom bottom_bias ibp_eb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=220 l=2 nf=22 ad=31.9 as=34.8 pd=226.4 ps=247 $ 22 x reference, 220 uA into the bottom replica
XMleg_bottom_casc bottom_casc ibp_eb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ 20 x reference, 200 uA slews the 58 pF cascode line in about 0.3 us

* bottom replica, 1/25
XMrep_bottom_casc bottom_bias bottom_casc_gate bottom_rep_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 1/25 of XMbottom_casc
XMrep_bottom bottom_rep_mid bottom_bias bottom_rep_source vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 $ 1/25 of XMbottom
XRrep_bottom bottom_rep_source vss vss sky130_fd_pr__res_high_po_1p41 l=3.01 $ 25 x Rs of the bottom sink

* bottom cascode bias
XMcasc_bottom bottom_casc bottom_casc bottom_casc_source vss sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 nf=2 ad=5.22 as=10.44 pd=38.58 ps=77.16 $ current density of XMbottom_casc
XRcasc_bottom bottom_casc_source vss vss sky130_fd_pr__res_high_po_1p41 l=9.5 $ 0.45 V at 200 uA, 0.23 V across XMbottom

* bottom cascode filter
* The bottom sink has the least degeneration of the four element-side sources, so its cascode
* gate gets the most capacitance. The inp and inn sides then keep alike output admittances.
* The filter capacitors of both bottom gate lines must stay large against the sink's gate-drain
* capacitance. Above the filter corners inn drags the gates along otherwise, the sink's output
* conductance rises fivefold, and a common-mode move of inp and inn reaches x - y at -26 dB.
xfilt_bottom_casc_gate vdd vss bottom_casc bottom_casc_gate vss boost_hv boost_hv_b bias_filter length=500 units=32 $ 0.5 Mohm with 58 pF, 5.5 kHz

* bottom gate filter
xfilt_bottom vdd vss bottom_bias bottom_gate vss boost_hv boost_hv_b bias_filter length=750 units=16 $ 0.75 Mohm with 29 pF, 7 kHz

* bottom sink
XRs_bottom1 bottom_source vss vss sky130_fd_pr__res_high_po_5p73 l=1.54 $ four 160 ohm units in parallel, 0.22 V drop
XRs_bottom2 bottom_source vss vss sky130_fd_pr__res_high_po_5p73 l=1.54 $ four 160 ohm units in parallel, 0.22 V drop
XRs_bottom3 bottom_source vss vss sky130_fd_pr__res_high_po_5p73 l=1.54 $ four 160 ohm units in parallel, 0.22 V drop
XRs_bottom4 bottom_source vss vss sky130_fd_pr__res_high_po_5p73 l=1.54 $ four 160 ohm units in parallel, 0.22 V drop
XMbottom bottom_mid bottom_gate bottom_source vss sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=100 ad=290 as=295.8 pd=2029 ps=2070 $ gm/Id 12 for a 0.13 V Vdsat
XMbottom_casc inn bottom_casc_gate bottom_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ wide for low Vdsat, inn down to 0.6 V

* power-down clamps
XMoff_ref_p ibp_eb en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_top_bias top_bias en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_top_gate top_gate en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_top_casc top_casc_gate en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_ref_n ibn_eb en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_bottom_bias bottom_bias en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_bottom_gate bottom_gate en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_bottom_casc bottom_casc_gate en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only

.ends element_bias
