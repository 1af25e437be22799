# psrr_10meg: longer bottom cascodes

The on-bottom sink's output conductance at 10 MHz (about 208 uS against 6.7 uS for the on-top source, element bias alone at tt) turns a common-mode move of inp and inn into a differential current. Bottom cascodes of L = 1 and W = 2000 (with their replica and bias diode alike) halve it, and took psrr_10meg at fast_hot with dir = 1 from 59.72 to 61.29 dB on the extracted core (psrr bench), the lowest figure of all ten runs.

They broke the release: release_error went from 1.08 to 3.57 mV at slow_cold and from 1.04 to 4.48 mV at slow_hot (wake bench with the sequencer, extracted core), against the row's 3.5 mV, and a wider bypass on their gate filters made slow_hot worse (5.0 against 4.4 mV, pulsed wake bench). They were taken out.
