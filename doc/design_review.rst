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
       wake bench under 10 samples at tt, also ``make wake-mismatch``).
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
     - Row ``wake`` at every corner, and row ``model_wake`` once the model is
       built.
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
     - Row ``current_pd`` once the power bench runs the clocked sequencer.
       The sequencer is not built yet and stands in the pending list.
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
     - The wake bench stops at 7 us, and the model's own run at 4 us.
     - CI wall time, recorded with each change.
   * - S1
     - Gain and the upper band edge are held to the schematic only. At
       slow_hot, 5 ohm of drawn source wiring per side takes the input loop
       from 72 to 82 ohm and the gain from 29 to 27.9 dB, while the one
       extracted row (noise) still passes.
     - high
     - The input stage's own configuration gets rows for ``gain_10meg_db``
       and ``f_high_mhz`` with the specification's limits at every corner,
       run on the whole channel with the extracted input stage.
     - Not built yet: the input stage's layout and configuration stand in
       the pending list with this rule.
   * - S2
     - A nominal error of 4.5 mV at release passes the wake row (2.04 us),
       and a 1.5 mV mismatch shift of the same sign passes ``release_step``,
       yet together they leave 6.0 mV, which takes another 1.6 us with the
       read loop's 9 us time constant.
     - medium
     - The nominal error just after release is held to 3.5 mV at every
       corner, so 1.5 mV of the window is left to mismatch.
     - Row ``release_error`` (wake bench, every corner). It is missed at four
       corners and stands in the pending list.
