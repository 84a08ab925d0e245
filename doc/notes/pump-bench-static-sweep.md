# Pump bench static sweep

## What failed

The DC sweep of the output voltage for the static up and down currents took 25 CPU s at ff,
a quarter of the bench's budget. Raising itl2 to 500 made it take 115 s.

## Cause

With one switch held on, the dump follower runs into a rail, and ngspice fell back to gmin
stepping at nearly every point of the sweep.

## Fix

One pump is driven through an up ramp and a down ramp of the output from 0.30 to 1.50 V
over 8 us each, then held at 0.9 V for codes 1 and 31, so that up and down come from the same
devices when mismatch is on. A 2 us ramp was 0.9 uA off on the down current.

With trap integration the current of the output source rang by 3 uA from step to step after
every corner of the ramp, which read code 1 at ss as 9 uA. The static run uses Gear
integration, and the held currents are averaged over the second half of each hold. The
currents now agree with the DC sweep to 0.01 uA, and the run takes under 2 CPU s.
