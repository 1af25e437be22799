# Hoist

Hoist is a magnetoresistive read preamplifier channel for a multi-track tape drive controller on SKY130. A differential current-sense front end reads a 39 ohm MR element biased at 5.5 mA, with at most 3 nV/rtHz of input noise at 10 MHz and 31 dB of gain into the next stage. The element bias is an H-bridge, so the controller can reverse the head current with the dir pin, and the element's midpoint is held at 0.82 V by a bandgap-ratio reference, as a head shield wants. An OTA servo sets the low corner and holds the gates' common mode. Its transconductance is boosted while the channel wakes from power-down or changes direction, and dropped for reading, with 100 pF of on-chip MIM capacitance setting a low corner near 15 kHz. A wake sequencer in SystemVerilog enables the channel, sets its bias direction and holds the boost for hold_cycles periods of a 50 MHz clock, at a wake and again at every change of direction. With the default of 100 cycles the channel reads 2.07 us after its wake request, and 2.05 us after a dir edge, at every corner. Everything analog is hand-written SPICE on g5v0d10v5 devices, res_high_po resistors, cap_mim_m3_1 capacitors and the kit's parasitic PNPs, simulated in ngspice. The input stage core is drawn in Magic from the kit's device generators and simulated extracted. A Python model of the channel takes its parameters from block runs at each corner. The datasheet, doc/datasheet.md, gives the ports, modes, wake sequence and every figure with the run that made it.

## Block diagram

```
            flex 2 x (20 nH, 0.5 ohm)         x, y                     outp, outn
 element =========================> input_stage ------------> second_stage ======> next stage
 39 ohm            inp, inn   ^  ^     |   ^                   (A2 about 5.9)      1 pF a side
                              |  |     |   | sense x, y                            20 kohm across
                 element_bias |  +-----+---+-- servo_ota (g0 read / boost, CMFB, C_diff 100 pF)
   (H-bridge: 5.5 mA from inp to inn,   g1, g2          ^ vcm
    or from inn to inp with dir high)                    midpoint_ref (bandgap ratio, 0.82 V)
 bias_gen (iref 20 uA, en) feeds every block, three level_shift cells take en, boost and dir to vdd
```

| Block | File | What it does |
|---|---|---|
| bias_gen | netlist/bias_gen.spice | 10 uA branches from the bench reference, with iref clamped to vss in power-down |
| bias_filter | netlist/bias_filter.spice | RC filter on a bias line with its boost bypass pair, placed eleven times |
| element_bias | netlist/element_bias.spice | H-bridge of four cascoded 5.5 mA sources on two shared replicas; dir selects the diagonal, and each unselected source is clamped off behind its own filter |
| input_stage | netlist/input_stage.spice, layout/input_stage.tcl | drawn core: common-gate pair M1, M2 with cascodes, R_L loads, 4 mA bias sinks and 2 mA injection sources |
| input_bias | netlist/input_bias.spice | the input stage's mirror legs, replicas, filtered gate lines and power-down clamps |
| midpoint_ref, midpoint_core | netlist/midpoint_ref.spice, netlist/midpoint_core.spice | bandgap-ratio current (parasitic PNPs, an amplifier and its start-up) into a replica of XM1 on poly, filtered to vcm, the CMFB reference that places the element midpoint |
| servo_ota | netlist/servo_ota.spice | folded-cascode servo whose currents all scale by 336 between boost and read, with CMFB and C_diff |
| second_stage | netlist/second_stage.spice | degenerated NMOS pair with poly loads, output injection and a Widlar-biased tail |
| level_shift | netlist/level_shift.spice | 1.8 V logic to vdd, no static current, placed for en, boost and dir |
| hoist_channel | netlist/hoist_channel.spice | analog top: `vdd vccd vss iref en boost dir inp inn outp outn` |
| wake_sequencer | rtl/wake_sequencer.sv | wake and dir synchronisers, clock-gated state and hold counter on vccd; drives en, boost and dir, and restarts the hold on a change of direction |
| model | model/hoist_model.py | gain, band edges, noise, wake-up and the release kick from block parameters |

## Layout

