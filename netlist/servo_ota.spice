* servo_ota: switched-gm folded-cascode servo OTA with CMFB and loop capacitors

.subckt servo_ota vdd vss x y g1 g2 cm1 cm2 vcm ibn_ota en_hv en_hv_b boost_hv boost_hv_b

* Wide devices are unit fingers with m. Setting mult to the same count gives their one shared
* mismatch draw the sigma of the full gate area.

* mode reference
* The 10 uA at ibn_ota sees one unit in boost and 336 units in read, and every current below
* follows that ratio. Every device on this gate is the same unit because the kit bins by total width.
XMREF ibn_ota ibn_ota vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 10 uA in boost
XMREF_READ read_tap ibn_ota vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=335 mult=335 $ 335 units join in read
XMSW_READ ibn_ota boost_hv_b read_tap vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a few mV at 10 uA
XMMIR_TP tp_ref ibn_glide vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5 $ 50 uA in boost, gate behind the glide filter
* The boost share follows the glide with the folding sources. Stepped to its read value at once,
* it lifted pcas 0.23 V while the folding sources still ran their boost current, pushed them
* into triode, and their mismatch moved g1 - g2 by a quarter of a millivolt.
XMMIR_PCAS pcas ibn_glide vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA in boost
* The read share is switched at its gate, not its drain. A drain switch let the tap draw 26 units
* at the boost current for the few ns that ibn_ota takes to fall, and pcas dropped 90 mV.
XMMIR_PCAS_READ pcas pcas_tap_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=26 mult=26 $ read share of the cascode bias
XMSW_PCAS ibn_ota boost_hv_b pcas_tap_gate vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum size
XMOFF_PCAS pcas_tap_gate boost_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the read share off in boost

* release glide
* The turnaround gate follows ibn_ota through an RC of about 0.25 us once boost falls, so the
* tail and sink currents drop slowly enough for pfold to follow. The bypass keeps wake-up fast.
XRGLIDE ibn_ota ibn_glide vss sky130_fd_pr__res_high_po_0p35 l=300 $ 300 kohm
XCGLIDE ibn_glide vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
XMSW_GLIDE ibn_ota boost_hv ibn_glide vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bypass in boost, same as the read switch
XMPD_IBN_GLIDE ibn_glide en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum size

* pmos turnaround
XMTP_REF tp_ref tp_ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8 $ turnaround unit
XMTP_BIAS nbias tp_ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=7 mult=7 $ unit current 44 uA in boost
XMTP_NCAS ncas tp_ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=28 mult=28 $ four units, so that ncas settles with the sinks in read

* nmos bias and cascode stack
XMNBIAS nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=5 mult=5 $ sink unit, 4e-07 A/sq in boost
XMNCAS_LOW ncas_mid ncas_mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=20 mult=20 $ four sinks for the fourfold current
XMNCAS_HIGH ncas ncas ncas_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=36 mult=36 $ four output cascodes

* pmos cascode bias
* The diode current drops only about 12 times in read, not the full mode ratio. That keeps the
* folding sources near 0.2 V (8 Ut) out of triode in both modes, which the read-mode gain needs.
XMPCAS pcas pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dense diode

* input pair and tail
XMTAIL tail_low nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10 mult=10 $ two sink units
XMINX fold2 x tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=7 mult=7 $ weak inversion, 3e-07 A/sq in boost
XMINY fold1 y tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=7 mult=7 $ match MINX

XMTAIL_CAS tail ncas tail_low vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=18 mult=18 $ output cascode density, holds the tail ratio equal in both modes

* folding sources
XMFOLD1 fold1 pfold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=70 mult=70 $ large area and low density hold the mode offset shift down
XMFOLD2 fold2 pfold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=70 mult=70 $ match MFOLD1

* output cascodes and sinks
XMPC1 g1 pcas fold1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=18 mult=18 $ low density for a small drop
XMPC2 g2 pcas fold2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=18 mult=18 $ match MPC1
XMNC1 g1 ncas sink1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=9 mult=9 $ sink density
XMNC2 g2 ncas sink2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=9 mult=9 $ match MNC1
XMSINK1 sink1 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=5 mult=5 $ sink unit
XMSINK2 sink2 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=5 mult=5 $ sink unit

* common-mode feedback
* The pairs sit in an isolated p-well with the body on the common source, and every tail has
* an output cascode. Both keep the common mode of g1 and g2 within 1 mV between modes.
* With 0.3 V between g1 and g2 each weak-inversion pair runs well into its tanh. That cuts the
* loop gain about fivefold at equilibrium but still holds the average of g1 and g2 at vcm.
* The diode has its own cascode so that it sees the same drop as the folding sources. That
* cascode must run at the output cascode density, or it limits at wake-up and pfold collapses.
XMFOLD_DIODE fold_rep pfold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=70 mult=70 $ copy of a folding source
XMFOLD_DIODE_CAS pfold pcas fold_rep vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=36 mult=36 $ output cascode density
XMCM_SENSE1 vdd cm1 cmfb_tail1 cmfb_tail1 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10 mult=10 $ one unit current at balance, L = 1 for little DIBL shift between modes
XMCM_REF1 pfold vcm cmfb_tail1 cmfb_tail1 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10 mult=10 $ match the sense side
XMCM_TAIL1 cmfb_low1 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10 mult=10 $ 2 sink units
XMCM_SENSE2 vdd cm2 cmfb_tail2 cmfb_tail2 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10 mult=10 $ one unit current at balance, L = 1 for little DIBL shift between modes
XMCM_REF2 pfold vcm cmfb_tail2 cmfb_tail2 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10 mult=10 $ match the sense side
XMCM_TAIL2 cmfb_low2 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10 mult=10 $ 2 sink units

XMCM_CAS1 cmfb_tail1 ncas cmfb_low1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=18 mult=18 $ output cascode density
XMCM_CAS2 cmfb_tail2 ncas cmfb_low2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=18 mult=18 $ match XMCM_CAS1

* charge compensation
* pfold rises about 0.27 V at the release, and nbias falls about as far on the glide. Five of
* the six common-mode units return to nbias, so the pfold charge drawn into g1 and g2 comes back
* out on the same time scale. A return on a separate diode settled over tens of microseconds in
* read and dragged the common mode of g1 and g2 with it.

* The CMFB reference pair's sources rise about 0.37 V at the release, and its gate charge would
* lift vcm behind the 1 Mohm filter. XCVCM takes the same charge back from nbias.
XCVCM vcm nbias sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5 $ about 0.85 pF, vcm within 7 mV at fast_hot
* loop capacitors
XCDIFF1 g1 g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 mf=28 $ 55 units of 1.82 pF make C_diff = 100 pF
XCDIFF2 g2 g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=27 mf=27 $ bottom plates split between g1 and g2
XCCM1 g1 nbias sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5 mf=5 $ cm loop bandwidth, and on nbias the pfold charge comes back out
XCCM2 g2 nbias sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5 mf=5 $ match XCCM1
XCCM1_VSS g1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 mf=4 $ holds the gates' common mode against vdd, which reaches them through the output cascodes' n-wells
XCCM2_VSS g2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 mf=4 $ match XCCM1_VSS

* power-down clamps
XMPD_G1 g1 en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low leakage in read
XMPD_G2 g2 en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ match MPD_G1
XMPD_IBN_OTA ibn_ota en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum size
XMPD_NBIAS nbias en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum size
XMPD_NCAS ncas en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum size
XMPD_NCAS_MID ncas_mid en_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum size
XMPU_TP_REF tp_ref en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum size
XMPU_PFOLD pfold en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum size
XMPU_PCAS pcas en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum size

.ends servo_ota
