# Hoist MR read channel

Hoist reads one magnetoresistive element of a multi-track tape head. The element (39 ohm) is biased at 5.5 mA through an H-bridge, so the controller can reverse the head current with dir, and its midpoint is held at 0.82 V by a bandgap-ratio reference. Its resistance change appears as a differential voltage at outp and outn with about 31 dB of gain from 15 kHz to 86 MHz, at 1.5 nV/rtHz referred to the input at 10 MHz (tt). An OTA servo holds the input stage's two drain currents equal below the band and holds the gates' common mode at the midpoint reference. Its transconductance is boosted while the channel wakes or changes direction, so a channel that has been powered down is reading 2.05 us after its wake request, and 2.05 us after a dir edge.

The analog channel (hoist_channel) runs from vdd (3.0 to 3.6 V) and takes a 20 uA reference current. The wake sequencer (wake_sequencer) runs from vccd (1.6 to 1.95 V) on a 50 MHz clock and drives the channel's en and boost. Every figure below names the run that made it. Unless a figure says otherwise, it comes from `signoff run signoff/hoist.toml` with the input stage core drawn and extracted and the other blocks as schematics with estimated wire loads.

## Ports

| Pin | Block | Direction | Function |
|---|---|---|---|
| vdd | channel | supply | 3.0 to 3.6 V |
| vccd | both | supply | 1.6 to 1.95 V, the sequencer and the channel's level shifters |
| vss | both | ground | |
| iref | channel | input | 20 uA reference current into the pin, clamped to vss in power-down |
| en | channel | input | enable, 1.8 V logic, from bias_en |
| boost | channel | input | servo boost, 1.8 V logic, from boost |
| dir | channel | input | bias direction, 1.8 V logic; 0 drives the element from inp to inn, 1 from inn to inp |
| inp, inn | channel | analog | element ends through the flex; with dir = 0 inp gets the 5.5 mA source and inn the sink, with dir = 1 the other way round |
| outp, outn | channel | analog output | differential output into the next stage (1 pF a side and 20 kohm across) |
| clk | sequencer | input | 50 MHz |
| rst_n | sequencer | input | asynchronous reset, active low |
| wake | sequencer | input | wake request, asynchronous |
| hold_cycles[7:0] | sequencer | input | boost hold in clock periods, sampled when bias_en rises (100 in every bench) |
| bias_en, boost | sequencer | output | to the channel's en and boost |
| ready | sequencer | output | high once boost has been released |

## Modes

| Mode | en | boost | What the channel does |
|---|---|---|---|
| Power-down | 0 | x | Every mirror gate at its rail, g1 and g2 pulled to vss, iref clamped to vss, no static path. |
| Wake | 1 | 1 | Bias on, the servo's currents scaled up 336 times, the bias-line filters bypassed. |
| Read | 1 | 0 | The servo at its read transconductance, the filters in. |
| Direction change | 1 | 1 | dir flipped: the newly selected pair of bridge sources is released and charged through its own filter bypasses, the other pair clamped off, the servo boosted as in a wake. |

The sequencer makes the wake mode. When wake rises it passes two synchroniser flip-flops, and on the next clock edge bias_en and boost rise together. Boost is held for exactly hold_cycles clock periods and then falls on the same edge that raises ready. Dropping wake clears all three outputs on the next clock edge, a new wake starts the count again, and hold_cycles = 0 enables the channel with no boost at all. While wake is low only the synchroniser and the clock-gate latch see the clock, so the sequencer draws about 1.5 uA from vccd in power-down at fast_hot.

## Wake-up

The sequence below is read from the wake bench at tt with the sequencer on transistors (edges at half swing) and from the model bench's block runs and its held channel run at tt, all with the extracted core.

