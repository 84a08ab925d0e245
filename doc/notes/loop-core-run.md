# Whole transistor core run

## 1. Failure

The first ten-cycle runs of the whole core reported 4 count errors in 11 periods, and the pump's
charge a cycle grew to -500 fC after the pump was switched on by its code.

## 2. Cause

- The bench recorded the ratio bits d0 to d3 but decoded them as d3 to d0, so 26 read as 21. The
  divider itself counted every period as the logic asked.
- Switching the pump on by stepping its code from 0 makes its bit lines settle over about 150 ns,
  as in the settling run.
- With the reference running while the divider is held in reset, the detector holds up on, so the
  pump cannot be on during the oscillator's warm-up.

## 3. Fix

- The bits are read MSB first by lock_measure.ratios_at, which has its own test of both orders.
- The pump code is static from the start. The reference starts at the bottom of its swing after the
  oscillator has warmed up and the divider has left reset, timed from a short run without the
  reference, so that its third delayed edge meets the third divider edge.
- The correction is taken against the straight-line trend of the charge before the 20 ps step,
  leaving out the first cycle, which carries the reset kick.

## 4. Found later

The core's output ran about 0.2% fast because the oscillator had not settled (its bias took over
200 ns, doc/notes/vco-bias-settling.md) and because the tanks' start-up charge moved vctrl on the
filter (doc/notes/loop-core-start.md). The core run now holds the filter until the loop starts and
times the reference from its own first divider edge.
