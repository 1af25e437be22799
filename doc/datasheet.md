# Hoist MR read channel

Hoist reads one magnetoresistive element of a multi-track tape head. The element (39 ohm) is biased at 5.5 mA through an H-bridge, so the controller can reverse the head current with dir, and its midpoint is held at 0.82 V by a bandgap-ratio reference. Its resistance change appears as a differential voltage at outp and outn with about 31 dB of gain from 15 kHz to 86 MHz, at 1.5 nV/rtHz referred to the input at 10 MHz (tt). An OTA servo holds the input stage's two drain currents equal below the band and holds the gates' common mode at the midpoint reference. Its transconductance is boosted while the channel wakes or changes direction, so a channel that has been powered down is reading 2.07 us after its wake request, and 2.05 us after a dir edge.

The analog channel (hoist_channel) runs from vdd (3.0 to 3.6 V) and takes a 20 uA reference current. The wake sequencer (wake_sequencer) runs from vccd (1.6 to 1.95 V) on a 50 MHz clock and drives the channel's en and boost. Every figure below names the run that made it. Unless a figure says otherwise, it comes from `signoff run signoff/hoist.toml` with the input stage core drawn and extracted and the other blocks as schematics with estimated wire loads.

## Ports

| Pin | Block | Direction | Function |
|---|---|---|---|
| vdd | channel | supply | 3.0 to 3.6 V |
| vccd | both | supply | 1.6 to 1.95 V, the sequencer and the channel's level shifters. It must be up whenever vdd is: with vccd at 0 V the level shifters' outputs float and parts of the channel turn on. |
| vss | both | ground | |
| iref | channel | input | 20 uA reference current into the pin, clamped to vss in power-down |
| en | channel | input | enable, 1.8 V logic, from bias_en |
| boost | channel | input | servo boost, 1.8 V logic, from boost |
| dir | channel | input | bias direction, 1.8 V logic, from bias_dir; 0 drives the element from inp to inn, 1 from inn to inp |
| inp, inn | channel | analog | element ends through the flex; with dir = 0 inp gets the 5.5 mA source and inn the sink, with dir = 1 the other way round |
| outp, outn | channel | analog output | differential output into the next stage (1 pF a side and 20 kohm across) |
| clk | sequencer | input | 50 MHz |
| rst_n | sequencer | input | asynchronous reset, active low |
| wake | sequencer | input | wake request, asynchronous |
| dir | sequencer | input | bias direction request, asynchronous |
| hold_cycles[7:0] | sequencer | input | boost hold in clock periods, sampled when bias_en rises and at every change of direction (100 in every bench) |
| bias_en, bias_dir, boost | sequencer | output | to the channel's en, dir and boost |
| ready | sequencer | output | high once boost has been released |

## Modes

| Mode | en | boost | What the channel does |
|---|---|---|---|
| Power-down | 0 | x | Every mirror gate at its rail, g1 and g2 pulled to vss, iref clamped to vss, no static path from vdd or vccd. A reference left on keeps its 20 uA flowing into iref and through the clamp, so switch it off in power-down where that current counts. |
| Wake | 1 | 1 | Bias on, the servo's currents scaled up 336 times, the bias-line filters bypassed. |
| Read | 1 | 0 | The servo at its read transconductance, the filters in. |
| Direction change | 1 | 1 | dir flipped: the newly selected pair of bridge sources is released and charged through its own filter bypasses, the other pair clamped off, the servo boosted as in a wake. |

The sequencer makes the wake and direction-change modes. When wake rises it passes two synchroniser flip-flops, and dir passes two of its own, clocked from the first wake stage on. bias_en and boost rise together on the edge after dir is through, three clock edges after wake was first sampled, and bias_dir takes the direction. Boost is held for exactly hold_cycles clock periods and then falls on the same edge that raises ready. While bias_en is high, a change of the synchronised dir moves bias_dir and restarts the hold in the same way, also in the middle of a hold, so a direction change reaches the channel two clock edges after dir is first sampled. Dropping wake clears bias_en, boost and ready, a new wake starts the count again, a direction changed in power-down is loaded at the next enable without a second hold, and hold_cycles = 0 enables the channel or changes its direction with no boost at all. While wake is low only the synchroniser and the clock-gate latch see the clock, so only those cells draw from vccd in power-down.

## Wake-up

