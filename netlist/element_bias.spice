* Hoist element bias: H-bridge of four cascoded sources, dir selects the diagonal

.subckt element_bias vdd vss inp inn ibn_eb ibp_eb en_hv en_hv_b boost_hv boost_hv_b dir_hv dir_hv_b

* dir = 0 turns on top_p (into inp) and bottom_n (out of inn), dir = 1 top_n and bottom_p.
* Both tops share one reference leg and replica, and both bottoms do too. An unselected
* source has its gate and cascode gate clamped to its own rail on the device side of its
* own filter, and its filter's boost bypass stays open. A bypass that closed on boost
* alone would join the clamped gate to the shared replica line for the whole hold.

* reference diodes
XMref_n ibn_eb ibn_eb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA diode at a low density, so the legs have a low Vdsat
* The PMOS legs are cascoded, with their cascode gates 0.7 V below the mirror gate, so vdd
* does not move the bottom replica lines. The reference has the same stack, so XMref_p sees
* the legs' Vsd.
XMref_p ref_mid ref_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA, long L for mirror accuracy
XMref_p_cc ref_p ibp_eb ref_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the legs' cascode density
XRref_p ref_p ibp_eb vss sky130_fd_pr__res_high_po_0p69 l=60 $ 0.7 V at 10 uA

* source selection
* Static NOR gates on vdd. Each output drives its sources' clamps and filter bypasses.
XMsel_on0_pa sel_on0_mid en_hv_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on0 = en and not dir
XMsel_on0_pb sel_on0 dir_hv sel_on0_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsel_on0_na sel_on0 en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsel_on0_nb sel_on0 dir_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsel_on0_ip sel_on0_b sel_on0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsel_on0_in sel_on0_b sel_on0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMsel_on1_pa sel_on1_mid en_hv_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on1 = en and dir
XMsel_on1_pb sel_on1 dir_hv_b sel_on1_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsel_on1_na sel_on1 en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsel_on1_nb sel_on1 dir_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsel_on1_ip sel_on1_b sel_on1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsel_on1_in sel_on1_b sel_on1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The boost selects drive the bypass pairs of four filters, so they get wider outputs.
XMsel_boost0_pa sel_boost0_mid boost_hv_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ boost0 = boost and not dir
XMsel_boost0_pb sel_boost0 dir_hv sel_boost0_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMsel_boost0_na sel_boost0 boost_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsel_boost0_nb sel_boost0 dir_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsel_boost0_ip sel_boost0_b sel_boost0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsel_boost0_in sel_boost0_b sel_boost0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XMsel_boost1_pa sel_boost1_mid boost_hv_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ boost1 = boost and dir
XMsel_boost1_pb sel_boost1 dir_hv_b sel_boost1_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMsel_boost1_na sel_boost1 boost_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsel_boost1_nb sel_boost1 dir_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsel_boost1_ip sel_boost1_b sel_boost1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsel_boost1_in sel_boost1_b sel_boost1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* top bias legs
XMleg_top top_bias ibn_eb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=176 l=2 nf=44 ad=25.52 as=26.68 pd=188.8 ps=197.3 $ 22 x reference, 220 uA into the top replica
XMleg_top_casc top_casc ibn_eb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2 $ 20 x reference, 200 uA recharges a cascode filter after a direction change

* top replica, 1/25
XRrep_top vdd top_rep_source vss sky130_fd_pr__res_high_po_1p41 l=7.99 $ 25 x Rs of a top source
XMrep_top top_rep_mid top_bias top_rep_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 1/25 of XMtop_p
XMrep_top_casc top_bias top_casc top_rep_mid top_rep_mid sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 nf=2 ad=6.96 as=13.92 pd=49.16 ps=98.32 $ 1/25 of XMtop_p_casc

* top cascode bias
XRcasc_top vdd top_casc_source vss sky130_fd_pr__res_high_po_1p41 l=28 $ 1.3 V at 200 uA, leaves XMtop_p 0.84 V of Vsd at tt
XMcasc_top top_casc top_casc top_casc_source top_casc_source sky130_fd_pr__pfet_g5v0d10v5 w=44 l=1 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 $ current density of XMtop_p_casc

