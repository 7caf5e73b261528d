Bias core current too high
==========================

The first cut of the bias sank 11.5 uA at each current output instead of
5 uA, and the block drew 24 uA from VDDA at tt. The source resistor of the
beta multiplier (36 kohm) had been sized for 0.18 V of overdrive on the diode
device, but the hv nMOS at W/L = 0.5 needs about 0.4 V to carry that current,
so the loop settled where the resistor drop was twice the estimate. The
resistor was raised to 60 kohm (rppd, 0.5 um by 115 um), which gives 2.5 uA a
branch and 5.0 uA at each output at tt.

The same cut kept 1.15 uA in the start-up pull-up at 3.3 V. Two 60 um long
pMOS in series bring it to 0.4 uA, and the core still starts during the supply
ramp at every corner.