The sequence below is read from the wake bench at tt with the sequencer on transistors (edges at half swing) and from the model bench's block runs and its held channel run at tt, all with the extracted core (CI run). The model gives the bias start at 0.82 us after en at tt (0.68 to 0.94 us over the corners).

| Step | Time from the wake request | What sets it |
|---|---|---|
| wake rises | 0 (0.2 us in the benches) | the controller |
| bias_en and boost rise | 70 ns (0.27 us edge) | two wake synchroniser flip-flops, then the dir synchroniser's second flip-flop and one state edge, 3 to 4 clock periods |
| bias and the gates' common mode up | 0.89 us (t_start 0.82 us after en) | bias_gen charging the mirror lines, then the element current and the gates |
| C_diff slewed to its 0.22 V | 0.50 us of slewing (model) | C_diff dV over half the boosted tail (88.6 uA) |
| output within 5 mV of its boost-mode value | 1.56 us (1.59 us in the model) | settling at tau = 2 C / (A1 g0) = 39 ns |
| boost falls, ready rises | 2.07 us (2.27 us edge) | hold_cycles = 100 |
| output stays within 5 mV of its read value | 2.07 us | the release error (0.93 mV) decays with the read loop (tau 10 us) |

Note that the bias start and the slewing come one after the other, because M1 and M2 carry no current until the gates are up. Only the hold sets the wake time, since every step before it ends with some 0.5 us to spare at tt and 0.2 us at slow_cold and slow_hot (boosted settling of the transistors at 1.87 and 1.85 us).

![Wake-up at tt](wake.png)

The wake time is measured from the wake request until outp - outn stays within 5 mV of its read-mode operating point, and only the time after boost falls counts. The wake bench watches the output for 152 us after the release, five times the slowest read-mode time constant, and then reads a 10 MHz tone. With hold_cycles = 100 the output never leaves the window after the release at any corner, so the wake time is the hold plus the synchroniser, 2.071 us at every corner. The release itself moves the output by 0.93 to 1.89 mV over the corners (release_error), and under mismatch the shift between the boost and read equilibria stays under 1.45 mV in both directions (release_step and release_step_reversed, 30 samples at tt), close to its 1.5 mV. That shift was 0.87 mV before the bias reversal and the midpoint reference, and the cause of the rise has not been traced.

The hold must cover the boosted settling. The table gives the fewest hold cycles after which the model's output stays inside the window from the release on, with the boosted settling time of the model and of the transistors (model bench, CI run, extracted core, boost held from 0.27 us, times from the request at 0.2 us).

| Corner | Fewest hold cycles (model) | Boosted settling, model | Boosted settling, transistors | Difference |
|---|---|---|---|---|
| tt | 77 | 1.588 us | 1.563 us | 1.6% |
| slow_cold | 86 | 1.772 us | 1.867 us | 5.1% |
| slow_hot | 84 | 1.748 us | 1.850 us | 5.5% |
| fast_hot | 68 | 1.413 us | 1.390 us | 1.7% |
| fast_cold | 70 | 1.453 us | 1.439 us | 1.0% |

The default of 100 cycles leaves 14 cycles (0.28 us) over the model's worst corner, slow_cold. The model now settles a little early at the slow corners, so that margin is what covers it there. A shorter hold does not make the channel faster, because the error left at the release then decays with the read loop's 6.3 to 18 us time constant. The model's own check of that decay, a channel run released after 60 cycles, is in the model section below.

## Bias direction and the element midpoint

The element bias is an H-bridge of four cascoded sources. top_p pushes 5.5 mA into inp and top_n into inn, bottom_p pulls it out of inp and bottom_n out of inn. dir = 0 selects top_p and bottom_n, and dir = 1 selects top_n and bottom_p. Both tops run from one 1/25 replica and both bottoms from another, so the two directions carry the same current within the mirror mismatch. An unselected source has its gate and cascode gate clamped to its own rail behind its own filter, and that filter's boost bypass stays open, so the clamp never reaches the shared replica line. Static NOR gates on vdd combine en, boost and dir for each pair. Nothing switches in the element, signal or servo path.

The output's sign for a given change of the element's resistance follows dir. The channel does not invert it back, because that would put a switch in the signal path, so the controller takes the sign from the dir it drives.

