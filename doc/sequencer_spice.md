# The sequencer at transistor level

The wake and power benches run the wake sequencer as the kit's standard cells, so en and boost reach the channel from real flip-flops, and the power-down current includes the sequencer's clock. `make sequencer` synthesises rtl/wake_sequencer.sv with Yosys onto sky130_fd_sc_hd (typical Liberty, the latch mapped through the flow's cells_latch_hd.v, no lpflow or probe cells) and writes build/sequencer/wake_sequencer.spice with `tools/yosys_spice.py`. The generator reads Yosys's JSON and takes each cell's pin order from the kit's sky130_fd_sc_hd.spice. Nothing it builds is committed, and `make signoff` builds it first.

The netlist holds 77 cells and 841 transistors: 18 dfrtp_1, the clock-gate latch (dlxtn_1) and its and2_0, and 57 gates of logic. Its ports come in this order:

| Port | Direction | Connection in the benches |
|---|---|---|
| vccd | supply | vccd, with VPWR and VPB of every cell |
| vss | ground | vss, with VGND and VNB of every cell |
| clk | input | 50 MHz, rising edges at 10 ns + k * 20 ns, through 1 kohm and a clkbuf_1 on vccd |
| rst_n | input | bench power-on reset, released at 0.1 us, through 1 kohm |
| wake | input | the wake request, through 1 kohm |
| dir | input | tied to vss |
| hold_cycles_7 to hold_cycles_0 | input | 100 (0110 0100), tied at the pins |
| bias_en | output | the channel's en |
| bias_dir | output | its own node, open (the channel's dir is driven by the deck) |
| boost | output | the channel's boost |
| ready | output | open |

signoff takes the cell from its `[[cell]]` entry in signoff/hoist.toml, whose `schematic` is the built file. It finds every sky130_fd_sc_hd cell under it in the kit's SPICE and simulates them with the corner's device models, as it does for our own cells. benches/sequencer.spice places the sequencer with its clock, reset and pins. The bench clock reaches clk through a sky130_fd_sc_hd__clkbuf_1 powered from vccd, as a clock driver on the chip would, so the charge of the sequencer's clock pins is drawn from vccd and counted in the power-down current. The buffer delays the clock edges by about 0.25 ns. The wake and power decks include the fixture as the other benches do, but drive neither en_drive nor boost_drive, so the fixture's 1 kohm resistors to en and boost carry no current and the sequencer's outputs drive the channel's pins directly.

The figures in the sections below were measured on the netlist before the direction input (70 cells, 764 transistors, 13 dfrtp_1), except the timing table and the power-down figures, which come from the CI run of the current one.

## Timing

The wake request rises at 0.2 us. The wake synchroniser takes it at the 0.21 and 0.23 us edges, the dir synchroniser samples at 0.23 and 0.25 us, bias_en and boost rise at the 0.27 us edge with bias_dir loaded, and boost falls 100 cycles later at the 2.27 us edge. Before the direction input bias_en rose one edge earlier (0.25 and 2.25 us). The wake bench prints the edges at half swing, and its post-processing fails a run whose boost is not held for 100 clock periods within 2 ns, or whose dir leaves its read-mode level after en rises.

| Corner (wake bench, extracted core, CI run) | en up, us | boost up, us | boost down, us | t_wake_us | release_error_mv |
|---|---|---|---|---|---|
| tt | 0.27095 | 0.27103 | 2.2709 | 2.071 | 0.930 |
| slow_cold | 0.27159 | 0.27171 | 2.2715 | 2.071 | 1.145 |
| slow_hot | 0.27138 | 0.27149 | 2.2713 | 2.071 | 0.969 |
| fast_hot | 0.27075 | 0.27083 | 2.2707 | 2.071 | 1.506 |
| fast_cold | 0.27073 | 0.27081 | 2.2707 | 2.071 | 1.887 |

t_wake is taken from the wake request, so it is 2.07 us, the hold of 2.0 us plus the 70 ns of the synchronisers. In the first run with the direction input the synthesised netlist raised bias_en one edge early and loaded a stale direction with dir = 1 (doc/failures.rst), which the gate_seen flip-flop mended.

## Clock stopped after ready

The wake bench stops the clock after 120 pulses, six cycles after ready, and holds it low from 2.4 us to the end of the run. Every running clock edge switches the synchroniser, the latch and the gated flip-flops (11 before the direction input, 16 now), and ngspice needs about 160 Newton iterations for each clock period, each of which loads all of the about 950 transistors of the sequencer and the channel. The cost was measured with copies of the wake deck that end 10 us after the release, once with the clock stopped as in the deck and once with it running to the end (CPU seconds, one thread):

| Corner and netlist | Clock stopped | Clock running | Per 10 us of clocked quiet window | For 150 us |
|---|---|---|---|---|
| tt, extracted core | 290 | 828 | 538 | 8070 |
| tt, schematic | 274 | 736 | 462 | 6930 |
| fast_hot, extracted core | 315 | 938 | 623 | 9350 |
| fast_hot, schematic | 295 | 910 | 616 | 9230 |

A whole wake run with the clock stopped takes about 580 s (tt, slow_hot and fast_hot, extracted core) and 525 s (fast_hot, schematic), so a running clock would make it about fifteen times longer. Over the clocked 10 us the output differed from the stopped-clock run by at most 6 uV (fast_hot) and 3 uV (tt), so the read-mode switching of the flip-flops, whose current returns through the shared vss, hardly reaches the output. The full quiet window and the tone are still not simulated with the clock running. The stopped clock is a bench choice, and the sequencer itself is unchanged. The power bench keeps its clock running throughout.

## Numerics

Both decks use `.option klu method=gear`. KLU factors the larger matrix about five times faster than the default solver, and neither deck runs .noise, which KLU breaks. Gear integration is needed because with the trapezoidal rule at steps of 1 to 2 ns the flip-flops' nodes ring from step to step, and the hold counter skipped counts at tt (see the design failures). Gear changed the channel's figures very little. On the wake bench at fast_hot with the schematic netlist, release_error was 1.524 mV with the trapezoidal rule and 1.496 mV with Gear, and read_gain_db was 28.94 dB in both.

Device bypass is off in ngspice unless a deck sets `.option bypass=1`. With it, a transistor keeps its last model evaluation (currents, conductances and charges) while every terminal voltage has moved by less than reltol of its value plus vntol and its predicted current by less than reltol plus abstol. We tried it on every long transient, against runs without it on the schematic netlist:

| Bench and corner | Figure | Without bypass | With bypass |
|---|---|---|---|
| wake, tt | out_read_mv | 0.2205 | 1.573 |
| wake, tt | release_error_mv | 1.297 | 1.385 |
| wake, tt | read_gain_db | 31.31 | 30.49 |
| wake, tt | t_en_rise_us, t_boost_fall_us | 0.25107, 2.2508 | 0.25082, 2.2508 |
| wake_pulsed, tt | t_wake_us, release_error_mv | 2.05, 1.283 | 58.87, 6.274 |
| wake_pulsed, fast_hot | out_read_mv, release_error_mv | 0.2167, 1.867 | 63.01, 66.64 |
| model, tt | t_wake_spice_us | 2.05 | 32.79 |
| power, tt | i_pd_ua, p_active_mw | 1.8837, 56.450 | 1.8834, 56.438 |
| power, fast_hot | i_pd_ua | 2.3023 | 2.3128 |

A bypassed transistor keeps a current that may be off by reltol of its value, up to 4 uA in a 4 mA device of the front end, and at the channel's gain that is millivolts at the output. At tt the wake output with bypass sits up to 4.9 mV off zero in the last 0.25 us of boost and wanders up to 3.9 mV from its read-mode value over the quiet window, against 0.14 and 0.13 mV without it. So bypass is off on the wake, pulsed wake and model benches. The power bench keeps it, because its figures are supply-current averages that moved by 0.5% at most, and it saved 17% of the CPU of a tt run (397 against 476 s, both runs at once on the same machine) and 25% at fast_hot.

## Power-down current

| Corner (power bench, CI run) | i_pd_ua | vccd share, uA | clock buffer and pins, uA | p_active_mw |
|---|---|---|---|---|
| fast_hot | 2.315 | 2.234 | 0.73 | not run |
| tt | 1.881 | 1.876 | 0.82 | 57.39 |

The sequencer in these runs is made of the kit's sky130_fd_sc_hd SPICE cell netlists, which carry no junction areas or wiring capacitance, so the power-down figures are low.

The clock buffer column was measured before the direction input. The power bench runs the shared timing 2 us later: the wake request rises at 2.2 us, bias_en and boost at the 2.27 us edge, and boost falls at 4.27 us. Power-down current is the average from 1 to 2 us, 50 clock periods after the reset, and active power the average from 5.5 to 6 us. The vccd current is the sequencer's and its clock buffer's, since the level shifters draw none in either state. At fast_hot it is 2.23 uA against the 5 uA budget, because only the two wake synchroniser flip-flops, the latch and the gate see the clock while wake is low. The clock buffer column is the rise over the same run without bypass and with the clock driven straight from the bench source. At fast_hot it equals the charge of the 7.5 fF of clock pins at 1.95 V and 50 MHz (0.73 uA), and at tt the buffer's own switching takes it above the pins' 0.68 uA. In read mode, with all 13 flip-flops of the netlist before the direction input clocked, vccd drew about 10 uA at fast_hot.

Active power is specified at 3.3 V, so the deck runs to 6 us only at that supply. At any other supply, fast_hot included, .csparam sets the stop time to 2.1 us, after the power-down window and before the wake request, and the deck prints no p_active_mw. That cut the fast_hot run from 387 to 124 s of CPU (schematic, without bypass), and to about 90 s with bypass. Note that `signoff sim ... power --corner tt,fast_hot` then reports power_active as not measured at fast_hot, because --corner replaces each row's own corners. Without --corner each row keeps its own, and both rows are met (power_active 57.39 mW at tt, current_pd 2.315 uA at fast_hot, CI run).

## Mismatch samples and CI time

The wake_mismatch row runs its 50 samples (10 at each corner) on the pulsed wake bench, benches/wake_pulsed.sp, which is the wake bench with en and boost from bench pulses through 1 kohm at 0.27 and 2.27 us, the sequencer's own edges, and dir from the bench. Its quiet window, tone and post-processing are those of the wake bench. A run takes about 35 s (tt, extracted core, CI run), where the wake bench with the sequencer takes about 450 s, and 55 runs of the latter would need about 25,000 CPU seconds, close to an hour on 8 cores. The wake bench with the sequencer keeps the nominal rows at every corner (wake, release_error, read, read_typical and wake_1us). Against the bench pulses of before, CI gains about 2,500 CPU seconds for those five runs and about 900 for the two power runs, some 7 minutes on 8 cores. At tt on the extracted core the two benches agree within 0.06 mV of release_error (1.007 mV with the sequencer, 1.063 mV with pulses), with t_wake_us 2.051 and 2.05 and read_gain_db 31.45 in both. The ten fast_hot samples of the pulsed bench (extracted core) took 542 CPU seconds in all, and each gave t_wake_us = 2.05 with release_error from 0.96 to 2.07 mV.
