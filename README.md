# Hoist

Hoist is a magnetoresistive read preamplifier channel for a multi-track tape drive controller on SKY130. A differential current-sense front end reads a 39 ohm MR element biased at 5.5 mA, with at most 3 nV/rtHz of input noise at 10 MHz and 31 dB of gain into the next stage. An OTA servo sets the low corner and the element's midpoint. Its transconductance is boosted while the channel wakes from power-down and dropped for reading, with 100 pF of on-chip MIM capacitance setting a low corner near 15 kHz. On the wake bench, which watches the output for 152 us after the boost is released, the output stays within 5 mV of its read-mode value from the release on, at every corner and in every mismatch sample, so the wake-up time is the boost hold itself, 2.04 us for hold_cycles = 100. Everything is hand-written SPICE on g5v0d10v5 devices, res_high_po resistors and cap_mim_m3_1 capacitors, simulated in ngspice. The input stage core is drawn in Magic from the kit's device generators and simulated extracted.

## Block diagram

```
            flex 2 x (20 nH, 0.5 ohm)         x, y                     outp, outn
 element =========================> input_stage ------------> second_stage ======> next stage
 39 ohm            inp, inn   ^  ^     |   ^                   (A2 about 5.9)      1 pF a side
                              |  |     |   | sense x, y                            20 kohm across
                 element_bias |  +-----+---+-- servo_ota (g0 read / boost, CMFB, C_diff 100 pF)
        (5.5 mA into inp, out of inn)    g1, g2
 bias_gen (iref 20 uA, en) feeds every block, two level_shift cells take en and boost to vdd
```

| Block | File | What it does |
|---|---|---|
| bias_gen | netlist/bias_gen.spice | 10 uA branches from the bench reference, with iref clamped to vss in power-down |
| bias_filter | netlist/bias_filter.spice | RC filter on a bias line with its boost bypass pair, placed eleven times |
| element_bias | netlist/element_bias.spice | cascoded 5.5 mA top source into inp and bottom sink out of inn |
| input_stage | netlist/input_stage.spice, layout/input_stage.tcl | drawn core: common-gate pair M1, M2 with cascodes, R_L loads, 4 mA bias sinks and 2 mA injection sources |
| input_bias | netlist/input_bias.spice | the input stage's mirror legs, replicas, filtered gate lines, vcm reference and power-down clamps |
| servo_ota | netlist/servo_ota.spice | folded-cascode servo whose currents all scale by 336 between boost and read, with CMFB and C_diff |
| second_stage | netlist/second_stage.spice | degenerated NMOS pair with poly loads, output injection and a Widlar-biased tail |
| level_shift | netlist/level_shift.spice | 1.8 V logic to vdd, no static current |
| hoist_channel | netlist/hoist_channel.spice | analog top: `vdd vccd vss iref en boost inp inn outp outn` |

## Layout

The input stage core is drawn by `layout/input_stage.tcl`, a Magic script that places the kit's generators in common-centroid rows with a dummy at each end. M1 and M2 are eight units of 25 fingers a side in two rows (ABBAABBA over BAABBAAB), and the sinks, the loads and the degeneration resistors are interleaved the same way. M3 and M4 have 25 fingers each, which cannot split into units that centre exactly, so they sit in five units a side with centroids 0.2 unit pitch apart. M1 to M4 have their bodies on their sources, so each unit sits in its own isolated p-well pocket inside one deep n-well tied to vdd. Each row's nets run in bands of stacked metal2 and metal3 over its fingers, 3.6 um wide over the 4 mA pair, cascode and sink rows and 1.2 um over the 2 mA injection rows, and each port is labelled on a 5 um metal4 column. The core measures 86,929 um2.

![Drawn input stage core](doc/input_stage_layout.png)

`make layout` writes the GDS and a second extraction, `layout/extract.tcl`, to build/layout/. Magic extracts each finger as its own transistor, some 900 in the core, which made a wake run about thirteen times slower than the schematic. The second extraction flattens the cell as signoff does and merges parallel fingers into one device with `m`, and each merged device gets `mult = m` so that its single mismatch draw has the sigma of the whole array. Both configurations simulate the core from it (`extracted` in signoff/hoist.toml and signoff/input_stage.toml), and signoff's pex check holds it to the schematic and to Magic's own capacitance. It carries the same 10.4 pF as signoff's per-finger extraction, and release_error at fast_hot came out at 1.53 mV against 1.54 mV per finger (wake bench, extracted).

## Results

Each row gives two figures at each corner: the channel with the drawn input stage extracted (first line, from `signoff run signoff/hoist.toml`) and the same channel on schematics only (second line, from `signoff sim signoff/hoist.toml ac noise cmrr power stab wake release --schematic`). The other blocks are schematic in both, with estimated wire loads. Corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C), slow_hot (ss, 3.0 V, 85 C), fast_hot (ff, 3.6 V, 85 C) and fast_cold (ff, 3.6 V, 0 C). The wake and power benches drive en and boost from bench pulses timed as the sequencer's, which is not built yet.

