# Routing congestion in global placement

## 1. Failure

With timing-driven placement turned off, routability-driven global placement at the platform's
target density of 0.60 took 1313 CPU seconds (11.8 minutes of wall time). Its first estimate left
7.5% of the routing tiles overflowed, and 19 routability iterations, each inflating cells and
reverting to a snapshot, still left 3.3%.

## 2. Cause

The logic is 17 000 cells, most of them the full and half adders of the DTC code sum, the LMS
updates and the calibration arithmetic. At a local density of 0.60 these dense netlists
crowd the lower metal layers, although the core is filled to only 40%.

## 3. Fix

The target density is lowered to 0.45, so the cells spread over the whole core, and placement is
driven by wire length alone (GPL_ROUTABILITY_DRIVEN = 0). Global placement then took 23 CPU
seconds on one thread. Whether detailed routing clears what congestion is left is not known
yet, because the first run at this density was stopped in the router's second iteration, with
10 231 violations left by the first and 9247 halfway through the second.
