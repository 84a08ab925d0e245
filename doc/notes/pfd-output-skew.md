# PFD output skew

## What failed

With the pump as load, dn rose about 100 ps before up at zero phase error, and the pump
delivered 24 fC a cycle with the edges aligned.

## Cause

The up lines drive the 40 um low-threshold PMOS switch and precharge device (about 0.3 pF
each), while the dn lines drive 15 um NMOS devices. The output drivers were sized for the
loads, but the heavier up side still switched later.

## Fix

The pump carries dummy gates, so that up, upb, dn and dnb each see one 40/0.35 PMOS gate and
one 15/0.15 NMOS gate, and the detector uses the same driver for all four outputs. The
remaining skew is about 20 ps.
