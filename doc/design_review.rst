Design review
=============

The plan was reviewed before any design work by hand calculation against the
kit's model cards, with concrete failing cases. Each finding below is fixed in
the plan or the design, and each names the row, bench, test or target that
covers it. Rows are those of ``signoff/hoist.toml`` and the limits it includes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt, one mismatch sample: a read g0 of 3.6 uS made by degenerating a
       50 uA pair turns 50 to 150 nA of branch mismatch into 14 to 43 mV of
       read-mode offset, so the output steps by 60 to 190 mV at release.
     - high
     - Both g0 values come from one undegenerated OTA whose currents are all
       scaled together, in weak inversion in both modes.
     - Rows ``release_step`` (30 samples at tt) and ``wake_mismatch`` (the
       pulsed wake bench under 10 samples at every corner).
   * - R2
     - tt, worst of 30 samples: read-mode offset, body effect and R_L
       mismatch take CMRR to about 33 dB.
     - high
     - The R1 OTA keeps the offset small, and M1, M2 and their cascodes have
       source-tied bodies so the body-effect term is gone.
     - Row ``cmrr_10meg`` (30 samples).
   * - R3
     - tt with hold_cycles = 75: the OTA stops slewing at 70 to 160 mV of gate
       error, so release comes with 2.4 to 3.2 mV left at the gates.
     - high
     - Boost g0 of at least 600 uS with at least 40 uA of tail, and
       hold_cycles = 100.
     - Row ``wake`` at every corner with the sequencer on transistors, rows
       ``model_wake`` and ``model_settle`` (the model bench), and the
       model's fewest hold cycles at each corner (78 to 94, against 100).
   * - R4
     - slow_hot and fast_hot: the 20 kohm load and low poly resistance put the
       channel at 25.9 to 27.6 dB.
     - high
     - A2 = 5.6 into the load, 31 dB nominal.
     - Rows ``gain_10meg`` and ``read`` at every corner.
   * - R5
     - fast_hot: 13 flip-flops clocked at 50 MHz draw about 15 uA in
       power-down.
     - high
     - Every flip-flop but the synchroniser is clock-gated while wake is low.
     - Row ``current_pd`` with the clocked sequencer on transistors in the
       power bench (1.57 uA at fast_hot, 1.51 uA of it from vccd).
   * - R6
     - Any corner in power-down: an ideal 20 uA reference into an open pin
       charges it toward 200 V.
     - medium
     - bias_gen clamps iref to vss in power-down, and the bench feeds iref
       from its own supply.
     - Row ``current_pd`` and the bench fixture.
   * - R7
     - Corners without mismatch: the output sits near its read value in
       power-down, so a last-crossing measure returns the release time for a
       channel that needs 20 us more.
     - medium
     - Only crossings after boost falls count, and a run still outside
       5 mV at the end of the quiet window has no value.
     - ``tests/test_measure.py`` (early crossing, settled before release,
       factor of two in tau, garbled waveforms).
   * - R8
     - CI on 2 cores: 15 long channel transients take 35 to 50 minutes.
     - medium
     - The wake bench takes a 15 ns step limit over its quiet window and
       fine steps only over the boost phase, the release and the tone
       (43 s of CPU a run at tt, 46 s at fast_hot).
     - CI wall time, recorded with each change. The wake bench with the
       sequencer takes about 580 s of CPU a run even with its clock stopped
       after ready, so the 50 mismatch samples run on a pulsed copy of it.
       The model's own wake run keeps the wake bench's 152 us window, as
       finding L1 requires, rather than stopping at 4 us.
   * - S1
     - Gain and the upper band edge are held to the schematic only. At
       slow_hot, 5 ohm of drawn source wiring per side takes the input loop
       from 72 to 82 ohm and the gain from 29 to 27.9 dB, while the one
       extracted row (noise) still passes.
     - high
     - The input stage is drawn, and ``signoff/hoist.toml`` gives it its
       layout, so every channel row (gain, f_high, wake, CMRR and the rest)
       runs with the extracted core at every corner.
     - Rows ``gain_10meg`` and ``f_high`` at every corner on the extracted
       core. Wire resistance is not extracted (capacitance only), so the
       drawn source wiring is judged by its width alone: 3.6 um bands of
       stacked metal2 and metal3 over the 4 mA rows.
   * - S2
     - A nominal error of 4.5 mV at release passes the wake row (2.04 us),
       and a 1.5 mV mismatch shift of the same sign passes ``release_step``,
       yet together they leave 6.0 mV, which takes another 1.6 us with the
       read loop's 9 us time constant.
     - medium
     - The nominal error just after release is held to 3.5 mV at every
       corner, so 1.5 mV of the window is left to mismatch.
     - Row ``release_error`` (wake bench, every corner).

