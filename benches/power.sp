Hoist power bench: power-down current, then active power in read mode
.include ../netlist/hoist_channel.spice
.include fixture.spice

xchan vdd vccd vss iref en boost inp inn outp outn hoist_channel

* power-down to 2 us, wake with the sequencer's timing, read from 4.04 us
.param t_enable = 2u
.param t_release = 4.04u
.param edge = 200p

Ven en_drive 0 pwl(0 0 {t_enable} 0 {t_enable + edge} {vdd_dig})
Vboost boost_drive 0 pwl(0 0 {t_enable} 0 {t_enable + edge} {vdd_dig} {t_release} {vdd_dig} {t_release + edge} 0)
Vsig elem_p elem_sig 0

.control
set num_threads=1
save vsupply_vdd#branch vsupply_vccd#branch vdd_supply vccd_supply
tran 2n 6u 0 2n
let i_total = -(vsupply_vdd#branch + vsupply_vccd#branch)
let p_total = -(vsupply_vdd#branch * v(vdd_supply) + vsupply_vccd#branch * v(vccd_supply))
meas tran i_pd avg i_total from=1u to=2u
meas tran p_active avg p_total from=5.5u to=6u
let i_pd_ua = i_pd * 1e6
let p_active_mw = p_active * 1e3
echo "i_pd_ua = $&i_pd_ua"
echo "p_active_mw = $&p_active_mw"
.endc
.end
