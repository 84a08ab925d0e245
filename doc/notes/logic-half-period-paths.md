# Half-period paths in the code pipeline

## 1. Failure

The first RTL formed the DTC code on the falling edge from a gain register that changes on the
rising edge. The path from the gain through the 36 x 13 bit product, the 52-bit sum and the
rounding to the code register then had half a reference period (5.2 ns), which a 96 MHz
design in SKY130 cannot be expected to meet at the slow corner. The ratio had the same form
with a smaller adder.

## 2. Cause

The plan puts the code and ratio changes on the falling edge. The arithmetic was placed on
that edge too, instead of only the final register.

## 3. Fix

The code and the ratio are now computed into code_next and ratio_next on the rising edge, and
the falling edge only copies them. At rising edge k the accumulator still holds acc(k-1), which
is the residue that the code of reference edge k + 1 needs, so no extra residue register is
required and the pipeline timing is unchanged. The golden model was changed to the same
register order, and every test passes against it.
