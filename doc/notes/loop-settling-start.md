# Settling run start-up

## 1. Failure

The first settling runs at 2441 MHz began with the phase error ramping by about 120 ps a cycle
for three to five cycles, to -600 ps, and the loop then needed 50 cycles to come back before the
100 ps step could be seen. A run at 2400 MHz pulled vctrl 0.2 V away from the lock voltage within
ten cycles, with -4 mA spikes from the pump at every edge.

## 2. Cause

Three start-up faults of the bench, none of the blocks' own.

- The static codes (band, pump code, trim, filter preset) came from the logic's bridges, which
  sit at vdd/2 until the logic has run. The pump's bit lines then moved after the operating point,
  and its mirror took about 150 ns to settle, sinking up to 500 fC a cycle.
- The fitted divider's ratio latch loaded the logic's output before the logic had driven it, so
  the first period used a ratio of 16.
- While the logic is held in reset the accumulator does not advance, so the DTC cannot follow the
  divider's fractional drift. Each reset cycle at 2441 MHz adds 0.427 of a VCO period (175 ps) of
  error.

## 3. Fix

- The preset registers' outputs are held by the bench from the start, as after the sequencer's
  CAL and SEARCH states. Only the DTC code and the ratio come from the co-simulated logic.
- The ratio latch opens after the logic's first falling edge, and holds the reset ratio (25)
  before that.
- The DTC code now resets to the preset gain rounded, which is the code of a cleared accumulator,
  and the logic leaves reset after the first reference edge. The fitted divider starts where its
  third edge meets the third delayed reference edge, so only two cycles of 350 ps and 175 ps remain
  at 2441 MHz, and none at integer channels.

The run then settles to 2.9 ppm within 100 cycles at tt, and the 100 ps step is visible.
