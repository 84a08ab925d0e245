# CI time: runs one after another

## 1. Failure

A clean-clone run of `.ci/run` on an 8-core host took 2 h 08 min of wall time and 465 CPU
minutes, past CI's 120 minutes, while the same commit had taken 64 minutes on another host. The
stages ran in this order: the unit tests, signoff/dtc.toml, the benches of signoff/natiq.toml,
and its faults.

## 2. Cause

- The loop bench made its band choice, the DTC's curve, the settling run, the core's align run,
  the core run and the pump transfer one after another, about 50 minutes a corner on that host.
- The model bench ran its block runs, the DTC's edge noise and the jitter estimate one after
  another, about 16 minutes a corner (949 s of wall time at tt for 1229 s of CPU). The DTC bit
  swap fault reruns it at every corner, so the fault stage took another 37 minutes.
- signoff starts the runs of a configuration in the order of its rows, eight at a time. The loop
  bench's rows come last in the specification, so its three corners started only once the block
  benches and the model bench had started, 18 minutes into the stage, and the stage then waited
  on its longest chain with most of the cores idle.
- signoff/dtc.toml, the unit tests and signoff/natiq.toml ran one after another.

## 3. Fix

- `ngspice.side_by_side` runs independent simulations in threads, each ngspice run a process
  with one thread, and every simulation's CPU time is taken from its own process
  (`ngspice.cpu_under`), so the CPU figures of runs side by side stay apart.
- The loop bench starts each run once what it needs is in. The band choice and the DTC's curve
  go side by side, the model's block runs (filter, pump table, pump transfer) start as soon as
  the band is known, and the settling run and the core runs go side by side once the curve is in.
- The model bench starts its block runs (bands, detector, DTC, filter, preset), the DTC's edge
  noise and the jitter estimate together. The estimate waits only for the oscillator, filter
  and pump, and the edge model runs once the blocks are in.
- The loop bench runs at nice -5, so that its chain takes a larger share of the cores while the
  other benches fill what is left.
- signoff gives each fault's rerun the cores over the number of faults, so with its default of
  eight the model bench's three corners of the bit swap ran two at once and then the third alone.
  `make check` runs signoff/natiq.toml with `-j 9`, three for each fault. Each bench's time-out
  allows for the shared cores.
- The dtc bench runs the schematic beside the extraction in dtc.toml, the two configurations are
  signed off side by side, and the unit tests run beside them (Makefile `check`).
- Each bench prints its wall time (`bench_wall_s`) beside its CPU time.

No deck, step or tolerance changed. At tt the model bench gives every one of its 85 figures
equal to the printed digits of the sequential run, in 454 s of wall time instead of 949
(`signoff sim signoff/natiq.toml model --corner tt`). The loop bench at ss gives lock 5.006 ppm,
phase error 26.0171 ps, sign share 0.453, trim 37, power 26.26 mW and model gaps of 6.39% and
133.4%, equal to the clean-clone CI run before the change, in 22.9 minutes instead of about 43
minutes of chained runs (`signoff sim signoff/natiq.toml loop --corner ss`). The dtc bench of
dtc.toml at ff gives the same figures in 346 s of wall time.

## 4. Attempts that were not kept

- The core's align run started as soon as the band was known, with the logic's reset code from a
  placeholder gain, since the logic stays in reset and its clock never runs in that run. At tt
  every figure but one was equal to the printed digits (core_frequency_error_ppm 1781.92
  against 1781.75). In the clean-clone run of that version the core runs at ss and ff then
  stalled on the kit varactor's cosh overflow at every trap step limit and went to gear, which
  the unchanged decks had not done, so the align run waits for the DTC's curve again and its
  deck is the one that ran clean.
- Several bands in one oscillator run, each after a band change at the end of the previous
  ramp, to share the 50 ns start. Ten nanoseconds after a change from band 7 to 8 the next ramp
  read up to 5.9 MHz high, and band 9 after a second change read 1.1 MHz high, falling to zero
  over 40 ns, so a band change needs as long as a start.
