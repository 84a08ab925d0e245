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
  go side by side. The core's align run starts as soon as the band is known, because the logic
  stays in reset and its clock never runs in that run, so the DTC's code there needs no curve.
  The settling run starts once the curve is in, beside the core run and the model's block runs.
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
