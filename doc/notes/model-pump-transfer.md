# The pump's charge gain near lock

## 1. Failure

With its start mended (doc/notes/loop-start-error.md), the settling run at tt still came back from
the 100 ps step faster than the edge model and rang less, and the gap reached 27.6% of the step in
a 60-cycle run. Scaling the model's pump current by 1.4 brought it to 4.9%.

## 2. Cause

The settling run's net charge a cycle, taken against the phase error of the same cycle, rises at
0.34 to 0.36 fC/ps within 10 ps of aligned edges and at 0.20 to 0.26 fC/ps beyond 60 ps, while
the pump's DC current at code 16 is 0.205 fC/ps. The edge model gave every pulse the DC current.

A run of the detector, pump and filter with the divider edge offset by 0, 3, 10, 30, 100 and
200 ps either way (pump.transfer, filter started at the lock voltage) shows the same. Within
10 ps of aligned edges the charge gain is 1.43 to 1.50 times the DC current at all three corners
(0.9 V), falls to about the DC current near 100 ps, and falls below it beyond, as the pulse's
current droops over a few hundred ps. The pump bench's own ratio at 5 over 100 ps
(small_gain_ratio, 1.26 at tt) reads the same shape from two points.

## 3. Fix

The edge model takes the measured transfer beyond its straight line as a table of excess charge
against the phase error (pump_measure.excess_times), scaled by the pulse's current and added at
the detector's reset (edge_model.excess_charge), in both the cycle-stepped plant and the model of
the loop runs. The loop bench runs the transfer at the settling run's lock voltage, and the model
bench folds the same offsets into its detector run, so every corner's Blocks table carries it.

The linear loop model of the bandwidth and phase margin rows now takes the pump's current times
its charge gain within 10 ps (pump_small_signal_factor), because the loop works there in lock.

## 4. Consequence

With CAL's design product unchanged, the effective product is about 1.45 times the loop design,
and the model gave bandwidths of 1.08 to 1.66 MHz and a phase margin of 43.3 degrees at ss with
the block figures of the previous landing, outside the 1.5 MHz and 50 degree rows. CAL's design
product is therefore divided by the pump's charge gain (see doc/logic.md), which restores the
loop design within the rounding of the pump code.
