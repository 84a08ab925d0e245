# Loop filter preset settling

## What failed

Stepping the preset from 1/3 to 2/3 of vdd left out 40 mV short of its level 2 us later.

## Cause

The tap that drives out also charges C2 (86 pF) through R1 (10.4 kOhm), and the ladder's 3 kOhm
tap resistance is shared, so out follows the settling of C2 with a time constant near 1.2 us.

## Fix

None in the cell. A preset change needs about 8 us to settle within 1 mV, and the logic must
wait that long before counting. A stiffer ladder would take more than its present 150 uA.
