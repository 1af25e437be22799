Hoist power bench: power-down current with the sequencer clocked, then active power in read mode
.include ../netlist/hoist_channel.spice
.include fixture.spice
.include sequencer.spice

xchan vdd vccd vss iref en boost dir inp inn outp outn hoist_channel

* the direction requested at the sequencer's dir input, its bias_dir driving the channel
.param dir = 0
Vdir_request dir_request 0 {dir * vdd_dig}

* The wake request comes 2 us later than on the wake bench, so bias_en and boost
* rise at the 2.27 us clock edge and boost falls hold_cycles = 100 later, at 4.27 us.
.param t_request = 2.2u
.param clock_pulses = 0
Vwake wake_request 0 pwl(0 0 {t_request} 0 {t_request + 200p} {vdd_dig})
Vsig elem_p elem_sig 0

* Active power is specified at 3.3 V only. At any other supply the run ends after
* the power-down window, before the wake request, to avoid 4 us of the waking
* channel that no row reads.
.csparam t_stop = {abs(vdd - 3.3) < 1e-3 ? 6u : 2.1u}

* KLU and Gear integration for the sequencer's cells, as on the wake bench. Device
* bypass moved i_pd_ua by 0.5% at most and p_active_mw by 0.02%, and saved 17% of the
* CPU at tt and 25% at fast_hot. The wake benches run without it, because there it
* moved the read-mode output by millivolts.
.option klu method=gear bypass=1

.control
set num_threads=1
save vsupply_vdd#branch vsupply_vccd#branch vdd_supply vccd_supply en boost
tran 2n $&t_stop 0 2n
let i_vdd = -vsupply_vdd#branch
let i_vccd = -vsupply_vccd#branch
let i_total = i_vdd + i_vccd
let p_total = i_vdd * v(vdd_supply) + i_vccd * v(vccd_supply)
let enable = v(en)
let boost_level = v(boost)
set wr_singlescale
set wr_vecnames
wrdata power_tran.dat i_vdd i_vccd enable boost_level

* power-down over 50 clock periods, after the reset
meas tran i_pd avg i_total from=1u to=2u
meas tran i_pd_vccd avg i_vccd from=1u to=2u
let i_pd_ua = i_pd * 1e6
let i_pd_vccd_ua = i_pd_vccd * 1e6
echo "i_pd_ua = $&i_pd_ua"
echo "i_pd_vccd_ua = $&i_pd_vccd_ua"

* read mode, 1.25 us after boost falls
if t_stop > 5e-6
  meas tran p_active avg p_total from=5.5u to=6u
  let p_active_mw = p_active * 1e3
  echo "p_active_mw = $&p_active_mw"
end
.endc
.end