| Step | Time from the wake request | What sets it |
|---|---|---|
| wake rises | 0 (0.2 us in the benches) | the controller |
| bias_en and boost rise | 50 ns (0.25 us edge) | two synchroniser flip-flops and one state edge, 2 to 3 clock periods |
| bias and the gates' common mode up | 1.07 us (t_start 1.02 us after en) | bias_gen charging the mirror lines, then the element current and the gates |
| C_diff slewed to its 0.22 V | 1.55 us (0.49 us of slewing) | C_diff dV over half the boosted tail (88.6 uA) |
| output within 5 mV of its boost-mode value | 1.71 us | settling at tau = 2 C / (A1 g0) = 40 ns |
| boost falls, ready rises | 2.05 us (2.25 us edge) | hold_cycles = 100 |
| output stays within 5 mV of its read value | 2.05 us | the release error (1.3 mV) decays with the read loop (tau 10.2 us) |

Note that the bias start and the slewing come one after the other, because M1 and M2 carry no current until the gates are up. Only the hold sets the wake time, since every step before it ends with some 0.3 us to spare at tt and 0.2 us at slow_hot (boosted settling of the transistors at 1.82 us).

![Wake-up at tt](wake.png)

The wake time is measured from the wake request until outp - outn stays within 5 mV of its read-mode operating point, and only the time after boost falls counts. The wake bench watches the output for 152 us after the release, five times the slowest read-mode time constant, and then reads a 10 MHz tone. With hold_cycles = 100 the output never leaves the window after the release at any corner, so the wake time is the hold plus the synchroniser. The release itself moves the output by 1.3 to 2.0 mV over the corners (release_error), and under mismatch the shift between the boost and read equilibria stays under 0.87 mV (release_step, 30 samples at tt).

The hold must cover the boosted settling. The table gives the fewest hold cycles after which the model's output stays inside the window from the release on, with the boosted settling time of the model and of the transistors (model bench, extracted core, boost held from 0.25 us, times from the request at 0.2 us). The model settles a little later than the transistors at every corner, so its minimum hold errs long.

| Corner | Fewest hold cycles (model) | Boosted settling, model | Boosted settling, transistors | Difference |
|---|---|---|---|---|
| tt | 85 | 1.742 us | 1.708 us | 2.0% |
| slow_cold | 92 | 1.871 us | 1.806 us | 3.6% |
| slow_hot | 95 | 1.937 us | 1.823 us | 6.2% |
| fast_hot | 81 | 1.658 us | 1.615 us | 2.6% |
| fast_cold | 79 | 1.611 us | 1.600 us | 0.7% |

The default of 100 cycles leaves five cycles (0.10 us) over the model's worst corner, slow_hot. A shorter hold does not make the channel faster, because the error left at the release then decays with the read loop's 6.5 to 18 us time constant.

## Electrical characteristics

Corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, high poly resistance and MIM capacitance), slow_hot (ss, 3.0 V, 85 C, low resistance, high capacitance), fast_hot (ff, 3.6 V, 85 C, both low) and fast_cold (ff, 3.6 V, 0 C, high resistance, low capacitance). The worst corner is the one nearest its limit.

