# Pump net charge with aligned edges

## What failed

With the edges aligned and the output held at 0.9 V, the pump delivered 21 fC a cycle at a
250 ps reset pulse and 27 fC at 500 ps. In lock this would be cancelled by a static phase
offset of about 100 ps.

## Cause

The dump follower has to carry the up/down mismatch current (about 6 uA) while both
switches are off, which needs an input offset of that current over its transconductance.
The dump node therefore sat 26 mV above out. The source nodes pu and nd (about 0.7 pF
together, mostly the junctions and overlap of the current source arrays) were precharged to
that level and gave the difference to out each time a switch closed.

## Fix

The NMOS device that feeds the PMOS reference diode was narrowed from 24 to 22.75 um, which
balances up and down at mid-window at tt. With ideal 40 ps drive edges the pump alone now
delivers under 2 fC a cycle.

## Still open

Behind the detector the net charge with aligned edges is 17 fC a cycle at tt, 14 fC at ss and
18 fC at ff, which the loop cancels with a static offset of about -55 ps at every corner. At
the end of the pulse upb rises through the PMOS of its 32/16 driver about 24 ps after dn
falls through the NMOS of its own, so up conducts longer, and both source nodes kick charge
into out as the switches open. Near zero error the pump also gives 1.04 to 1.38 times its
large-signal charge per ps. Stronger PMOS in the up drivers (48/16) cut the charge to 9 to
13 fC but raised that small-signal gain to 2.4 times, and 64/32 drivers left a dead zone, so
the 32/16 drivers were kept. The offset is far larger than the few ps that the sampling
flop's trim was planned for. Non-overlapping switch drive (each precharge device opening
only after its switch has closed) is the next step.