Review of the first circuit
---------------------------

The whole channel was then read as netlists and waveforms, with a copy of the
wake deck run over a 60 us quiet window. Its findings and what covers them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - slow_hot and fast_hot, nominal: the output drifts after the release,
       peaks at -8.5 and -7.6 mV some 6 us later and last leaves the 5 mV
       window at 12.7 and 14.8 us. The 5 us quiet window ended while the
       error crossed zero, so the bench reported 2.05 us.
     - high
     - Bench: the quiet window runs 152 us past the release (five of the
       slowest read-mode time constants), and the figure is the last exit
       over all of it. Circuit, at the cause: a 0.85 pF capacitor from vcm to
       nbias takes back the gate charge of the CMFB reference pair, whose
       sources rise 0.37 V at the release; the common-mode capacitors of
       g1 and g2 return to nbias (and one unit to vss) instead of a slow
       compensation node; the vcm replica runs at 40 uA so vcm has settled
       before the release. The front end's rejection of a slow common-mode
       move went from -26 to -33 dB at its worst corner: the NMOS bias gate
       lines carry four times the filter capacitance at a quarter of the
       resistance, and the element midpoint is 0.04 V higher.
     - Rows ``wake`` and ``release_error`` at every corner on the long
       window; tests of the wake measure with a late excursion, a run cut
       at 5 us, and a run still outside the window at its end.
   * - L2
     - fast_hot, sample 4: 3.65 us even with the short window, and the wake
       under mismatch ran at tt only.
     - high
     - Fixed with L1.
     - Row ``wake_mismatch``, ten samples at every corner.
   * - L3
     - fast_hot, 30 samples: worst CMRR 41.2 dB, 1.2 dB from the limit before
       layout. Most of it was systematic: the bottom sink at inn had about
       0.5 mS of output conductance against 0.12 mS for the top source at
       inp, and g1 and g2 follow a 10 MHz common-mode drive.
     - medium
     - The stiffer sink gate lines and the higher midpoint of L1 balance
       the two sides. The midpoint was raised by only half of what
       fast_hot alone wanted, because slow_cold's injection cascodes then
       came near triode.
     - Row ``cmrr_corners``, 30 samples at every corner, on the extracted
       core.
   * - L4
     - fast_hot, 2.245 us: a 5 ns, 7.1 mV glitch as boost falls.
     - medium
     - The path was the servo's cascode bias, not switch overlap. Its read
       share was switched at its drain, so for the 3 ns that ibn_ota took
       to fall it drew 26 units at the boost current and pcas fell 90 mV,
       which dumped charge into g1 and g2. The share is now switched at
       its gate and held off in boost, and the boost unit follows the
       release glide.
     - Row ``release_error`` at every corner.
   * - L5
     - The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so
       .noise can read low.
     - low
     - The noise bench writes every generator at 10 MHz with its sign
       (``sqrnoise``), lists the largest contributors in its log and counts
       the negative ones. At tt five are negative (level-shifter output
       devices and XMSW_READ), together about 5e-10 of the total, so the
       figure is not lowered.
     - ``noise_negative_count`` and the contributor list in the noise
       bench's log; ``tests/test_noise_post.py``.

Review of the built channel
---------------------------

