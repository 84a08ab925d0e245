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

## 6. Shared cores and shared runs

### Cause

The run of section 5 and a run of the same configuration with signoff started at `-j 24`
showed three more causes.

- signoff starts a configuration's runs in the order of its rows, and a bench's mismatch samples
  are runs too: natiq.toml has 34 (vco 3 corners and 5 samples, pump 3 and 10, dtc, divider, model
  and loop 3 each, logic once). At `-j 24` the loop bench's three corners again were not among
  those started.
- Each bench ran its simulations side by side without regard to the others, so more runs than
  cores were under way for most of the stage.
- Benches repeated each other's runs. The model bench's sixteen oscillator bands are the vco
  bench's decks, its DTC timing and curve runs are the dtc bench's, dtc.toml's extracted runs are
  natiq.toml's, and the bit-swap fault's rerun of the model bench repeated at every corner the
  bands, detector, filter, preset, pump and jitter runs that the swap does not touch.
- The logic bench ran its 21 cases in one Icarus process, 16 minutes of wall time, and the
  inverted-LMS fault reruns it: in the faults stage it was the last run to end, after 14 minutes.

### Fix

- `ngspice.CorePool` (natiq/ngspice.py): every simulation takes one of the machine's cores
  through a lock file in the system's temporary folder before ngspice starts, and gives it back
  when ngspice ends (the lock goes with the process, so a killed bench frees its cores). A bench
  that raises its priority (the loop bench, at nice -5) goes first: its waiting runs leave a
  file that holds the others back. signoff runs natiq.toml with `-j 40`, so that all 34 runs start at once and only the pool
  decides which simulates.
- `natiq/deck_cache.py`: within one sign-off run (the Makefile makes a folder for it, named by
  `NATIQ_RUNS`, and removes it after), a run whose deck equals one already made, with every file
  it reads, is not made again; its log and output files are copied from the first. The deck is
  compared without comments and runs of spaces, with the project's included files by content,
  the kit's by path, only the subcircuits that it names, and the co-simulated logic by content.
  A second run of the same deck waits for the first without holding a core, and a loop-bench run
  that waits so marks the deck, so that the run that makes it goes first too. A fault's copy
  changes some files, and every deck that reads one of them is made again: the bit swap remakes
  the DTC's timing, curve and edge-noise runs at each corner and takes the rest.
- Each bench prints `bench_wait_s` (seconds its runs waited for a core), `bench_reused_runs` and
  `bench_reused_cpu_s` (runs copied, and what they took where they were made) beside
  `bench_cpu_s` and `bench_wall_s`.
- The logic bench runs its cases in eight groups side by side, each an Icarus process of its
  own on a core of the pool; a case that no group names is counted as failed. Its time-out is
  100 minutes, as the other benches', since its groups wait for cores too (the last run below).

No deck, step or tolerance changed, so no figure moved: a copied run's files are those of the
same deck. At tt (`signoff sim`, vco, dtc and model side by side with a shared folder) the model
bench took four band runs and the DTC timing run from the vco and dtc benches and the dtc bench
its curve run from the model bench (5 runs, 513 s, and 1 run, 317 s), and the model bench's
first 25 figures and its seven rows were equal to the printed digits of its run without the
shared folder (bandwidth 0.826082 to 1.12097 MHz, phase margin 55.4765 deg, hop 19.3125 us,
spur -48.9412 dBc, jitter 2.40235 ps); the dtc bench's range was 686.83 ps, as in the datasheet.
The logic bench in groups gave 21 cases with the same three failed (cold_ff_2402, 2441, 2480) in
140 s of wall time instead of 952. In the clean-clone runs below the loop bench gave lock 1.70357,
5.006 and 3.84936 ppm, phase error 11.0683, 26.0171 and 15.294 ps, trim 25, 37 and 47, power
29.97, 26.26 and 33.48 mW and model gaps of 31.5%, 133.4% and 28.9% (tt, ss, ff), and the model
bench a spur of -48.94, -52.82 and -49.99 dBc and jitter of 2.40, 1.84 and 3.16 ps: the figures
of the run before the change.

### Runs

