# DTC runs by bench

Every bench that needs the DTC makes its own runs, and each now makes only the periods that its
figures read. All runs use the DTC bench's deck (natiq/benches/dtc.py), the extracted DTC
(build/dtc/dtc_merged.spice) and the reference buffer's schematic.

## 1. Runs

The runs of each bench are listed below.

| Bench | Runs | Figures read |
|---|---|---|
| dtc, signoff/natiq.toml (`--range-only`) | timing run, then one run of 16 periods, twelve at code 0, then codes 0, 126 and 127 with the curve's divider edges and a last period at 127 | range_ps, delay0_ps |
| dtc, signoff/dtc.toml (`--beside-schematic`) | timing run, three code parts, glitch steps with the low trim's sweep, high trim's sweep | every figure of the bench |
| model (`model.dtc_figures`) and loop (`dtc.curve`) | timing run, three code parts at the middle trim | delays, and for the model the mid-trim threshold, trim step and glitches |
| `make dtc-joins` (outside CI) | timing run, three code parts, one run through every code | code-by-code differences |

The code parts are those of the whole curve. Each settles twelve periods at the code before its
first, the first part at code 0 (section 4). In the model and loop benches' first part the trim
steps to 0 for two periods and to 63 for two while the part settles, and it is back at 32 seven
periods before code 0.

## 2. Range run

The range run settles at code 0 as the first code part does, then takes code 0 and code 127
right after 126, with the divider edges that the curve places at those codes. It follows the
timing run, whose fall of the DTC input times the code steps and whose guide places the divider
edges, as for the curve.

A first version stepped the codes at the source's falling crossing, with the divider idle, and
so needed no timing run. It is compared with the whole curve below (nine settling periods in
both). Each range figure is from `python3 -m natiq.benches.dtc --range-only` on the extracted DTC
(at ff through `signoff sim signoff/natiq.toml dtc --corner ff`). The whole curve at ff is that
bench before the change, at tt the dtc bench's segments in the check run of section 3, and at ss
the one run through every code of `make dtc-joins CORNER=ss`.

| Corner | Range, range run (ps) | Range, whole curve (ps) | Code 0, range run (ps) | Code 0, whole curve (ps) |
|---|---|---|---|---|
| ss | 987.007 | 987.595 | 2038.66 | 2037.94 |
| tt | 687.003 | 687.714 | 1587.77 | 1586.80 |
| ff | 476.498 | 477.030 | 1241.53 | 1240.80 |

That range run read 0.5 to 0.7 ps short because its divider was idle. The curve places a
divider edge 30 ps ahead of the output at code 0 and 30 ps behind it at code 127, and the
arbiter's kickback brings the output earlier. With the divider placed as the curve places it,
after the timing run, the range run gave 477.029 ps at ff, so the bench takes the timing run
and places the divider so. With twelve settling periods (section 4) `signoff sim
signoff/natiq.toml dtc` gives the ranges below, beside the whole curves above with nine.

| Corner | Range, range run (ps) | Range, whole curve (ps) | Code 0, range run (ps) | Bench CPU (s) |
|---|---|---|---|---|
| ss | 987.860 | 987.595 | 2037.7 | 36.7 |
| tt | 687.757 | 687.714 | 1586.8 | 39.2 |
| ff | 477.036 | 477.030 | 1240.8 | 39.0 |

At ss the range reads 0.27 ps more than the nine-period curve, which is the 0.24 ps by which
code 0 itself was still late after nine periods (section 4).

The output's shift against an idle divider at ff is listed below, from range runs with the
divider edge at a fixed offset from the curve's output edge at both codes.

| Divider edge from the output (ps) | Code 0 (ps) | Code 127 (ps) |
|---|---|---|
| -60 | -0.76 | -0.84 |
| -30 | -0.71 | -0.69 |
| -10 | -0.95 | -0.94 |
| 0 | -0.95 | -0.95 |
| +12 | -0.35 | -0.70 |
| +30 | -0.23 | -0.38 |
| +60 | 0.00 | -0.03 |

At ff the dtc bench of signoff/natiq.toml took 15.7 s of CPU and 15.3 s of wall time with the
range run alone and 39.0 s with the timing run, against 410.3 s of CPU and 179.1 s of wall time
for the whole curve. Its waveform holds one output edge
a period, and code 0 reads 1241.54 and 1241.53 ps in the last two settling periods.

## 3. Trim step from the arbiter's input

The flop's threshold at trim t is the model's flop_offset + trim_step x (t - 32). The trim bank
loads a1 alone, so the step is the change a trim code of the delay from the DTC output's rising
edge to the arbiter's out-side input (a). The code runs time that delay in the second period
at trim 0 and at trim 63, with no divider edge, and take the slope. The mid-trim threshold is
still the one over the code parts' divider edges.

The edge on a slows as trim is added (20 to 80% in 89.7, 95.4 and 99.1 ps at trims 0, 32 and
63, tt), so the step depends on the level at which a is timed. The arbiter's NAND, with its
series pull-down, switches above mid-rail. Timed at 60% of the supply the step matches fine
flop sweeps at every corner, while at mid-rail it reads 2 to 3% low. Timed at a1 it is 0.62 ps
at tt, 24% low.

