Hoist midpoint start bench: the midpoint reference from power-down, en and boost as in a wake
.include ../netlist/hoist_channel.spice
.include fixture.spice

xchan vdd vccd vss iref en boost dir inp inn outp outn hoist_channel

* The start-up is judged with dir low, as the wake bench runs.
Vdir dir_drive 0 0

* en and boost at the sequencer's 0.25 us clock edge, boost released at its 2.25 us edge
.param t_enable = 0.25u
.param t_release = 2.25u
.param edge = 200p
.csparam t_enable = {t_enable}
.csparam t_release = {t_release}

Ven en_drive 0 dc {vdd_dig} pwl(0 0 {t_enable} 0 {t_enable + edge} {vdd_dig})
Vboost boost_drive 0 dc 0 pwl(0 0 {t_enable} 0 {t_enable + edge} {vdd_dig} {t_release} {vdd_dig} {t_release + edge} 0)
Vsig elem_p elem_sig dc 0

.control
set num_threads=1

* read-mode operating point (DC values: en high, boost low)
op
let mid_read = v(mid)
let core_read = v(xchan.xmid.xcore.s)
set mid_read_value = "$&mid_read"
set core_read_value = "$&core_read"

* The run ends 0.75 us after the release, so that the release step shows. The slowest
* step before the release is the vcm line charging through the replica and XRvcm, which
* holds the midpoint within 10 mV from 1.0 to 1.5 us after the enable.
save mid xchan.xmid.xcore.s
tran 1n 3u 0 5n

* midpoint error at the release, against the read-mode operating point
meas tran mid_release find v(mid) at=$&t_release
let midpoint_start_error_mv = abs(mid_release - $mid_read_value) * 1e3
echo "midpoint_start_error_mv = $&midpoint_start_error_mv"

* Last exit of the core from 1% of its read-mode current, read on the current-sense node s,
* and of the midpoint from 10 mV, both from the enable. A core held at zero never enters
* either band, the measures fail, and the run fails with them.
let core_error = abs(v(xchan.xmid.xcore.s) / $core_read_value - 1)
meas tran core_exit when core_error=0.01 cross=last from=$&t_enable to=$&t_release
let core_settle_us = (core_exit - t_enable) * 1e6
echo "core_settle_us = $&core_settle_us"
let mid_error = abs(v(mid) - $mid_read_value)
meas tran mid_exit when mid_error=0.01 cross=last from=$&t_enable to=$&t_release
let midpoint_settle_us = (mid_exit - t_enable) * 1e6
echo "midpoint_settle_us = $&midpoint_settle_us"
.endc
.end