| Run | Wall time | CPU by `times` | Result |
|---|---|---|---|
| pool and `-j 24` | stopped at 9 min | | the loop bench's runs had not started |
| pool, shared runs and `-j 40` | stopped at 9 min | | the loop bench's DTC timing run waited behind a run of the dtc bench that held the same deck and waited for a core |
| pool, shared runs, `-j 40`, marked decks | 65.1 min | 436.4 min | exit 0, natiq.toml SIGNOFF OPEN with the same misses, dtc.toml SIGNOFF PASS; spec 50.3 min, faults 14.2 min, the logic bench (one Icarus process) the last of them |
| as above, the logic bench in groups, dtc.toml's extracted runs shared | 60.4 min | 417.7 min | exit 0, the same verdicts; spec 48.5 min, faults 11.4 min; in the faults the DTC timing run of the bit swap waited 2 min behind the logic bench's eight groups, and its curve run took 6.8 min |
| as above, the model bench's runs ahead of the block benches' (a level between the loop's and the others') | ended with the spec check in error | | spec 47.3 min, but the logic bench's groups, last in line, passed its 40-minute time-out, so logic_bench and logic_reset gave no value; the levels were taken out again |

The landed configuration is the 60.4-minute run's (commit 3c5c5c0) with the logic bench's
time-out raised from 40 to 100 minutes. Its benches and faults are listed in README section 1.
Against the run of section 5 the CPU fell from 481 to 418 minutes and the faults from 25.6 to 11.4
minutes.

What remains: 0.4 minutes over the aim, and nothing in hand for a slower host. The run is bound by
CPU: the spec stage's 384 CPU minutes need 48 minutes on eight cores, and the loop bench takes 184
of them (settling run about 1240 s, whole-core align and core runs about 1800 s a corner), against
the plan's 10 CPU minutes a corner for the loop's transistor runs. The model bench still takes
about 11.5 CPU minutes a corner of its own runs against the plan's 5 (jitter estimate, detector,
DTC edge noise and its Python). In the faults the bit swap's chain is the DTC's curve run, 6.8
minutes under load, and the edge model. The next cuts are a whole-core run that shares its warm-up
with the align run, the DTC's curve in segments side by side, and the model bench's runs ahead of
the block benches' with the logic bench's longer time-out.


## 7. The DTC's curve in segments, one curve for every bench, levels again

### Cause

