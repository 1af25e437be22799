Design failures
===============

Each failure met while designing the channel, with its cause and the fix. Block
figures come from block decks at the named corner with ideal stimuli around the
block, and channel figures name their signoff bench.

Front end
---------

Bottom sink with about 6 kohm of output resistance
   The g5v0d10v5 NMOS has a gm/gds of only about 8 below 0.3 V of Vds, so the
   cascoded sinks at inn lost most of their output resistance at the planned
   0.65 V. We raised the element midpoint to about 0.92 V at tt (vcm replica
   resistor), which gives the sink cascodes about 0.3 V.

Input noise 2.34 nV/rtHz on the first try (tt, block deck)
   The cascode gate lines were unfiltered, and the main devices' low output
   resistance let the reference diode and bias resistor noise reach inp and
   inn. Every cascode gate line now has its own RC filter with a boost bypass,
   which brought the front end to 1.33 nV/rtHz.

Boost bypass that did not conduct
   Single-device switches could not pass the bias lines: a PMOS switch on the
   top gate line at 0.95 V and an NMOS switch on the pair cascode line at
   2.4 V. The element current was still 7% low 2 us after enable. Every bypass
   is now an NMOS and PMOS pair.

Element current up only 0.7 us after enable (tt, block deck)
   20 uA cascode bias legs and 1/50 replicas slewed 11 pF of filter
   capacitance. Cascode legs went to 50 uA, replicas to 1/25, and the filter
   capacitance was cut with larger resistors keeping the corner, for 0.40 us.

Replica trimmed the wrong way
   With a cascoded replica, a larger replica resistor raises the mirrored
   current rather than lowering it. The trim was reversed on the next pass.

Common mode turned into a differential current (channel, wake bench, tt)
   One cascode gate served both XM3 and XM4, so XM1 and XM2 sat at 0.45 and
   0.67 V of Vds with output conductances 0.4 mS apart, and the inp and inn
   sides loaded their nodes unequally. A 90 mV move of the gate common mode
   gave 26 uA of differential current, 46 mV at the output after the boost
   release. Each side now has its own cascode bias leg returned to inp or inn,
   the NMOS cascode gates carry more filter capacitance so that their
   gate-drain capacitance no longer drags them above 44 kHz, and the conversion
   fell to 3.9 uA at tt. Worst CMRR under mismatch went from 40.07 to about
   48 dB, helped by larger R_L units.

CMRR of 35.4 dB at a crossed corner (cmrr bench, ss, 3.0 V, 85 C, high poly resistance, extracted core)
   Without mismatch, CMRR at 10 MHz was 35.4 dB at this crossing, which the
   locked corners leave out (slow_cold is the same corner at 0 C). The element
   midpoint follows the poly resistance (it is 40 uA through a replica
   resistor), and so does every drop above inp. At 3.0 V (schematic core) the injection
   source's cascode on the inp side had 0.38 V across it against a Vdsat of
   0.50 V, while the inn side's, 0.2 V lower, had 0.53 V. The two sides'
   output conductances (2.8 and 1.2 mS) turned a midpoint move into a
   differential current. XM1 and XM2 now get 0.3 V of drain-source voltage
   rather than 0.45 V, the top source's resistors drop 0.48 V rather than
   0.6 V, and the midpoint is 0.05 V lower at tt. The crossing went to 41.7 dB worst
   over 30 samples, and the worst locked corner under mismatch went from
   41.2 dB (slow_cold) to 44.3 dB (slow_hot). Gain at the hot corners fell by
   about 0.3 dB. The injection source is in the drawn core and was not
   changed.

Separate cascode gates cost 0.6 dB
   XM1 and XM2's output conductance no longer added to their source
   conductance. R_L went from 237 to 260 ohm.

CMRR margin of 0.26 dB at fast_hot (cmrr bench, 30 samples)
   Worst CMRR was 40.26 dB (sample 14) against the 40 dB limit, and the nominal
   channel already gave only 43.5 dB at fast_hot and 46.0 dB at slow_hot, so most
   of the loss is systematic. The servo leaves g1 and g2 floating at 10 MHz (its
   common-mode capacitors return to ncomp), so the gates follow 86% of a midpoint
   drive and M1 and M2 take only about 5.7 mA per volt of it. Against that, the
   element bias's bottom sink at inn has 0.5 mS of output conductance and its top
   source at inp only 0.12 mS, and the input stage's sinks have 0.55 and 0.51 mS
   because inn sits 0.22 V lower. The two sides then carry 2.7% different
   common-mode currents. Bias-current mismatch (the vcm leg, the element bias
   reference and its replica resistor) moves the sinks' Vds and with it this
   term, and those devices make up most of the spread under mismatch. The second
   stage's own conversion is below 0.1% of the output. The fix is open and
   belongs to the element midpoint, the element bias and the servo. In a scratch
   copy, a vcm replica resistor of l = 220 rather than 199 gave 47.0 to 55.4 dB
   nominal over the corners, and 44.0 and 43.4 dB worst over the 30 samples at
   fast_hot and slow_cold, because the same shift over-corrects at slow_cold.
   Holding g1 and g2 with about 18 pF each to vss gave 51.4 dB nominal at
   fast_hot but 46.3 dB at slow_cold.