The steps are listed below in ps. The 2 ps sweeps are the dtc bench's (ff before the change, tt
in the check run below). The fine sweeps step the divider by 0.2 ps around each threshold at
code 0 and trims 0, 32 and 63. The edge on a is from the code run at tt and from the fine
sweeps' settling periods at ss and ff.

| Corner | 2 ps sweeps | 0.2 ps sweeps | a at 50% | a at 60% |
|---|---|---|---|---|
| ss | | 1.0036 | 0.9766 | 1.0028 |
| tt | 0.8107 | 0.8208 | 0.7982 | 0.8226 |
| ff | 0.6614 | 0.6592 | 0.6460 | 0.6622 |

A 2 ps sweep finds each end's threshold within 1 ps, so its step is good to 0.03 ps. The
fine sweeps also show that the threshold is not linear in the trim. At tt it moves 0.776 ps a
code from trim 0 to 32 and 0.867 ps from 32 to 63.

The code runs and the dtc bench's segments were run side by side at tt on the extracted DTC
(a script calling `codes_run` and `main_run`). Every code's delay agrees within 0.034 ps (code
0). The other codes agree to 0.0001 ps, and the parts that start at codes 43 and 86 are the same
decks. The same first part run with a 19 ps time step limit in place of 20 ps moved the codes by
0.12 ps rms and 0.24 ps at most. Both runs give a mid-trim threshold of 19.228 ps, no glitches
and 0.532 mW.

## 4. Segment joins

Each code part starts from the operating point, where the reference buffer's coupled input is
still settling. `make dtc-joins CORNER=ss` compares the code parts with one run through every
code, on the extracted DTC. With nine periods of settling the first code of each later part
read late, and what remained halved each period.

The differences (parts less one run) after each join at ss are listed below in ps.

| Settling periods | 43 | 44 | 45 | 86 | 87 | 88 |
|---|---|---|---|---|---|---|
| 9 | 0.269 | 0.139 | 0.067 | 0.262 | 0.143 | 0.042 |
| 12 | 0.034 | 0.034 | 0.008 | 0.034 | 0.020 | -0.018 |
| 13 | 0.017 | 0.007 | 0.004 | 0.018 | 0.012 | -0.019 |

The rows for nine and twelve periods are from `make dtc-joins CORNER=ss`, and the row for
thirteen from the two later parts run alone against the same one run. Every segment now settles
for twelve periods. Away from the joins the
largest difference is 0.142 ps (code 103) with every setting, as between runs of the same deck
at other time steps. The ss run with twelve periods took 485 s of CPU and 214 s of wall time.

Code 0 settles in the same way, but the one run through every code starts as the first part
does, so the comparison cannot show it. At ss code 0 read 0.244 ps earlier after 20 periods of
settling than after nine, and codes 1 to 3 read 0.03 to 0.06 ps earlier, so the first part, the
glitch and trim-sweep segments of dtc.toml and the range run settle for twelve periods too.

## 5. Model bench at tt

`signoff sim signoff/natiq.toml model --corner tt` (extracted DTC, 529.5 s of wall time and
1195 s of bench CPU on a shared machine) gave the figures below, against those of the last CI
run.

| Figure | Last CI run | Code runs |
|---|---|---|
| frac_spur (dBc) | -49.93 | -50.18 |
| hop (us) | 28.95 | 29.375 |
| bandwidth (MHz) | 0.826 to 1.121 | 0.826 to 1.121 |
| phase margin (deg) | 55.48 | 55.48 |
| jitter (ps) | 2.40 | 2.40 |
| flop_offset_ps | 19.228 | 19.228 |
| trim step (ps) | 0.8107 | 0.8226 |

Against the old segments at tt the new curve differs by 0.016 ps rms and 0.128 ps at most (code
44, where the longer settling of section 4 applies), and its range is 0.034 ps shorter. The
trim step is 1.5% larger.

Both moves were traced in the edge model alone, with one input swapped at a time in a block
table written at the same corner and DTC (`python3 -m natiq.benches.model --write-blocks`), whose
curve and trim step equal the bench run's. The fs1091 case (the curve stretched to 1091 ps) is the worst spur case of both bench
runs. The old inputs give the CI run's -49.93 dBc and 28.95 us again.

| Curve | Trim step | frac_spur, case fs1091 (dBc) | hop (us) |
|---|---|---|---|
| old | old | -49.93 | 28.95 |
| new | old | -49.94 | 28.41 |
| old | new | -50.15 | 32.58 |
| new | new | -50.18 | 29.375 |

The spur follows the trim step, through the offset loop's trim in lock. The hop is set by the
gain loop's start 1024 cycles into LOCKED, whose excursion passes 1 kHz with either set of
inputs (doc/notes/model-hop-settling.md), and moves by 0.5 to 3.6 us with each input alone.
Bandwidth, phase margin and jitter are unchanged to the printed digits, as are the cold start
(802.46 us) and its CAL codes.