* top_p, into inp
* The top lines must follow vdd, so their filter capacitors return to vdd and stay large
* against the gate capacitance. The cascodes sit in n-wells tied to their sources, because
* with the body on vdd their Vsg left the cascode line no room at 3.0 V.
xfilt_top_p_casc vdd vss top_casc top_p_casc_gate vdd sel_boost0 sel_boost0_b bias_filter length=2000 units=8 $ 2 Mohm with 14.5 pF
* Two sections on the gate line. The top replica follows vdd only to a few percent, and two
* poles take that error down several times more at 100 kHz than one with the same settling.
* The first bypass also charges the second section's capacitor.
xfilt_top_p_first vdd vss top_bias top_p_gate_mid vdd sel_boost0 sel_boost0_b bias_filter length=1000 units=4 load=8 $ 1 Mohm with 7.2 pF
xfilt_top_p vdd vss top_p_gate_mid top_p_gate vdd sel_boost0 sel_boost0_b bias_filter length=500 units=8 $ 0.5 Mohm with 14.5 pF
XRs_top_p1 vdd top_p_source vss sky130_fd_pr__res_high_po_5p73 l=4.8 $ four 347 ohm units in parallel, 0.48 V drop
XRs_top_p2 vdd top_p_source vss sky130_fd_pr__res_high_po_5p73 l=4.8 $ four 347 ohm units in parallel, 0.48 V drop
XRs_top_p3 vdd top_p_source vss sky130_fd_pr__res_high_po_5p73 l=4.8 $ four 347 ohm units in parallel, 0.48 V drop
XRs_top_p4 vdd top_p_source vss sky130_fd_pr__res_high_po_5p73 l=4.8 $ four 347 ohm units in parallel, 0.48 V drop
XMtop_p top_p_mid top_p_gate top_p_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ gm 18.9 mS, with its resistors 2% of the output noise at 10 MHz
XMtop_p_casc inp top_p_casc_gate top_p_mid top_p_mid sky130_fd_pr__pfet_g5v0d10v5 w=1200 l=1 nf=50 ad=174 as=180.96 pd=1229 ps=1278 $ L = 1 for gm/gds 36, since vdd moves the stack's Vsd one to one

* top_n, into inn
xfilt_top_n_casc vdd vss top_casc top_n_casc_gate vdd sel_boost1 sel_boost1_b bias_filter length=2000 units=8 $ as top_p
xfilt_top_n_first vdd vss top_bias top_n_gate_mid vdd sel_boost1 sel_boost1_b bias_filter length=1000 units=4 load=8 $ as top_p
xfilt_top_n vdd vss top_n_gate_mid top_n_gate vdd sel_boost1 sel_boost1_b bias_filter length=500 units=8 $ as top_p
XRs_top_n1 vdd top_n_source vss sky130_fd_pr__res_high_po_5p73 l=4.8 $ as top_p
XRs_top_n2 vdd top_n_source vss sky130_fd_pr__res_high_po_5p73 l=4.8 $ as top_p
XRs_top_n3 vdd top_n_source vss sky130_fd_pr__res_high_po_5p73 l=4.8 $ as top_p
XRs_top_n4 vdd top_n_source vss sky130_fd_pr__res_high_po_5p73 l=4.8 $ as top_p
XMtop_n top_n_mid top_n_gate top_n_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ as top_p
XMtop_n_casc inn top_n_casc_gate top_n_mid top_n_mid sky130_fd_pr__pfet_g5v0d10v5 w=1200 l=1 nf=50 ad=174 as=180.96 pd=1229 ps=1278 $ as top_p

* bottom bias legs
XMleg_bottom bottom_leg ref_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=220 l=2 nf=22 ad=31.9 as=34.8 pd=226.4 ps=247 $ 22 x reference, 220 uA into the bottom replica
XMleg_bottom_cc bottom_bias ibp_eb bottom_leg vdd sky130_fd_pr__pfet_g5v0d10v5 w=220 l=0.5 nf=22 ad=31.9 as=34.8 pd=226.4 ps=247 $ cascode at a low density
XMleg_bottom_casc bottom_casc_leg ref_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ 20 x reference, 200 uA slews the cascode lines
XMleg_bottom_casc_cc bottom_casc ibp_eb bottom_casc_leg vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ cascode at a low density

* bottom replica, 1/25
XMrep_bottom_casc bottom_bias bottom_casc bottom_rep_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 1/25 of XMbottom_n_casc
XMrep_bottom bottom_rep_mid bottom_bias bottom_rep_source vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 $ 1/25 of XMbottom_n
XRrep_bottom bottom_rep_source vss vss sky130_fd_pr__res_high_po_1p41 l=2.6 $ trimmed so the bottom sinks match the tops within 1% at tt

