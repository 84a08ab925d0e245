# Bias start-up and power

## What failed

The first bias drew 0.604 mW at tt against 0.6 mW. After the core current was halved, the
outputs took 2.5 us from the enable edge to settle within 5%, longer than the 2 us that the
sequencer allows for the BIAS state.

## Cause

The outputs alone take 325 uA, or 0.585 mW at 1.8 V, which leaves about 8 uA for the core
and start-up. With 2 uA a branch, the core charges the 11 pF of PMOS gates on pg slowly. The
start-up device (1/1) pulled pg down hard, so the currents overshot to four times their value
and then crept back.

## Fix

The core runs at 2 uA a branch with a 41 kOhm resistor. Every PMOS of the mirror is a 1/1
unit, which cuts the gate line to about 3 pF, and the kick device is 0.5/6, so that it starts
the core without a large overshoot. From the enable edge the outputs settle within 5% in 0.6
to 0.7 us, and from the core's gate lines held at any pair of rails in under 0.85 us. The
power at tt is 0.59 mW. The smaller units double the random error of the mirror against the
2 um by 2 um units that were tried first.
