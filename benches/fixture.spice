* Hoist bench fixture: element, flex, supplies, reference and load around the channel
* A deck that includes it places the channel as xchan, drives en_drive, boost_drive and dir_drive,
* and places vsig from elem_p to elem_sig.

* supplies through 0.1 ohm
Vsupply_vdd vdd_supply 0 {vdd}
Vsupply_vccd vccd_supply 0 {vdd_dig}
Rsupply_vdd vdd_supply vdd 0.1
Rsupply_vccd vccd_supply vccd 0.1
Rsupply_vss vss 0 0.1

* Reference current from its own bench supply, outside vdd and vccd
Vsupply_iref iref_supply 0 3.3
Iref iref_supply iref 20u
Rref_out iref 0 10Meg
Cref_out iref 0 1p

* logic inputs through 1 kohm
Ren en_drive en 1k
Rboost boost_drive boost 1k
Rdir dir_drive dir 1k

* MR element in two halves around its midpoint, noiseless because the
* specification's noise rows exclude the element's own noise
Relement_p elem_sig mid 19.5 noisy=0
Relement_n mid elem_n 19.5 noisy=0

* flex, 20 nH and 0.5 ohm a lead, and the pads
Lflex_p elem_p flex_p 20n
Rflex_p flex_p inp 0.5
Lflex_n elem_n flex_n 20n
Rflex_n flex_n inn 0.5
Cpad_p inp 0 1p
Cpad_n inn 0 1p

* next-stage load
Cload_p outp 0 1p
Cload_n outn 0 1p
Rload outp outn 20k
