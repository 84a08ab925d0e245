# Whole-core run with a shared warm-up

## 1. Design

The loop bench makes the whole transistor core in one ngspice run a corner (natiq/benches/loop.py,
`core_deck` and `trim_lines`). Before, an align run from rest read the core's frequency and a core
run from rest at the trimmed vctrl made the ten reference cycles, so the 45 ns warm-up was
simulated twice. The one run starts from rest with the filter held at the tuning curve's lock
voltage, as the align run did, and its control lines stop it three times.

The table below lists the parts of the run and the commands that end them.

| Part | Ends at | At the stop |
|---|---|---|
| warm-up, divider released at 45 ns | `stop when time > 61n` | `meas` of the first, second and last rising edge of tap_p after 46 ns, trim = (channel - f)/Kvco of the curve, `alter vtrim` |
| trim enters the hold's target (tanh of 0.4 ns centred at 63 ns), tfirst armed at 67 ns | `stop when v(seen) > 0.5`, the divider's first rising edge after 67 ns | `alter vshift` to tfirst + reference_offset |
| reference, logic release, hold release and the 20 ps step at cycle 6, all timed from v(shift) | `stop when time > $&trim_end`, 11.5 reference periods after v(shift) | |

The whole cycles between the first and last edges of the read come from the first period, which
holds within 0.1% over the window, and the frequency is their count over their span, as the align
run's. The trim and the reference's start are independent sources, vtrim at 0 V and vshift at 1
(read as 1 s, which keeps the reference, the logic's release and the hold's release off until the
second stop). The hold's target is the lock voltage plus v(trim) times the ramp.

Each resume follows a stop that has happened. ngspice starts an analysis again when it is resumed
after its last time point, and the co-simulated logic then fails ("This VVP simulation has already
run and can not be reused"). A read without edges leaves the run at the first stop, and the bench
fails on the measure's error line. The bench also takes the tap_p edges from the written table
between 46 ns and the stop time that the run prints, and their frequency must match the run's own
read within 100 ppm (a cycle missed in the count moves it by about 3%).

The read and the cycles after it share one method and one step limit, which trap's phase error
requires (about 1260 ppm at 8 ps and 965 ppm at 7 ps). A run that stalls on "Timestep too small" or
the varactor's cosh overflow is made again from rest at 7 and 6 ps, then under gear.

## 2. Check at tt

Both runs are `signoff sim signoff/natiq.toml loop --corner tt`, schematic with the extracted DTC:
before at commit 5bf9bb9 (two core runs), after with this change in the form of section 4.3. Both
had band 8, lock voltage 0.9903 V, DTC gain 75.653 and a reference offset of 7.894 ns. The settling
run's figures (lock 5.197 ppm, phase error 7.557 ps, sign share 0.391, trim 23, settling model
error 6.86%) are the same in both.

The figures of the core run are listed below.

| Figure | Before | After |
|---|---|---|
| count_errors | 0 | 0 |
| counted periods | 12 | 11 |
| correction_sign | 1 | 1 |
| step_charge_fc | -8.757 | -7.076 |
| power_mw | 29.972 | 29.973 |
| core_start_error_ps | 19.64 | 17.55 |
| core_frequency_error_ppm | 1781.8 | 1777.9 |
| core_trimmed_error_ppm | 68.0 | 176.6 |
| core_model_error_pct (and model_error_pct) | 32.70 | 39.79 |
| core_cpu_s | 1774.6 | 1262.8 |
| time points | 10 259 + 31 664 | 33 051 |
| bench wall time | 31.9 min | 23.0 min |

The co-simulated logic runs through both resumes. The ratios that it presented at the divider
edges after the reference started were 25 25 25 25 26 25 26 25 25 26 25 in both runs, and every
period counted as its ratio.

## 3. What moved and why

### 3.1 Trimmed frequency

The trim takes out the mean of a frequency that still rises through the read window. Held at
0.9903 V, the oscillator ran 1582 ppm fast from 48 to 50 ns and 1948 ppm from 58 to 60 ns (2 ns
windows of tap_p edges, after run), 1778 ppm on the mean. After the trim of -50.4 mV it ran 150 to
360 ppm fast up to 80 ns and 120 to 140 ppm fast from 82 to 100 ns, and the error taken from 67 ns
to the reference's start was 177 ppm. The two runs of before repeated the same warm-up and took the
error from 46 ns to the reference's start, the read's own window, so the rise cancelled and 68 ppm
was left. A window holds five cycles, and single windows read up to 350 ppm below their neighbours
in both runs.