The servo's common-mode feedback holds the mean of g1 and g2 at vcm. midpoint_ref makes vcm as a replica of XM1 on top of a poly resistor that carries a bandgap-ratio current: the VBE of the kit's parasitic PNPs and their delta-VBE, each over a resistor of the same poly. Because the replica matches XM1's gate-source voltage, the element midpoint (node mid of the benches) sits at that current times the resistor, with neither the poly sheet nor a temperature slope. The reference has its own start-up and draws nothing in power-down.

The midpoint in read mode, the error left at the release after a start from power-down, and the reference amplifier's loop phase margin (midpoint, midpoint_start and midpoint_stab benches, CI run, extracted core). Both directions give the same midpoint to 0.1 mV.

| Corner | Midpoint, mV (both directions) | Start-up error at the release, mV | Loop phase margin, deg |
|---|---|---|---|
| tt | 819.3 | 0.57 | 84.7 |
| slow_cold | 808.3 | 1.22 | 90.6 |
| slow_hot | 822.3 | 0.50 | 89.8 |
| fast_hot | 832.4 | 0.34 | 80.8 |
| fast_cold | 815.4 | 0.80 | 69.2 |

## Direction change

A direction change is a dir edge at the sequencer's input. The bench (dir_change) starts in read mode in one direction, drives the channel's dir and boost together at the clock edge where the sequencer moves bias_dir and raises boost (50 ns after the request), holds boost for 100 cycles and watches the output for 152 us after the release, as the wake bench does. It drives dir and boost from bench pulses at the sequencer's edges, because a run with the sequencer on transistors costs about ten times as much, and the logic bench checks those edges on the RTL.

At every corner the output stays within 5 mV of its new read value from the release on, so the time is the synchroniser and the hold, as for the wake. The new sources' current shows that the selected pair comes up during the hold (dir_change bench, CI run, extracted core).

| Corner | Direction change, dir 0 to 1 / 1 to 0, us | Least current of the new sources, last 0.5 us of the hold, mA |
|---|---|---|
| tt | 2.05 / 2.05 | 5.54 / 5.54 |
| slow_cold | 2.05 / 2.05 | 5.41 / 5.41 |
| slow_hot | 2.05 / 2.05 | 5.46 / 5.46 |
| fast_hot | 2.05 / 2.05 | 5.61 / 5.61 |
| fast_cold | 2.05 / 2.05 | 5.61 / 5.61 |

## Supply rejection

Supply rejection is the differential gain from the element against the gain from vdd, both at the output (psrr bench, .ac with the drive on the fixture's vdd source). The top sources' gate and cascode lines follow vdd through filter capacitors returned to vdd, and the replicas' legs are long or cascoded, so the element current hardly moves with vdd.

Figures are input-referred (psrr bench, CI run, extracted core). At 10 MHz vdd reaches the servo gates' common mode through the n-wells of the servo's output cascodes, inp and inn follow, and the bridge's unequal output admittances turn that common-mode move into a differential one, which is why the two directions differ. The pair cascode gate filters have eight units behind 0.25 Mohm, because with one unit behind 2 Mohm the drawn core's unequal wiring from x and y to the two gate lines (about 28 fF on the p side against 18 fF) added a difference between the sides that took fast_hot with dir = 1 down to 59.7 dB. At the crossings the least is 60.3 dB (doc/crossed_corners.md).

| Corner | 100 kHz, dir 0 / 1, dB | 10 MHz, dir 0 / 1, dB |
|---|---|---|
| tt | 66.9 / 65.6 | 67.0 / 64.9 |
| slow_cold | 65.5 / 64.7 | 67.6 / 65.7 |
| slow_hot | 63.6 / 62.7 | 64.1 / 62.6 |
| fast_hot | 64.3 / 63.1 | 64.1 / 62.3 |
| fast_cold | 67.9 / 66.3 | 67.6 / 65.3 |

## Operating points of the front end

vds - vdsat of every current source and cascode of the front end in read mode, with dir = 0 (headroom bench, schematic, `make headroom`). With dir = 1 the same figures move to the mirrored devices (top_n for top_p, bottom_p for bottom_n, and the n-side stage devices for the p-side ones).

| Device | tt | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| XMtop_p (element, top source) | 402 | 340 | 199 | 282 | 573 |
| XMtop_p_casc (its cascode) | 673 | 446 | 502 | 1017 | 808 |
| XMbottom_n (element, bottom sink) | 86 | 117 | 32 | 44 | 129 |
| XMbottom_n_casc (its cascode) | 156 | 114 | 187 | 187 | 106 |
| XM1 (input pair) | 232 | 245 | 163 | 207 | 291 |
| XM2 (input pair) | 242 | 255 | 173 | 216 | 300 |
| XM3 (pair cascode) | 1444 | 1085 | 1213 | 1775 | 1631 |
| XM4 (pair cascode) | 1659 | 1295 | 1425 | 1994 | 1849 |
| XMsink_p (stage sink) | 188 | 217 | 124 | 145 | 243 |
| XMsink_p_casc | 375 | 335 | 408 | 407 | 320 |
| XMsink_n | 177 | 205 | 113 | 134 | 230 |
| XMsink_n_casc | 157 | 121 | 193 | 186 | 100 |
| XMinject_p (injection) | 290 | 308 | 179 | 226 | 389 |
| XMinject_p_casc | 782 | 436 | 635 | 1144 | 905 |
| XMinject_n | 296 | 315 | 185 | 232 | 395 |
| XMinject_n_casc | 992 | 640 | 841 | 1357 | 1118 |

Every source and cascode is in saturation at every corner. The thinnest is the bottom sink's main device at slow_hot (32 mV), and the injection sources keep at least 179 mV.

## Electrical characteristics

Corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, high poly resistance and MIM capacitance), slow_hot (ss, 3.0 V, 85 C, low resistance, high capacitance), fast_hot (ff, 3.6 V, 85 C, both low) and fast_cold (ff, 3.6 V, 0 C, high resistance, low capacitance). The worst corner is the one nearest its limit.

