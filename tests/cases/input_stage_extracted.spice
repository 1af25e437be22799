* input stage in the extracted form: devices numbered, inner nets named by position
.subckt input_stage vdd vss inp inn g1 g2 x y sink_gate sink_casc_gate inject_gate inject_casc_gate pair_casc_gate_p pair_casc_gate_n
X0 w_3502_26078# pair_casc_gate_n y w_3502_26078# sky130_fd_pr__nfet_g5v0d10v5 ad=4.64 pd=32.58 as=2.32 ps=16.29 w=16 l=0.5 m=25 mult=25
X1 a_5472_5072# sink_gate a_2650_1616# vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5 m=100 mult=100
X2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.29 as=69.6 ps=486.95999 w=20 l=0.5 m=8 mult=8
X3 a_1252_40455# inject_gate a_832_48212# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1 m=50 mult=50
X4 inp g1 w_n200_26078# inp sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=0.5 m=200 mult=200
X5 vdd x vss sky130_fd_pr__res_high_po_5p73 l=16.8 m=4
X6 a_1_2# vss vss sky130_fd_pr__res_high_po_5p73 l=2.25 m=4
X7 vdd a_832_48212# vss sky130_fd_pr__res_high_po_2p85 l=3.13 m=2
.ends