Common mode reached x - y at -26 dB (front end, fast_hot, schematic)
   With the servo replaced by sources at its operating point, a common-mode
   move of g1 and g2 (which inp and inn follow) reached x - y at -32.6 dB
   below 1 kHz and at -26 to -27 dB from 20 kHz to 10 MHz, where the wake
   excursions live. Two causes add. The bottom sink's output resistance is
   only about 4.8 kohm with inn at 0.72 V, against about 28 kohm for the top
   source, and the sinks at inn lose more than those at inp. Above the
   filter corners, the gate lines of the sinks were held only by filter
   capacitors not much larger than the gate and gate-drain capacitance of
   the wide devices, so inp and inn dragged the gates along and every sink's
   output conductance rose about fivefold. The four NMOS gate lines now carry
   four times the capacitance with a quarter of the resistance (same
   corners), the two cascode bias legs run 200 uA to slew them, and the
   element midpoint is 0.04 V higher, with the injection cascode gate 0.04 V
   higher to keep the injection cascodes out of triode at slow_cold. The
   worst conversion over the five corners is now -33.4 dB (fast_hot), and
   CMRR at 10 MHz (cmrr bench) went from 51.1 to 64.0 dB at tt, 43.8 to
   55.6 dB at fast_hot and 46.6 to 60.1 dB at slow_hot.

Midpoint raised too far for slow_cold (front end, cmrr bench, 30 samples, schematic)
   A midpoint 0.08 V higher gave -34.9 dB of conversion at fast_hot, but at
   slow_cold the injection sources and their cascodes were left within 80 mV
   of triode. The conversion there rose from -41 to -35 dB at 10 MHz, and the
   worst CMRR under mismatch at slow_cold fell to 42.6 dB. Half the raise
   gave 44.3 dB there. With the later vcm replica and common-mode capacitor
   changes, the worst samples (cmrr bench, 30 samples, schematic) are 42.5 dB
   at slow_cold, 50.1 dB at slow_hot, 51.2 dB at fast_hot, 53.2 dB at tt and
   54.7 dB at fast_cold. Before this work slow_cold's worst was 50.1 dB, so
   slow_cold is now the thin corner.

Bias lines still settling 20 us after the release (channel, wake bench, tt, schematic)
   With the larger filter capacitors, the 1 um bypass switches needed about
   0.46 us to settle the bottom cascode line in boost. The bottom gate was
   still 33 mV off at the release, settled with the read-mode filter corner,
   and the output reached -41 mV at 20 us. The bypass width now grows with
   the capacitance, 1 um of NMOS for every four units. Switches of 1 um a
   unit kicked every line as far as the smallest one and gave a 6.7 mV glitch
   at fast_hot. Half-width dummy switches on the gate made it 8.4 mV, because
   boost_hv and boost_hv_b do not switch at the same instant.

Element bias bridge and midpoint reference
------------------------------------------

Supply rejection of 53 dB (psrr bench, tt, schematic)
   With the first bridge, 1 V on vdd moved the top source by 107 uA at
   100 kHz. Feeding blocks from a quiet copy of vdd one at a time pointed at
   the element bias, and probes at its nodes showed the top cascode gate
   98 mV/V off vdd. Its 1.8 pF filter capacitor was small against the
   cascode's own gate, and its 50 uA leg's output conductance across the
   24 kohm bias resistor moved the line 160 mV/V at DC. The top lines now have
   larger filter capacitors to vdd, the cascode line 200 uA, the gate line two
   sections, and the bottom legs cascodes, for 63.5 dB or more at every corner.

Filters of 87 to 174 us (dir_change bench, tt, schematic)
   Larger filter resistors raised the rejection further, but after a direction
   change the element current sat 0.6 mA off and relaxed over the whole quiet
   window, so the output was still 51 mV off at 155 us. Every bias filter is
   back at 29 us or less, the slowest read-mode time constant the window is
   sized for.

Top cascode line with no room at 3.0 V (element bias, slow_cold, schematic)
   With their n-wells on vdd the top cascodes sat about 1 V above their bodies,
   body effect raised their Vsg to about 1.8 V, and the cascode line fell to
   0.1 to 0.2 V, which put its NMOS leg in triode. The top cascodes, their
   replica and their bias diode now sit in n-wells tied to their sources.

