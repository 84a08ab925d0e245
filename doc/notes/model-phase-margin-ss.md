# Phase margin at ss with CAL's worst count phase

## What failed

The model bench at ss gives a phase margin of 49.94 degrees at 2390 MHz (band 10) when both
calibration counts of that band fall at the phase that reads Kvco one beat low and every pump
code is then forced one step high (code 23 in place of 22). The crossover there is 1.30 MHz.
With the codes of the cold start's own calibration the worst margin is 51.6 degrees (2449 MHz,
band 12, code 20), and at tt and ff it is 55.4 and 57.3 degrees.

## Cause

The crossover at ss sits near 1.2 MHz rather than 1.0 MHz, because R1 and R2 are 17% high and
the loop gain grows with R at a fixed Kvco Icp. The calibration adds to that. It divides the
count difference between presets 1 and 3 by a third of the nominal 1.8 V supply, while at
1.71 V the presets measured 0.570 and 1.134 V, a span of 0.564 V. Kvco is read 6% low, so the
pump code comes out about 6% high, and the worst count phase and the forced step add 5% and
4% more.

## Fix

None yet. The pump code would follow the supply if the design product in the calibration
scaled with the preset span, or the code could be chosen for the corner's filter. The row
stands as missed in the model at ss.
