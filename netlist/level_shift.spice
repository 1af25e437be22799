* level_shift: 1.8 V logic to vdd with buffered true and complement outputs

.subckt level_shift vdd vccd vss in out out_b

* input inverter on vccd
* 4/2 um, it only drives the 10 um pull-down gate
XM1 in_b in vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 in_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled latch
* pull-downs 10 um because they see only vccd on the gate and must overpower the 1/1 um loads
XM3 lat_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 lat in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* weak 1/1 um loads keep the fight short at ff, 3.6 V
XM5 lat_b lat vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 lat lat_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* out buffer
* 6/3 um pre-driver, a fifth of the output stage
XM7 drv_b lat vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM8 drv_b lat vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 30/15 um for edges near 2 ns into 2 pF at ss, 3.0 V
XM9 out drv_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XM10 out drv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* out_b buffer, same sizes
XM11 drv lat_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12 drv lat_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM13 out_b drv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XM14 out_b drv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends level_shift
