# Channel model

`model/hoist_model.py` describes the channel with the equations of the architecture and a handful of block figures. `benches/model.py` runs small block decks at one corner (benches/model/), takes the model's parameters and the release's moves from them, evaluates the model, and runs the whole channel twice to check its wake-up against the transistors. The bench is `model` in signoff/hoist.toml. Its agreement figures are model_wake and model_settle (at most 15% each), and it also prints release_kick_error_pct, the agreement of the output error just after the release.

## Timing

The bench drives en and boost as the sequencer does. The wake request rises at 0.2 us, and en and boost rise at the 0.27 us clock edge, three 20 ns cycles later, once the wake and direction synchronisers are through. Boost falls hold cycles after that. Both holds are constants at the top of benches/model.py:

| Constant | Value | Used for |
|---|---|---|
| HOLD_CYCLES | 100 | the release run, the channel's hold run and the model's minimum hold (the benches' default hold, from benches/measure.py) |
| SHORT_HOLD_CYCLES | 60 | the short release run and the channel's wake run |

The short hold is 70% of the model's fewest hold cycles at the worst corner (86 at slow_cold), and fewer than the fewest at every corner (68 at fast_hot). It is fixed for every corner, so that the row compares the same sequence everywhere. At 54 cycles (63%) slow_cold gave no wake value on either side, because the release came 0.14 us after the gates started to slew and the read-mode servo was left with about 0.17 V of C_diff to slew at 1.2 mV/us. At the end of the quiet window the transistors were still 10.3 mV off and the model 10.5 mV. When the default hold changes, both constants are set again from the model's min_hold_cycles.

## Equations

| Quantity | Model |
|---|---|
| First-stage gain | A1 = 2 R_L / (R_MR + R_flex + 2/gms), with R_MR = 39 ohm and R_flex = 1 ohm |
| Loop capacitance | C = C_diff + C_cm / 2 |
| Lower corner | f_low = A1 g0 / (4 pi C), read-mode g0 |
| Channel gain | A1 A2 (jf / (jf + f_low)) / ((1 + jf/f_in)(1 + jf/f_xy)(1 + jf/f_out)), with f_xy = 1 / (2 pi R_L C_x) |
| Band edges | 3 dB under the gain at 1 MHz, as the ac bench takes them |
| Input noise | sum of the named front-end densities, the second stage's density over (A1 times the first two poles) squared, and the servo's density times (f_low / f / A1) squared |
| Servo pair | I_out = I_tail tanh(g0 u / I_tail) at an input error u, and C d(g1 - g2)/dt = I_out / 2 |
| Slewing | from t_start after the enable at I_tail / 2C, so t_slew = 2 C (V_gate - e_s) / I_tail |
| End of slewing | gate error e_s = I_tail / (g0 A1), which is 2 n Ut at the OTA input for a weak-inversion pair |
| Boosted settling | tau = 2 C / (A1 g0), boost-mode g0. From e_s the pair gives t = tau ln(sinh(1) / sinh(e / e_s)) to a gate error e, and the output error is A1 A2 e |
| Release | the servo's current, g0 and offset glide from their boost to their read values with the glide share, and the kick adds its charge to C |
| Read mode | the same pair law with the read-mode current, so a large error slews first and then decays with tau_read = 2 C / (A1 g0_read) |
| Drive | x - y = front sign x A1 (g1 - g2 - V_gate) + drive, the drive taken from the release run |
| Output | A2 (x - y - offset_read) through the output pole |

The boosted settling time is the closed form above, from the wake request until the output error falls to 5 mV. Everything from the end of slewing on, or from the release if it comes first, is stepped in time (1 ns steps for 2 us after the release, 20 ns after that) against the drive of a release run. The wake time is taken as the wake bench takes it. It is the last exit from the 5 mV window after the release, over the quiet window up to the tone at 155 us, and it equals the hold when the error never leaves the window. A model output still outside the window at the end of the quiet window has no value.

The slew time carries a factor of 2 against the simple C_diff dV / I_tail. A fully steered pair pulls I_tail / 2 out of one gate and pushes I_tail / 2 into the other, and the slewing of the release run at tt (0.41 V/us with 88.6 uA of tail and 108 pF) agrees with I_tail / 2C within 3% between a quarter and three quarters of the swing.

## Release kick and drive

At the release the output moves for three reasons besides the error the boosted loop has left. The boost switches in element_bias, input_bias and midpoint_ref inject charge, which moves the element current and the sink and injection lines within a few nanoseconds, so x - y takes a sharp bipolar spike (+0.47 and -0.42 mV within 3 ns at tt). The servo's own switches and its glide leave charge on C_diff. And the gates' common mode moves by 3 to 15 mV and returns over 15 to 25 us. Before this kick term the model kept only the common-mode move, and its error in the first 200 ns was half the transistors' or less, with the wrong sign at fast_hot.

The model now takes all of it from the release run (front end, bias and servo with the level shifters, no second stage), in three parts:

| Part | Taken as |
|---|---|
| Drive | x - y minus front sign x A1 (g1 - g2 - V_gate), that is the x - y that the front end would show with the gates' difference held. It holds the element bias, the input bias and the gates' common mode, before the release as well as after it |
| Glide share | the servo's supply current (its own probe) between its boost value and its value at the end of the run, 1 in boost and 0 in read |
| Kick | C (g1 - g2 minus its value at the release) plus the model pair's own current at the run's x - y, integrated, over 1 us, and held after. It is the charge that the switches and the glide put on the loop capacitance apart from what the pair drives |

The kick runs from -2.70 fC (slow_hot) to +0.44 fC (fast_hot), that is -22.3 to +4.6 uV at the gates (table below). So the sign changes between corners, and a model that fitted one figure to the channel would miss it. The model then closes its own loop on these. Its servo steps through the glide and the read mode, and its residual comes from its own boosted settling against the drive. So a servo whose equilibrium, glide or loop gain is wrong still shows as a disagreement.

The release run drives the mode lines through the fixture's logic inputs and the level shifters, as the channel does. With ideal 200 ps edges on en_hv and boost_hv, the error just after the release came out 20% under the channel's at tt (-0.79 against -0.99 mV).

The release error is the output error from the read-mode operating point where it is largest in the first 200 ns after boost falls, with its sign. release_kick_error_pct is 100 |model - transistors| / |transistors|, so an error of the wrong sign gives more than 100%. The transistors' figure comes from the hold run below.

## Block runs

Every block deck is a plain ngspice deck in benches/model/ that includes `values.spice` and the bench fixture. The bench writes `values.spice` into the deck's own folder under the run folder, with the corner's header, the cells, the channel top's wire loads as parameters (cwire_x and so on), and the few numbers the deck needs, as .param for the circuit and .csparam for the control block. The loop capacitor deck also gets the servo's MIM instances on g1 and g2 there. The decks place each cell by its own port names and never copy the channel top's instance lines, so a wiring fault at the top shows as a disagreement between the model and the channel. Fixture pins a deck does not use are tied off in the deck (logic inputs low, the unused element or load parked through 1 Mohm).

A run whose operating point fell back to ngspice's transient one fails with the deck's name, as the stab bench rules, because that fallback can stop before the bias has settled. So does a run that reports an error, a singular matrix or a time step too small.

| Figure | Deck | How it is taken |
|---|---|---|
| gms | front.sp: front end in read mode (bias_gen, midpoint_ref, element_bias, input_bias, input_stage) with a DC-only gate hold in place of the servo | differential impedance between inp and inn at 100 kHz, with the element's 40 ohm taken out |
| R_L, C_x of the stage | same | impedance at x at 100 kHz and its admittance at 10 MHz |
| f_in | same | -3 dB point of the loop current, (x - y) / (2 Z_x) per volt of element signal |
| gate sign, common-mode gain | same | x - y per volt on g1 - g2, and per volt on the gates' common mode at 10 kHz |
| V_gate | same, .op | g1 - g2 where x = y |
| A2, f_out, C_x of the second stage | second.sp: second_stage with bias_gen, x and y from ideal sources, fixture load | gain at 1 MHz, its -3 dB point, input admittance at 10 MHz |
| g0, I_tail, offset in each mode | servo.sp: servo_ota with bias_gen, gates held at the front end's operating point | g0 from .ac at 100 Hz, I_tail from a nine-point sweep of x - y to +-0.4 V, offset from the current at zero drive |
| C_diff, C_cm | caps.sp: the servo's MIM capacitors on g1 and g2 alone | .ac at 10 MHz, differential and common drive |
| t_start | release.sp at the default hold (run `release`), from power-down | the time at which g1 - g2 passes half of V_gate, less half of V_gate at I_tail / 2C, after the enable |
| drive, glide, kick, common-mode peak | same | as above, over 90 us past the release |
| drive at the short hold | release.sp at the short hold (run `release_short`), to the end of the quiet window | as above, with the glide and kick of the default run |
| noise densities | front, second and servo decks (.noise from 10 kHz to 100 MHz) | input-referred densities, the front end's grouped by role |

The start of slewing is taken from the gates' difference, because that difference starts to move before the gates' common mode is fully up. Taken from the common mode's last rise through 90%, it put the model's slewing 80 to 120 ns late, and the model's boosted settling 6% late at tt. The start read at a quarter, a half and three quarters of the swing agrees within 12 ns at tt, slow_hot and fast_hot.

## Channel runs

| Run | Deck | Figures |
|---|---|---|
| hold | hold.sp: boost held for the default hold, then released, to 6 us, steps of at most 2 ns | .op in boost and in read mode, t_settle_spice_us (the last exit from 5 mV of the boost-mode value before boost falls), release_error_spice_mv |
| short | short.sp: boost held for the short hold, quiet window to the tone at 155 us, with the wake bench's pacing | .op in read mode, t_wake_spice_us |

The short hold releases before the end of slewing at every corner. Both wake times are then set by how the servo catches up through the glide and the read mode and by the element bias settling in read mode, so they can differ, and model_wake compares them. The short run replaces the wake run at the default hold, whose two wake times both equalled the hold and gave 0% at every corner.

## Comparison

The runs below are `signoff sim signoff/hoist.toml model --corner C -j 1`, with the drawn input stage core extracted and the other cells schematic.

| Corner | Release error, model, mV | Release error, transistors, mV | release_kick_error_pct | t_wake short, model, us | t_wake short, transistors, us | wake_error_pct | t_settle model, us | t_settle transistors, us | settle_error_pct | min_hold_cycles |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -0.863 | -0.992 | 12.9 | 75.07 | 75.29 | 0.29 | 1.588 | 1.563 | 1.6 | 77 |
| slow_cold | -1.183 | -1.069 | 10.7 | 150.4 | 150.4 | 0.05 | 1.772 | 1.867 | 5.1 | 86 |
| slow_hot | -0.965 | -0.997 | 3.2 | 134.0 | 134.1 | 0.10 | 1.748 | 1.850 | 5.5 | 84 |
| fast_hot | -1.416 | -1.473 | 3.9 | 1.730 | 1.604 | 7.9 | 1.413 | 1.390 | 1.7 | 68 |
| fast_cold | -1.669 | -1.853 | 9.9 | 18.22 | 19.30 | 5.6 | 1.453 | 1.439 | 1.0 | 70 |

Every corner now has a wake value on both sides. slow_cold leaves the window for the last time 4.4 us before the tone at 155 us, so a short hold much under 60 cycles would again leave it without one. The release and settling columns do not depend on the short hold, and come from the runs at 54 cycles and 60 cycles alike. Once the bias start and the boost tail of revision 5 are in, the fewest hold cycles fall to about 35, and both constants must be set again.

At the short hold the output saturates near 1.9 V for the first microseconds, which the linear model does not show (it reads up to 4.5 V). This does not reach the wake time, because the gates' error, not the output, sets how fast the servo catches up. What sets the wake is an undershoot of the output, about -50 mV some 45 us after the release at tt, and the model reproduces it from the release run's drive. Released early, the element bias settles through its read-mode filters, and the element current overshoots its final value by about 2.6% (tt).

The model settles a little later than the transistors at tt and the fast corners and earlier at the slow ones. At slow_hot the transistors undershoot by 7.6 mV after slewing and recover with about 0.1 us, so they leave the 5 mV window later than the single pole would. What is left of it puts the output 0.64 mV under its read-mode value at the default release there, and the stepped loop, which follows the release run's drive, gives 0.66 mV.

The model's small-signal figures from the same runs, with the ac and noise benches' figures at tt from the last CI run in parentheses:

| Corner | Gain at 10 MHz, dB | f_high, MHz | f_low, kHz | Noise 10 MHz, nV/rtHz | Noise 500 kHz, nV/rtHz |
|---|---|---|---|---|---|
| tt | 31.77 (31.63) | 78.0 (86.3) | 16.0 (15.4) | 1.50 (1.51) | 3.57 (3.60) |
| slow_cold | 33.33 | 66.9 | 16.8 | 1.37 | 3.25 |
| slow_hot | 29.15 | 84.8 | 9.03 | 1.75 | 3.87 |
| fast_hot | 29.26 | 93.7 | 13.5 | 1.75 | 4.10 |
| fast_cold | 33.60 | 72.8 | 25.3 | 1.38 | 3.46 |

The upper band edge is the model's weakest figure, about 10% low at tt. The second stage is neutralised past its Cgd, so its input conductance turns negative above about 30 MHz (-0.31 mS at 100 MHz, tt), which lifts the impedance at x and y by about 5% near 80 MHz. Three real poles cannot show that. Composing the measured admittances at x instead of the single x and y pole gives 89 MHz at tt.

At 10 MHz the model's noise list at tt is led by M1 and M2 (1.01 nV/rtHz), then the stage sinks (0.52), the second stage (0.51), the element bias (0.47), R_L (0.44) and the injection sources (0.36).

## Block figures

| Figure | tt | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| gms, mS | 52.5 | 56.9 | 42.6 | 44.9 | 59.7 |
| R_L, ohm | 254 | 285 | 224 | 224 | 286 |
| A1 (A1 from the element signal) | 6.52 (6.53) | 7.59 (7.62) | 5.15 (5.15) | 5.31 (5.32) | 7.79 (7.82) |
| A2 | 5.99 | 6.17 | 5.61 | 5.50 | 6.20 |
| C_diff, C_cm, pF | 100, 16.4 | 112, 18.4 | 112, 18.4 | 88.4, 14.5 | 88.4, 14.5 |
| g0 read, boost, uS | 3.34, 856 | 3.38, 891 | 2.67, 699 | 3.04, 758 | 3.90, 969 |
| I_tail read, boost, uA | 0.318, 88.6 | 0.298, 85.1 | 0.306, 86.0 | 0.340, 92.1 | 0.336, 91.3 |
| V_gate, mV | 222 | 218 | 219 | 225 | 225 |
| t_start, us | 0.82 | 0.94 | 0.79 | 0.68 | 0.81 |
| slew, us | 0.50 | 0.59 | 0.55 | 0.42 | 0.45 |
| tau boost, ns | 38.8 | 35.9 | 67.5 | 47.5 | 25.4 |
| tau read, us | 10.0 | 9.5 | 17.7 | 11.9 | 6.3 |
| kick, fC | -1.16 | -2.53 | -2.70 | +0.44 | -0.08 |
| gates' common mode after the release, mV | -6.2 | -12.5 | -15.0 | -3.0 | +3.4 |

## Planted fault

`tests/faults/boost_polarity.patch` gives the servo instance boost_hv_b in place of boost_hv and the reverse. The block decks do not see it. On a copy with the patch applied, the model bench at tt with a short hold of 54 cycles printed wake_error_pct = 4545. The model gives 112.4 us there, while the channel's servo runs at its boost current once boost falls and wakes 2.42 us after the request. release_kick_error_pct is 273 (-0.86 mV in the model against -0.23 mV). The hold run never leaves the 5 mV window of its boost-mode output, because the servo runs at its read current through the hold and the gates never come up, so model_settle has no value.

One model bench run took about 130 s on one thread at tt, against about 65 s before: 12 s for the small-signal decks, 32 s each for the two release runs, 24 s for the hold run and 32 s for the short run. The short release run is new, and the release run doubled when it took the level shifters and the channel top's wire loads on every net it has.