Release error of 7.5 mV at slow_hot (wake_pulsed bench, schematic)
   The first two-section gate filters sized each bypass switch for its own
   section, so the first switch, 1 um wide, charged both capacitors and the gate
   lagged its line by about 0.2 us. The larger filters and a 2000/2 um top
   device also put four times the charge on lines that the 10 uA bias branches
   start. bias_filter now sizes its bypass for the capacitance behind it too,
   the top device is back at 1000/1 um, and the bottom gate line went back to
   one section with cascoded legs in place of the second. Release errors are
   0.93 to 1.62 mV over the corners, as before the bridge.

Cascode reference that starved bias_gen (element bias, slow_cold, schematic)
   A stacked diode of quarter width set the bottom legs' cascode gates, but its
   Vsg put ibp_eb 0.14 V above vss at 3.0 V, and bias_gen's 10 uA sink fell to
   5.8 uA. The reference is now a self-biased low-voltage cascode, with 0.7 V
   across a resistor between the mirror gate and the cascode gate, and its main
   device sees the legs' Vsd.

Held current read on the element (dir_change bench, tt, schematic)
   The element current follows the servo while C_diff slews 0.44 V, so a window
   over the last microsecond of the hold read 3.3 mA with both new sources
   already up. The figure is now the lesser drain current of the two newly
   selected sources over the last half microsecond.

Longer bottom cascodes spoiled the release (wake bench, slow_cold and slow_hot, extracted core)
   Bottom cascodes of L = 1 at twice the width halved the on-bottom sink's
   output conductance at 10 MHz and lifted the worst 10 MHz supply rejection
   from 59.7 to 61.3 dB, but release_error rose from about 1 mV to 3.57 mV at
   slow_cold and 4.48 mV at slow_hot, over its 3.5 mV, and a wider bypass on
   their gate filters made it worse. They went back to L = 0.5, and the supply
   rejection at fast_hot with the bias reversed stays pending.

Supply rejection of 59.7 dB with the bias reversed (psrr bench, fast_hot, extracted core)
   x and y follow vdd, and they reach the pair cascode gate lines through XM3
   and XM4's gate-drain capacitance and, in the drawn core, through 28 fF of
   wiring on the p line against 18 fF on the n line. With one 1.8 pF filter
   unit, 1 V on vdd at 10 MHz moved the gates 82 and 79 mV against inp and
   inn. The difference added to the common-mode path through the servo gates
   with dir = 1 and took from it with dir = 0 (69.7 dB). Setting each
   extracted capacitor to zero in turn in the psrr deck found it. The two
   filters now have eight units behind 0.25 Mohm at the same corner, for
   62.2 dB or more at 10 MHz over the corners in both directions, and the gain
   rose about 0.3 dB.

Midpoint amplifier's tail from the mirror gates (channel op, 16 corners)
   The operating point failed at one to five corners and fell back to a
   transient one with the bias filters unsettled, 0.714 V at slow_cold on a
   half-collapsed channel. The tail now comes from its own switched resistor.

Midpoint core held at a third of its current (block op, 1 mV offset)
   Below the point where the PNPs conduct the two bandgap nodes are equal, and
   with equal resistors an offset held the core there. The resistor at the
   eight-PNP node is 3% shorter, which keeps the loop pushing up.

Midpoint start-up that overshot (block tran)
   A start-up that pulled the mirror gates drove the amplifier to its rail and
   left the block ringing at 8 MHz. It is now a current-limited follower that
   lifts the amplifier output while the core runs below half its current.

vcm line too slow at 20 uA (midpoint_start bench)
   The vcm line settled with about 0.33 us in boost, too slow for the release.
   The output is 40 uA into the two-finger replica.

Servo
-----

Kit bins on total width
   One 1400 um instance gave 'could not find a valid modelname', and mirrors
   between devices of different total width drifted (199:1 read as 190 to 215).
   Wide devices are now unit fingers with m.

Offsets four times too large under mismatch
   Copies made with m share one draw with the sigma of a single finger. Such
   devices set mult = m so that the draw has the sigma of the whole area.

Folding sources near triode in read
   A cascode bias scaled by the full 336 left the folding sources about 4 Ut
   from triode in read, with an OTA gain near 3000 and a mode-dependent offset.
   The cascode bias keeps a read-mode share of its own and drops only about
   12 times.

Common mode of g1 and g2 up 100 mV at the boost release (channel, wake bench, tt)
   When every current drops 336 times, the folding-source gate and the cascode
   stack settle at different read-mode rates, and the read-mode CMFB needs tens
   of microseconds. The release is now a glide (an RC on one mirror gate,
   bypassed in boost), the ncas stack runs four times the current, the
   common-mode capacitors return to an inverted copy of the folding-source
   gate that takes its charge back, and the tails are cascoded so that the
   settled common mode differs by under 0.5 mV between modes. The move is now
   25 to 44 mV. A spike in the first 10 ns, from the pcas tap switching in at
   boost-level current, is still open.

