# Threads and CPU time in the flow

## 1. Failure

After timing-driven and routability-driven placement were turned off, the two global placement
steps still took 192 and 627 CPU seconds, for 125 and 370 seconds of wall time. The CPU time
of the flow is what CI's budget counts.

## 2. Cause

The stock flow gives OpenROAD one thread for each core (eight here), and the host was busy with
other runs (load average 20 to 27). The placer's threads then spend most of their time waiting
for one another, which counts as CPU time. The first global placement, repeated on the same
floorplan on the same host, took the following.

| Threads | CPU time (s) | Wall time (s) |
|---|---|---|
| 1 | 8.9 | 15.8 |
| 2 | 24.4 | 26.3 |
| 8 | 199.0 | 110.5 |

## 3. Fix

The flow runs every step on one thread (NUM_CORES = 1). One thread was also the fastest in wall
time on the busy host.
