* second_stage: degenerated NMOS pair with poly loads

.subckt second_stage vdd vss x y outp outn ibn_ss en_hv en_hv_b

* loads
* 2p85 x 8.85 um, 1.15 kohm for the 130 MHz output pole with 1 pF outside
XRL1 vdd outn vss sky130_fd_pr__res_high_po_2p85 l=8.85
XRL2 vdd outp vss sky130_fd_pr__res_high_po_2p85 l=8.85

* input pair
* L 0.8 because at L 0.5 rds falls to 1.3 kohm at this Vds and eats the load
* W 300 for gm 9.4 mS at 1 mA, gm/Id 9.4
XM1 outn x sx vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.8 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XM2 outp y sy vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.8 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3

* degeneration, 43 ohm a side
* three 5p73 x 1 um of 130 ohm in parallel, because one 5p73 head alone is 59 ohm
XRE1 sx tail vss sky130_fd_pr__res_high_po_5p73 l=1
XRE2 sx tail vss sky130_fd_pr__res_high_po_5p73 l=1
XRE3 sx tail vss sky130_fd_pr__res_high_po_5p73 l=1
XRE4 sy tail vss sky130_fd_pr__res_high_po_5p73 l=1
XRE5 sy tail vss sky130_fd_pr__res_high_po_5p73 l=1
XRE6 sy tail vss sky130_fd_pr__res_high_po_5p73 l=1

* Miller neutralisation
* We cross-couple 9 x 9 um (about 160 fF) from each gate to the opposite output to cancel
* the 110 fF of Cgd, which at a gain of 5.7 would put 1.3 pF on x and y.
* Bottom plate on the output side.
XC1 x outp sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XC2 y outn sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* tail mirror, 10 uA to 2 mA
* 2 x 2 um fingers at 5 A/m, L 2 so the ratio holds within 2% as vdd moves the tail node
XM4 ibn_ss ibn_ss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 200 fingers of the diode unit
XM3 tail ibn_ss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=2 nf=200 ad=58 as=58.58 pd=458 ps=462.6

* power-down clamp
* minimum device, it only holds the mirror gate at vss
XM5 ibn_ss en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends second_stage
