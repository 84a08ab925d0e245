# CPU time of the flow's timing repair

## 1. Failure

The first run of the stock flow on the logic, with timing-driven placement and setup repair over
every failing endpoint (TNS_END_PERCENT of 100), took 58 CPU minutes before detailed routing
started: 96 s in synthesis, 435 s in floorplan, 592 s in timing-driven global placement, 677 s
after the clock tree and 1546 s in global routing, 392 s wall of it in repair_timing. It was
stopped in the third iteration of detailed routing with 4044 violations left. The aim for the
whole flow is 10 CPU minutes.

## 2. Cause

The slow corner misses by about 42 ns after the tree (section 10 of the logic datasheet), with
442 failing endpoints. Every repair pass then works through all of them without closing any,
and the placer's timing-driven passes call the resizer on the same paths at each step.

## 3. Fix

Placement is driven by wire length and routability only (GPL_TIMING_DRIVEN = 0), setup repair
takes the worst 5% of the endpoints (TNS_END_PERCENT = 5) and skips its last-gasp pass
(SKIP_LAST_GASP = 1). Hold repair and its 0.1 ns margin are unchanged. Floorplan fell from 435
to 135 CPU seconds. Once the code path meets the period, the repair has little left to do and the
settings can be revisited.
