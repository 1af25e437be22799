# psrr_10meg: eight units on the pair cascode gate filters

The gate lines of the pair cascodes XM3 and XM4 are filtered in input_bias, each by one 1.8 pF unit returned to inp or inn behind 2 Mohm. This attempt gives each line eight units behind 0.25 Mohm, which keeps the 44 kHz corner, and it leaves the drawn core as it is.

## Where the supply enters

At 10 MHz x and y follow vdd almost one to one, because their loads return to vdd. They reach the two cascode gate lines through XM3 and XM4's gate-drain capacitance and, in the drawn core, through wiring. The extracted core has 26.6 fF from x and 1.5 fF from y to pair_casc_gate_p, but only 16.3 fF from y and 2.0 fF from x to pair_casc_gate_n, so the p line sees about 28 fF against 18 fF on the n line. With one filter unit, 1 V on vdd at 10 MHz moved the gates 82 mV (p) and 79 mV (n) against their sources at fast_hot, and the 3.2 mV between the two sides moved the XM1 and XM2 drains unequally.

The path was found with the psrr deck at fast_hot on the extracted core, one 10 MHz point with the drive on vdd. Each of the core's 129 extracted capacitors was set to zero in turn and the complex output difference read again. Two capacitors stand far above the rest:

| Capacitor | Value | Change of the output with dir = 1 | Change with dir = 0 |
|---|---|---|---|
| x to pair_casc_gate_p | 26.6 fF | 25.4 mV, in phase with the total | 25.4 mV, against the total |
| y to pair_casc_gate_n | 16.3 fF | 15.6 mV, against the total | 15.7 mV, in phase with the total |

The total output difference was 28.1 mV with dir = 1 and 8.9 mV with dir = 0. The two gate lines and their filters are alike, so the 10 mV between the two capacitors' parts is what the drawn core adds. It adds to the common-mode path through the servo gates and the bridge with dir = 1 and takes away from it with dir = 0, which is why the schematic gives 63.7 dB in both directions and the extracted core 59.7 and 69.7 dB. No other extracted capacitor moved the output by more than 3 mV along the total, the servo gates' wiring to vdd and the injection stacks included.

Eight units take the gate swings down to 12.5 and 12.0 mV against their sources and the difference to 0.53 mV. The cascode gates' own common-mode swing also fed inp and inn through the filter capacitors, so the common mode of inp and inn falls from 69 to 51 mV per volt of vdd at fast_hot. Four units behind 0.5 Mohm gave 61.77 dB at fast_hot with dir = 1 and left one crossing at 59.98 dB, so eight were kept. The bypass NMOS grows to 2 um and its PMOS to 4 um by the filter's own rule.

## Figures

The psrr bench on the extracted core gives, before and after the change:

| Corner | dir | 10 MHz before | 10 MHz after | 100 kHz before | 100 kHz after |
|---|---|---|---|---|---|
| tt | 0 | 74.58 dB | 67.00 dB | 70.09 dB | 66.87 dB |
| tt | 1 | 62.66 dB | 64.90 dB | 63.75 dB | 65.58 dB |
| slow_cold | 0 | 76.14 dB | 67.64 dB | 67.40 dB | 65.47 dB |
| slow_cold | 1 | 64.30 dB | 65.75 dB | 63.86 dB | 64.65 dB |
| slow_hot | 0 | 71.46 dB | 64.09 dB | 66.44 dB | 63.61 dB |
| slow_hot | 1 | 61.29 dB | 62.55 dB | 61.93 dB | 62.71 dB |
| fast_hot | 0 | 69.75 dB | 64.05 dB | 67.96 dB | 64.34 dB |
| fast_hot | 1 | 59.72 dB | 62.27 dB | 61.12 dB | 63.09 dB |
| fast_cold | 0 | 74.51 dB | 67.58 dB | 71.67 dB | 67.86 dB |
| fast_cold | 1 | 62.37 dB | 65.33 dB | 63.77 dB | 66.26 dB |
| fast_hot_low_supply_high_res | 1 | 58.58 dB | 60.31 dB | 59.84 dB | 61.09 dB |
| fast_hot_low_supply | 1 | 59.15 dB | 60.84 dB | 60.57 dB | 61.76 dB |

On the schematic core at fast_hot with dir = 1 the 10 MHz figure went from 63.67 to 63.29 dB. With dir = 0 the extracted core loses the cancellation it had, and its figures now lie 1.2 to 2.1 dB above those with dir = 1.

The other rows, extracted core:

| Row | Bench | Where | Before | After |
|---|---|---|---|---|
| gain_10meg (28 to 34 dB) | ac | slow_hot, fast_hot, fast_cold | 28.72, 28.70, 33.09 dB | 29.00, 29.06, 33.45 dB |
| f_high (at least 50 MHz) | ac | fast_cold | 76.0 MHz | 76.3 MHz |
| f_low (at most 30 kHz) | ac | fast_cold | 22.2 kHz | 24.3 kHz |
| noise_10meg (at most 3 nV/rtHz) | noise | slow_hot | 1.79 | 1.77 |
| noise_500k (at most 5 nV/rtHz) | noise | fast_hot | 4.51 | 4.15 |
| release_step (at most 1.5 mV, 30 samples) | release | tt, both directions | 1.447 mV (CI run) | 1.447 mV |
| release_error (at most 3.5 mV) | wake | slow_hot, slow_cold | 1.035, 1.08 mV | 0.978, 1.13 mV |
| release error, nominal | wake_pulsed | tt, slow_cold, slow_hot, fast_hot, fast_cold | 1.09, 1.08, 1.03, 1.68, 2.14 mV | 0.96, 1.12, 0.96, 1.45, 1.80 mV |
| wake_mismatch (at most 3 us, 10 samples) | wake_pulsed | fast_cold | 2.05 us (CI run) | 2.05 us |
| cmrr_corners, cmrr_reversed (at least 40 dB, 30 samples) | cmrr | worst over the five corners, both directions | 42.9 dB, fast_hot, dir = 1 (CI run) | 43.18 dB, fast_hot, dir = 1 |
| cmrr_corners (30 samples) | cmrr | slow_cold, dir = 0 and dir = 1 | 46.82, 46.49 dB | 48.87, 47.09 dB |
| cmrr_slow_hot_slow_passives (at least 40 dB, 30 samples) | cmrr | slow_cold at 85 C | 49.27 dB | 47.95 dB |
| servo_stability, cmfb_stability (at least 60 deg) | stab | fast_cold, fast_hot | 83.14, 79.30 deg | 84.62, 79.66 deg |
| midpoint (770 to 870 mV) | midpoint | slow_cold, fast_hot | 808.3, 832.4 mV (CI run) | 808.3, 832.4 mV |
| dir_change (at most 3 us) | dir_change | tt, slow_cold, both ways | 2.05 us (CI run) | 2.05 us |

The gain rose by 0.3 to 0.36 dB at every corner, in mid-band as well as at 10 MHz, because x and y's own signal also reached the cascode gates and now moves them about a sixth as far. The schematic core shows the same rise (31.37 to 31.65 dB at tt, ac bench), so it comes from XM3 and XM4's own gate-drain capacitance. f_low follows the first stage's gain. Both stay inside their rows, but fast_cold is now 0.55 dB from the 34 dB limit. Figures marked as from the CI run are those of the last whole sign-off, and every other figure before the change is from a run of the unchanged channel. Nothing failed. The model, power, headroom, midpoint_start and midpoint_stab benches were not rerun, nor wake_pulsed under mismatch at the corners other than fast_cold.