- A ramp of 60 MV/s in place of 30 MV/s. Band 7 read up to 2.4 MHz low and its Kvco 4% low
  against the slower ramp.
- KLU for the DTC's curve run: 264 s of CPU against 289 s at tt, too little for a change of
  solver in a run whose delays set the spur rows. It was slower for the oscillator runs.
- An align run of the oscillator, divider, bias, pump and filter alone, with the reference
  buffer, DTC, detector and logic left out, took 0.37 of the CPU time but read the core's
  frequency 335 ppm lower than the whole core at tt, so its trim would start the core run out of
  lock.

## 5. Runs and what remains

Two clean-clone runs were made on this session's 8-core host, whose CPU is about half as fast as
that of the host of the 64-minute run (the model bench took 1229 s of CPU at tt against 790).

| Run | Wall time | CPU by `times` | Result |
|---|---|---|---|
| side by side within the loop and model benches, the configurations side by side, eight runs at once | 93.4 min | 480.9 min | exit 0, natiq.toml SIGNOFF OPEN with the same misses, dtc.toml SIGNOFF PASS; other simulations ran beside it from its 59th minute |
| as above, with the unit tests beside sign-off, nine runs at once, the loop at nice -5, the dtc bench's schematic beside and the early align run | stopped at 82 min | | the core runs at ss and ff went to gear (section 4) |

The landed configuration is the second without the early align run, and no clean-clone run of it
finished here. The first run's benches, by their own `bench_cpu_s` and `bench_wall_s`, are listed below.

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| vco | 8 | 47.7 | 9.9 |
| dtc (natiq.toml) | 3 | 20.5 | 11.0 |
| dtc (dtc.toml, schematic beside) | 3 | 34.2 | 23.1 |
| pump | 13 | 36.6 | 6.3 |
| divider | 3 | 9.8 | 8.1 |
| model | 3 | 56.6 | 13.5 |
| loop | 3 | 165.1 | 41.8 |
| logic | 1 | 8.7 | 11.7 |
| fault: DTC bits 5 and 6, model bench | 3 | 86.3 | 15.9 |
| fault: PFD reset shorted, pump bench | 3 | 10.4 | 11.3 |

The spec check took 64.5 minutes and the faults 25.6. The run is bound by CPU. Its 481 CPU
minutes need 60 minutes on eight cores even with every core busy throughout, and three effects
keep it from that.

- The loop bench's runs start last, 18 minutes (first run) and 26 minutes (second run) into the
  stage, because signoff starts them in the order of the rows, and the bench's longest chain at
  tt then takes 38 to 42 minutes with most of the cores idle for its last 15. The whole-core run
  takes 42 ms of CPU a time step (31 698 steps at tt for 1320 s), the align run 45 ms, the
  settling run 14 ms (90 506 steps for 1241 s).
- CPU time grows when more runs are under way than there are cores. The model bench took 1100
  to 1180 s of CPU a corner in the first run's spec stage, 1726 s in its fault stage and 1700 to
  1900 s in the second run, and the divider bench 190 to 204 s against 267 to 290 s. Running more
  side by side therefore shortened the chains but did not shorten the run.
- signoff's faults rerun their benches with the cores over the number of faults, two each at the
  default of eight, so the model bench's third corner for the bit swap ran alone after the
  other two (nine gives three each).

The model bench's characterisation still takes about 17 CPU minutes a corner on this host
(bands 380 s, DTC 305 s, detector 162 s, DTC edge noise 78 s, jitter estimate 215 s, edge model 60
s), against the plan's 5. The larger cuts left are in the runs themselves: the whole core's cost a
time step, an align run that keeps the detector and the DTC's load on the divider (the run
without them read 335 ppm low), and the model bench's own bands and DTC curve, which repeat the
vco and dtc benches' runs at every corner.
