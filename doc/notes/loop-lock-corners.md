# Lock at the slow and fast corners

## 1. Runs

The settling run at 2441 MHz was run at tt, ss and ff on the schematic, with the fitted
oscillator and divider, after the pump's static charge had been cut below 1 fC a cycle. The
table below gives the mean frequency error and the largest divider-to-reference error over the
last 20 cycles.

| Cycles | tt | ss | ff |
|---|---|---|---|
| 150 | 21.4 ppm, 35.7 ps | not run | 72.9 ppm, 56.7 ps |
| 400 | 1.7 ppm, 23.6 ps | 51.6 ppm, 14.9 ps | 1.8 ppm, 33.6 ps |

## 2. Cause

At 150 cycles the tail of the loop's zero (about 90 cycles) had not died away. At 400 cycles
the mean over 20 cycles still wanders by 20 to 50 ppm from one window to the next at ss. The
edge-to-edge error of the run is about 10 ps, from the truncation tolerance that keeps the run
inside its CPU budget (xtrtol of 3) and from the DTC steps, and the loop follows it. At ff the
error holds a mean of about 21 ps, whose source has not been traced.

## 3. Next

At 2400 MHz a run at the default tolerance (1) left a smooth error where a tolerance of 7 gave
about 20 ps from edge to edge, for 2.6 times the CPU time. The mean offset at ff needs the pump bench's static offset at ff with the DTC's real
edges, and the flop trim.
