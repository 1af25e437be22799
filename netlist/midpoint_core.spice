* Hoist midpoint core: bandgap-ratio current with the poly's 1/R, its amplifier and start-up

.subckt midpoint_core vdd vss en_hv en_hv_b amp drive iout

* branch and output sources
* The amplifier holds a and b equal, so each branch carries VBE/R1 + delta-VBE/R0. Both terms
* are currents in the same poly as the midpoint resistor in midpoint_ref, so the midpoint keeps
* no sheet term, and R1/R0 is set for no net slope from 0 to 85 C on the whole channel.
XMPA a pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 10.2 uA at gm/Id 2.9, strongly inverted for mirror accuracy
XMPB b pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ match XMPA
XMPO iout pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ four XMPA units, 40.5 uA
XMPD pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one XMPA unit, the gate line's diode

* PNPs and ratio resistors
XQ1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one unit, 4.5 uA
XQ2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8 $ eight units, 55 mV of delta-VBE at tt
XR1A a vss vss sky130_fd_pr__res_high_po_1p41 l=549 $ 127 kohm, VBE/R1 is 5.7 uA of the branch
XR0 b e2 vss sky130_fd_pr__res_high_po_1p41 l=53.8 $ 12.7 kohm, the PTAT 4.4 uA

* XR1B is 3% shorter than XR1A. Until the PNPs conduct, a then sits above b by 3% of the
* branch drop, which is larger than the amplifier's offset, and the loop can only drive up.
* Without the start-up and with equal resistors, a and b were equal there, and a 1 mV offset
* held the core at a third of its current in .op.
XR1B b vss vss sky130_fd_pr__res_high_po_1p41 l=532.5 $ 123 kohm

* amplifier
* The tail runs from its own resistor, not from pg. With the tail on pg the channel's .op failed
* at one to five of the sixteen corners, whichever start-up was tried, and fell back to a
* transient operating point that left the bias filters unsettled.
XMsw tail_top en_hv_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, opens the tail in power-down
XRtail tail_top tail vss sky130_fd_pr__res_high_po_0p35 l=146 $ 146 kohm, 9.8 uA at tt, 6.5 to 14.3 uA over the corners
XMPIA la a tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ large for offset, since 1 mV here moves the midpoint 7.6 mV
XMPIB amp b tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ match XMPIA
XMNLA la la vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long, gm/Id 4.8, so its offset counts a third against the pair
XMNLB amp la vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ match XMNLA
XMND pg drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ two XMNLA units at twice the current, so amp sits within 8 mV of la at tt
XRz amp comp vss sky130_fd_pr__res_high_po_1p41 l=112 $ 26.1 kohm, zero at 4.5 MHz, near the 2.3 to 7 MHz crossover
XCc comp vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.35 pF, dominant pole, at least 68 degrees of margin at every corner

* start-up
* A copy of the branch current into XRs tells that the core runs. Below about half of the
* read current st is high and XMST lifts amp, which turns XMND on. It lifts amp and does not
* pull pg, because a pull on pg overshot, railed amp low and kept relaxing at 8 MHz.
XMPS s pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ a tenth of XMPA, 1.2 uA
XRs s vss vss sky130_fd_pr__res_high_po_0p35 l=1600 $ 1.6 Mohm, s at 1.93 V in read mode
XMSK st s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns on near half of s's read-mode voltage
XMPW st en_hv_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weakest device, 1.6 uA in read mode
XMST vdd st amp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower, 14 to 28 uA peak into amp over the corners

* power-down clamps
XMoff_pg pg en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_amp amp en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_st st en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only

.ends midpoint_core