* bottom cascode bias
XMcasc_bottom bottom_casc bottom_casc bottom_casc_source vss sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 nf=2 ad=5.22 as=10.44 pd=38.58 ps=77.16 $ current density of XMbottom_n_casc
* The degeneration and this drop are 60 mV less than the sinks' own margin asked for, so the
* cascodes at the low end of the element keep their output resistance at fast_cold.
XRcasc_bottom bottom_casc_source vss vss sky130_fd_pr__res_high_po_1p41 l=8.2 $ 0.39 V at 200 uA

* The bottom sinks have the least degeneration of the element-side sources, so their cascode
* gates get the most capacitance. The filter capacitors must stay large against each sink's
* gate-drain capacitance, or above the filter corner the drain drags the gates along, the
* sink's output conductance rises fivefold and a common-mode move reaches x - y.

* bottom_n, out of inn
xfilt_bottom_n_casc vdd vss bottom_casc bottom_n_casc_gate vss sel_boost0 sel_boost0_b bias_filter length=500 units=32 $ 0.5 Mohm with 58 pF, 5.5 kHz
xfilt_bottom_n vdd vss bottom_bias bottom_n_gate vss sel_boost0 sel_boost0_b bias_filter length=750 units=16 $ 0.75 Mohm with 29 pF, 7 kHz
XRs_bottom_n1 bottom_n_source vss vss sky130_fd_pr__res_high_po_5p73 l=1.12 $ four 117 ohm units in parallel, 0.16 V drop
XRs_bottom_n2 bottom_n_source vss vss sky130_fd_pr__res_high_po_5p73 l=1.12 $ four 117 ohm units in parallel, 0.16 V drop
XRs_bottom_n3 bottom_n_source vss vss sky130_fd_pr__res_high_po_5p73 l=1.12 $ four 117 ohm units in parallel, 0.16 V drop
XRs_bottom_n4 bottom_n_source vss vss sky130_fd_pr__res_high_po_5p73 l=1.12 $ four 117 ohm units in parallel, 0.16 V drop
XMbottom_n bottom_n_mid bottom_n_gate bottom_n_source vss sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=100 ad=290 as=295.8 pd=2029 ps=2070 $ gm/Id 12.5 for a 0.12 V Vdsat
XMbottom_n_casc inn bottom_n_casc_gate bottom_n_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ wide for low Vdsat, the low end down to 0.6 V

* bottom_p, out of inp
xfilt_bottom_p_casc vdd vss bottom_casc bottom_p_casc_gate vss sel_boost1 sel_boost1_b bias_filter length=500 units=32 $ as bottom_n
xfilt_bottom_p vdd vss bottom_bias bottom_p_gate vss sel_boost1 sel_boost1_b bias_filter length=750 units=16 $ as bottom_n
XRs_bottom_p1 bottom_p_source vss vss sky130_fd_pr__res_high_po_5p73 l=1.12 $ as bottom_n
XRs_bottom_p2 bottom_p_source vss vss sky130_fd_pr__res_high_po_5p73 l=1.12 $ as bottom_n
XRs_bottom_p3 bottom_p_source vss vss sky130_fd_pr__res_high_po_5p73 l=1.12 $ as bottom_n
XRs_bottom_p4 bottom_p_source vss vss sky130_fd_pr__res_high_po_5p73 l=1.12 $ as bottom_n
XMbottom_p bottom_p_mid bottom_p_gate bottom_p_source vss sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=100 ad=290 as=295.8 pd=2029 ps=2070 $ as bottom_n
XMbottom_p_casc inp bottom_p_casc_gate bottom_p_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ as bottom_n

* unselected and power-down clamps on each source's device side
XMoff_top_p_gate top_p_gate sel_on0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, holds a gate at its rail
XMoff_top_p_casc top_p_casc_gate sel_on0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoff_top_n_gate top_n_gate sel_on1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoff_top_n_casc top_n_casc_gate sel_on1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoff_bottom_n_gate bottom_n_gate sel_on0_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_bottom_n_casc bottom_n_casc_gate sel_on0_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_bottom_p_gate bottom_p_gate sel_on1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_bottom_p_casc bottom_p_casc_gate sel_on1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps of the shared lines
XMoff_ref_p ref_p en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_top_bias top_bias en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_ref_n ibn_eb en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_bottom_bias bottom_bias en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only

.ends element_bias
