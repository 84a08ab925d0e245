# Kit headers: a standalone mismatch sample without mismatch

## 1. Failure

Run by hand with `CORNER=tt SIGNOFF_SEED=3 python3 -m natiq.benches.vco`, the vco bench took its
mismatch path (bands 0 and 15 and their start-ups), but the header that it wrote held the kit's
nominal tt section, with MC_MM_SWITCH at 0, and `.option seed=1`. Every sample run by hand was
the nominal circuit.

## 2. Cause

Under signoff every run takes the header that signoff writes for its sample, with the kit's
mismatch section and the seed. A run outside signoff writes its own header, and that header
ignored SIGNOFF_SEED, so every sample run by hand was the nominal circuit.

## 3. Fix

The header written for a standalone run now takes the kit's `_mm` section and `.option seed=N`
when SIGNOFF_SEED is set, and a seed that is not a whole number of 1 or more stops the run. At
tt the vco bench then gives 1.53, 0.54, 2.21, 1.00 and 2.21 deg for seeds 1 to 5 (schematic),
the same worst figure as signoff's own samples.