Every row of the specification is below, with the project's own rows after them. Figures come from `signoff run signoff/hoist.toml` (extracted input stage core) unless the source column says otherwise.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Input noise at 10 MHz (noise_10meg) | at most 3 nV/rtHz | 1.47 | 1.74 at slow_hot | noise bench, extracted |
| Gain at 10 MHz (gain_10meg) | 28 to 34 dB | 31.26 | 28.65 at slow_hot, 33.06 at fast_cold | ac bench, extracted |
| Upper -3 dB point (f_high) | at least 50 MHz | 86.1 | 76.2 at fast_cold | ac bench, extracted |
| Lower -3 dB point, read mode (f_low) | at most 30 kHz | 14.5 | 22.6 at fast_cold | ac bench, extracted |
| Wake-up with the sequencer (wake) | at most 3 us | 2.051 | 2.051 at tt, slow_cold and slow_hot | wake bench with the sequencer on transistors, extracted |
| CMRR at 10 MHz under mismatch (cmrr_10meg, 30 samples at tt) | at least 40 dB | 51.7 (worst sample) | 51.7 at tt | cmrr bench, extracted |
| Active power (power_active, tt only) | at most 120 mW | 56.4 | | power bench with the sequencer, extracted |
| Power-down current, vdd and vccd (current_pd, fast_hot only) | at most 10 uA | | 1.57 at fast_hot (1.51 of it from vccd) | power bench with the sequencer clocked, extracted |
| Input noise at 500 kHz (noise_500k, stretch) | at most 5 nV/rtHz | 3.76 | 4.55 at fast_hot | noise bench, extracted |
| Wake-up within 1 us (wake_1us, stretch) | at most 1 us | **2.051** | **2.051** at tt, missed | wake bench, extracted |
| Model wake time against the transistors' (model_wake) | at most 15% | 0 | 0 at every corner | model bench, model and extracted |
| Tone gain after wake-up (read_typical, read) | 28 to 34 dB | 31.26 | 28.65 at slow_hot | wake bench, extracted |
| Servo differential phase margin (servo_stability) | at least 60 deg | 85.0 | 83.0 at fast_cold | stab bench, extracted |
| Servo common-mode phase margin (cmfb_stability) | at least 60 deg | 82.1 | 77.9 at fast_hot | stab bench, extracted |
| Sequencer bench failures (sequencer_bench) | 0 | 0 | | logic bench, Icarus on the RTL (609,134 checks) |
| Sequencer routing and antenna violations (flow_violations) | 0 | 0 | | flow bench, routed layout |
| Worst slack at the slow corner, 5% derate (slack_slow) | at least 0 ns | | 1.089 | flow bench, ss_100C_1v60, routed with parasitics |
| Worst slack at the fast corner, 5% derate (slack_fast) | at least 0 ns | | 0.152 (hold) | flow bench, ff_n40C_1v95, routed with parasitics |
| Equilibrium shift between boost and read (release_step, 30 samples at tt) | at most 1.5 mV | 0.87 (worst sample) | | release bench, extracted |
| Output error just after the release (release_error) | at most 3.5 mV | 1.35 | 2.04 at slow_hot | wake bench with the sequencer, extracted |
| Wake-up under mismatch (wake_mismatch, 10 samples a corner) | at most 3 us | 2.05 | 2.05 in all 50 samples | pulsed wake bench, extracted |
| CMRR under mismatch at every corner (cmrr_corners, 30 samples a corner) | at least 40 dB | 51.7 | 44.3 at slow_hot (sample 16) | cmrr bench, extracted |
| CMRR under mismatch at slow_cold heated to 85 C (cmrr_slow_hot_slow_passives, 30 samples) | at least 40 dB | | 41.7 (sample 13) | cmrr bench, extracted |
| Common-mode phase margin at fast_hot with vdd at 3.0 V (cmfb_stability_low_supply) | at least 60 deg | | 77.8 | stab bench, extracted |
| Model boosted settling against the transistors' (model_settle) | at most 15% | 2.0 | 6.2 at slow_hot | model bench, model and extracted |

Figures in bold miss their limit. The drawn core's own configuration (signoff/input_stage.toml) holds noise_10meg to the same 3 nV/rtHz, and its run gives the same figures.

Each block's shortest bench also ran once at eleven crossings of the process, supply, temperature and passive ranges that the corners above leave out (`make crossed`, doc/crossed_corners.md). Every row holds at each of them. The thinnest are gain, 28.37 dB at ff, 3.0 V and 85 C, and CMRR, 40.2 dB in the worst of 30 samples at ff, 3.0 V and 85 C with high poly resistance.

The model (model/hoist_model.py) takes its parameters from block runs at each corner and is compared with the transistors on the wake and settling times above. Its small-signal figures, beside the channel's (model bench and ac and noise benches, extracted core):

| Corner | Gain, dB | f_high, MHz | f_low, kHz | Noise at 10 MHz, nV/rtHz | Noise at 500 kHz, nV/rtHz |
|---|---|---|---|---|---|
| tt | 31.37 (31.26) | 77.8 (86.1) | 15.7 (14.5) | 1.46 (1.47) | 3.71 (3.76) |
| slow_cold | 32.91 (32.87) | 66.8 (77.5) | 16.5 (15.4) | 1.34 (1.34) | 3.29 (3.32) |
| slow_hot | 28.82 (28.65) | 84.6 (97.8) | 8.9 (8.3) | 1.72 (1.74) | 4.14 (4.19) |
| fast_hot | 28.89 (28.67) | 93.1 (99.3) | 13.2 (12.0) | 1.71 (1.73) | 4.47 (4.55) |
| fast_cold | 33.15 (33.06) | 72.5 (76.2) | 24.6 (22.6) | 1.34 (1.34) | 3.57 (3.63) |