The input stage core is drawn by `layout/input_stage.tcl`, a Magic script that places the kit's generators in common-centroid rows with a dummy at each end. M1 and M2 are eight units of 25 fingers a side in two rows (ABBAABBA over BAABBAAB), and the sinks, the loads and the degeneration resistors are interleaved the same way, the sink resistors as six units a side (ABBAABBAABBA). The injection sources are four units of 25 fingers of 16 um a side in one row (DABBAABBAD), and their cascodes five units of 10 fingers of 12 um. M3, M4 and the injection cascodes have five units a side, which cannot centre exactly, so their centroids sit 0.2 unit pitch apart. M1 to M4 have their bodies on their sources, so each unit sits in its own isolated p-well pocket inside one deep n-well tied to vdd. The deep n-well's guard ring is contacted on all four sides, and a vss p-tap ring surrounds it. Each row's nets run in bands of stacked metal2 and metal3 over its fingers, 3.6 um wide over the 4 mA pair, cascode and sink rows and 2.0 to 2.8 um over the 2 mA injection rows. The vdd and vss columns (8 um of metal4) stand left of the rows, where every row begins, with vdd labelled where its current enters, and the sink and injection source nets have columns there too. The core measures 411.5 x 263.0 um (108,214 um2).

![Drawn input stage core](doc/input_stage_layout.png)

`make layout` writes the GDS and a second extraction, `layout/extract.tcl`, to build/layout/. Magic extracts each finger as its own transistor, some 900 in the core, which made a wake run about thirteen times slower than the schematic. The second extraction flattens the cell as signoff does and merges parallel fingers into one device with `m`, and each merged device gets `mult = m` so that its single mismatch draw has the sigma of the whole array. Both configurations simulate the core from it (`extracted` in signoff/hoist.toml and signoff/input_stage.toml), and signoff's pex check holds it to the schematic and to Magic's own capacitance. It carries the same 10.4 pF as signoff's per-finger extraction, and release_error at fast_hot came out at 1.53 mV against 1.54 mV per finger (wake bench, extracted). `make layout-rc` extracts the core once more with Magic's wire resistance and runs the ac, noise and cmrr benches at tt on both extractions; it stays outside CI, because the resistor network gives every finger its own nodes (about 1,100 transistors and 9,200 resistors).

## Results

The datasheet holds the full table. In short, from the CI run of `signoff run signoff/hoist.toml` with the drawn input stage core extracted and the other blocks as schematics with estimated wire loads (the tt column gives the worst sample where a row has samples):

