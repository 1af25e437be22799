# Channel model

`model/hoist_model.py` describes the channel with the equations of the architecture and a handful of block figures. `benches/model.py` measures those figures at one corner from small block decks, evaluates the model, and runs the whole channel twice to check its wake-up against the transistors. The bench is `model` in signoff/hoist.toml, and its two agreement figures are the rows model_wake and model_settle (at most 15% each).

## Equations

| Quantity | Model |
|---|---|
| First-stage gain | A1 = 2 R_L / (R_MR + R_flex + 2/gms), with R_MR = 39 ohm and R_flex = 1 ohm |
| Loop capacitance | C = C_diff + C_cm / 2 |
| Lower corner | f_low = A1 g0 / (4 pi C), read-mode g0 |
| Channel gain | A1 A2 (jf / (jf + f_low)) / ((1 + jf/f_in)(1 + jf/f_xy)(1 + jf/f_out)), with f_xy = 1 / (2 pi R_L C_x) |
| Band edges | 3 dB under the gain at 1 MHz, as the ac bench takes them |
| Input noise | sum of the named front-end densities, the second stage's density over (A1 times the first two poles) squared, and the servo's density times (f_low / f / A1) squared |
| Bias start | t_start after the enable, measured |
| Slewing | each gate gets I_tail / 2, so t_slew = 2 C (V_gate - e_s) / I_tail |
| End of slewing | gate error e_s = I_tail / (g0 A1), which is 2 n Ut at the OTA input for a weak-inversion pair |
| Boosted settling | gate error e_s exp(-t / tau), tau = 2 C / (A1 g0), boost-mode g0; the output error is A1 A2 times the gate error |
| Release step | residual gate error times A1 A2, plus A2 (offset_boost - offset_read) |
| Read mode | the step decays with tau_read = 2 C / (A1 g0_read); the gates' common-mode move after the release reaches x - y through the front end's common-mode gain and is high-passed by the read loop |

The boosted settling time runs from the wake request until the output error falls to 5 mV. The wake time is taken as the wake bench takes it. It is the last exit from the 5 mV window after the release, over a quiet window of 152 us, and it equals the hold (2.05 us from the request) when the error never leaves the window.

Note that the slew time carries a factor of 2 against the simple C_diff dV / I_tail. A fully steered pair pulls I_tail / 2 out of one gate and pushes I_tail / 2 into the other, and the slew rate measured on the channel at tt (0.41 V/us with 88.6 uA of tail and 105 pF) agrees with I_tail / 2C.

## Block runs

Every block deck places its cells by their own port names and takes its supplies, reference, element, flex, pads and load from the bench fixture, with the channel top's estimated wire loads on the same nets. None of them reads the channel top's instance lines, so a wiring fault at the top shows as a disagreement between the model and the channel.

| Figure | Deck | How it is taken |
|---|---|---|
| gms | front end in read mode (bias_gen, element_bias, input_bias, input_stage) with a DC-only gate hold in place of the servo | differential impedance between inp and inn at 100 kHz, with the element's 40 ohm taken out |
| R_L, C_x of the stage | same | impedance at x at 100 kHz and its admittance at 10 MHz |
| f_in | same | -3 dB point of the loop current, (x - y) / (2 Z_x) per volt of element signal |
| gate sign, common-mode gain | same | x - y per volt on g1 - g2, and per volt on the gates' common mode at 10 kHz |
| V_gate | same, .op | g1 - g2 where x = y |
| A2, f_out, C_x of the second stage | second_stage with bias_gen, x and y from ideal sources, fixture load | gain at 1 MHz, its -3 dB point, input admittance at 10 MHz |
| g0, I_tail, offset in each mode | servo_ota with bias_gen, gates held at the front end's operating point | g0 from .ac at 100 Hz, I_tail from a nine-point sweep of x - y to +-0.4 V, offset from the current at zero drive |
| C_diff, C_cm | the servo's MIM capacitor lines on g1 and g2 alone | .ac at 10 MHz, differential and common drive |
| t_start, common-mode move | front end and servo together from power-down, en_hv and boost_hv from ideal sources, boost released at 2.25 us | last rise of the gates' common mode through 90% of its settled value, and its deviation over the 45 us after the release |
| noise densities | the front-end, second-stage and servo decks (.noise from 10 kHz to 100 MHz) | input-referred densities, the front end's grouped by role |

The last run closes the servo on the input stage, because both the bias start and the common-mode move depend on the gates' differential operating point. A first version held the servo's sense inputs at the common mode of x and y, so that g1 - g2 stayed at zero, and its common-mode move at the release was 3.0 mV returning in 3.2 us against 7.7 mV and 14.5 us on the channel (tt). The model reads only the gates' common mode from this run, never the differential settling.

## Wake-up as the transistors show it

The waveforms of the channel at tt with boost held (g1, g2, x, y, vcm, inp and inn) were read before the model was written. Nothing moves for the first 0.25 us after the enable while bias_gen charges the mirror lines. The top source then lifts inp and inn to the rail for about 0.2 us, until the sinks come up, and the gates follow through the large M1 and M2. The gates' common mode only reaches vcm about 1.0 us after the enable (t_start is 0.96 to 1.08 us over the corners). The architecture's budget assumed 0.3 us for the bias and the common mode in parallel with slewing, but the differential slew cannot start before the gates are up, because M1 and M2 carry no current until then. So the model puts the bias start, the slewing and the settling in series. Once the gates are up, x - y jumps to about 1.3 V and the servo slews g1 - g2 at I_tail / 2C for about 0.5 us, then settles.

After the release the element's common mode still moves. At tt the gates' common mode falls 7.7 mV and returns over about 15 us, and at slow_hot it falls 15.5 mV. The front end turns this into x - y at -34 to -46 dB, and the servo's high pass takes most of it out, so the nominal output moves less than 1.1 mV after the release at every corner (largest error after the first 20 ns, model bench's wake run). The model keeps this path, but it never sets the wake time.

