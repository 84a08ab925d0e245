# Loop bench: lock phase at ss with the drawn DTC

## 1. Failure

With the drawn DTC, the settling run at ss ends with its largest divider-to-reference error
over the last 20 cycles at 26.0 ps, over the 25 ps of lock_phase. The divider lags the DTC
output by 16.6 ps on average over the last 64 cycles, with 4.2 ps rms about that. The same
run with the DTC's schematic lags by 3.7 ps on average and reaches 12.3 ps at most.

## 2. Cause

The drawn DTC's output edge is twice as slow: 69 to 72 ps from 20 to 80% of the supply at ss
in the settling run, against 37 to 38 ps for the schematic and 40 ps for the divider's edge.
Extraction puts 12.3 fF of wiring on out, the route from the last output inverter to the
sampling flop's buffer, which the output inverter (2 and 4 um) was not sized for. The phase
detector's reference flop then fires later than its divider flop for the same crossing, and
the loop settles with the divider that much later. A settling run at ss with the schematic
DTC and 12.3 fF added on out lags by 14.9 ps on average (20.4 ps at most), which accounts for
most of the difference. All three runs were made outside CI with the landing's code.

## 3. Fix

Not landed yet. A settling run at ss with the schematic DTC, 12.3 fF on out, and the last two
output inverters at twice their width (xout2 1.68 and 3.36 um, xout3 4 and 8 um) lags by 4.2 ps
on average and reaches 16.2 ps at most, against 14.9 and 20.4 ps at the present widths (run
outside CI). The widths must change in the schematic and in the layout script alike, followed by
the dtc and loop benches at every corner. The row stands in signoff/pending until then.

## 4. Met by the dither, not by a fix

After the DTC's curve was made in segments and the loop bench took it from the same runs as the
dtc bench (doc/notes/ci-time.md section 7), the clean-clone CI run's settling run at ss read
22.1 ps over the last 20 cycles, within the row. Its cause is unchanged: the divider lags by
16.3 ps on average over the last 40 cycles with 4.1 ps rms, and 24.5 ps was reached ten cycles
before the window opened. The row's figure is the largest of 20 dithered samples, which moves
by several ps with any change of the run, so the row no longer stands in signoff/pending as
unmet, and the margin stands there as lock_phase_margin until the output inverter is resized.
