# Crossed corners

The five locked corners pair slow devices with the low supply and fast devices with the high supply, and tie the poly resistance and MIM capacitance to each. The specification's ranges allow other pairings, and a block can fail at one of those while every locked corner passes. We ran each block's shortest bench once at eleven such crossings, with the extracted input stage core and the other blocks as schematics. `make crossed` repeats every run below. It uses corners/crossed.toml, which includes the project's configuration and adds the crossings, so CI does not run them.

| Crossing | Devices | vdd | Temperature | Poly R | MIM C | vdd_dig | What it stresses |
|---|---|---|---|---|---|---|---|
| fast_hot_low_supply | ff | 3.0 V | 85 C | low | low | 1.6 V | least gain, leakage at low headroom |
| fast_hot_low_supply_high_res | ff | 3.0 V | 85 C | high | low | 1.6 V | the PMOS stacks above inp |
| fast_cold_low_supply | ff | 3.0 V | 0 C | high | low | 1.6 V | fastest loops at low headroom |
| slow_cold_high_supply | ss | 3.6 V | 0 C | high | high | 1.95 V | most gain |
| slow_cold_fast_passives | ss | 3.0 V | 0 C | low | low | 1.6 V | slow devices against fast passives |
| slow_hot_slow_passives | ss | 3.0 V | 85 C | high | high | 1.6 V | longest bias filters, the PMOS stacks above inp |
| fast_hot_slow_passives | ff | 3.6 V | 85 C | high | high | 1.95 V | fast devices against slow passives |
| sf_cold | sf | 3.6 V | 0 C | high | low | 1.6 V | the level shifters' NMOS pull-downs |
| sf_hot | sf | 3.0 V | 85 C | low | high | 1.6 V | slow NMOS hot at low supply |
| fs_hot | fs | 3.0 V | 85 C | low | high | 1.6 V | the element's PMOS top source and the injection sources |
| fs_cold | fs | 3.6 V | 0 C | high | low | 1.95 V | slow PMOS cold |

## Benches

Every analog block sits in every channel bench, so a block's shortest bench is the shortest channel bench that reads what the block does.

| Block | Bench | What it shows |
|---|---|---|
| input_stage, element_bias, input_bias, second_stage | ac, noise | gain, band edges, noise |
| servo_ota | stab, release | both loops' phase margins in read and boost, the shift between their equilibria |
| bias_gen, bias_filter, level_shift | wake_pulsed, power | start from power-down through the level shifters, the release, supply current |
| all of the front end | cmrr, 30 samples | CMRR under mismatch, because without mismatch only the systematic part shows |
| wake_sequencer | power, wake | the synthesised sequencer on transistors at vdd_dig, clocked throughout (power) and driving the channel (wake) |
| wake_sequencer, routed | flow | setup and hold at two more Liberty corners |

The wake bench with the sequencer takes about ten minutes a run, so it ran only at the three crossings where the logic is slowest or the level shifters weakest. The pulsed wake bench ran its ten mismatch samples at the two crossings with the largest release error.

## Results

