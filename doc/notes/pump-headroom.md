# Pump headroom at the window edges

## What failed

The first pump (PMOS sources of 8/1 a unit and a 10 um switch) gave 153 uA instead of 200 uA
at out = 1.45 V and vdd = 1.71 V at ss. The low-threshold PMOS switch also failed to
simulate at L = 0.15 um, which is under the device's minimum length of 0.35 um.

## Cause

The up source and switch share 0.26 V of headroom at the top of the window. The switch
dropped 90 mV and the narrow source needed more than the rest to stay saturated.

## Fix

The switch is 40/0.35 and the sources are 48/2 (PMOS) and 24/2 (NMOS) a unit. At ss the up
current at 1.45 V is now about 193 uA. The worst mismatch over the window at code 16 is
6.0% at tt, 8.6% at ss and 8.7% at ff, set by the output resistance of the sources at the two
ends of the window.
