# psrr_10meg: common-mode capacitance of the servo's gates to vss

At 10 MHz vdd reaches the gates' common mode through the n-wells of the servo's output cascodes, and inp and inn follow the gates, so the supply arrives as a common-mode move that the bridge's unequal output admittances turn into a differential one. Three more units of XCCM1_VSS and XCCM2_VSS (four a side) took 4 to 5 dB off that path on the schematic (psrr bench, fast_hot and slow_hot). They are kept.

The cost is at the release: the CMFB's charge compensation through nbias is weaker, the gates' common mode moves about 3.4 mV after the release at fast_cold and settles 0.74 mV from its boost value. The wake and release rows still hold, and the model bench now judges its release run by the fitted return time. Taking the units out again left the release error unchanged and cost the 10 MHz rejection 5 dB, so it is no fix for the release either.

Result: 59.72 dB at fast_hot with dir = 1 on the extracted core (61.3 dB in dir = 1 and 69.7 dB in dir = 0 only with the longer cascodes of the second attempt).
