# Offset loop too slow with the pump's charge gain in the plant

## 1. Failure

Once the block tables carried the pump's measured transfer and CAL's design product was divided
by its charge gain near lock, the logic bench case offset_tt (a constant 20 ps at the flop, tt)
failed: in the 1024 cycles that the offset loop runs alone, the trim moved 18 steps against the
25.3 that the offset asks for.

## 2. Cause

The golden model around the plant, with the same start, took the trim from 32 to 40, 43, 47 and 50
over four windows of 256 cycles, and reached 56 to 57 only after about 3000 cycles. With the old
tables and product it passed 47, 50, 55 and 56 in the same windows. Near balance the loop's own
phase dither spans the flop's threshold, so the sign is only partly one-sided, and with the lower
pump codes (10 in place of 14) and the steeper transfer the share of one-sided signs fell. The
up/down count needs 8 net signs a step, which then takes about 32 cycles.

| Tables, product | Trim moved in 1024 cycles (expected 25.3) |
|---|---|
| previous tables, 5503 | 24 |
| previous tables, 3733 | 20 |
| with the transfer, 5503 | 19 |
| with the transfer, 3733 | 18 |
| with the transfer, 3733, K = 6 | 24 |
| with the transfer, 3733, K = 4 | 26 |

## 3. Fix

The count takes 4 net signs a step while the offset loop runs alone (OFFSET_FAST), and 64 under
the LMS loops as before.
