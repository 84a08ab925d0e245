# Behavioural divider of the logic testbench

## 1. Failure

The first closed-loop runs of the golden model around a linear DTC did not converge. At 2441
MHz with a 3.75 ps LSB, g settled 38% low, and with the gain held at T/LSB the PFD residual
showed a single step of -109 LSB once in every 48 cycles at 2402 MHz.

## 2. Cause

The behavioural divider held the ratio in its own register for one more edge, so the cycle that
ends at divider edge j used the carry of update j - 3. prog_latch loads the bits at divider
edge j - 1 and the cells use them for the cycle that ends at edge j, so no extra stage exists.
The logic was right, and the model of the analog side was one edge late.

## 3. Fix

The divider now takes the ratio that is visible at edge j for the cycle that ends at edge j + 1
(LinearDtc.edge in natiq/logic_model.py and check_cycle in rtl/tb/natiq_loop_tb.sv). The same
runs then give g within 0.1% and a residual under 2 LSB peak to peak.

A second fault of the same model started the divider at the wrong side of the reference, at
-2T from its balance point instead of at it. The sign then stayed 0 for the first 240 cycles
of the ngspice demonstration. The divider now starts one VCO period after the reference edge,
where a locked loop holds it.
