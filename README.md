# Hoist

Hoist is a magnetoresistive read preamplifier channel for a multi-track tape drive controller on SKY130. A differential current-sense front end reads a 39 ohm MR element biased at 5.5 mA, with at most 3 nV/rtHz of input noise at 10 MHz and 31 dB of gain into the next stage. An OTA servo sets the low corner and the element's midpoint. Its transconductance is boosted while the channel wakes from power-down and dropped for reading, so the channel wakes in under 3 us with 100 pF of on-chip MIM capacitance setting a low corner near 16 kHz. Everything is hand-written SPICE on g5v0d10v5 devices, res_high_po resistors and cap_mim_m3_1 capacitors, simulated in ngspice.

## Block diagram

```
            flex 2 x (20 nH, 0.5 ohm)         x, y                     outp, outn
 element =========================> input_stage ------------> second_stage ======> next stage
 39 ohm            inp, inn   ^  ^     |   ^                   (A2 about 5.7)      1 pF a side
                              |  |     |   | sense x, y                            20 kohm across
                 element_bias |  +-----+---+-- servo_ota (g0 read / boost, CMFB, C_diff 100 pF)
        (5.5 mA into inp, out of inn)    g1, g2
 bias_gen (iref 20 uA, en) feeds every block; two level_shift cells take en and boost to vdd
```

| Block | File | What it does |
|---|---|---|
| bias_gen | netlist/bias_gen.spice | 10 uA branches from the bench reference; clamps iref to vss in power-down |
| element_bias | netlist/element_bias.spice | cascoded 5.5 mA top source into inp and bottom sink out of inn |
| input_stage | netlist/input_stage.spice | common-gate pair M1, M2 with cascodes, 4 mA bias sinks, 2 mA injection, R_L loads, vcm replica |
| servo_ota | netlist/servo_ota.spice | folded-cascode servo whose currents all scale by 336 between boost and read, with CMFB and C_diff |
| second_stage | netlist/second_stage.spice | degenerated NMOS pair with poly loads |
| level_shift | netlist/level_shift.spice | 1.8 V logic to vdd, no static current |
| hoist_channel | netlist/hoist_channel.spice | analog top: `vdd vccd vss iref en boost inp inn outp outn` |

## Results

RESULTS_TABLE

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy, scipy and pytest (`.ci/run` installs the Python packages). Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

```
make          # runs signoff on every configuration in signoff/
make test     # unit tests of the benches' measurement code
```

`make sim BENCH=wake CORNER=tt` runs one bench at one corner while designing. `doc/design_review.rst` holds the review of the plan and the rows that cover each finding, and `doc/failures.rst` the design failures met on the way.