Charge left on C_diff by the CMFB pair
   The CMFB sense devices carry unequal currents because g1 and g2 differ by
   0.29 V, and their channel charge left 9 fC on C_diff at release. L = 0.5
   sense devices cut it to about 2.5 fC, and the later L = 1 pair has its body
   on its own source.

Slow bias start
   A large read-mode diode on ibn_ota took 0.86 us to charge. Small 2 x 1 um
   units bring the bias up in under 300 ns.

Glitch of 7.1 mV at the boost edge (channel, wake bench, fast_hot, schematic)
   The pcas read share was switched at its drain. For the 3 ns that ibn_ota
   took to fall from its boost level, the tap drew 26 units at the boost
   current, pcas fell 90 mV, and the folding nodes emptied their charge into
   g1 and g2. Their common mode jumped 30 mV within 5 ns, and the front end
   passed that to the output. The tap is now switched at its gate and held
   off in boost, so its current starts from zero. The common-mode jump fell
   to 7 mV and the output glitch to 2 mV.

Release bump of 11 mV under mismatch (channel, wake bench, slow_cold sample 7, schematic)
   About 200 ns after the release the output swung 11 mV and took 0.4 us
   more to return (wake 2.66 us), while the nominal run showed 3 mV. The
   pcas boost share followed ibn_ota, so pcas rose 0.23 V to its read value
   within nanoseconds while the folding sources still carried their boost
   current on the glide. They were pushed into triode, and their mismatch
   moved g1 - g2 by 0.24 mV. The boost share now takes its gate from the glide
   node, so pcas falls with the folding current. The same sample peaks at
   1.4 mV, and the nominal release error is 1.2 to 1.8 mV at the five corners.

vcm lifted 62 mV after the release (channel, wake bench, fast_hot, schematic)
   The CMFB reference pair's sources rise about 0.37 V when its current drops
   336 times, and the pair's gate charge lifted vcm behind its 1 Mohm filter.
   inp and inn followed by 41 mV, then undershot by 10 mV while the read-mode
   CMFB caught up, and the output last left the 5 mV window at 14.8 us. A
   0.85 pF capacitor from vcm to nbias, which falls by about as much on the
   glide, takes the charge back. vcm now moves at most 7 mV.

vcm not settled at the release (channel, wake bench, slow_cold, schematic)
   vcm was still 18 mV low when boost fell, because in boost it settled
   through the 48 kohm of the midpoint replica, against the filter capacitor
   and the vcm compensation capacitor. The CMFB then carried inp and inn down
   37 mV over the next microsecond, where the read loop took 30 us to bring
   them back. The replica now runs 40 uA into two XM1 fingers and half the
   resistor, and vcm is within 0.4 mV at the release. inp and inn still fell
   21 mV at slow_cold and slow_hot after the release, because nbias returned
   more than the pfold charge at the slow corners. With five of the six
   common-mode units on nbias and one on vss, they move at most 16 mV
   (slow_hot and slow_cold) and 4 mV at fast_hot.

Common mode of g1 and g2 dragged down for 20 us (channel, wake bench, fast_hot, schematic)
   With vcm held, the common mode of g1 and g2 fell 27 mV over 8 us and the
   output reached -8.3 mV. The common-mode capacitors returned to ncomp, a
   diode whose read-mode current is so small that it settled over tens of
   microseconds. They now return to nbias, which swings as far but follows
   the glide, and the ncomp branch is gone. At fast_hot the common mode of
   inp and inn then stayed within 10 mV.

Second stage
------------

Gain held to 4.2 by the pair's output resistance
   At L = 0.5 um the pair's output resistance fell to about 1.3 kohm at
   Vds near 0.45 V, in parallel with the 1.15 kohm load. L = 0.8 um gives
   about 5 kohm.

Input capacitance of 0.76 to 1.35 pF
   Miller multiplication of Cgd at a gain near 5.7 loaded x and y. Cross-coupled
   9 x 9 um MIM capacitors from each gate to the opposite output cancel most
   of it (0.29 pF at tt).

Tail current 9 to 15% high
   A tail mirror at L = 0.8 to 1 um followed the tail node as vdd moved.
   L = 2 um with the diode's finger width holds the ratio within 2%.

Saturation margin of 0.06 V at slow_cold
   At 1.2 mA a side and 14% high poly, the outputs sat near 1.45 V. The current
   is 1.0 mA a side, with R_L2 kept at 1.15 kohm, for 0.38 V of margin.

