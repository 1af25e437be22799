Hoist direction change bench: the bias reversed from read mode, with dir and boost timed as the sequencer's
.include ../netlist/hoist_channel.spice
.include fixture.spice

xchan vdd vccd vss iref en boost dir inp inn outp outn hoist_channel

* The direction the run starts in. It ends in the other one.
.param dir = 0

* The request is a dir edge at the sequencer's input at 0.2 us. Its synchronised copy
* reaches the channel's dir at the 0.25 us clock edge, two cycles on, where boost rises
* with it, and boost falls hold_cycles later.
.param t_request = 0.2u
.param t_change = 0.25u
.param hold_cycles = 100
.param t_release = {t_change + hold_cycles * 20n}
.param edge = 200p
.param dir_start = {dir * vdd_dig}
.param dir_end = {(1 - dir) * vdd_dig}

* The quiet window runs 152 us past the release, five times the slowest read-mode
* time constant, and the tone follows for 2 us, to the end of the tran below.
.param t_tone = 155u

* Each source's dc value is the new direction's read mode, which the op below takes.
Ven en_drive 0 {vdd_dig}
Vrequest dir_request 0 dc {dir_end} pwl(0 {dir_start} {t_request} {dir_start} {t_request + edge} {dir_end})
Vdir dir_drive 0 dc {dir_end} pwl(0 {dir_start} {t_change} {dir_start} {t_change + edge} {dir_end})
Vboost boost_drive 0 dc 0 pwl(0 0 {t_change} 0 {t_change + edge} {vdd_dig} {t_release} {vdd_dig} {t_release + edge} 0)

Vsig elem_p elem_sig dc 0 sin(0 0.5m 10Meg {t_tone})

* Step pacing, as on the pulsed wake bench: an edge every 4 ns from the change to
* 0.5 us past the release, and every 16 ns over the tone.
.param pace = 4n
.param pace_tone = 16n
Vpace_change pace_mid 0 pulse(0 1 {t_change} {pace} {pace} {pace} {4 * pace} {ceil((t_release + 0.5u - t_change) / (4 * pace))})
Vpace_tone pace pace_mid pulse(0 1 {t_tone - 40n} {pace_tone} {pace_tone} {pace_tone} {4 * pace_tone} {ceil(2.08u / (4 * pace_tone))})
Rpace pace 0 1k

* KLU, as on the wake benches; the deck runs no .noise, which KLU breaks
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* read-mode operating point in the new direction
op
let out_read = v(outp) - v(outn)
let dir_read = v(dir)
let boost_read = v(boost)
wrdata dir_read.dat dir_read boost_read out_read

* The four sources' drain currents show whether the newly selected pair comes up
* during the boost. These are the schematic's device names.
save outp outn dir_request boost elem_p elem_sig
save @m.xchan.xelement.xmtop_p.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xchan.xelement.xmtop_n.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xchan.xelement.xmbottom_p.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xchan.xelement.xmbottom_n.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 1n 157u 0 40n
let out = v(outp) - v(outn)
let request = v(dir_request)
let boost = v(boost)
let top_p = @m.xchan.xelement.xmtop_p.msky130_fd_pr__pfet_g5v0d10v5[id]
let top_n = @m.xchan.xelement.xmtop_n.msky130_fd_pr__pfet_g5v0d10v5[id]
let bottom_p = @m.xchan.xelement.xmbottom_p.msky130_fd_pr__nfet_g5v0d10v5[id]
let bottom_n = @m.xchan.xelement.xmbottom_n.msky130_fd_pr__nfet_g5v0d10v5[id]
let sig = v(elem_p) - v(elem_sig)
wrdata dir_tran.dat out request boost top_p top_n bottom_p bottom_n sig
.endc
.end
