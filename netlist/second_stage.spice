* Hoist second stage: degenerated NMOS pair biased from a Widlar current

.subckt second_stage vdd vss x y outp outn ibn_ss en_hv en_hv_b

* loads
* 2p85 x 11.6 um, 1.47 kohm, so A2 is about 5.9 with the 20 kohm load and the output pole near 100 MHz
XRL1 vdd outn vss sky130_fd_pr__res_high_po_2p85 l=11.6
XRL2 vdd outp vss sky130_fd_pr__res_high_po_2p85 l=11.6

* input pair
* W 800 at L 0.5 for gm/Id 17 at 1.1 mA (19 mS), so 1/gm stays about half of n R_E
XM1 outn x sx vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
XM2 outp y sy vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8

* degeneration, 82 ohm a side
* Two 5p73 x 1.6 um of 164 ohm in parallel. The loads and the degeneration are the
* same poly, so A2 follows their ratio rather than the poly corner.
XRE1 sx tail vss sky130_fd_pr__res_high_po_5p73 l=1.6
XRE2 sx tail vss sky130_fd_pr__res_high_po_5p73 l=1.6
XRE3 sy tail vss sky130_fd_pr__res_high_po_5p73 l=1.6
XRE4 sy tail vss sky130_fd_pr__res_high_po_5p73 l=1.6

* Miller neutralisation
* 14.7 x 14.7 um (about 430 fF) from each gate to the opposite output cancels the
* 300 fF of Cgd of the wide pair. Bottom plate on the output side.
XC1 x outp sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7
XC2 y outn sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7

* Widlar reference
* Both devices sit near weak inversion, so their gate-source difference (about 90 mV) grows
* with temperature and Ib = dVgs / R_W is 10.5 uA at tt. Ib rises with temperature and falls
* with the poly sheet, which holds gm R of the pair across corners. It is fed forward from
* ibn_ss, so there is no loop and no start-up state.
* W/L 400 for weak inversion at 10 uA
XM4 ibn_ss ibn_ss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
* four times XM4
XMW pbias ibn_ss wsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
* 0p69 x 17 um, 8.5 kohm for about 90 mV at 10.5 uA
XRW wsrc vss vss sky130_fd_pr__res_high_po_0p69 l=17

* PMOS mirror
* 10/1 unit at 10.5 uA, about 0.3 V of overdrive
XMP1 pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* one unit into the tail mirror
XMP2 nbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output injection
* Each source gives 60 units (0.63 mA) of the 1.1 mA a side, so the loads carry only 0.5 mA.
* The drop across them is then about 0.7 V and leaves the pair 0.9 V clear of triode at slow_cold.
XMP4 outn pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=600 l=1 nf=60 ad=87 as=89.9 pd=617.4 ps=638
XMP5 outp pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=600 l=1 nf=60 ad=87 as=89.9 pd=617.4 ps=638

* tail mirror, 10.5 uA to 2.2 mA
* 2 x 2 um unit, L 2 so the ratio holds within 2% as vdd moves the tail node
XM6 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 200 units
XM8 tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=2 nf=200 ad=58 as=58.58 pd=458 ps=462.6

* power-down clamps
* minimum devices, they only hold the mirror gates at their rails
XM5 ibn_ss en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 nbias en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 pbias en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends second_stage
