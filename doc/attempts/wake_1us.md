# wake_1us: a hold of 40 cycles with a denser servo boost and a bias start from replicas

The channel wakes in 2.07 us because boost is held for 100 cycles, and every step before the release needs that long at the slow corners: the bias lines, the element current and the gates' common mode come up about 0.8 us after en, and C_diff then slews at 0.41 V/us. Revision 5 of the architecture budgets 0.25 us for the bias start, 0.23 us for the slewing and 0.15 us for the settling, so that a hold of about 40 cycles covers them and the wake ends 0.87 us after the request.

Four attempts were built on two netlists at once and run together at a hold of 40 cycles. None of them is in the netlists of the channel, because each missed at the slow corners and the denser servo broke the model's agreement.

## What was changed

In servo_ota, every branch got about 2.7 times its units at the same current per unit in boost, so that the boost tail rose from 86 to 231 uA at slow_hot with the input pair's gm/Id unchanged (19.1 per volt in boost at tt, 16.0 at slow_hot). The input pair went from 7 to 19 units, the folding sources from 70 to 188, the sinks from 5 to 13, the output cascodes from 18 and 9 to 48 and 24, and the CMFB pairs from 10 to 27. The unit ratio between the modes went from 336 to 930, so that the read tail stays at 0.33 uA. The read tap was switched off ibn_ota in boost, because its 929 units would put 4.5 pF on the 10 uA line at every wake. The glide became 600 kohm with 0.4 pF, and part of the gates' common-mode charge was returned through ncas instead of nbias.

In bias_gen, the reference diode carries the bench reference in power-down as well, so iref is at its operating point at the enable, and the copies' drains are switched instead. For about 55 ns after en, each of pref, ibp_is, ibn_eb, ibn_is, ibn_ota and ibn_ss is tied to a replica of its block's diode, fed from a resistor that gives 1.2 to 1.3 times the replica's share. In element_bias, a window of about 70 ns drives rough currents into replicas of each line's own devices, and start bypasses across the selected filters' resistors carry the charge to the filtered gates.

## Attempts

Each attempt is the pulsed wake bench (en and boost at 0.27 us, boost released at 1.07 us, the full 152 us quiet window) on the extracted core, dir = 0, nominal. Times are from the wake request at 0.2 us.

| Attempt | Servo | Bias start | Corner | t_wake | release_error |
|---|---|---|---|---|---|
| 1 | density sizing, CMFB pairs at 10 units | bias_gen replicas | slow_hot | no value | 211.6 mV |
| 1 | | | fast_hot | 115.3 us | 61.4 mV |
| 2 | CMFB pairs at 10 units, one more common-mode unit to vss | bias_gen and element_bias replicas | slow_hot | 81.39 us | 4.93 mV |
| 2 | | | fast_hot | 0.87 us | 2.15 mV |
| 3 | CMFB pairs at 27 units | start resistors retuned | tt | 0.87 us | 1.49 mV |
| 3 | | | fast_cold | 1.18 us | 3.56 mV |
| 3 | | | slow_cold | 47.8 us | 3.84 mV |
| 3 | | | slow_hot | 78.91 us | 4.77 mV |

In the third attempt the output only starts to move 0.43 us after en at slow_hot and 0.58 us at slow_cold. The release, 0.80 us after en, then comes just as the boosted settling ends, and the 3.8 to 4.8 mV it leaves decays with the read loop. At fast_cold the output was settled at the release, but a bump after it reached 4.0 mV at 1.5 us.

## Where the time goes

