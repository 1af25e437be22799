* Hoist input stage core: common-gate pair, cascodes, loads, bias sinks and injection

.subckt input_stage vdd vss inp inn g1 g2 x y sink_gate sink_casc_gate inject_gate inject_casc_gate pair_casc_gate_p pair_casc_gate_n

* common-gate pair
* M1 to M4 have their bodies tied to their sources, so they must be drawn in isolated
* p-wells in deep n-well. This removes the body-effect gms mismatch and the 70 mV gate offset.
XM1 drain_p g1 inp inp sky130_fd_pr__nfet_g5v0d10v5 w=3200 l=0.5 nf=200 ad=464 as=468.6 pd=3258 ps=3291 $ gm 66 mS at 4 mA, 2/gms 30 ohm
XM2 drain_n g2 inn inn sky130_fd_pr__nfet_g5v0d10v5 w=3200 l=0.5 nf=200 ad=464 as=468.6 pd=3258 ps=3291 $ gm 66 mS at 4 mA, 2/gms 30 ohm

* cascodes
XM3 x pair_casc_gate_p drain_p drain_p sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=25 ad=60.32 as=60.32 pd=423.5 ps=423.5 $ 1/gm 47 ohm against the XM1 drain node
XM4 y pair_casc_gate_n drain_n drain_n sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=25 ad=60.32 as=60.32 pd=423.5 ps=423.5 $ 1/gm 47 ohm against the XM2 drain node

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
XRsink_p1 sink_p_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ six 200 ohm units in parallel, 0.13 V drop
XRsink_p2 sink_p_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ six 200 ohm units in parallel, 0.13 V drop
XRsink_p3 sink_p_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ six 200 ohm units in parallel, 0.13 V drop
XRsink_p4 sink_p_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ six 200 ohm units in parallel, 0.13 V drop
XRsink_p5 sink_p_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ six 200 ohm units in parallel, 0.13 V drop
XRsink_p6 sink_p_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ six 200 ohm units in parallel, 0.13 V drop
XMsink_p sink_p_mid sink_gate sink_p_source vss sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=100 ad=290 as=295.8 pd=2029 ps=2070 $ gm/Id 14 at 4 mA for a low Vdsat
XMsink_p_casc inp sink_casc_gate sink_p_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ wide for low Vdsat, inn down to 0.6 V
XRsink_n1 sink_n_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ six 200 ohm units in parallel, 0.13 V drop
XRsink_n2 sink_n_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ six 200 ohm units in parallel, 0.13 V drop
XRsink_n3 sink_n_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ six 200 ohm units in parallel, 0.13 V drop
XRsink_n4 sink_n_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ six 200 ohm units in parallel, 0.13 V drop
XRsink_n5 sink_n_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ six 200 ohm units in parallel, 0.13 V drop
XRsink_n6 sink_n_source vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ six 200 ohm units in parallel, 0.13 V drop
XMsink_n sink_n_mid sink_gate sink_n_source vss sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=100 ad=290 as=295.8 pd=2029 ps=2070 $ gm/Id 14 at 4 mA for a low Vdsat
XMsink_n_casc inn sink_casc_gate sink_n_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ wide for low Vdsat, inn down to 0.6 V

* injection sources
XRinject_p1 vdd inject_p_source vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ two 500 ohm units, 0.5 V drop
XRinject_p2 vdd inject_p_source vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ two 500 ohm units, 0.5 V drop
XMinject_p inject_p_mid inject_gate inject_p_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=1600 l=1 nf=100 ad=232 as=234.3 pd=1629 ps=1646 $ Vdsat 0.23 V at 2 mA, gm 16 mS against 250 ohm of degeneration
XMinject_p_casc drain_p inject_casc_gate inject_p_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=50 ad=87 as=90.48 pd=614.5 ps=639.1 $ Vdsat 0.23 V, so it keeps 0.1 V of margin at 3.0 V with the highest drain node
XRinject_n1 vdd inject_n_source vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ two 500 ohm units, 0.5 V drop
XRinject_n2 vdd inject_n_source vss sky130_fd_pr__res_high_po_2p85 l=3.13 $ two 500 ohm units, 0.5 V drop
XMinject_n inject_n_mid inject_gate inject_n_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=1600 l=1 nf=100 ad=232 as=234.3 pd=1629 ps=1646 $ Vdsat 0.23 V at 2 mA, gm 16 mS against 250 ohm of degeneration
XMinject_n_casc drain_n inject_casc_gate inject_n_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=50 ad=87 as=90.48 pd=614.5 ps=639.1 $ Vdsat 0.23 V, so it keeps 0.1 V of margin at 3.0 V with the highest drain node

.ends input_stage