| Row (bench), unit | Limit | tt | Worst corner |
|---|---|---|---|
| noise_10meg (noise), nV/rtHz | at most 3 | 1.513 | 1.773 slow_hot |
| gain_10meg (ac), dB | 28 to 34 | 31.63 | 28.996 slow_hot, dir = 1, 33.45 fast_cold |
| f_high (ac), MHz | at least 50 | 86.34 | 76.34 fast_cold, dir = 1 |
| f_low (ac), kHz | at most 30 | 15.39 | 24.28 fast_cold |
| wake (wake, sequencer on transistors), us | at most 3 | 2.071 | 2.071 at every corner |
| cmrr_corners (cmrr, 30 samples a corner), dB | at least 40 | 49.38 (worst sample) | 45.89 slow_hot sample 26 |
| cmrr_reversed (cmrr, dir = 1, 30 samples a corner), dB | at least 40 | 45.67 (worst sample) | 43.18 fast_hot, dir = 1 sample 3 |
| cmrr_slow_hot_slow_passives (cmrr, 30 samples, slow_cold at 85 C), dB | at least 40 |  | 47.95 slow_cold at 85 C sample 20 |
| power_active (power), mW | at most 120 | 57.39 | 57.39 tt |
| current_pd (power, vdd and vccd, clocked sequencer and its clock pin), uA | at most 10 |  | 2.315 fast_hot on the kit's cell netlists, which carry no junction areas or wiring capacitance, so the figure is low |
| midpoint (midpoint, both directions), mV | 770 to 870 | 819.3 | 808.3 slow_cold, dir = 0, 832.4 fast_hot, dir = 1 |
| midpoint_start (midpoint_start), mV | at most 10 | 0.5706 | 1.219 slow_cold |
| midpoint_stability (midpoint_stab), deg | at least 60 | 84.66 | 69.16 fast_cold |
| psrr_100k (psrr, both directions), dB | at least 60 | 65.58 to 66.87 | 62.71 slow_hot, dir = 1 |
| psrr_10meg (psrr, both directions), dB | at least 60 | 64.9 to 67 | 62.27 fast_hot, dir = 1 |
| dir_change (dir_change, both ways), us | at most 3 | 2.05 | 2.05 tt, dir = 1 |
| dir_change_current (dir_change), mA | at least 5 | 5.538 | 5.408 slow_cold, dir = 0 |
| release_step (release, 30 samples at tt), mV | at most 1.5 | 1.435 (worst sample) | 1.435 tt sample 12 |
| release_step_reversed (release, dir = 1, 30 samples at tt), mV | at most 1.5 | 1.447 (worst sample) | 1.447 tt, dir = 1 sample 12 |
| release_error (wake), mV | at most 3.5 | 0.9296 | 1.887 fast_cold |
| wake_mismatch (wake_pulsed, 10 samples a corner), us | at most 3 | 2.07 (worst sample) | 2.07 in every sample |
| model_wake (model, released after 60 cycles), % | at most 15 | 0.2867 | 7.854 fast_hot |
| model_release (model), % | at most 15 | 12.93 | 12.93 tt |
| model_settle (model), % | at most 15 | 1.601 | 5.5 slow_hot |
| servo_stability, cmfb_stability (stab), deg | at least 60 | 82.67 to 86.31 | 79.66 fast_hot |
| wake_1us (wake), us, stretch | at most 1 | **2.071** | **2.071** at every corner |
| noise_500k (noise), nV/rtHz, stretch | at most 5 | 3.597 | 4.148 fast_hot |
| sequencer_bench (logic), failures | 0 | 0 (968,891 checks) | |
| flow_violations, slack_slow_ns, slack_fast_ns (flow) | 0, at least 0, at least 0 | | 0, 1.006, 0.145 |

Figures in bold miss their limit. The gain target of 29 to 33 dB, the supply-rejection target of 65 dB and the CMRR target of 45 dB in every sample are missed, and stand in signoff/pending. signoff/hoist.toml ends SIGNOFF PASS, with every row met and all four of its planted faults caught: a swapped servo sense pair (stab bench), a boost polarity slip at the channel top (model bench), a boost released one cycle late and a change of direction that does not restart the hold (both logic bench). signoff/input_stage.toml ends SIGNOFF OPEN, with zero DRC errors, an LVS match and its miswired-unit fault caught by LVS. Its one row, noise_10meg, is met at every corner but stays open because signoff holds it to layouts of every cell of its bench, and only the core is drawn.

### The sequencer in the channel benches

`make sequencer` synthesises rtl/wake_sequencer.sv with Yosys onto sky130_fd_sc_hd and writes it as a SPICE subcircuit (tools/yosys_spice.py) into build/sequencer. The wake and power benches run it at transistor level on vccd, with its clock, reset, wake request and direction request through 1 kohm and 200 ps edges and hold_cycles tied to 100 at its pins, so en, boost and dir come from real flip-flops and current_pd counts the sequencer with its clock running.

The wake bench stops the clock six cycles after ready and holds it low for the rest of the run. With the clock running, ngspice takes about 160 Newton iterations every clock period through the sequencer's 841 transistors, and 150 us of quiet window would add about two hours of CPU to each run. Over 10 us of quiet window with the clock running the output moved by at most 6 uV (fast_hot), but the full window and the tone are not simulated with the clock running. Even with the clock stopped a wake run with the sequencer takes about 450 s, so the 50 samples of wake_mismatch run on benches/wake_pulsed.sp, the same deck with en and boost from bench pulses at the sequencer's own edges. The power bench keeps its clock running throughout. Both decks with the sequencer use Gear integration, because with the trapezoidal rule the counter's flip-flops rang from step to step and skipped counts (see doc/failures.rst). doc/sequencer.md and doc/sequencer_spice.md describe the logic bench, the flow and these benches, and doc/model.md the model.

### Crossed corners