## Comparison

The runs below are `signoff sim signoff/hoist.toml model --corner C -j 1 --samples 0`, with the drawn input stage core extracted (the merged-finger extraction of `make layout`) and the other cells schematic. The transistors' boosted settling time comes from the bench's own channel run with en and boost rising together at 0.25 us and held, measured from the wake request at 0.2 us until the output last leaves 5 mV of its boost-mode value from an .op with en and boost high. The run lasts 6 us, and a 20 us copy at slow_hot showed under 0.6 uV of movement after 4 us.

| Corner | t_settle model, us | t_settle transistors, us | settle_error_pct | t_wake model, us | t_wake transistors, us | wake_error_pct |
|---|---|---|---|---|---|---|
| tt | 1.737 | 1.706 | 1.84 | 2.05 | 2.05 | 0 |
| slow_cold | 1.865 | 1.781 | 4.70 | 2.05 | 2.05 | 0 |
| slow_hot | 1.925 | 1.815 | 6.06 | 2.05 | 2.05 | 0 |
| fast_hot | 1.653 | 1.615 | 2.33 | 2.05 | 2.05 | 0 |
| fast_cold | 1.609 | 1.599 | 0.61 | 2.05 | 2.05 | 0 |

The model settles later than the transistors at every corner. The channel's final approach is faster than tau, and a 0.2 mV step of the element signal at 4 us decays with a local time constant that shortens from 37 to 30 ns (tt, extracted core, boost held), against 38.6 ns from the model and a 4.1 MHz boosted loop crossover from the stab bench. A slow tail of the opposite sign follows (-0.4 mV at tt, -1.6 mV at slow_hot, gone within about 1 us), so the output crosses 5 mV earlier than a single exponential would.

The model's small-signal figures against the ac and noise benches in parentheses (extracted core, from the project's results table, with the ac bench rerun at tt to the same figures):

| Corner | Gain, dB | f_high, MHz | f_low, kHz | Noise 10 MHz, nV/rtHz | Noise 500 kHz, nV/rtHz |
|---|---|---|---|---|---|
| tt | 31.58 (31.45) | 77.6 (85.7) | 16.1 (15.0) | 1.45 (1.46) | 3.67 (3.71) |
| slow_cold | 33.12 (33.05) | 66.6 (77.1) | 16.9 (15.8) | 1.33 (1.34) | 3.28 (3.31) |
| slow_hot | 29.16 (28.98) | 84.3 (97.0) | 9.28 (8.7) | 1.70 (1.72) | 4.07 (4.11) |
| fast_hot | 29.13 (28.91) | 92.8 (98.6) | 13.6 (12.5) | 1.69 (1.71) | 4.39 (4.46) |
| fast_cold | 33.31 (33.20) | 72.3 (75.9) | 25.1 (23.2) | 1.33 (1.34) | 3.54 (3.60) |

The upper band edge is the model's weakest figure, 4 to 14% low. The second stage is neutralised past its Cgd, so its input conductance turns negative above about 30 MHz (-0.31 mS at 100 MHz, tt), which lifts the impedance at x and y by about 5% near 80 MHz. Three real poles cannot show that. Composing the measured admittances at x instead of the single x and y pole gives 89 MHz at tt.

At 10 MHz the model's noise list at tt is led by M1 and M2 (1.02 nV/rtHz), then the second stage (0.52), the stage sinks (0.49), R_L (0.44), the element bias (0.44) and the injection sources (0.31).

## Block figures

| Figure | tt | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| gms, mS | 51.2 | 55.3 | 43.3 | 44.4 | 57.1 |
| R_L, ohm | 252 | 283 | 222 | 223 | 283 |
| A1 (A1 from the element signal) | 6.38 (6.44) | 7.42 (7.49) | 5.15 (5.16) | 5.24 (5.27) | 7.55 (7.66) |
| A2 | 5.99 | 6.17 | 5.61 | 5.49 | 6.19 |
| C_diff, C_cm, pF | 100, 10.9 | 112, 12.2 | 112, 12.2 | 88.4, 9.6 | 88.4, 9.6 |
| g0 read, boost, uS | 3.34, 856 | 3.38, 891 | 2.67, 699 | 3.04, 758 | 3.90, 969 |
| I_tail read, boost, uA | 0.318, 88.6 | 0.298, 85.1 | 0.306, 86.0 | 0.340, 92.1 | 0.336, 91.3 |
| V_gate, mV | 222 | 217 | 219 | 227 | 226 |
| t_start, us | 1.01 | 1.08 | 1.01 | 0.96 | 1.00 |
| slew, us | 0.49 | 0.57 | 0.54 | 0.41 | 0.44 |
| tau boost, ns | 38.6 | 35.8 | 65.7 | 47.0 | 25.5 |
| tau read, us | 9.9 | 9.4 | 17.2 | 11.7 | 6.3 |

## Planted fault

`tests/faults/boost_polarity.patch` gives the servo instance boost_hv_b in place of boost_hv and the reverse. The block decks do not see it. On a copy with the patch applied, the model bench at tt printed wake_error_pct = 65.22: the model still gives 2.05 us, while the channel's servo runs at its read current through the hold, the gates never come up, and the channel only wakes once boost falls and the servo switches to its boost current, 5.89 us after the request. The held run of that copy never leaves the 5 mV window, because the output sits near zero with the gates down, so it has no settling time and model_settle has no value.

One model bench run took 93 to 101 s of CPU on one thread in the runs above (95 s for the faulted copy). At tt the block decks took about 24 s and the held transient 10 s, and the wake transient took the rest.