These are the figures of the channel before the bias reversal. All figures come from `make crossed` after the mends below, with the extracted core (stab from a rerun of its bench alone after the bench's last change). Every row of the specification holds at every crossing. The locked corners are in the datasheet.

| Crossing | Gain, dB | f_high, MHz | f_low, kHz | Noise 10 MHz, nV/rtHz | Noise 500 kHz, nV/rtHz | Servo PM, deg | CMFB PM, deg | Release error, mV | CMRR worst of 30, dB | Active power, mW | Power-down, uA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_hot_low_supply | **28.37** | 96.9 | 10.8 | 1.75 | 4.59 | 85.4 | 77.8 | 1.27 | 45.8 | 52.9 | 1.07 |
| fast_hot_low_supply_high_res | 31.19 | 75.9 | 14.2 | 1.63 | 4.09 | 83.9 | 79.6 | 0.95 | **40.2** | 51.7 | 1.07 |
| fast_cold_low_supply | 32.68 | 74.8 | 20.0 | 1.35 | 3.60 | 83.1 | 80.9 | 0.90 | 47.3 | 50.1 | 0.94 |
| slow_cold_high_supply | 33.48 | 79.1 | 17.6 | 1.33 | 3.35 | 84.9 | 86.1 | 1.51 | 51.7 | 62.7 | 1.11 |
| slow_cold_fast_passives | 29.94 | 93.4 | 14.3 | 1.45 | 3.94 | 84.9 | 79.0 | 1.27 | 45.0 | 50.2 | 0.90 |
| slow_hot_slow_passives | 31.51 | 77.5 | 11.0 | 1.62 | 3.78 | 85.5 | 84.5 | **2.74** | 41.7 | 50.8 | 0.93 |
| fast_hot_slow_passives | 31.67 | 81.8 | 13.0 | 1.60 | 3.89 | 85.3 | 84.4 | 1.61 | 51.2 | 64.1 | 1.57 |
| sf_cold | 33.10 | 76.4 | **22.4** | 1.34 | 3.57 | 83.0 | 81.1 | 1.95 | 52.9 | 61.6 | 0.98 |
| sf_hot | 28.56 | 100.2 | 8.7 | 1.73 | 4.23 | 86.4 | 83.0 | 1.14 | 46.6 | 52.3 | 1.13 |
| fs_hot | 28.52 | 98.3 | 8.3 | **1.75** | 4.24 | 86.7 | 82.6 | 2.56 | 44.7 | 51.8 | 0.91 |
| fs_cold | 33.05 | 75.5 | 21.5 | 1.35 | 3.57 | 83.4 | 80.9 | 1.59 | 52.9 | 61.2 | 1.14 |

Bold marks the crossing nearest each limit. The limits are 28 to 34 dB, at least 50 MHz, at most 30 kHz, at most 3 and 5 nV/rtHz, at least 60 degrees for both margins, at most 3.5 mV, at least 40 dB, at most 120 mW and at most 10 uA. Release error comes from the pulsed wake bench, whose tone gain after the wake matched the ac bench's gain to 0.01 dB at every crossing. The pulsed wake bench woke the channel to within 5 mV at 2.05 us at every crossing, and the release bench's equilibrium shift was at most 0.03 mV without mismatch. The CMRR runs also repeated every crossing and locked corner at 85 C, and the worst of those was again fast_hot_low_supply_high_res.

With the sequencer on transistors, the wake bench woke the channel in 2.051 us at slow_hot_slow_passives, sf_cold and fast_hot_low_supply, with release errors of 2.79, 1.81 and 1.23 mV and tone gains of 31.51, 33.10 and 28.37 dB. bias_en rose at 0.2509 to 0.2512 us and boost fell at 2.2506 to 2.2510 us, so the sequencer and both level shifters kept their timing at the low logic supply. With ten mismatch samples at each of slow_hot_slow_passives and fs_hot, the pulsed wake bench woke in 2.05 us in all 20, with release errors of 1.98 to 3.62 mV, inside the 5 mV window.

The routed sequencer, timed with its own parasitics and a 5% derate, has 1.100 ns of worst slack at ss_n40C_1v60 (slow and cold) and 0.166 ns at ff_100C_1v95 (fast and hot), both on hold of the clk group, against 1.089 and 0.152 ns at the flow's own ss_100C_1v60 and ff_n40C_1v95. Setup slack is at least 6.9 ns at all four. The kit's Liberty files come at fixed points, so these two are the nearest to the crossings, and both reach outside the 0 to 85 C range.

## With the bias reversed and the midpoint held

After the H-bridge, the midpoint reference and the lower sink degeneration went in, the ac, psrr and midpoint benches ran again at every crossing in both directions, and cmrr with 30 samples in both directions. Gain and the band edges are the same in both directions to four digits, and so is the midpoint, so the table gives them once. These runs used the extracted core. Noise, stab, release, power, the pulsed wake and the wake with the sequencer were not rerun at the crossings for this change.

| Crossing | Gain, dB | f_high, MHz | f_low, kHz | Midpoint, mV | Supply rejection 100 kHz, dir 0 / 1, dB | Supply rejection 10 MHz, dir 0 / 1, dB | CMRR worst of 30, dir 0 / 1, dB |
|---|---|---|---|---|---|---|---|
| fast_hot_low_supply | 28.45 | 96.3 | 10.6 | 824.5 | 66.5 / 60.6 | 68.8 / **59.2** | 47.2 / 44.4 |
| fast_hot_low_supply_high_res | 31.30 | 75.8 | 14.1 | 809.7 | 65.6 / **59.8** | 64.8 / **58.6** | 47.5 / 41.4 |
| fast_cold_low_supply | 32.77 | 74.5 | 19.8 | 810.6 | 67.1 / 62.4 | 73.3 / 61.9 | 48.7 / 45.1 |
| slow_cold_high_supply | 33.47 | 79.0 | 17.2 | 811.4 | 70.9 / 65.7 | 78.0 / 65.1 | 48.5 / 45.2 |
| slow_cold_fast_passives | 30.02 | 92.9 | 14.0 | 820.5 | 64.1 / 61.9 | 74.8 / 61.6 | 44.3 / 47.2 |
| slow_hot_slow_passives | 31.62 | 77.4 | 10.9 | 806.5 | 66.4 / 61.7 | 68.2 / 61.3 | 49.3 / 42.8 |
| fast_hot_slow_passives | 31.66 | 81.7 | 12.7 | 816.1 | 72.1 / 63.3 | 70.0 / 61.9 | 45.6 / 40.5 |
| sf_cold | 33.14 | 76.2 | 22.0 | 815.4 | 70.9 / 63.9 | 74.3 / 62.5 | 50.6 / 43.9 |
| sf_hot | 28.63 | 99.7 | 8.5 | 825.5 | 66.7 / 61.6 | 70.3 / 60.9 | 45.0 / 45.2 |
| fs_hot | 28.62 | 97.7 | 8.1 | 822.1 | 68.7 / 62.2 | 70.1 / 61.0 | 46.0 / 44.9 |
| fs_cold | 33.12 | 75.3 | 21.1 | 813.6 | 71.5 / 64.2 | 75.5 / 62.9 | 50.3 / 44.1 |

Figures in bold miss their limit. The midpoint stays within 0.82 V +6/-14 mV at every crossing. CMRR holds 40 dB in every sample at every crossing. The worst is 40.5 dB at fast_hot_slow_passives with the bias reversed, and the crossing that gave 40.2 dB before now gives 47.5 dB with dir = 0 and 41.4 dB with dir = 1. The 45 dB target is missed at most crossings with the bias reversed. The same runs heated to 85 C, which the project's row at slow_cold asks for, gave 40.4 dB at worst (sf_cold at 85 C with dir = 1). Supply rejection with the bias reversed falls below 60 dB at the two fast, hot, low-supply crossings (58.6 and 59.2 dB at 10 MHz), the same direction and corner family where the locked fast_hot corner misses by 0.3 dB. With dir = 0 every crossing keeps 64 dB or more. Both directions give the same figure on the schematic, so the drawn core adds a difference between its two sides that vdd reaches, which has not been traced.

## With the eight-unit pair cascode filters

The pair cascode gate filters went from one unit behind 2 Mohm to eight behind 0.25 Mohm, which took the drawn core's difference between its two sides out of the supply rejection (doc/attempts/psrr_10meg_pair_cascode_filter.md). The ac and psrr benches then ran again at every crossing in both directions, and cmrr with 30 samples in both directions, all with the extracted core and the nodesets of benches/nodesets.spice. Gain and the band edges are the same in both directions to 0.01 dB, so one column gives them.

| Crossing | Gain, dB | f_high, MHz | f_low, kHz | Supply rejection 100 kHz, dir 0 / 1, dB | Supply rejection 10 MHz, dir 0 / 1, dB | CMRR worst of 30, dir 0 / 1, dB |
|---|---|---|---|---|---|---|
| fast_hot_low_supply | 28.83 | 96.9 | 11.6 | 62.9 / 61.8 | 62.3 / 60.8 | 49.5 / 44.6 |
| fast_hot_low_supply_high_res | 31.70 | 76.3 | 15.5 | 62.1 / 61.1 | 61.3 / 60.3 | 45.8 / 41.8 |
| fast_cold_low_supply | 33.15 | 74.8 | 21.7 | 64.6 / 63.6 | 65.6 / 63.9 | 50.5 / 45.8 |
| slow_cold_high_supply | 33.72 | 79.6 | 18.3 | 68.4 / 67.3 | 69.9 / 67.3 | 49.5 / 46.0 |
| slow_cold_fast_passives | 30.35 | 93.4 | 15.2 | 63.2 / 62.5 | 65.2 / 63.2 | 46.9 / 47.6 |
| slow_hot_slow_passives | 31.91 | 78.2 | 11.7 | 63.5 / 62.6 | 63.7 / 62.6 | 47.9 / 43.2 |
| fast_hot_slow_passives | 31.96 | 82.5 | 13.7 | 67.3 / 65.8 | 66.1 / 64.6 | 44.5 / 41.0 |
| sf_cold | 33.48 | 76.5 | 24.0 | 67.7 / 66.2 | 67.6 / 65.3 | 46.4 / 43.3 |
| sf_hot | 28.92 | 100.5 | 9.1 | 63.5 / 62.6 | 63.8 / 62.3 | 47.7 / 45.4 |
| fs_hot | 28.91 | 98.6 | 8.7 | 64.5 / 63.4 | 63.7 / 62.4 | 48.7 / 45.0 |
| fs_cold | 33.45 | 75.7 | 23.0 | 68.2 / 66.6 | 68.0 / 65.7 | 47.9 / 44.8 |

Every row holds at every crossing. Supply rejection is at least 60.3 dB (fast_hot_low_supply_high_res, dir = 1, 10 MHz), where it was 58.6 dB before. The worst CMRR sample is 40.95 dB at fast_hot_slow_passives with the bias reversed, against 40.5 dB before, and sample 3 is the worst with dir = 1 at nearly every crossing. The cmrr run also heated every crossing to 85 C, as the row cmrr_slow_hot_slow_passives does at slow_cold; the worst of those is 40.91 dB at sf_cold heated to 85 C with dir = 1. Gain lies between 28.83 dB (fast_hot_low_supply) and 33.72 dB (slow_cold_high_supply), inside the 28 to 34 dB row and outside the 29 to 33 dB target at both ends. The midpoint, noise, stab, release, power and wake benches were not run again at the crossings after this change.

## What failed, and the mends

Two things failed in the first pass, which ran the same benches on the netlists as they stood.

The stab bench gave no figure at fast_hot_low_supply. Its read-mode common-mode loop gain read 0.03 at every frequency, because an operating point had failed to converge and ngspice's transient fallback had left g1 and g2 at 0.2 V. The circuit itself woke and read normally there (wake_pulsed and ac). The bench now solves each mode first without its own DC servo and uses that solution as the nodeset, and it fails rather than measure about a fallback operating point. The row cmfb_stability_low_supply keeps the case in CI, as fast_hot at 3.0 V, which is the same crossing with vdd_dig at 1.95 V (77.8 degrees).

CMRR at slow_hot_slow_passives was 35.4 dB without mismatch. The element midpoint scales with the poly resistance, and at 3.0 V the inp side's injection cascode ran in triode while the inn side's, 0.2 V lower, did not. XM1 and XM2 now run at 0.3 V of drain-source voltage, the top source's resistors drop 0.48 V and the midpoint is 0.05 V lower (doc/failures.rst gives the operating points). The crossing now gives 41.7 dB worst over 30 samples, and the row cmrr_slow_hot_slow_passives keeps it in CI, as slow_cold heated to 85 C. The same change raised the worst locked corner under mismatch from 41.2 dB (slow_cold) to 44.3 dB (slow_hot) and cost about 0.3 dB of gain at the hot corners, which is why fast_hot_low_supply now sits 0.37 dB above the 28 dB limit. The thinnest CMRR is at fast_hot_low_supply_high_res, 0.23 dB over the limit in its worst sample, where the injection sources in the drawn core are what is short of headroom. A smaller drop across their degeneration resistors would need the core redrawn.