`make crossed` runs each block's shortest bench once at eleven crossings of the specification's ranges that the locked corners leave out, such as fast devices hot at 3.0 V or slow devices with slow passives (corners/crossed.toml, outside CI). Every row holds at every crossing. The first pass found two failures, the stab bench's operating point at ff, 3.0 V, 85 C and CMRR at ss, 3.0 V, 85 C with high poly resistance. Both were mended, and each case stays in CI as a row at the locked corner it differs from by one setting (cmfb_stability_low_supply and cmrr_slow_hot_slow_passives). doc/crossed_corners.md gives the crossings, the runs and their figures.

### CI time

.ci/run must stay under 10,000 s of CPU on an idle machine, so that it lands on a 2-core machine within 120 minutes. The last whole run, in a fresh clone with an empty HOME and a read-only copy of the shared documents beside it, took 23 min 4 s on 8 cores and 8,066 s of CPU (7,897 s user, 169 s system). The two runs before it, on the same netlists and benches, took 7,708 and 8,788 s, and the two before that, without the direction input and the model's short-hold runs, took 8,172 and 7,899 s. Before the three bench changes below CI took 10,712 and 12,863 s. The small-signal benches (ac, noise, cmrr, psrr) start from benches/nodesets.spice, the read-mode node voltages at slow_cold in both directions, which `make nodesets` writes from the op_seed bench and a test holds to the current netlists. From ngspice's junction start every operating point of the channel fell back to gmin stepping, about 2,700 Newton iterations, because the channel has more than one DC solution and direct Newton fails. From the nodesets the same solution comes in 12 to 35 iterations at every locked corner, where nodesets taken at tt or at a hot corner sent slow_cold back to gmin stepping. The 330 CMRR samples went from 2,587 to 686 s, and CMRR moved by 0.12 dB at most in 24 samples compared. The pulsed wake and direction change benches pace their steps every 4 ns over the wake and every 16 ns over the tone, in place of every 2 ns. That halves their points, and the release error moved by 0.02 mV at most. The wake bench with the sequencer keeps 2 ns while the clock runs, because at fast_hot its counter held boost for 102 cycles with 4 ns (doc/failures.rst), and takes a 100 ns step limit over the quiet window with Gear integration. The fast_hot power run ends after its power-down window, and only the power bench takes device bypass, which moved the wake figures by millivolts. The largest costs, as timed in the 8,788 s run, are the five wake runs with the sequencer on transistors (2,539 s, against 2,065 s before the direction input), the 50 pulsed wake samples (1,771 s), the power run at tt (568 s), the model bench's five corners (about 710 s, twice what they took before the release kick and the short-hold release run) and the 60 release samples (416 s), whose two operating points still step gmin, because a nodeset from read mode does not help the boost-mode op and would move release_step, 0.05 mV from its limit, by the op's own tolerance.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Magic, Netgen and KLayout, the SKY130 kit under `$PDK_ROOT`, and Icarus Verilog, Yosys, OpenROAD with OpenSTA and the OpenROAD flow scripts under `$FLOW_HOME`, and Python 3 with numpy, scipy and pytest (`.ci/run` installs the Python packages and stops if a tool is missing). `make plots` also needs matplotlib. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

```
make          # draws the input stage core, then runs signoff on every configuration in signoff/
make layout   # the drawn core and its extraction, in build/layout/
make layout-rc  # the core extracted with wire resistance, and ac, noise and cmrr at tt on both extractions
make test     # unit tests of the benches' measurement code, the model and the generators
make logic    # the sequencer's Icarus benches
make flow     # the sequencer through the stock ORFS flow, with sign-off timing at two corners
make crossed  # each block's shortest bench at the crossed corners, recorded in doc/crossed_corners.md
make headroom # vds - vdsat of the front end's sources and cascodes, for the datasheet's operating-point table
make nodesets # benches/nodesets.spice again, after any change to the netlists (make test fails until it is run)
make plots    # the datasheet's curves, after make signoff
```

`make sim BENCH=wake CORNER=tt` runs one bench at one corner while designing. `make plots` redraws the datasheet's PNG curves with doc/plots.py from the last signoff run and the built GDS (the layout picture through `$PYTHON_EXE`, which has the klayout module). `doc/design_review.rst` holds the reviews and the rows that cover each finding, and `doc/failures.rst` the design failures met on the way.
