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

## 4. Step limit and solver for CPU time

The settling runs took 93 to 103 of the clean-clone run's CPU minutes. A 14-cycle run at tt with
`rusage` spent two thirds of its time loading the devices, with 630 accepted points a cycle, so
the 20 ps step limit set the point count. The same 60-cycle deck was run with KLU and with 40 and
80 ps step limits, and compared edge by edge with the 20 ps run under the default solver.

| Run | CPU, 14 cycles | Against the 20 ps run, rms | largest |
|---|---|---|---|
| 20 ps, default solver | | reference | |
| 20 ps, KLU | 52 s | 0.69 ps | 1.48 ps |
| 40 ps, KLU | 37 s | 0.64 ps | 1.38 ps |
| 80 ps, KLU | | 1.24 ps | 3.29 ps |
| 100 ps, KLU | 31 s | | |

The differences at 20 and 40 ps lie at the level of the tolerance check itself, so the settling
run now takes KLU and a 40 ps step limit. `make loop-tolerance` on the 220-cycle run at tt then
gave 0.49 ps rms and 1.54 ps at most against reltol/4 (553 s of CPU for the run, 629 s at reltol/4),
and the three corners' settling runs took 533 to 586 s of CPU against 856 to 922 s before.
