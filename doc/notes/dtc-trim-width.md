# DTC: a flop trim wide enough for the loop's offset

## 1. Failure

The 4-bit trim of the sampling flop reached only about -9.6 to +2.5 ps at ff in 0.8 ps steps,
while the loop's static offset in lock was 13 to 24 ps at tt, so the flop gave one sign in
every locked cycle.

## 2. Fix

The trim is now 6 bits of the same unit (a minimum nfet gate whose channel is tied low when
on), 63 units on the out path. The div path carries 63 fixed units so that both buffers see the
same load. The split of the fixed units between on and off sets the balance at the middle code
32, and was found by the dtc bench's threshold sweeps at tt.

| Fixed units on / off | Threshold at trim 0 | at trim 32 | at trim 63 |
|---|---|---|---|
| 20 / 43 | -36 ps | below -6 ps | below +20 ps |
| 10 / 53 | -29 ps | -6.5 ps | +21 ps |
| 2 / 61 | -21 ps | +1 ps | +27 ps |

The last is kept. The heavier buffer load makes the steps uneven, about 0.7 ps a unit below the
middle and 0.9 ps above it at tt. The dtc bench at tt (schematic) gives a trim step of 0.76 ps,
-21.9 ps at trim 0 and +26.1 ps at trim 63 from the middle, and a flop offset of 0.86 ps at
trim 32.
