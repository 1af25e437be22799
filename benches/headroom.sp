Hoist headroom bench: vds - vdsat of every front-end current source and cascode in read mode
.include ../netlist/hoist_channel.spice
.include fixture.spice

xchan vdd vccd vss iref en boost dir inp inn outp outn hoist_channel

* bias direction, 0 unless the run sets it
.param dir = 0

Ven en_drive 0 {vdd_dig}
Vboost boost_drive 0 0
Vdir dir_drive 0 {dir * vdd_dig}
Vsig elem_p elem_sig dc 0

* The devices are read by their schematic names, so the deck runs on the schematic
* (signoff sim with --schematic). An unselected source of the bridge prints a
* meaningless margin; the datasheet takes the selected pair of each direction.
.control
set num_threads=1
op
let margin_top_p_mv = (abs(@m.xchan.xelement.xmtop_p.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xchan.xelement.xmtop_p.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_top_p_mv = $&margin_top_p_mv"
let margin_top_p_casc_mv = (abs(@m.xchan.xelement.xmtop_p_casc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xchan.xelement.xmtop_p_casc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_top_p_casc_mv = $&margin_top_p_casc_mv"
let margin_top_n_mv = (abs(@m.xchan.xelement.xmtop_n.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xchan.xelement.xmtop_n.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_top_n_mv = $&margin_top_n_mv"
let margin_top_n_casc_mv = (abs(@m.xchan.xelement.xmtop_n_casc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xchan.xelement.xmtop_n_casc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_top_n_casc_mv = $&margin_top_n_casc_mv"
let margin_bottom_p_mv = (abs(@m.xchan.xelement.xmbottom_p.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xchan.xelement.xmbottom_p.msky130_fd_pr__nfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_bottom_p_mv = $&margin_bottom_p_mv"
let margin_bottom_p_casc_mv = (abs(@m.xchan.xelement.xmbottom_p_casc.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xchan.xelement.xmbottom_p_casc.msky130_fd_pr__nfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_bottom_p_casc_mv = $&margin_bottom_p_casc_mv"
let margin_bottom_n_mv = (abs(@m.xchan.xelement.xmbottom_n.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xchan.xelement.xmbottom_n.msky130_fd_pr__nfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_bottom_n_mv = $&margin_bottom_n_mv"
let margin_bottom_n_casc_mv = (abs(@m.xchan.xelement.xmbottom_n_casc.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xchan.xelement.xmbottom_n_casc.msky130_fd_pr__nfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_bottom_n_casc_mv = $&margin_bottom_n_casc_mv"
let margin_1_mv = (abs(@m.xchan.xinput.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xchan.xinput.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_1_mv = $&margin_1_mv"
let margin_2_mv = (abs(@m.xchan.xinput.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xchan.xinput.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_2_mv = $&margin_2_mv"
let margin_3_mv = (abs(@m.xchan.xinput.xm3.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xchan.xinput.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_3_mv = $&margin_3_mv"
let margin_4_mv = (abs(@m.xchan.xinput.xm4.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xchan.xinput.xm4.msky130_fd_pr__nfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_4_mv = $&margin_4_mv"
let margin_sink_p_mv = (abs(@m.xchan.xinput.xmsink_p.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xchan.xinput.xmsink_p.msky130_fd_pr__nfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_sink_p_mv = $&margin_sink_p_mv"
let margin_sink_p_casc_mv = (abs(@m.xchan.xinput.xmsink_p_casc.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xchan.xinput.xmsink_p_casc.msky130_fd_pr__nfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_sink_p_casc_mv = $&margin_sink_p_casc_mv"
let margin_sink_n_mv = (abs(@m.xchan.xinput.xmsink_n.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xchan.xinput.xmsink_n.msky130_fd_pr__nfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_sink_n_mv = $&margin_sink_n_mv"
let margin_sink_n_casc_mv = (abs(@m.xchan.xinput.xmsink_n_casc.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xchan.xinput.xmsink_n_casc.msky130_fd_pr__nfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_sink_n_casc_mv = $&margin_sink_n_casc_mv"
let margin_inject_p_mv = (abs(@m.xchan.xinput.xminject_p.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xchan.xinput.xminject_p.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_inject_p_mv = $&margin_inject_p_mv"
let margin_inject_p_casc_mv = (abs(@m.xchan.xinput.xminject_p_casc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xchan.xinput.xminject_p_casc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_inject_p_casc_mv = $&margin_inject_p_casc_mv"
let margin_inject_n_mv = (abs(@m.xchan.xinput.xminject_n.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xchan.xinput.xminject_n.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_inject_n_mv = $&margin_inject_n_mv"
let margin_inject_n_casc_mv = (abs(@m.xchan.xinput.xminject_n_casc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xchan.xinput.xminject_n_casc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1e3
echo "margin_inject_n_casc_mv = $&margin_inject_n_casc_mv"
.endc
.end