The bias start bench (boost held from 0.27 us, the time from en until the last exit from each group's band around its boost-mode operating point) gave, on the third attempt's netlists:

| Corner | Element current | vcm | Gates' common mode | Slowest bias line |
|---|---|---|---|---|
| slow_cold | 0.78 us | 1.40 us | 1.42 us | 1.28 us |
| slow_hot | 0.82 us | 1.08 us | 1.10 us | 1.05 us |

With the built netlists the same bench gave 1.40, 0.92, 0.96 and 1.49 us at slow_hot. The bias_gen lines themselves came up in 0.22 us at slow_hot (0.59 us before), but four things still hold the start:

- vcm settles as an RC of about 126 ns (the midpoint reference's 21 kohm replica against about 6 pF), after a midpoint core that is up about 0.5 us after en. A boost-mode replica of a quarter of the impedance would need a new port on midpoint_core.
- The servo's own lines (ibn_ota to tp_ref, then nbias, ncas and pcas, then the CMFB tails and pfold) bring the gates' common mode to 90% in 0.31 to 0.37 us even with every other line ideal at en.
- The input stage's pair cascode gate lines ride on inp and inn through their filter capacitors and wait for the element current, and the injection gate line takes 0.7 to 0.9 us at slow_cold.
- The second stage's bias (nbias behind its Widlar source) starts only about 0.45 us after en at slow_cold.

The servo's slewing met its budget on its own: 0.22 V in 0.205 us at slow_hot (1.07 V/us), with the boosted settling at tau = 25.7 ns. With every other line already up and the servo started from power-down, the output stayed within the window from a release at 1.07 us at all five corners (release errors 1.35 to 3.39 mV).

## Why it was not kept

Besides the slow corners, the denser servo left the gates' common mode moving 47 mV at slow_hot and 13 mV at fast_cold after the release (16 and 7 mV as built), and vcm up to 23 mV. The model feeds that move through its common-mode term and predicted a wake of 7.95 us at slow_hot against 2.05 us on the transistors at a hold of 100 (model_wake 288%). Its boosted settling, timed from the gates' common mode, came out 40 to 45% early, because the channel's held settling was still set by the slow bias lines. The other rows held on the denser servo: release_step 0.97 and 1.01 mV in the worst of 30 samples at tt (1.44 and 1.45 mV as built), f_high 74.9 MHz or more, CMRR 49.5 and 45.7 dB in the worst of 30 samples at tt, supply rejection 61.1 dB or more, and phase margins of 69.9 degrees or more.

## Fourth attempt

The fourth attempt took the third attempt's two netlists further on three of the four slow steps.

- In servo_ota, a 0.29 pF capacitor from en_hv to ibn_ota puts most of the glide capacitor's charge in at the enable, and two followers (NMOS from vdd, bodies on their sources) lift g1 and g2 towards vcm while en and boost are high. The followers' gate is switched to vss through 600 kohm at the release, because a hard turn-off put a 4.0 mV step on the output at fast_cold. With ibn_ota and vcm ideal at en, the gates' common mode now reaches 90% 144 to 165 ns after en (314 to 369 ns in the third attempt).
- In midpoint_core, amp and pg are precharged from replicas for about 70 ns, and for about 450 ns four more XMPO units feed a replica on a quarter of the midpoint resistor, joined to the output only through switches that are on in that window. vcm settles 0.51 to 0.83 us after en (0.86 to 1.30 us before).
- In second_stage, pbias and nbias are tied to sixteen replicas of their devices for about 140 ns. pbias is up in 0.11 to 0.16 us, but nbias takes 0.38 to 0.64 us, because it steps 20 to 57 mV low when the window ends and dips again when x and y leave vdd as the input stage starts.

| Corner | t_wake | release_error |
|---|---|---|
| tt | 0.87 us | 1.03 mV |
| fast_hot | 0.87 us | 1.97 mV |
| fast_cold | 0.87 us | 2.82 mV |
| slow_cold | 66.47 us | 3.69 mV |
| slow_hot | 82.1 us | 6.48 mV |

Three corners now wake in 0.87 us. At slow_hot and slow_cold the output starts to move 0.23 and 0.38 us after en, the boosted settling ends at the release, and after it the output drifts to 17.8 mV (slow_hot, 25.7 us after the release) and 13.5 mV (slow_cold, 21.0 us) before the read loop brings it back. The gates' common mode still moves 47 mV at slow_hot after the release, about half of it vcm pulled through XCVCM as ncas drifts in read mode, and the element-bias source currents are still settling there (0.95 to 0.99 us after en), so the drift has two candidate sources that have not been separated.

The rows run on the fourth attempt's servo held: release_step 0.593 and 0.628 mV in the worst of 30 samples at tt, supply rejection 61.00 dB or more, phase margins 68.5 degrees or more, f_high 74.85 MHz or more. On its bias netlists the midpoint (808.3 to 832.4 mV), midpoint_start, midpoint_stability (69.1 degrees), supply rejection (62.26 dB or more), CMRR at tt (47.04 dB in the worst of 30 samples) and the power-down current (+1.8 nA) held. The model bench with the denser servo still misses model_settle (31 to 37%), because its bias start is taken from the gates' common mode while the channel's held settling is set by the other lines.

The next attempt needs the input_bias lines, the element sources and the second stage's nbias under 0.25 us at the slow corners, a read-mode common mode that does not drift after the release (ncas and nbias settled, or vcm stiffer in read), and a model whose bias start follows the slowest line rather than the gates alone.
