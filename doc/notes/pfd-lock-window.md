# PFD lock window

## What failed

The window flop never set wide at ss, even with the edges 1.5 ns apart, while at ff it set
wide for gaps under 0.8 ns.

## Cause

The NAND that forms the OR of the two states drove the 20 kOhm resistor directly. At ss its
weak PMOS pull-up could not lift its output above about 1.5 V into the resistor, so the
delayed signal rose far more slowly than the RC time constant.

## Fix

Two inverters (the last 4/2) now drive the resistor, and the resistor was cut to 12.9 kOhm
with the 70 fF MIM plate. The window is between 0.9 and 1.0 ns at tt, 0.6 to 0.7 ns at ff and
1.3 to 1.4 ns at ss. The spread follows the resistor and MIM corners and their temperature
coefficients.