In the 60.4-minute run the faults took 11.4 minutes, and their longest chain was the bit swap's:
the DTC's timing run, which waited 2 minutes for a core behind the logic bench's eight groups,
then the DTC's curve run, one run of 204 reference periods that took 6.8 minutes under load,
then the edge model. The loop bench also made a curve run of its own at every corner (147
periods, without the divider's edges beside the output), which no other bench shared.

### Fix

- The curve run is made in five segments side by side (natiq/benches/dtc.py, `segments`): the
  128 codes in three parts of 43, 43 and 42, the glitch steps with the low trim's flop sweep, and
  the high trim's sweep. Each segment starts from the operating point and first holds, for nine
  periods, the code and divider edge that precede its first code in the sweep, so each code is
  still taken right after the code below it. The measurements take the periods by their part
  (curve, glitch, sweep) from every segment (tests/test_dtc_bench_segments.py).
- The loop bench takes its curve from the same segments, with the divider's edges beside the
  output's as the flop sees them in lock, so its runs are the dtc and model benches' runs and
  are copied within a sign-off run.
- Simulations take free cores by level again: the loop bench's runs first, then the model
  bench's (which the bit swap reruns), then the others. The run that tried this before ended
  with the logic bench past its 40-minute time-out (section 6); its time-out is now 100 minutes.

### Checks

At ff, `signoff sim signoff/natiq.toml dtc --corner ff` against the curve of the 60.4-minute run:

- With six periods of settling a segment, codes 43 and 86 (the first of their segments) read
  0.55 and 0.20 ps late, falling to 0.13 and 0.04 ps over the next two codes: the reference
  buffer's coupled input is still settling, as its comment says (0.3 ps within six periods).
  The old run's code 0 was taken at the same point and so read about 0.2 ps late too.
- With nine periods every code but code 0 reads 0.20 to 0.21 ps later relative to code 0 than in
  the old run, except six codes that differ by 0.1 to 0.33 ps more, as two runs of the same deck
  with other time steps do. Code 0's delay is 1240.8 ps (1241.01 before), the range 477.03 ps
  (476.80), INL 1.117 ps (0.925, the end-point line now starts from a settled code 0), DNL
  0.345 LSB (0.323), power 0.604 mW (0.605). The flop's mid-trim threshold is 12.77 ps (12.70);
  the high trim's reads 20.68 ps from the middle (22.61) because its sweep steps by 2 ps and
  the bracketing pair moved: the old run read 0 at 34.0 ps and 1 at 36.6 ps, the new one 0 at
  32.5 ps and 1 at 34.4 ps, both consistent with a threshold near 34.2 ps. The trim step is
  0.661 ps (0.688).
- The bench took 393 s of CPU and 104 s of wall time on free cores.

At tt (`signoff sim signoff/dtc.toml dtc --corner tt`, the schematic beside) code 0 reads 1586.8
ps (1587.7 before), so the old run's code 0 was 0.9 ps from settled there; the range is 687.71
ps (686.83), INL 2.16 ps (1.72), DNL 0.275 LSB (0.278), the mid-trim flop threshold 19.23 ps
(19.18) and the trim step 0.811 ps (0.807). The schematic's range is 687.57 ps.

At tt, the model and loop benches side by side with one shared folder:

- Model bench: the spur at 2402 MHz is -49.93 dBc (-48.94 before), bandwidths, phase margin and
  jitter unchanged to the printed digits (0.826 and 1.121 MHz, 55.48 deg, 2.40 ps), hop 28.95 us
  (19.31). The hop's change comes from the gain loop's start 1024 cycles into LOCKED, which
  lifts the 1 us mean error to 1.09 kHz with the new curve and to 0.33 to 0.78 kHz with the old
  curve or the old flop figures: the old tt inputs run through the same model give 19.31 us
  again, and only the curve or only the flop threshold (0.05 ps apart) each bring it back to
  19.3 us (doc/notes/model-hop-settling.md). The ss and ff hops were already 29.2 and 29.5 us.
- Loop bench: lock 5.20 ppm (1.70), phase error 7.56 ps (11.07), sign share 0.391 (0.438),
  trim 23 (25), power 29.97 mW (29.97), settling model gap 6.9% (8.4%), core model gap 32.7%
  (31.5%), charge after the 20 ps step -8.76 fC a cycle. Its gain comes from the curve's end
  points and the start phase from its delays, and the lock figure's 20 cycles hold about 1 ps of
  phase change at 5 ppm, within the settling run's own numerical error (0.49 ps rms and 1.54 ps
  at most at reltol/4, listed as settling_tolerance).

### A run of the schematic beside the extraction

The first clean-clone run of this change failed dtc.toml's spec check: its dtc bench, which runs
the DTC's schematic beside its extraction, found no flop threshold in the schematic's sweeps.
The choice of the schematic is kept per thread (`kit.dtc_schematic`), and the segments ran in
threads of their own, so they took the extraction while the timing run, in the choosing thread,
took the schematic; the divider edges, placed from the schematic's timing, came 450 ps ahead of
the extracted output. `ngspice.side_by_side` now gives every job the calling thread's choice
(`kit.carried`, tests/test_ngspice.py). No other bench chooses the schematic, so no figure of
natiq.toml was touched. The same run showed lock_phase met at ss by its dither (22.1 ps against
26.0 before, with the same 16.3 ps mean lag, doc/notes/loop-lock-phase-drawn-dtc.md section 4),
so its pending row became the item lock_phase_margin.

### Runs

| Run | Wall time | CPU by `times` | Result |
|---|---|---|---|
| segments, one curve for every bench, levels | 57.4 min | 434.8 min | exit 2: dtc.toml's spec check in error (the schematic's segments on the extraction, above) and natiq.toml's pending lock_phase row met; spec 50.1 min, faults 6.8 min |
| as above, with runs side by side carrying the schematic's choice and lock_phase's row made an item | 51.6 min | 373.2 min | exit 0, natiq.toml SIGNOFF OPEN with the same misses but lock_phase, dtc.toml SIGNOFF PASS; spec 44.7 min, faults 6.5 min, dtc.toml's spec 40.8 min, unit tests 33.6 min beside |
| as above, the loop bench's plan CPU taken over the curve runs its folder holds (commit a22fe1d) | 50.0 min | 385.7 min | exit 0, the same verdicts and figures; spec 43.2 min, faults 6.4 min, dtc.toml's spec 39.9 min, unit tests 33.5 min beside |