The signed-off channel was read again as netlists, layout and waveforms, with
operating points at the worst corners, a set of integrator cases (short
power-downs, heads of 30 and 50 ohm, supply ripple, large signals, a supply
ramp) and an audit of the benches. Its findings changed the plan for the bias
reversal and the faster wake-up.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - ff, 3.0 V, 85 C, high poly resistance: the midpoint was 40 uA through
       poly, so it sat at 1.047 V there and 0.758 V at slow_hot, and the PMOS
       stacks above inp ran short of headroom (CMRR 40.2 dB, worst of 30).
     - medium
     - The midpoint comes from ``midpoint_ref``: a bandgap ratio of a PTAT
       and a CTAT current (the kit's parasitic PNPs) dropped across the same
       poly as the replica's resistor, with its own start-up. It sits at
       0.81 to 0.83 V at every corner and crossing.
     - Rows ``midpoint`` (both directions), ``midpoint_start`` and
       ``midpoint_stability`` at every corner; the CMRR rows.
   * - B2
     - tt, read mode: the injection sources ran at -23 and -13 mV of
       vds - vdsat (-180 mV at slow_hot), their replica too.
     - medium
     - Main devices four times and cascodes three times wider, cascode gate
       lower. At least 181 mV of margin at every locked corner. The drawn
       core's injection rows were redrawn.
     - The datasheet's operating-point table; ``signoff/input_stage.toml``
       (DRC, LVS and the extracted core in every bench).
   * - B3
     - fast_hot, seed 4, 10 MHz: 49.8 dB of supply rejection, set by the
       one-sided top source (106 uA per volt of vdd at tt).
     - medium
     - The top sources' gate and cascode lines follow vdd through larger
       filter capacitors to vdd, a two-section gate filter and a 200 uA
       cascode line, and their cascodes sit in n-wells tied to their
       sources. The bottom legs are cascoded. The gates' common-mode
       capacitors take three more units to vss. The pair cascode gate
       filters have eight units behind 0.25 Mohm, which took out the drawn
       core's unequal wiring from x and y to the two gate lines (59.7 dB at
       fast_hot with the bias reversed before, 62.3 dB after, third attempt
       in ``doc/attempts``).
     - Rows ``psrr_100k`` and ``psrr_10meg`` in both directions at every
       corner (at least 60 dB), met at every corner and crossing.
   * - B4
     - Every corner: ``model_wake`` compares two times that both equal the
       hold, and the model has no release kick.
     - medium
     - The model takes the release kick (the charge that the boost switches
       and the glide leave on C_diff and the gates) from a block release run,
       and the channel's wake run releases after 60 cycles, fewer than the
       model's fewest hold cycles at every corner, so both wake times are set
       by the release error and the read mode (0.05 to 7.9% apart). The block
       decks are plain decks under ``benches/model``, and a run whose
       operating point fell back to a transient fails.
     - Rows ``model_wake`` (at the short hold), ``model_release`` (the output
       error in the first 200 ns after the release, 3.2 to 12.9%) and
       ``model_settle``; the boost polarity fault.
   * - B5
     - CI on two cores: 75 to 105 minutes estimated, and wake runs came within
       minutes of the 30-minute run limit.
     - medium
     - Device bypass was tried on every long transient and kept only on the
       power bench, because it moved the wake figures by millivolts. The
       fast_hot power run ends after its power-down window, and the wake and
       power benches have explicit run limits. The small-signal benches start
       from read-mode nodesets (12 to 35 Newton iterations an op in place of
       about 2,700 with gmin stepping), and the pulsed wake and direction
       change benches pace their steps every 4 ns in place of 2 ns. CI took
       7,899 and 8,172 s of CPU in two fresh clones, 22 minutes on 8 cores,
       and 8,788 s (24.5 minutes) with the sequencer's direction input and
       the model's short-hold runs.
     - The CPU of ``.ci/run`` in a fresh clone, in the README and every
       closing note.
   * - B6
     - slow_hot with a 50 ohm head: 27.65 dB; fast_cold with a 30 ohm head:
       34.12 dB.
     - medium
     - A target of 29 to 33 dB at every corner. Not met: slow_hot gives
       28.996 dB and fast_cold 33.45 dB, because XM1's 4 mA still comes from
       the fixed bench reference.
     - Rows ``gain_10meg`` and ``gain_10meg_reversed``.
   * - B7
     - fast_hot: ``i_pd_ua`` kept an exemption from the negative-figure guard,
       and the clock pin's charge (about 0.73 uA) was not counted.
     - low
     - The exemption is gone, and the bench clock reaches the sequencer
       through a clkbuf_1 on vccd, so its charge is in the total.
     - Row ``current_pd`` (2.31 uA at fast_hot, 0.73 uA of it the clock).
   * - B8
     - MIM instances with ``m`` got sqrt(m) too much mismatch.
     - low
     - Every cap_mim_m3_1 with ``m`` has ``mf`` equal to it.
     - Rows ``release_step`` and ``cmrr_corners``.
   * - B9
     - The core's wire resistance was never simulated, and vdd entered some
       145 um from its label.
     - low
     - The supply columns moved left of the rows, where every row begins,
       vdd is labelled where its current enters, the deep n-well's ring is
       contacted on every side and a vss p-tap ring surrounds it. One
       resistance-extracted run at tt (``make layout-rc``) gave 30.52 dB
       against 31.27 dB with capacitance only.
     - The run recorded in the README, outside CI.

