# Pump code against the supply

## Failure

At ss the model's worst phase margin (both counts of a band at the phase that reads Kvco one
beat low, and every pump code one step high) was 49.47 degrees at 2390 MHz with CAL's own codes.

## Cause

CAL reads Kvco from the count difference between the presets at one third and two thirds of
vdd, and its design product assumed the 0.6 V span of 1.8 V. The presets follow the supply
(0.564 V apart at 1.71 V, 0.594 V at tt, 0.625 V at ff), so Kvco is read 6% low at ss and every
code comes out 6% high, on top of the slow corner's resistors.

## Fix

The design product is taken with the presets 0.564 V apart, as at 1.71 V (PRODUCT 5503 in
place of 5851). The loop gain is then nominal at the low end of the supply, where the phase
margin is smallest, and about 10% low at 1.89 V, where the bandwidth has room. The figures
below are the model's over 2390 to 2495 MHz with CAL's codes from the cold start, both worst
count phases and each code one step high (the model bench's bandwidth cases run on their own with
the regenerated block figures; the clean-clone CI run's model bench gives the same after figures).

| Corner | Margin before | Margin after | Bandwidth before (MHz) | Bandwidth after (MHz) |
|---|---|---|---|---|
| tt | 55.27 deg | 56.01 deg | 0.913 to 1.136 | 0.859 to 1.079 |
| ss | 49.47 deg | 50.37 deg | 0.757 to 1.312 | 0.720 to 1.262 |
| ff | 57.38 deg | 57.66 deg | 0.787 to 1.013 | 0.734 to 0.957 |

The margin at ss is met by 0.37 degrees only.

The design product was later divided by the pump's charge gain near aligned edges, 1.474 at tt
(PRODUCT 3733, doc/notes/model-pump-transfer.md).
