# Sampling flop in lock: where the offset sits

## 1. Failure

In the first landing's settling run at tt the flop's sign was high in every cycle from 40 to
400, with the divider edge 13 ps after the delayed reference edge on average.

## 2. What the runs show now

- The detector's lock point is within a few ps of zero. In the settling run at tt (schematic,
  `python3 -m natiq.benches.loop`, reltol 2.5e-4, 170 cycles) the divider-to-reference error over
  the last 60 cycles averages -2 ps, and the pump bench's static offset at mid-window is 0.9 ps.
  Much of the first landing's 13 ps was the run's own numerical error: at reltol 1e-3 and 100 ps
  steps the lock point sat 6 ps away from that of a settled run
  (doc/notes/loop-settling-tolerance.md).
- The flop's threshold in the loop is not the dtc bench's. The dtc bench puts it at +0.86 ps at the
  middle trim (divider minus DTC output at which the sign turns high). In the settling run the
  sign is high for errors down to -6 ps at trims 35 to 40, where the bench would put the threshold
  at +3 to +7 ps, so in the loop it sits about 10 to 14 ps lower. The divider edges of the two
  benches are alike (63 ps from 10 to 90% in both the fitted divider and the whole core). The cause
  of the difference is not found yet.

## 3. What covers it

The 6-bit trim spans -18 to +22 ps at ff and more at tt and ss, and the offset loop climbs to
balance at one step in eight one-sided cycles. In the 170-cycle settling run at tt it had reached
trim 42 with the sign still high in 90% of the last 64 cycles, so the run was made 240 cycles long
with the step at cycle 40. In the clean-clone CI run that gave 0.34 at tt and 0.64 at ss, and
1.0 at ff, where the trim had reached 54 of 63 and was still climbing. The run is now 220
cycles long to fit the CI's CPU budget, and the next clean-clone run gave 0.34 at tt, 0.81 at ss
(trim 47) and 1.0 at ff (trim 51).