The third run's benches and faults are listed in README section 1. The second and third runs gave
the same figures. The model bench gave a spur
of -49.93, -49.46 and -49.10 dBc, jitter of 2.40, 1.84 and 3.16 ps and hops of 28.95, 30.25 and
18.83 us (tt, ss, ff); the loop bench lock of 5.20, 0.23 and 0.77 ppm, phase error of 7.56, 22.15
and 13.88 ps, sign shares of 0.391, 0.453 and 0.406 at trims 23, 38 and 45, power of 29.97, 26.27
and 33.47 mW and model gaps of 6.9% and 32.7%, 12.1% and 134.9%, 6.8% and 29.8% (settling and
core run). The two runs made the same decks for natiq.toml, yet the loop bench took 203.6 CPU
minutes in the first, 173.4 in the second and 181.1 in the third, and the vco bench 41.3, 36.4 and
36.2: the CPU that a run takes on this host moves by up to 15% from one CI run to the next. At tt
the settling run had settled: its mean frequency error over each 20 cycles stays within 5 ppm from
cycle 120 to the end (222 cycles) and vctrl within 0.2 mV of 0.990 V, so the lock figure of 5.2
ppm is the loop's dither over the last 20 cycles.

What remains: the run is still bound by CPU (the spec stage's 336 CPU minutes, both
configurations, in 43.2 minutes on eight cores in the third run), and the loop bench takes more
than half of it, about 60 CPU minutes a corner (settling run 1290 to 1460 s, align and core runs
1230 to 2160 s, band choice and DTC curve 320 to 390 s)
against the plan's 10 for the loop's transistor runs. The model bench's own runs (detector, DTC
edge noise, jitter estimate, filter, preset and the model) take about 10 CPU minutes a corner
against the plan's 5. A whole-core run that shares its warm-up with the align run would cut the
loop bench's share.


## 8. Every bench its own runs, and the plan's cuts

### Cause

In the clean-clone run of section 7, 127 ngspice runs were copied by deck text from other benches'
runs, 126 CPU minutes where they were made. The bit-swap fault took 51 of its runs from the
unfaulted project's runs, outside the copy that signoff makes for the fault, and `signoff run`
called without make made every run, so the run that CI timed was not the sign-off that README
names. Counted where they were made, the benches took 484 CPU minutes, which needs about 69
minutes on eight cores at the run's packing.

### Fix

natiq/deck_cache.py, NATIQ_RUNS and the `bench_reused` figures are gone, so every bench makes
every run that it reads in its own folder and `make check` makes the runs of `signoff run`. The
core pool stays. The time is won back by the cuts of the plan's budget table.

- A mismatch sample of the pump bench (SIGNOFF_SEED set) makes only what the reference spur reads:
  the phase run, the lock run and the top band's Kvco. The static current sweep is left to the
  corner runs. The cut first left out the phase run's ±100 ps errors too, and three of ten
  samples of the first clean-clone run then found no zero of the charge, because those points
  bracket it (doc/notes/pump-sample-bracket.md). The three-band probe of the
  corner runs finds the top band's Kvco the largest at every corner, and mismatch moves it by far
  less than the 20 MHz between bands.
- natiq.toml's dtc bench (`--range-only`) makes the timing run and one range run of 16 periods.
  dtc.toml's bench keeps the whole curve.
- The model and loop benches' DTC runs hold the three code segments at mid trim. The trim step,
  which the model needs, is timed at the arbiter's out-side input at trims 0 and 63 while the
  first segment settles (doc/notes/dtc-runs-by-bench.md).
- The whole-core run reads its frequency, trims vctrl and goes on in one run from rest
  (doc/notes/loop-core-shared-warm-up.md).
- Every DTC segment settles twelve periods in place of nine, after `make dtc-joins CORNER=ss`
  found the later segments' first codes 0.27 ps late (doc/notes/dtc-runs-by-bench.md section 4).
  This is charged to the dtc rows and costs three periods a segment.

### Checks at one corner