The model reads the upper band edge 5 to 14% low, because the second stage's input conductance turns negative above about 30 MHz, which three real poles cannot show.

![Gain at the five corners](gain.png)

![Input noise at tt](noise.png)

## Sequencer implementation

The sequencer (rtl/wake_sequencer.sv) synthesises to 74 sky130_fd_sc_hd cells, 13 of them dfrtp_1, with the clock gate as a dlxtn_1 latch and an and2 gate. The stock ORFS flow places and routes it in a 50 um square at two corners, with the clock tree built on the gated clock only (flow bench). Its figures are in the table above. OpenSTA's power report of the routed netlist at ff_100C_1v95 gives 3.9 uA in power-down with the clock running (flow bench), where the power bench's synthesised netlist at fast_hot draws 1.5 uA. The routed netlist adds hold buffers and the gated clock tree, and the report's corner is 15 C hotter, but the gap has not been traced further.

In the channel benches the synthesised netlist runs at transistor level on vccd, with hold_cycles tied to 100 and its clock, reset and wake request through 1 kohm with 200 ps edges. The wake bench stops the clock seven cycles after ready, because a running clock costs about 540 to 620 s of CPU for every 10 us of quiet window. Over 10 us with the clock running the output moved by at most 6 uV (fast_hot), but the full window is not simulated that way. The wake_mismatch samples run on a copy of the wake bench whose en and boost come from bench pulses at the sequencer's own edges (0.25 and 2.25 us), because a wake run with the sequencer takes about 580 s.

## Drawn input stage

![Drawn input stage core](input_stage_layout.png)

The input stage core (M1 and M2, their cascodes, the loads, the 4 mA sinks and the injection sources) is drawn common-centroid in Magic from the kit's device generators, with M1 to M4 in isolated p-well pockets whose bodies are tied to their sources. It measures 108,214 um2, passes the kit's KLayout DRC deck and Magic's full rules with zero errors, and matches its schematic in LVS (signoff run signoff/input_stage.toml). Every channel figure above is taken with it extracted. Its supply columns stand left of the rows, where every row begins, the deep n-well's ring is contacted on all four sides and a vss p-tap ring surrounds it. One run with Magic's wire resistance extracted as well (`make layout-rc`, tt, before the sink resistors went from four to six units a side) gave 30.52 dB of gain against 31.27 dB with capacitance only, 83.7 against 85.8 MHz, 56.7 against 58.8 dB of nominal CMRR and 1.60 against 1.49 nV/rtHz. Most of the 0.75 dB is sink current lost to the vss drop and about 4 ohm of source wiring, and Magic's resistor heads, which the kit's model already holds, make the figures slightly pessimistic.

## Open items

These stand in signoff/pending, and CI prints them.

- wake_1us (stretch) is missed: 2.05 us at every corner and sample, because the wake time is the hold of 100 cycles plus the synchroniser.
- input_stage:spec:noise_10meg is held open by signoff until every cell of the noise bench is drawn. Only the input stage core is, and with it extracted the row is met at every corner.
- The CPU of .ci/run is over its budget of 10,000 s (README, section CI time).
- Three targets are missed: 65 dB of supply rejection with the bias reversed, 45 dB of CMRR in every sample, and 29 to 33 dB of gain at every corner.
- The sequencer's direction input, the wake-up and direction change within 1 us, the model's release kick, the rest of the channel drawn and the macro of several channels are not built yet.
- The architecture's verification budget, a document outside this project, counts on device bypass saving 15% on a wake run. Bypass moved the wake figures by millivolts, so it is used on the power bench alone.