Every row of the specification and of the project is below. Figures come from the CI run of `signoff run signoff/hoist.toml` with the input stage core extracted. The tt column gives the worst sample where a row has samples.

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
| flow_violations, slack_slow_ns, slack_fast_ns (flow) | 0, at least 0, at least 0 | | 0, 1.006 (ss_100C_1v60), 0.145 hold (ff_n40C_1v95) |
| gain_10meg_reversed, f_high_reversed, f_low_reversed, noise_10meg_reversed (ac and noise, dir = 1) | as the rows above | as dir = 0 | as dir = 0 to four digits |

Figures in bold miss their limit. The drawn core's own configuration (signoff/input_stage.toml) holds noise_10meg to the same 3 nV/rtHz, and its run gives the same figures.

Each block's shortest bench also ran at eleven crossings of the process, supply, temperature and passive ranges that the corners above leave out (`make crossed`, doc/crossed_corners.md). With the eight-unit pair cascode filters the ac, psrr and cmrr benches ran again there in both directions. Gain (28.83 to 33.72 dB), the band edges, supply rejection (60.3 dB or more) and CMRR (41.0 dB in the worst of 30 samples, fast devices hot at 3.6 V with slow passives and the bias reversed) hold at every crossing. The midpoint stayed within 806 to 826 mV at every crossing in the run before that change, which does not move it.

The model (model/hoist_model.py) takes its parameters from block runs at each corner and is compared with the transistors on three figures: the boosted settling above, the output error just after the release at the default hold, and the wake time of a channel released after 60 cycles. That hold is shorter than the boosted settling at every corner (the fewest hold cycles are 68 to 86), so the release leaves a large error, and both wake times are set by how the servo catches up in read mode and by the element bias settling through its read-mode filters. doc/model.md gives the terms (model bench, CI run, extracted core):

| Corner | Release error, model / transistors, mV | model_release | Wake after 60 cycles, model / transistors, us | model_wake |
|---|---|---|---|---|
| tt | -0.863 / -0.992 | 12.9% | 75.07 / 75.29 | 0.29% |
| slow_cold | -1.183 / -1.069 | 10.7% | 150.4 / 150.4 | 0.05% |
| slow_hot | -0.965 / -0.997 | 3.2% | 134.0 / 134.1 | 0.10% |
| fast_hot | -1.416 / -1.473 | 3.9% | 1.730 / 1.604 | 7.9% |
| fast_cold | -1.669 / -1.853 | 9.9% | 18.22 / 19.30 | 5.6% |

Its small-signal figures, beside the channel's in brackets (model bench and ac and noise benches, CI run, extracted core):

