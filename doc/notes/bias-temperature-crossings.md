# Bias current at the temperature crossings

## What failed

At the crossings of process and temperature at 1.71 V, ib_pump was 17.2 uA at ss and -40 C
and 35.6 uA at ff and 85 C, against 25 uA. The bias bench stops there, because its check
allows 30%. Through the pump, code 16 gave 134 uA and 287 uA. At ss and -40 C code 31 gave
only 166 uA up against 268 uA down, so the up sources leave saturation there.

## Cause

The constant-gm core holds gm constant, so its current follows 1/(mu R^2). Mobility falls with
temperature, which raises the current when hot and lowers it when cold, and the small positive
temperature coefficient of res_high_po takes back only a little. The specification's corners
pair slow with hot and fast with cold, where process and temperature partly cancel, which hid
this.

## Fix

None yet. The pump current sets the loop gain directly, so the spread must be taken out
before the loop's bandwidth rows can hold at these crossings. A reference for the pump with
a temperature-compensated resistor combination, or a pump code chosen by the logic from the
measured Kvco times Icp, are the candidates.