Channel gain 27.6 dB at slow_hot (ac bench)
   With 1/gm (about 106 ohm) larger than the 43 ohm degeneration, A2 followed
   the poly corner and temperature, from 4.79 to 6.36. The pair now runs near
   weak inversion (800/0.5) with 82 ohm of degeneration from the load's own
   poly, and its tail comes from a Widlar stage whose current rises with
   temperature and falls with the poly sheet. A2 now spans 1.0 dB and the
   channel 28.9 to 33.2 dB.

Pair in triode at fast_hot
   The Widlar tail alone raised the load drop with the current at hot corners,
   and x sits only 0.42 V below vdd. PMOS injection from the same mirror now
   carries about 56% of each side's current, so the loads drop only about 0.7 V.

Widlar from strong-inversion devices
   2/2 um devices raised the current only 1.29 times from cold to hot, too
   little to hold A2. Near weak inversion (W/L 400) gives 1.63 times.

Wider neutralisation made the release spike larger (ac and wake benches)
   f_high is 78.9 and 77.8 MHz at slow_cold and fast_cold, set by the pole at x
   and y. Neutralisation capacitors of 18 x 18 um in place of 14.7 x 14.7 um
   leave a net negative Miller capacitance that offsets part of the other
   capacitance at x and y, and raised f_high to 87.3 and 85.0 MHz with the gain
   unchanged and no peaking below 3 GHz. The same wider band passed more of the
   spike at the boost release, and release_error rose at every corner (5.14 to
   5.29 mV at tt, 7.12 to 7.34 mV at fast_hot). The capacitors stay at
   14.7 x 14.7 um until the spike is removed at its source. A shorter injection
   PMOS (L 0.5) to cut output capacitance broke its mirror ratio to the L 1 unit
   and halved A2.

Benches
-------

Noise contributors read nan
   Written with the noise analysis's pts_per_summary, the per-generator
   densities of the noise bench came out as square roots, and ten of them (the
   drain thermal noise of XMSW_READ and of four level-shifter devices, all fully
   on) were nan because the kit gives them a negative noise power. The bench
   now sets sqrnoise for the 10 MHz run, so every contribution stays in V^2/Hz
   with its sign, and vn_10meg_nv takes the square root of the input noise.

Stab bench lost the common-mode loop at a crossed corner (stab bench, ff, 3.0 V, 85 C)
   The read-mode common-mode loop gain read 0.03 at every frequency. The four
   loop analyses ran one after the other, and the operating point of the
   second one failed every homotopy from the first one's solution. ngspice
   then fell back to its transient operating point, which ended with g1 and
   g2 at 0.2 V and nbias at -0.23 V, and the analysis ran about that. Each
   loop now starts from a reset, but the fallback still came up at slow_hot
   after the CMRR mend, and a shunt of 1e12 ohm on every node cured it there
   and brought it to slow_cold. The channel without the bench's DC servo
   always converged, so each mode is now solved that way first and its
   operating point is the nodeset of the loop runs. All 32 stab runs (the
   locked corners and the crossings, each also at 3.0 V) then converged in
   both modes with the default options. A run whose operating point still falls back is
   repeated with the shunt, and the bench fails if that falls back too.

Device bypass moved the wake figures (wake and wake_pulsed benches, tt and fast_hot)
   With .option bypass=1 the output sat up to 4.9 mV off in the last 0.25 us of
   boost and wandered by 3.9 mV over the quiet window, and at fast_hot the
   pulsed run never woke. Bypass stays off on both wake benches. The power
   bench takes it, where the figures moved by 0.5% at most.

Noise parser counted the PNP twice (model bench)
   The midpoint reference's PNPs have more than one noise generator per
   device, and the parser listed them twice, so the model's noise sum failed.
   They are now counted once under their device, with a test that fails on
   the old code.

Input stage layout
------------------

Metal3 spacing of 0.1 um at the sink resistors (signoff drc, Magic and KLayout)
   Each resistor row ties its guard ring to vss at mid height, through a
   2 um via stack at the vss column. The sink resistors are only 2.25 um long,
   so that stack came within 0.1 um of the row's own vss strap over the
   bottom ends. Where the strapped end is vss, the ring is now tied on that
   strap.

Foreign devices and diffusion rule errors on the second build (signoff lvs and drc)
   Magic's ``load`` read the input_stage.mag written by the previous build
   and drew the new layout over the old one, which gave hundreds of licon and
   implant errors and extra devices. The script now deletes the .mag files in
   build/layout before it loads the cell.

Gates g1 and g2 open after the pair was split into two rows (signoff lvs)
   Each row has its own gate trunks, so the second pair row's gates formed
   separate nets with the port labels on both. The g1 and g2 trunks of the
   two rows are now joined at their left ends on metal3.

drain_p shorted to vss by a ring tie (signoff lvs, extracted core)
   The vss ring tie first sat at a height where drain_p's metal3 strap crossed
   the vss column. The extracted pair drains showed it, and the tie now sits
   in the gap between the pair rows.