vctrl was 0.9898 V at 61 ns, 0.9668 V at 63 ns and 0.9401 V at 64 ns, and it stayed within 0.5 mV
of 0.9400 V from then to the hold's release, so the trim had settled before tfirst was armed. The
old deck did not write vctrl.

### 3.2 Edges and charge after the step

The divider-to-reference errors and the pump charge a cycle are listed below by reference cycle
from the reference's start (before and after run). Cycle 0 carries the reset kick, and the step
takes effect from cycle 6.

| Cycle | Error before, ps | Error after, ps | Charge before, fC | Charge after, fC |
|---|---|---|---|---|
| 0 | 387.44 | 385.94 | 40.38 | 46.43 |
| 1 | 200.01 | 198.07 | 2.70 | 4.77 |
| 2 | 19.64 | 17.55 | 4.54 | 5.45 |
| 3 | 20.06 | 17.81 | 3.54 | 3.67 |
| 4 | 13.38 | 10.89 | 5.02 | 4.64 |
| 5 | 16.61 | 13.87 | 3.14 | 2.43 |
| 6 | 9.45 | 6.56 | -4.18 | -5.05 |
| 7 | -13.73 | -16.73 | -3.48 | -4.50 |
| 8 | -11.27 | -14.35 | -5.31 | -6.35 |
| 9 | -16.90 | -20.01 | -4.46 | -5.50 |
| 10 | -13.60 | -16.65 | | |

The error runs 2.1 ps below the old run's in cycle 2, 2.9 ps in cycle 6 and 3.0 to 3.1 ps after
the step, against a step response of -23 ps in both runs. The extra 109 ppm of frequency error is
1.1 ps a reference cycle in open loop, and the loop, released after cycle 1, takes most of it up,
so the core run's own drift stays small beside the step's effect. The start error falls by 2.1 ps
for the same reason.

step_charge_fc extrapolates a straight line through the five cycles before the step. Its slope
went from +0.14 to -0.55 fC a cycle, while the charges scatter by about 1 fC rms around the line
in both runs (0.3 fC a cycle of uncertainty in the slope) and the extra frequency error accounts
for about 0.23 fC a cycle. The change across the step, mean after less mean before, is -8.15 fC
before and -9.54 fC after.

### 3.3 Model agreement

core_model_error_pct is the largest gap between the model's charge a cycle and the run's after
the step, less their mean gap before it, over icp times the step (4.10 fC). It rose from 1.34 fC
(32.7%) to 1.63 fC (39.8%), both at the last cycle. The model starts from the run's trimmed
frequency, and with the run now 177 ppm fast it follows the run's charges more closely before the
step (mean gap -0.85 fC against -2.51 fC). Recomputed with the model at the channel's frequency,
the figure would be 19.1% before and 56.8% after, so it turns on the core's frequency error and on
one cycle's scatter rather than on the loop's response.

### 3.4 Other figures

- counted periods: the run now ends 11.5 reference periods after the reference's start, and the
  old core run ran up to 16 ns longer, one more divider period.
- core_frequency_error_ppm: the read covers the same window at the same voltage, and it moved by 4
  ppm (15 ppm in the first form, section 4.1) because trap's phase error follows the time steps,
  which the deck's other changes move.
- power_mw: unchanged to 0.001 mW.

## 4. Attempts

### 4.1 Hold target through a B source, start from tfirst

The first form kept the old timing (the reference, the logic's release and the hold's release at
v(tfirst)*1e-9 + reference_offset) and gave the hold a target node driven by a B source,
`btarget target 0 v = 0.99032 + v(trim)*ramp`. At tt it gave count_errors 0, 11 periods,
correction_sign 1, step_charge_fc -7.093, power 29.971 mW, start error 18.05 ps, read 1797.0 ppm,
trimmed error 154.8 ppm and core model error 36.68%, but its core run took 1973.5 s of CPU for 34
668 time points, more than the two runs it replaced (it ran beside the before run). Its log also
showed "command 'stop' would set breakpoint in the past, ignored!" for `stop when time > trim_end`
with a vector name; the stop still held, and `$&trim_end` puts the number in its place.

Decks cut at 50 ns with `.option acct` gave the cause, listed below (ngspice's own CPU count, runs
side by side in sets of two to four).

