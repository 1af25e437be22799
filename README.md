# Hoist

Hoist is a magnetoresistive read preamplifier channel for a multi-track tape drive controller on SKY130. A differential current-sense front end reads a 39 ohm MR element biased at 5.5 mA, with at most 3 nV/rtHz of input noise at 10 MHz and 31 dB of gain into the next stage. An OTA servo sets the low corner and the element's midpoint. Its transconductance is boosted while the channel wakes from power-down and dropped for reading, so the channel wakes in under 3 us with 100 pF of on-chip MIM capacitance setting a low corner near 15 kHz. Everything is hand-written SPICE on g5v0d10v5 devices, res_high_po resistors and cap_mim_m3_1 capacitors, simulated in ngspice.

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
| element_bias | netlist/element_bias.spice | cascoded 5.5 mA top source into inp and bottom sink out of inn |
| input_stage | netlist/input_stage.spice | common-gate pair M1, M2 with cascodes, 4 mA bias sinks, 2 mA injection, R_L loads, vcm replica |
| servo_ota | netlist/servo_ota.spice | folded-cascode servo whose currents all scale by 336 between boost and read, with CMFB and C_diff |
| second_stage | netlist/second_stage.spice | degenerated NMOS pair with poly loads, output injection and a Widlar-biased tail |
| level_shift | netlist/level_shift.spice | 1.8 V logic to vdd, no static current |
| hoist_channel | netlist/hoist_channel.spice | analog top: `vdd vccd vss iref en boost inp inn outp outn` |

## Results

Every figure below is from `signoff run signoff/hoist.toml` on the schematic netlists (no block is drawn yet), with the bench named in the first column. Corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C), slow_hot (ss, 3.0 V, 85 C), fast_hot (ff, 3.6 V, 85 C) and fast_cold (ff, 3.6 V, 0 C). The wake and power benches drive en and boost from bench pulses timed as the sequencer's, which is not built yet.

| Row (bench) | Limit | tt | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|---|
| noise_10meg (noise), nV/rtHz | at most 3 | 1.48 | 1.36 | 1.73 | 1.73 | 1.36 |
| gain_10meg (ac), dB | 28 to 34 | 31.49 | 33.10 | 29.00 | 28.92 | 33.24 |
| f_high (ac), MHz | at least 50 | 87.8 | 78.9 | 99.4 | 101.4 | 77.8 |
| f_low (ac), kHz | at most 30 | 15.1 | 16.0 | 8.7 | 12.6 | 23.5 |
| wake (wake), us | at most 3 | 2.045 | 2.040 | 2.059 | 2.046 | 2.040 |
| read (wake), dB | 28 to 34 | 31.48 | 33.10 | 28.99 | 28.92 | 33.24 |
| servo_stability (stab), deg | at least 60 | 85.5 | 85.5 | 86.9 | 85.8 | 83.7 |
| cmfb_stability (stab), deg | at least 60 | 110.4 | 121.1 | 86.0 | 91.9 | 120.7 |
| release_error (wake), mV | at most 3.5 | **5.14** | 2.88 | **6.24** | **7.12** | **3.80** |
| power_active (power), mW | at most 120 | 55.4 | | | | |
| current_pd (power), uA | at most 10 | | | | 0.069 | |
| noise_500k (noise), nV/rtHz, stretch | at most 5 | 3.77 | 3.34 | 4.18 | 4.56 | 3.65 |
| wake_1us (wake), us, stretch | at most 1 | **2.045** | **2.040** | **2.059** | **2.046** | **2.040** |

| Row under mismatch at tt (bench) | Limit | Samples | Worst | Range |
|---|---|---|---|---|
| cmrr_10meg (cmrr), dB | at least 40 | 30 | 47.8 | 47.8 to 53.5 |
| release_step (release), mV | at most 1.5 | 30 | **1.63** | 0.01 to 1.63 |
| wake_mismatch (wake), us | at most 3 | 10 | 2.045 | 2.040 to 2.045 |

Figures in bold miss their limit and stand in `signoff/pending` with their reasons, as do the rows whose parts are not built yet: the Python model (model_wake), the wake sequencer with its logic bench and flow (sequencer_bench, flow_violations, slack_slow, slack_fast), and the drawn input stage with its own configuration. The planted fault `tests/faults/swapped_servo_sense.patch` swaps the servo's sense inputs at the channel top, and the stab bench then reports a negative phase margin (about -93 degrees at tt), so signoff counts it caught.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy, scipy and pytest (`.ci/run` installs the Python packages). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

```
make          # runs signoff on every configuration in signoff/
make test     # unit tests of the benches' measurement code
```

`make sim BENCH=wake CORNER=tt` runs one bench at one corner while designing. `doc/design_review.rst` holds the review of the plan and the rows that cover each finding, and `doc/failures.rst` the design failures met on the way.
