# DTC layout: balance of the sampling flop

## 1. Failure

The first extracted dtc bench at ff stopped with "the sweep does not cross the flop
threshold": at the middle trim the sign stayed high from -5.5 ps to +18 ps of divider lead,
and the threshold had moved by about -25 ps from the schematic's.

## 2. Cause

The arbiter compares a and b, each driven by a minimum inverter, so every femtofarad of
wiring on one side moves the threshold by several picoseconds. b carried the m3 and m4 route
up to the first inverter of the capture clock in the row above (5.1 fF of wiring against
1.8 fF on a), and nb, b1 and the match side were longer than their mirror images.

## 3. Fix

The first clock inverter now sits in row 1 beside the divider path's second buffer, so b
ends there, and the output path's buffers leave the same gap. Dangling track ends on na, a and
a1 then match what nb, b and b1 carry. Their lengths were set by three runs of a trim sweep
on the extracted netlist, because the capacitance totals alone did not predict the shift
(coupling to switching nodes counts more than to the rails). The threshold at the middle
trim came out at -6.9 ps without the track ends, +16.7 ps with 7.7 um on a, and is now
+1.0 ps at tt and +0.6 ps at ff, against +1.3 ps for the schematic at tt. Trim 0 and trim 63
sit at -20.9 and +30.4 ps at tt.
