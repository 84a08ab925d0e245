# Divider bench references at the crossings

## What failed

At ff, 85 C and 1.71 V the divider bench stopped with "7 div edges after the start, 14
needed". Cell 2's modulus output was a pulse of 0.08 to 0.22 V instead of 0.53 V in seven of
fifteen periods, so cell 1 missed its modulus input and div missed those periods.

## Cause

The bench fed each CML cell an ideal 100 uA, as the divider's cells alone are in the CI
netlist. In the chip the constant-gm bias feeds them, and at this crossing it gives 142 uA
(+42%), so the bench ran the CML cells 30% short of their own current. With the bias cell
feeding the same deck, the chain counted every period right.

## Fix

The bench takes the CML references from the bias cell, with the bias cell's pump and VCO
outputs into copies of their diodes, at every corner and crossing, and the bias cell is listed
among its cells in signoff/natiq.toml. `--ideal-references` gives 100 uA references instead.