| Corner | Gain, dB | f_high, MHz | f_low, kHz | Noise at 10 MHz, nV/rtHz | Noise at 500 kHz, nV/rtHz |
|---|---|---|---|---|---|
| tt | 31.77 (31.63) | 78.01 (86.35) | 16.02 (15.39) | 1.502 (1.513) | 3.567 (3.597) |
| slow_cold | 33.33 (33.24) | 66.86 (77.8) | 16.84 (16.25) | 1.372 (1.38) | 3.251 (3.273) |
| slow_hot | 29.15 (29) | 84.76 (98.21) | 9.031 (8.675) | 1.754 (1.773) | 3.869 (3.899) |
| fast_hot | 29.26 (29.06) | 93.69 (99.5) | 13.45 (12.82) | 1.748 (1.768) | 4.104 (4.148) |
| fast_cold | 33.6 (33.45) | 72.83 (76.34) | 25.27 (24.28) | 1.379 (1.385) | 3.462 (3.499) |

The model reads the upper band edge 5 to 14% low, because the second stage's input conductance turns negative above about 30 MHz, which three real poles cannot show.

![Gain at the five corners](gain.png)

![Input noise at tt](noise.png)

## Sequencer implementation

The sequencer (rtl/wake_sequencer.sv) synthesises to 77 sky130_fd_sc_hd cells, 18 of them dfrtp_1, with the clock gate as a dlxtn_1 latch and an and2 gate. The stock ORFS flow places and routes it in a 50 um square at two corners, with the clock tree built on the gated clock only (flow bench). Its figures are in the table above. OpenSTA's power report of the routed netlist at ff_100C_1v95 gives 4.1 uA in power-down with the clock running (flow bench), where the power bench's synthesised netlist at fast_hot draws about 1.5 uA besides its clock buffer. The routed netlist adds hold buffers and the gated clock tree, and the report's corner is 15 C hotter, and most of the gap is the junction and wiring capacitance that the kit's cell netlists leave out.

In the channel benches the synthesised netlist runs at transistor level on vccd, with hold_cycles tied to 100 and its clock, reset, wake request and direction request through 1 kohm with 200 ps edges, and its bias_dir drives the channel's dir. The wake bench stops the clock six cycles after ready, because a running clock costs about 540 to 620 s of CPU for every 10 us of quiet window. Over 10 us with the clock running the output moved by at most 6 uV (fast_hot), but the full window is not simulated that way. The wake_mismatch samples run on a copy of the wake bench whose en and boost come from bench pulses at the sequencer's own edges (0.27 and 2.27 us), because a wake run with the sequencer takes about 450 s.

## Drawn input stage

![Drawn input stage core](input_stage_layout.png)

The input stage core (M1 and M2, their cascodes, the loads, the 4 mA sinks and the injection sources) is drawn common-centroid in Magic from the kit's device generators, with M1 to M4 in isolated p-well pockets whose bodies are tied to their sources. It measures 108,214 um2, passes the kit's KLayout DRC deck and Magic's full rules with zero errors, and matches its schematic in LVS (signoff run signoff/input_stage.toml). Every channel figure above is taken with it extracted. Its supply columns stand left of the rows, where every row begins, the deep n-well's ring is contacted on all four sides and a vss p-tap ring surrounds it. One run with Magic's wire resistance extracted as well (`make layout-rc`, tt, before the sink resistors went from four to six units a side) gave 30.52 dB of gain against 31.27 dB with capacitance only, 83.7 against 85.8 MHz, 56.7 against 58.8 dB of nominal CMRR and 1.60 against 1.49 nV/rtHz. Most of the 0.75 dB is sink current lost to the vss drop and about 4 ohm of source wiring, and Magic's resistor heads, which the kit's model already holds, make the figures slightly pessimistic.

## Open items

These stand in signoff/pending, and CI prints them.

- wake_1us (stretch) is missed: 2.07 us at every corner and sample, because the wake time is the hold of 100 cycles plus the synchronisers. Four attempts at a hold of 40 cycles, with a denser servo boost and the bias lines started from replicas, woke in 0.87 us at tt, fast_hot and fast_cold but not at slow_hot and slow_cold (doc/attempts/wake_1us.md).
- input_stage:spec:noise_10meg is held open by signoff until every cell of the noise bench is drawn. Only the input stage core is, and with it extracted the row is met at every corner.
- Three targets are missed: 65 dB of supply rejection, 45 dB of CMRR in every sample with the bias reversed, and 29 to 33 dB of gain at every corner.
- The wake-up and direction change within 1 us, the rest of the channel drawn and the macro of several channels are not built yet.
- The architecture's verification budget, a document outside this project, counts on device bypass saving 15% on a wake run. Bypass moved the wake figures by millivolts, so it is used on the power bench alone.
