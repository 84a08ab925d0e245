# Settling run: numerical error against what it measures

## 1. Failure

The settling run ran with trap, xtrtol 3, reltol 1e-3 and steps of up to 100 ps. Its edge-to-edge
error was about 10 ps, while the lock row (10 ppm over 20 cycles) is 2.1 ps of output phase.

## 2. Runs

Each pair below is the same deck at tt (2441 MHz, the same plan of band, curve and DTC delays),
compared edge by edge on the divider-to-reference error. The reference is a run with a time point
every 5 ps over the 1.8 ns around each reference edge, where the buffer, the DTC's slow node, the
detector and the flop switch. That run moved by at most 0.74 ps (0.13 ps after the first 60
cycles) when its reltol was cut from 1e-3 to 2.5e-4, so it is taken as settled.

| Run | CPU a cycle (loaded machine) | Against the reference, rms | largest |
|---|---|---|---|
| reltol 1e-3, steps up to 100 ps | 1.3 s | 8.2 ps | 20.4 ps |
| reltol 2.5e-4, steps up to 100 ps | 2.0 s | 1.4 ps | 3.9 ps |
| reltol 2.5e-4, steps up to 20 ps | 3.4 s | 0.53 ps | 1.4 ps |
| time point every 5 ps at the edges, reltol 1e-3 | 6.2 s | reference | |

At reltol 1e-3 the steps across the DTC output's crossing were about 50 ps, and the loop's lock
point moved by 6 ps between tolerances. A time point every 10 or 20 ps at the edges stopped the
run with a time step too small, so the forced points were not kept.

## 3. Choice

The settling run uses reltol 2.5e-4 and steps of up to 20 ps, which leaves 0.5 ps rms and 1.4 ps at
most, slightly over the 1 ps aim, at about 3.4 s of CPU a cycle on a loaded machine. The check is
`make loop-tolerance` (`python3 -m natiq.benches.loop --tolerance`), which runs the settling run
again at reltol/4 and prints the difference. Its run at tt on the 170-cycle settling run gave
0.62 ps rms and 1.40 ps at most (540 s of CPU for the run, 624 s at reltol/4). The step limit
binds, so a tighter reltol costs little and changes little, while 10 ps steps would double the
run's CPU time.
