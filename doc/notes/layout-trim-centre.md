# DTC: trim centred on the loop's lag

## 1. Failure

With the drawn DTC in the loop, the settling run's offset loop took the flop trim to 56 at ss
and to its top code 63 at ff, where the sign share still read 0.59 only because the trim had
run out just short of the balance. The loop settles with the divider 12 to 15 ps behind the
DTC output at ss and ff (the settling run's mean divider-to-reference error over its last
cycles), and the flop sees the divider later still, by the edge of the fitted divider's
output. The trim, centred on a balanced flop, reached +21.5 ps at ff (dtc bench, extracted),
and the extracted flop sits 1.7 ps later than the schematic's there.

## 2. Cause

The centre of the trim was chosen for a flop that balances at zero lag (doc/notes/
dtc-trim-width.md), while the loop's own static offset is one-sided at every corner: the
divider lags at tt, ss and ff. Half of the trim's range was therefore never used, and the
other half held too little margin for the lag at ff with the flop's mismatch (8.2 ps at the
worst seed).

## 3. Fix

16 units held on (channel tied to vss) are added at the far end of the out path's bank, and 16
off units to the div path's match bank, so that both paths keep equal loads of 79 units and
their layouts stay mirror images. The mid-trim threshold moves to +12.0 ps at ff and +25.5 ps
at ss (dtc bench, extracted), and trim 0 and trim 63 lie about 20 to 31 ps either side of
it. Row 1 of the layout starts 19.2 um further left and row 2 9.3 um, so that the block's
outline is unchanged; DRC stays clean and LVS matches.

The dtc bench's sweeps follow the new centre: the curve periods sweep the divider edge over
plus and minus 30 ps around the output edge, and the trim sweeps cover -50 to 0 ps and +10 to
+70 ps.

| Corner | Final trim before | Final trim after | Sign share after |
|---|---|---|---|
| tt | not run | 25 | 0.44 |
| ss | 56 | 37 | 0.45 |
| ff | 63 (top) | 47 | 0.44 |

The runs before the change are the loop bench's settling run at 2441 MHz on the extracted DTC,
run outside CI; the runs after it come from the clean-clone CI run of the landing.