Deep n-well left floating (resistance extraction of the core)
   The metal2 strap of the vdd tie started at the far edge of its pad and
   missed the via, so the deep n-well and its ring had no DC path, yet DRC and
   LVS passed. The resistance-extracted run found it as a singular matrix at
   that node. The strap now covers the pad.

Supply drop of 12 to 18 mV in the core (resistance extraction, tt)
   The supply columns stood right of the rows, and the long metal3 straps
   from the narrow resistor rows out to them dropped 13 to 25 mV and added
   9 ohm to each sink's degeneration. The vdd and vss columns, and the sink
   and injection source nets, moved left of the rows, where every row begins,
   for about 3 mV at the loads and 4 ohm on the sink sources.

Wake bench
----------

Wake hidden by a 5 us quiet window (channel, wake bench, slow_hot and fast_hot, schematic)
   The bench stopped 2.8 us after the release and reported 2.05 us. A copy
   with a 60 us window showed the output swinging to -8.5 mV (slow_hot) and
   -7.6 mV (fast_hot) and last leaving the 5 mV window at 12.7 and 14.8 us.
   At 5 us the error was crossing zero, so the short window saw nothing. The
   quiet window now runs 152 us past the release, five times the slowest
   read-mode time constant, with a 15 ns step limit, and the figure is the
   last exit over all of it.

Pacing pulse that set no breakpoints (ngspice)
   A pulse with zero width, whose rise and fall filled its period, gave one
   breakpoint and then none, so the tone ran at the 15 ns step limit. The
   pacing pulses have equal rise, width and fall, 2 ns each, which keeps the
   steps near 1 ns over the release and the tone. The tone gain at tt is
   within 0.001 dB of a run with a 1 ns step limit throughout.

Extracted core thirteen times slower to simulate (channel, wake bench, tt, extracted)
   signoff's extraction gives every finger its own transistor, 928 in the core,
   and one wake run took about 10 minutes against 45 s on the schematic. The 55
   wake runs of a sign-off would not fit the CI time. ``make layout`` now also
   writes an extraction with the parallel fingers merged (19 devices, each with
   ``mult`` equal to its ``m``), and both configurations simulate it. A wake
   run at fast_hot takes about 80 s.

Release error of 6.2 mV on the first merged extraction (wake bench, fast_hot, extracted)
   The first merged netlist was extracted from the cell hierarchy, so the
   generator cells put their gate and well capacitance on the substrate rather
   than on the isolated p-well pockets (g1 to vss 418 fF, where g1 to inp is
   191 fF). The release moved the pockets' charge through the wrong node, and
   release_error rose from 1.54 to 6.19 mV. The cell is now flattened before
   extraction, as signoff does, and every capacitor matches the per-finger
   extraction (10.4 pF in all), with release_error 1.53 mV.

Wake sequencer
--------------

Power-down draw of 32 uA from the stock clock tree (flow bench, routed, ff_100C_1v95)
   The first flow run let the stock clock tree synthesis start at the clock
   port. It traced through the AND gate and put eight clkbuf_8 ahead of it,
   two of them delay buffers that balanced the gated branch. These toggle at
   50 MHz while wake is low, and OpenSTA's power report of the routed netlist
   gave 62 uW in power-down, 32 uA from 1.95 V, against the 10 uA limit of
   the whole channel. The power bench runs the synthesised netlist, which has
   no clock tree, so it could not show this. The flow now builds a tree on the
   gated clock only, from clkbuf_1 and clkbuf_2, and the clock port drives the
   two synchroniser flip-flops, the gate latch and the AND gate directly. The
   same report now gives 7.7 uW (3.9 uA), almost all of it in those three
   clocked cells, and the slack rose at both corners because the hold repair
   sees the gated tree's whole latency.

Model bench
-----------

Servo sweep with gmin stepping at every point (model bench, servo deck, tt)
   A 401-point DC sweep of x - y with the servo's outputs held needed dynamic
   gmin stepping at every point and took 38 s of the bench's CPU time. g0 now
   comes from an .ac at 100 Hz, the tail current from a nine-point sweep to
   0.4 V either side, and the offset from the current at zero drive, which
   takes 1.5 s.

Noise written from the integrated plot (ngspice)
   After a swept .noise the current plot is the integrated noise, so
   ``wrdata all`` wrote one row and no frequency in the sweep could be read.
   The decks now select the spectral plot with ``setplot previous`` first.

Common-mode move too small with the servo's sense held (model bench, release deck, tt)
   The first release deck fed both servo inputs from the common mode of x
   and y, so g1 - g2 stayed at zero and the element carried 3.3 mA. The gates'
   common mode moved 3.0 mV at the release and returned in 3.2 us, against
   7.7 mV and 14.5 us on the channel. The deck now closes the servo on the
   input stage, and the model reads only the gates' common mode from it.

