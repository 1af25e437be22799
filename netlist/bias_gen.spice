* Hoist bias generator: 10 uA branches from the 20 uA bench reference

.subckt bias_gen vdd vss iref en_hv en_hv_b ibn_eb ibp_eb ibn_is ibp_is ibn_ota ibn_ss

* reference diode
* L = 4 keeps the 10 uA branches within about 2% across their output voltages
XMN_ref iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Power-down clamp. It holds iref and so every NMOS mirror gate at vss, and the
* bench reference then returns through the clamp, outside vdd and vccd.
XMN_clamp iref en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sinks from the blocks' PMOS diodes
* half of the reference device for 10 uA
XMN_ibp_eb ibp_eb iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN_ibp_is ibp_is iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS mirror reference
XMN_pref pref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W/L 6 for about 1.3 V of gate drive at 10 uA
XMP_ref pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* pulls the PMOS gates to vdd in power-down
XMP_pullup pref en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sources into the blocks' NMOS diodes
* copies of the reference device, 10 uA each
XMP_ibn_eb ibn_eb pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP_ibn_is ibn_is pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP_ibn_ota ibn_ota pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP_ibn_ss ibn_ss pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

.ends
