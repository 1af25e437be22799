* Hoist element midpoint reference: bandgap-ratio current into a replica of XM1 on poly

.subckt midpoint_ref vdd vss en_hv en_hv_b boost_hv boost_hv_b vcm

* core
* amp and drive are one net here. They are separate pins of the core only so that the
* loop-gain bench can open the loop between the amplifier and the gate it drives.
xcore vdd vss en_hv en_hv_b amp amp vcm_bias midpoint_core

* midpoint replica
* XMrep_pair matches XM1's gate-source voltage, so the element midpoint sits near
* vcm_source. The replica's current follows 1/R while XM1's comes from the reference, so the
* midpoint runs 14 to 32 mV below vcm_source, furthest with high poly resistance.
* The sinks at inn need about 0.3 V across their cascodes for any output resistance. At this
* midpoint the element's bottom cascode and the stage's inn sink cascode keep only 20 and
* 35 mV above saturation at fast_cold, and CMRR there falls to 41.6 dB in the worst of 30
* samples, against 53.7 dB with the fixed leg's 1.02 V.
XMrep_pair vcm_bias vcm_bias vcm_source vcm_source sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ two fingers of XM1 at its own density
XRvcm vcm_source vss vss sky130_fd_pr__res_high_po_1p41 l=89 $ 20.8 kohm, 0.842 V at 40.5 uA for a 0.82 V midpoint

* vcm filter
xfilt_vcm vdd vss vcm_bias vcm vss boost_hv boost_hv_b bias_filter length=1000 units=2 $ 1 Mohm with 3.6 pF, 44 kHz

* power-down clamps
XMoff_vcm_bias vcm_bias en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only
XMoff_vcm vcm en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, leakage only

.ends midpoint_ref