| Deck, 0 to 50 ns | Newton iterations | Accepted points | CPU |
|---|---|---|---|
| before, core run (hold at a number, start from tfirst) | 51 552 | 8348 | 361 s |
| before, core run with a source and resistor on a node of their own | 51 552 | 8348 | 384 s |
| before, core run with the hold's target through btarget | 56 163 | 8453 | 375 s |
| before, align run (hold at a number, no start) | 42 047 | 8404 | 314 s |
| first form (btarget, start from tfirst) | 59 120 | 8713 | 406 s |
| landed form (vtrim in the hold, start from vshift) | 41 986 | 8397 | 313 s |

The B source between the trim and the hold cost 9% more Newton iterations, and the start from
tfirst 20 to 30% more. A source and resistor on a node of their own, or v(trim) at 0 V written into
the hold of the old core run, left the count exactly as it was, so these are not the time steps'
scatter.

### 4.2 Trim written into the hold, start from tfirst

The same deck with vtrim read in the hold itself stopped at 40 fs at the 8 ps step limit with the
varactor's cosh overflow (Timestep too small at xosc.xcore.xvarqp.xvlo.p2), which the step limit
ladder would have taken to 7 ps. It was not taken further, because the start from vshift removes
tfirst's cost as well.

### 4.3 Trim and start from independent sources

The landed form (section 1) ran at 8 ps without a stall. ngspice reports its first stop with the
message "Too many iterations without convergence" in place of "pause requested", from a time point
rejected before the stop, and the run resumes from the stop as at the other two.

## 5. CPU

The two old decks were made again beside the after run, under the same load, and gave identical
tables in 388 s and 1452 s of wall time, 1840 s in all (a one-thread run's wall time is within 1%
of its CPU here), against 1271 s for the one run (1262.8 s of CPU), 0.69 of it. The run has 0.79
of the time points and takes 38 ms a point against 44 ms. On this host the CPU that a run
takes moves by up to 15% with the load, so the figures of the two bench runs (1774.6 s and 1262.8
s) are the less exact comparison.

## 6. Runs at ss and ff, and a later read

The band choice, the DTC's code runs, the model's pump and filter runs and the one core run were
made at tt, ss and ff side by side, outside signoff with the project's own header
(`python3` calling `loop.plan_for`, `loop.core_figures` and `loop.core_gap` with the extracted DTC
in NATIQ_DTC_NETLIST), with the read taken over the last 8 ns before the stop (53 to 61 ns) in
place of 46 to 61 ns. The read changes only the trim. The run up to the stop, where a stall would
show, is the same deck. The figures are listed below.

| Figure | tt | ss | ff |
|---|---|---|---|
| count_errors | 0 | 0 | 0 |
| counted periods | 11 | 11 | 11 |
| correction_sign | 1 | 1 | 1 |
| step_charge_fc | -7.10 | -5.05 | -4.38 |
| power_mw | 29.97 | 26.26 | 33.45 |
| core_frequency_error_ppm, before the trim | 1785.8 | 2748.5 | 952.3 |
| core_trimmed_error_ppm | 169.0 | 155.2 | 79.6 |
| core_start_error_ps | 17.7 | 33.1 | 17.3 |
| core model gap | 40.8% | 97.1% | 43.9% |
| core run CPU | 1261 s | 902 s | 1540 s |
| method, step limit | trap, 8 ps | trap, 8 ps | trap, 8 ps |

Every corner ran at the 8 ps step limit under trap, without a stall. The later read left tt 169 ppm
fast, against 177 ppm with the read from 46 ns, so the frequency that stays after the trim is not
the rise through the read window. The read from 46 ns, the align run's window, is kept. The 2 ns
windows of section 3.1 hold five cycles each and scatter by up to 350 ppm, which is as large as
the rise that they seemed to show. The residue is a twentieth to a tenth of the error before the trim at
every corner, and of its sign, so the trim falls short. The tuning curve's slope at the lock
voltage, which sets the trim, is then the likelier cause. The model follows the trimmed frequency that the run records, so the core model gap does not
take the residue as loop error, and the gap stays listed under model_agreement with the figures of
the clean-clone CI run.

## 7. Open

- The trimmed error is 169 to 177 ppm at tt against 68 ppm before (sections 3.1 and 6). A second
  read after the trim, before the reference starts, and a trim from the two reads' slope would
  remove the curve's slope error; it is not built.
