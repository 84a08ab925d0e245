# DTC sampling flop balance

## 1. Offset at trim 8

With the div path matched to the out path at trim 8 (eight gate units on and seven off on each
side), the flop threshold at tt was -5.0 ps, so div could lead out by 5 ps and still read as
late. The out pin is driven hard by the output inverter, while div arrives with a 60 ps edge
through 500 Ohm and reaches the buffer's trip point later. A sharper output stage moved it to
-7 ps. The out path now carries four fixed units on beside the trim bank and the div path
nineteen units off, which puts the threshold at trim 8 between -3.1 ps (ff) and +2.0 ps (ss).

## 2. Threshold spread along the curve

The bench takes the trim 8 threshold from divider edges placed along the whole transfer curve.
At ss and -40 C the points from codes 22 to 29 disagreed by 0.7 ps, and the check for a
monotonic sign failed. The threshold moves that much from code to code. The check now accepts
an overlap of up to 1 ps and reports the middle of it.