Common mode that does not return as one exponential (model bench, release deck, fast_cold)
   At fast_cold the gates' common mode fell 3.3 mV, came back in 0.3 us,
   overshot by 2.5 mV at 8 us and took some 30 us more. A single fitted time
   constant caught only the fast part. The model now takes the measured
   deviation itself and passes it through the front end's common-mode gain
   and the read loop's high pass.

Held run that never woke up (model bench, boost polarity fault, tt)
   With the servo's boost inputs swapped the gates never came up while boost
   was held, so the output sat at zero, inside 5 mV of the boost-mode value,
   and the settling measure stopped the bench. A held run with no excursion
   now has no settling value, and the wake comparison still runs.

Model slewing started late (model bench, fast_hot and tt, extracted)
   The model took the start of the slewing from the gates' common mode reaching
   90% in the release run, which put it 80 to 120 ns late. At the short hold the
   model's wake came out 44% off at fast_hot, and its boosted settling 6% late at
   tt. The slewing is now timed from g1 - g2 passing half of V_gate at I_tail / 2C.

Single-exponential residual at the release (model bench, slow_hot, extracted)
   The transistors undershoot by 7.6 mV after the slewing at slow_hot, which
   leaves -0.64 mV at the default release. A model that let the residual decay as
   one exponential gave a release error 43% off. The boosted loop is now stepped
   in time against the release run's drive up to the release (3.2%).

Release kick 20% low with ideal mode lines (model bench, tt, extracted)
   The model's release run drove en_hv and boost_hv from ideal sources with 200 ps
   edges, and the output error just after the release came out 20% under the
   channel's. The release deck now drives the mode lines through the level
   shifters, as the channel does.

Element current after an early release (model bench, tt, extracted)
   Released before the boosted settling ends, the element bias settles through
   its read-mode filters and the element current overshoots by about 2.6%. The
   undershoot that follows (about -50 mV at the output, 45 us after the release
   at tt) is what sets the short-hold wake time, not the servo. The model takes it
   from the block release run at the short hold.

Model operating points that fell back to a transient (model bench, every corner)
   The first plain block decks left fixture nets they do not use floating (outp,
   outn and the element loop), and the operating point fell back to ngspice's
   transient one. The bench now fails such a run, and the decks park those nets
   through 1 Mohm.

Sequencer in the benches
------------------------

Sequencer outputs without drivers (make sequencer, Yosys)
   ABC ran before Yosys knew the kit's cells, so the dfrtp_1 instances that
   dfflibmap had placed had no output directions, and ``check`` found bias_en,
   boost and ready undriven. The script now reads the typical Liberty with
   ``read_liberty -lib`` before the RTL, and ends with ``check -assert``.

Hold counter skipped counts at tt (wake bench, tt, extracted)
   boost never fell in the first tt run, and a run of the sequencer alone
   released it at 1.93 us instead of 2.25 us. The count went from 97 to 66,
   then from 57 to 58 and so on every eight cycles, while fast_hot counted
   correctly. With the trapezoidal rule and steps of 1 to 2 ns, the
   flip-flops' outputs rang from step to step by up to 0.17 V after each
   edge, and the counter's next state was taken wrongly. The same run with a 0.2 ns step
   limit or with Gear integration counted all 100 cycles. The wake and power
   decks now use Gear, and the wake post-processing fails a run whose boost
   is not held for 100 clock periods.

Wake run thirteen times slower with the sequencer (wake bench, fast_hot, schematic)
   The sequencer adds 764 transistors to the channel's 188, and every Newton
   iteration loads them all. A wake run went from 40 s to 525 s with the clock
   stopped after ready, and each 10 us of quiet window with the clock running
   cost another 460 to 620 s (tt and fast_hot, schematic and extracted core),
   which for the 152 us window would be over two hours a run. The deck stops
   the clock seven cycles after ready and uses KLU, which cut the factoring
   time about five times.

Hold counter two cycles long with coarser step pacing (wake bench, fast_hot, extracted)
   To save CPU the pacing edges over the wake went from every 2 ns to every
   4 ns. On the pulsed wake bench, which has no sequencer, no figure moved by
   more than 0.02 mV. With the sequencer on transistors tt, slow_cold,
   slow_hot and fast_cold still counted 100 cycles, but at fast_hot boost
   fell at 2.29 us instead of 2.25 us (102 cycles), and the post-processing
   failed the run. The counter's flip-flops need the finer steps while the
   clock runs. The wake bench keeps 2 ns over the wake and takes the coarser
   pacing over the tone alone, after the clock has stopped.