Each cut was checked against the longer run at one corner.

| Cut | Run | Before | After |
|---|---|---|---|
| pump sample | pump bench at tt, seed 3, outside signoff | 155.8 s of CPU, ref_spur -90.9043 dBc, static offset -15.5434 ps | 84.9 s, -90.9043 dBc, -15.5434 ps |
| pump samples, with the ±100 ps points | `signoff sim signoff/natiq.toml pump --corner tt --samples 10` | three of ten samples found no zero without them | all ten, ref_spur -93.4 to -90.74 dBc, 39.0 to 40.1 s a sample on the host of the runs below |
| dtc range | `signoff sim signoff/natiq.toml dtc --corner ff` | 410.3 s, range 477.030 ps | 39.0 s, 477.036 ps |
| model and loop DTC runs | the code runs against the whole curve at tt | | every code within 0.034 ps, trim step 0.8226 ps against the sweeps' 0.8107 (0.2 ps sweeps 0.8208) |
| model bench | `signoff sim signoff/natiq.toml model --corner tt` | spur -49.93 dBc, hop 28.95 us | spur -50.18 dBc, hop 29.375 us, 1195 s of CPU on a shared machine |
| whole-core run | `signoff sim signoff/natiq.toml loop --corner tt` | core 1774.6 s, bench 3515.6 s | core 1262.8 s, bench 3002.1 s |

The spur and hop at tt moved with the trim step and the curve, traced input by input in
doc/notes/dtc-runs-by-bench.md section 5. The core run's trimmed error rose from 68 to 177 ppm at
tt and its model gap from 32.7% to 39.8% (doc/notes/loop-core-shared-warm-up.md sections 3 and 6).
The code runs at ss and ff gave trim steps of 1.0027 and 0.6616 ps and ranges of 987.75 and 477.04
ps, and the one core run held trap at 8 ps at tt, ss and ff.

### Runs