| Row (bench), unit | Limit | Netlist | tt | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|---|---|
| noise_10meg (noise), nV/rtHz | at most 3 | extracted | 1.46 | 1.34 | 1.72 | 1.71 | 1.34 |
| | | schematic | 1.48 | 1.36 | 1.74 | 1.73 | 1.36 |
| gain_10meg (ac), dB | 28 to 34 | extracted | 31.45 | 33.05 | 28.98 | 28.91 | 33.20 |
| | | schematic | 31.50 | 33.09 | 29.02 | 28.95 | 33.25 |
| f_high (ac), MHz | at least 50 | extracted | 85.7 | 77.1 | 97.0 | 98.6 | 75.9 |
| | | schematic | 87.8 | 78.9 | 99.4 | 101.4 | 77.8 |
| f_low (ac), kHz | at most 30 | extracted | 15.0 | 15.8 | 8.7 | 12.5 | 23.2 |
| | | schematic | 15.1 | 15.9 | 8.7 | 12.6 | 23.4 |
| wake (wake), us | at most 3 | extracted | 2.04 | 2.04 | 2.04 | 2.04 | 2.04 |
| | | schematic | 2.04 | 2.04 | 2.04 | 2.04 | 2.04 |
| read (wake), dB | 28 to 34 | extracted | 31.45 | 33.05 | 28.98 | 28.91 | 33.20 |
| | | schematic | 31.50 | 33.09 | 29.02 | 28.94 | 33.25 |
| release_error (wake), mV | at most 3.5 | extracted | 1.06 | 1.32 | 1.60 | 1.53 | 1.73 |
| | | schematic | 1.00 | 1.24 | 1.59 | 1.50 | 1.64 |
| servo_stability (stab), deg | at least 60 | extracted | 85.1 | 85.1 | 86.6 | 85.5 | 83.2 |
| | | schematic | 85.4 | 85.5 | 86.8 | 85.7 | 83.7 |
| cmfb_stability (stab), deg | at least 60 | extracted | 82.8 | 86.3 | 83.4 | 78.6 | 81.6 |
| | | schematic | 82.9 | 86.4 | 83.5 | 78.7 | 81.7 |
| power_active (power), mW | at most 120 | extracted | 56.5 | | | | |
| | | schematic | 56.5 | | | | |
| current_pd (power), uA | at most 10 | extracted | | | | 0.069 | |
| | | schematic | | | | 0.069 | |
| noise_500k (noise), nV/rtHz, stretch | at most 5 | extracted | 3.71 | 3.31 | 4.11 | 4.46 | 3.60 |
| | | schematic | 3.72 | 3.32 | 4.12 | 4.47 | 3.60 |
| wake_1us (wake), us, stretch | at most 1 | extracted | **2.04** | **2.04** | **2.04** | **2.04** | **2.04** |
| | | schematic | **2.04** | **2.04** | **2.04** | **2.04** | **2.04** |

The wake bench runs a 152 us quiet window after the release with a 15 ns step limit, and fine steps over the boost phase, the release and the 10 MHz tone that follows. The wake time is the last exit from the 5 mV window over the whole quiet window. After the release the output never leaves the window, so the figure equals the hold of 2.04 us at every corner and in every sample. The largest error after the release in the schematic runs was 2.2 mV (slow_cold, sample 8, at 9 us).

| Row under mismatch (bench), unit | Limit | Samples | Netlist | tt | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|---|---|---|
| cmrr_10meg and cmrr_corners (cmrr), dB, worst | at least 40 | 30 a corner | extracted | 51.7 | 41.3 | 49.7 | 51.2 | 52.1 |
| | | | schematic | 53.2 | 42.5 | 50.1 | 51.2 | 54.7 |
| release_step (release), mV, worst | at most 1.5 | 30 | extracted | 0.87 | | | | |
| | | | schematic | 1.31 | | | | |
| wake_mismatch (wake), us, range | at most 3 | 10 a corner | extracted | 2.04 | 2.04 | 2.04 | 2.04 | 2.04 |
| | | | schematic | 2.04 | 2.04 | 2.04 | 2.04 | 2.04 |

The drawn input stage has its own configuration, signoff/input_stage.toml, with zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match, and the planted fault of a miswired common-centroid unit caught by LVS. Its one row, noise_10meg, is met at every corner with the extracted core, but stays open because signoff holds a row of a drawn configuration to layouts of every cell its bench simulates, and only the core is drawn. Figures in bold miss their limit. They and the rows whose parts are not built yet (the Python model, the wake sequencer with its logic bench and flow) stand in `signoff/pending` with their reasons. The planted fault `tests/faults/swapped_servo_sense.patch` swaps the servo's sense inputs at the channel top, and the stab bench then reports a negative phase margin, so signoff counts it caught.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Magic, Netgen and KLayout, the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy, scipy and pytest (`.ci/run` installs the Python packages and stops if a tool is missing). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

```
make          # draws the input stage core, then runs signoff on every configuration in signoff/
make layout   # the drawn core and its extraction, in build/layout/
make test     # unit tests of the benches' measurement code
```

`make sim BENCH=wake CORNER=tt` runs one bench at one corner while designing. `$PYTHON_EXE layout/plot_layout.py` redraws `doc/input_stage_layout.png` from the built GDS (that Python has the klayout module). `doc/design_review.rst` holds the reviews and the rows that cover each finding, and `doc/failures.rst` the design failures met on the way.