Stale direction loaded at the enable (wake bench, tt, extracted, dir = 1)
   With the direction input, the synthesised sequencer raised bias_en at the
   0.25 us edge instead of 0.27 us, loaded bias_dir = 0, and restarted the hold
   on the next edge, so boost was held 101 cycles and the post-processing
   failed the run. dir_valid took wake_sync from the ungated clock, and on the
   first gated edge the AND gate's delay let it see the new wake_sync one edge
   early. The routed flow fixes such a path with hold buffers, but the bench
   runs the netlist from synthesis. A flip-flop gate_seen, low on the first
   gated edge, now holds dir_valid down there, which the RTL bench shows
   gives the same outputs at every edge.

Wake-up within 1 us
-------------------

These come from the attempts at a hold of 40 cycles (doc/attempts/wake_1us.md),
whose netlists were not kept.

Gates slow to come up with all the charge compensation on nbias (servo from power-down, slow_hot, extracted)
   With the servo's branches 2.7 times wider, 13 units of common-mode capacitor
   a side on nbias put 47 pF on that line, and nbias and the gates took 0.55 us
   after en to come up. Returning part of the charge through ncas, which swings
   about 1 V at the release, cut that to 0.37 us.

Gate capacitors on ncas cost supply rejection (psrr bench, fast_hot, dir = 1, extracted)
   ncas follows vdd through the PMOS turnaround, and the CMFB pairs add their
   gate-drain capacitance from vdd onto the gates, so moving units of the gates'
   capacitors to ncas took supply rejection at 10 MHz to 60.5 dB. A fifth unit
   a side to vss brought it back to 61.1 dB.

Stab bench operating point lost with small CMFB pairs (stab bench, tt and slow_cold, extracted)
   CMFB pairs of 10 or 12 units in the wider servo gave 61.7 dB of supply
   rejection, but the stab bench's read-mode operating point failed every rung,
   at tt with 10 units and at slow_cold with 12. At 27 units it converged at
   every corner.

vcm compensation too small for the wider servo (pulsed wake bench, slow_hot and fast_cold, extracted)
   With 0.75 pF from vcm to ncas, vcm rose 22 mV after the release and g1 - g2
   moved 3.4 mV, which put 100 mV on the output at slow_hot. With 0.92 pF the
   output still bumped to 5.0 mV at fast_cold 0.3 us after the release. 1.1 pF
   held it to 4.1 mV.

Filtered gates left behind by the start window (bias start bench, slow_hot, extracted)
   With the start currents on the line side of the element bias filters only,
   top_p_gate lagged top_bias by about 0.4 V when the window closed. The charge
   then shared back, top_bias jumped 0.3 V and relaxed over 0.5 us. Start
   bypasses across the filter resistors, on for the window, closed the lag.

Start bypasses that cost supply rejection (psrr bench, fast_hot, dir = 1, extracted)
   NMOS and PMOS start bypasses at four times the boost bypass put junction and
   overlap capacitance to the wrong rail on the filtered gates, and supply
   rejection at 10 MHz fell from 62.26 to 59.86 dB. PMOS alone on the top lines
   and NMOS alone on the bottom lines restored it.

Start bypass with its n-well on the line side (element bias, tt, extracted)
   A top start bypass with its n-well tied to the line forward-biased its drain
   junction when the unselected source's gates were clamped to vdd. The read-mode
   element drop fell from 225 to 168 mV and supply rejection to 49.7 dB. The
   wells stay on vdd.

Gates' common mode slow with the servo's own lines up (split bench, slow_hot, extracted)
   At full imbalance the CMFB gives two sink units a side to about 27 pF on each
   gate, and the input tail and sinks came up before pfold, so fold1 and fold2
   fell to 0 V and pulled the gates down. Slewing and the fold recovery took
   about 200 ns. Followers from vcm, on only while en and boost are high, now
   lift the gates in the first 40 to 60 ns.

Followers left on in read mode (split bench, slow_hot, extracted)
   With their gates tied to vcm, the follower on g2 (0.1 V below vcm) conducted
   in read, and the output moved 2.6 to 7.5 mV from its read operating point.
   Their gate is now switched to vss outside boost, through 600 kohm, because a
   hard turn-off put a 4.0 mV step on the output at fast_cold.

Midpoint fast replica left off by body effect (bias start bench, slow_cold, extracted)
   The switches that join the fast midpoint replica had their wells on vdd, and
   at 1.75 V the body effect left them nearly off, so the fast leg never reached
   the output. Their wells now sit on their sources.

Midpoint core held by a long precharge window (bias start bench, slow_cold, extracted)
   Precharging pg for the whole 230 ns window forced the core current with pg at
   1.25 V against 1.335 V, and the fast replica carried vcm 0.15 V past its value,
   which then took the replica's 130 ns to decay. amp and pg are precharged for
   about 70 ns only, and the long window keeps the fast replica alone.