A clean-clone `.ci/run` of 0064191 on CI's host failed after 61.6 minutes and 445.4 CPU minutes
(CI's own record): three pump samples found no zero of the charge (doc/notes/pump-sample-bracket.md).
The same commit in a clean clone on this project's present host took 21.6 minutes and 152.2 CPU
minutes, with the same failure, so CI's host takes about 2.93 times the CPU of this one. After
the mend, a clean-clone `.ci/run` of 24ad5da here took 20.5 minutes of wall time and 153.3 CPU
minutes by its own `times` (150.8 user, 2.5 system), exit 0, natiq.toml SIGNOFF OPEN with the rows
of signoff/pending and dtc.toml SIGNOFF PASS. Its CPU by bench, summed from `bench_cpu_s` over the
corners and samples, is listed below with the estimate at 2.93 (not a run on CI's host).

| Bench or fault | CPU minutes here | At 2.93 | Budget | Over by |
|---|---|---|---|---|
| vco | 16.1 | 47.2 | 37 | 28% |
| pump | 10.2 | 29.9 | 20 | 49% |
| divider | 3.3 | 9.7 | 12 | |
| dtc, both configurations | 16.2 | 47.5 | 40 | 19% |
| model | 25.6 | 75.0 | 60 | 25% |
| loop | 41.3 | 121.0 | 140 | |
| logic | 4.9 | 14.4 | 13 | 11% |
| faults | 33.8 | 99.0 | 87 | 14% |
| total | 151.5 | 443.9 | 424 | 5% |

The factor is not the same for every bench. Against the a22fe1d run of README's earlier table on
the plan's host, the benches that have not changed since took 2.25 (vco), 3.6 (divider) and 2.65
(logic) times the CPU that they take here, and the core run at tt 3.67 times (1262.8 s against
343.8 s, the same deck). The loop bench's share is thus likelier above 121 and the vco bench's
below 47. The benches over by more than 15% on the estimate, with their next cut:

- pump: a sample's runs take 23.3 s (phase run), 11.7 s (lock run) and 11.3 s (top band's Kvco)
  of CPU here, one at a time. The phase run's five segments of five cycles could go to four
  cycles, two of them skipped, and a sample's ±5 ps points could give way to the line through the
  aligned and the nearer ±100 ps point, with the secant run after it; neither is tried.
- vco: 12.2 of its 16.1 minutes are the three corner runs (every band, the drift run
  and the start-ups); the five samples already run the end bands alone. The next cut is the
  start-ups of the corner runs, which the samples also make; not tried.
- model: 8.3 to 8.9 CPU minutes a corner, the jitter estimate 1.4 to 1.6 of them; the 16 bands
  stay (CAL counts them). The next cut is the jitter estimate's runs at the corners where its
  row is not binding; not tried, since the row is missed at tt and ff.
- dtc: dtc.toml's bench takes 4.9 to 5.5 minutes a corner with the schematic beside the
  extraction; the schematic's curve, which no row reads, is the next cut.

The run on CI's host of the landed commit gives the figures that these estimates stand in for.

A clean-clone run of `.ci/run` at 9198e9d, whose circuits and benches are those of 18c42aa and
whose figures are the same, ran on a slower host of this project: 67.1 minutes of wall time and
510.8 CPU minutes by its own `times`, against 24.3 and 181.8 for 18c42aa. Its benches took 504.4
CPU minutes against 179.4 (2.81 times; vco 2.38, logic 2.26, model 2.63, pump 2.77, dtc 2.73,
faults 2.65, divider 3.25, loop 3.27), near the 2.93 of CI's host above. On that host every bench
stands over its budget: vco 43.1 against 37, pump 31.8 against 20, divider 14.3 against 12, dtc
48.9 against 40, model 80.1 against 60, loop 169.3 against 140, logic 16.3 against 13, faults
100.6 against 87, 504.4 in all against 424 (19% over). The loop bench, at 3.27, is over where the
estimate of 121 above had it under, as the core run's factor of 3.67 foretold. The cuts listed
above stand, and none was made for this run.

The clean-clone run of 2f49426 on the same host, later the same day and with the same benches,
took 56.4 minutes of wall time and 426.4 CPU minutes, its benches 420.9 (and a run of 6b7aeba
between the two 58.4 minutes and 451.2), so that host's speed varied by a fifth between runs. In
the 2f49426 run the total stands within the plan's 424, the divider (11.6 against 12) and the
faults (77.0 against 87) within their own, and the pump (29.4 against 20), logic (15.0 against
13), model (65.4 against 60), dtc (43.1 against 40), vco (37.8 against 37) and loop (141.7 against
140) over theirs.

The clean-clone run of 17bb1f1 on the same host, whose plant reads the sampling flop at the rising
reference edge (a lookahead of half a cycle whenever a divider edge can come in it), took 56.8
minutes of wall time and 428.0 CPU minutes, its benches 422.1: the vco (32.4 against 37), divider
(11.2 against 12), dtc (35.2 against 40) and faults (76.7 against 87) within their budgets, and
the pump (26.3 against 20), model (71.6 against 60), loop (155.3 against 140) and logic (13.4
against 13) over theirs. The model bench took 6.2 CPU minutes more than in the 2f49426 run and
the loop bench, which does not run the plant, 13.6 more, both within the host's variation of a
fifth, so the run does not tell the lookahead's own cost. Timed beside other runs on the same
host, a cold start through CAL in the plant took 15 to 18 s against 12 to 14 s before, and 6000
locked cycles of the loop core 1.1 s either way, since a locked cycle skips the lookahead on a
bound of the oscillator's phase.

The clean-clone run of 7538934, with the same benches, took 52.7 minutes of wall time and 401.4
CPU minutes, its benches 395.6: every bench within its budget but the pump (25.9 against 20) and
logic (15.2 against 13), the model at 59.1 and the loop at 129.6, so the 17bb1f1 run's model and
loop figures were the host's variation.

The clean-clone run of 9af1ae1, with the same benches, took 51.4 minutes of wall time and 386.2
CPU minutes, its benches 380.3: the pump at 26.0 against 20, the divider at 12.3 against 12 and
logic at 15.1 against 13, every other bench within its budget (model 55.0, loop 121.1).

The run of 1f60285, whose benches differ from 9af1ae1's in nothing, took 49.6 minutes and
376.5 CPU minutes, its benches 370.9: the pump at 22.1 against 20, every other bench within its
budget (divider 10.3, logic 12.8, model 56.1, loop 134.1), so the divider's and logic's excess
in the 9af1ae1 run was the host's variation.
