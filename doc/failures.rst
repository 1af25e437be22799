Design failures
===============

Each failure met while designing the channel, with its cause and the fix. Block
figures come from block decks at the named corner with ideal stimuli around the
block; channel figures name their signoff bench.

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