Review of revisions 4 and 5
---------------------------

The bias reversal and the faster wake-up were read against the
specification, the reference papers and the built netlists, by hand
calculation with the kit's numbers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Every corner: a per-source filter whose bypass closes on boost alone
       joins a clamped gate to the shared replica line for the whole hold,
       and the element current collapses.
     - high
     - Each filter's bypass closes only while boost is high and its own
       source is selected (static NOR gates on vdd in ``element_bias``). The
       off clamps sit on the device side of each filter, and no switch sits
       after a filter capacitor.
     - Rows ``dir_change`` and ``dir_change_current`` (the new sources' own
       current over the last half microsecond of the hold, at least 5 mA)
       in both directions at every corner.
   * - P2
     - A delta-VGS/R midpoint rises 31% from 0 to 85 C, and a VGS/R one falls
       80 to 100 mV.
     - high
     - A bandgap ratio of PTAT and CTAT currents into the same poly, with its
       own start-up.
     - Rows ``midpoint``, ``midpoint_start`` (from power-down at every
       corner, slow_cold at 3.0 V included) and ``midpoint_stability``.
   * - P3
     - A 230 uA boost tail on the built devices raises Id/gm in boost to 71 to
       96 mV, and release_step roughly doubles.
     - high
     - Tried and not kept: a servo with every branch 2.7 times wider at the
       same boost density (gm/Id 19.1 per volt at tt, a 231 uA tail at
       slow_hot) gave release_step 0.97 and 1.01 mV in the worst of 30
       samples (0.59 and 0.63 mV with its start circuits), but with the
       bias start still slow it did not wake in 1 us at the slow corners,
       and its common-mode move at the release broke the model's agreement
       (``doc/attempts/wake_1us.md``).
     - Pending (``wake_1us``, ``wake_1us_plan``).
   * - P4
     - A dir synchroniser clocked through power-down costs 2.4 uA, and one
       gated with the state loads a stale direction.
     - high
     - The dir synchroniser's clock gate opens from the first wake stage,
       and bias_en rises on the edge after dir has passed both flip-flops. A
       flip-flop on the gated clock holds that edge against the race with the
       ungated wake_sync, which loaded a stale direction in the synthesised
       netlist on transistors. The wake and power benches run the sequencer
       with its bias_dir driving the channel's dir.
     - Row ``sequencer_bench`` (dir flipped in every state, at every offset
       while wake is low, in a hold and repeatedly), the
       ``dir_change_no_restart`` fault, the wake bench's direction check and
       ``current_pd`` (2.3 uA at fast_hot).
   * - P5
     - Revisions 4 and 5 add about 1,500 to 1,700 s of CPU against the
       budget.
     - high (estimate)
     - Savings were measured first. The direction change runs nominal at
       every corner on the pulsed bench, and its mismatch part is the
       release_step .op bench with the bias reversed.
     - Row ``release_step_reversed`` (30 samples); the CPU of ``.ci/run``
       in the README.
   * - P6
     - Power-down: the kit's cell netlists leave out junction and wiring
       charge, so current_pd reads low; a reference left on flows into iref;
       vccd at 0 V under vdd turns blocks on.
     - medium
     - Stated in the datasheet.
     - Documents only.
