# natiq edge-by-edge loop model

## 1. Design

The model steps the synthesizer one reference cycle at a time, edge by edge. In each cycle the
reference edge is delayed by the DTC's simulated curve at the logic's code, the divider edge
comes when the VCO phase reaches the count that prog_latch loaded at the previous divider edge,
the detector opens the pump from the first edge to the reset after the second, and the pump's
up and down currents for the logic's code charge the filter. The filter (C1, R1 with C2, R2
with C3 and the varactor load) is solved exactly between events in modal form, and the VCO
phase is integrated through the band's tuning curve, linearised at the start of each cycle.
The sampling flop takes the sign of the divider edge against the delayed reference edge, and
the window flop is set at each reset when the first edge led by more than the lock window.

`natiq.edge_model.Plant` holds that state. The logic's golden model (`natiq.logic_model`)
drives it every cycle, either the loop core alone (`close_loop`) or the whole logic with its
register block (`LogicRun`). The older `simulate` entry, which takes a linear oscillator and
the accumulator arithmetic, is kept for the loop bench's comparison with the transistor runs.

## 2. Cycle timing

Cycle j spans the logic's falling edges around rising edge j, from (j - 1/2) T to (j + 1/2) T
with T = 1/96 MHz. The logic's code and ratio bits are constant over it. The inputs and results
of `Plant.cycle` are listed below.

| Name | Direction | Meaning |
|---|---|---|
| band | in | VCO band 0 to 15, taken over the whole cycle |
| ratio | in | d of N = 16 + d, loaded at this cycle's divider edge, sets the next divider period |
| code | in | DTC code 0 to 127, delays this cycle's reference edge |
| icode | in | pump code 0 to 31, 0 turns the pump off |
| preset | in | filter preset, 0 off, 1, 2 and 3 for 1/3, 1/2 and 2/3 of vdd through the measured taps |
| trim | in | flop trim 0 to 63, each code above 32 delays the flop's reference side by one trim step |
| offset | in | time added to the error that the flop sees (s) |
| restart | in | the divider starts afresh at this cycle's delayed reference edge (CLOSE), its first edge a whole period later and the detector cleared, an ideal restart (doc/logic.md section 4) |
| sign | out | the sampling flop at rising edge j + 1, where the logic registers it: 1 when the last divider edge lagged the delayed reference edge beyond the flop's threshold |
| wide | out | window flop after the last detector reset, at rising edge j + 1 |
| error | out | divider edge minus delayed reference edge of this cycle (s) |
| vctrl, frequency, phase | out | control voltage, VCO frequency and VCO cycles at the end of the cycle |

The sign and window flops are given as they stand at rising edge j + 1, half a cycle after
the end of the cycle, where natiq_logic registers them. The plant runs the edges of that half
cycle ahead with this cycle's inputs and then undoes them, and the next cycle runs them again
with its own; the next delayed reference edge comes after the rising edge and a ratio loaded
there sets only later edges, so the two runs differ only where the next cycle's trim moves the
threshold by a step, or where the logic changes band, pump code or preset at that rising edge,
which the plant takes over the whole of the next cycle. A divider edge in that half cycle comes only out of lock, as in CAL's counts, where div
runs up to a third faster than the reference and a lone high sample of the flop, held for one
div period, can lie between two falling edges (doc/notes/model-sign-at-rising-edge.md). The
pump gives no current in a direction whose output lies within 0.15 V of its
rail, and an interval with the pump on is cut at 2 ns so that this is checked.

A block table may give the highest VCO frequency that the divider counts (divider_limit). A
divider edge that falls while the VCO runs above it is dropped, as div stays low on transistors
there, and the count goes on to the next edge. The flop's sign then holds, the detector sees
reference edges alone, so up stays on and the pump drives vctrl towards its rail, and the beat
count of CAL reads 0. Without the figure the divider counts at every frequency.

## 3. Block figures

`natiq.benches.model.corner_blocks` gathers the figures below from the block benches at the
present corner, and `tests/cases/blocks_tt.json`, `blocks_ss.json` and `blocks_ff.json` keep
them for the logic bench, which runs without a corner. Each file names its generator.

| Figure | Bench run |
|---|---|
| tuning curve of each band (fifth order in vctrl), Kvco at mid-window, varactor load | vco bench ramp of all 16 bands |
| R1, R2, C1, C2, C3 | AC run of the filter cell, fitted to the nominal form |
| up and down current of codes 1 to 31 at mid-rail | DC runs of bias and pump |
| reset pulse, charge at aligned edges beyond the current mismatch, lock window | transient of bias, detector, pump and filter at code 16 |
| DTC delay by code, flop threshold at mid trim | the DTC bench's code segments at mid trim, divider edges swept across the output edge |
| trim step | the same runs' first segment, the arbiter's out-side input timed at trims 0 and 63 while it settles |
| preset levels and tap conductances at in and out | DC runs of the filter cell |
| DTC edge jitter | .noise estimate of the jitter bench |
| highest frequency that the divider counts (crossing start bench only) | CAL's count points on transistors, midway between the lowest wrong point and the highest right point below it |

The model takes the threshold at trim 32 and the measured step for every other trim code. The
threshold is not quite linear in the trim (at tt it moves 0.78 ps a code below trim 32 and 0.87 ps
above it, doc/notes/dtc-runs-by-bench.md), which the offset loop absorbs in lock.

## 4. Runs of the model bench

The model bench (`python3 -m natiq.benches.loop --model-only`) characterises the blocks and
then makes the runs below, all in the model.

| Run | Rows | Contents |
|---|---|---|
| cold start and hop | hop | whole logic from reset at 2402 MHz to LOCKED, then a write of 2480 MHz, timed until the 1 us mean frequency stays within 1 kHz for 20 us; noiseless, and again with the DTC jitter |
| channel sweep | bandwidth_low, bandwidth_high, phase_margin | 2390 to 2495 MHz with CAL's pump table from the cold start, with the codes from both worst count phases, and each with every code one step high |
| fractional spur | frac_spur | loop core around the plant at 2402 MHz, 12000 cycles of the offset, gain and bow loops, then the output phase over 64 periods of the 2 MHz tone |

The spur run takes the worst flop offset of the mismatch seeds in `tests/cases/flop_mismatch.json`
and the DTC jitter as seeded random delays. It is repeated with the DTC curve stretched to full
scales of 1000 to 1100 ps and 540 to 560 ps, and with the 10 ps bow of `tests/cases/dtc_bow.json`
over the codes of one VCO period. frac_spur_dbc is the worst of these cases.

## 5. Cold start at a crossing

The count-point bench (natiq/benches/cal_counts.py, run by `make crossing-counts` on
crossings/crossing_ss_cold.toml) ends with a cold start of the logic around the model of its own
condition. It characterises the blocks there with the model bench's `corner_blocks`, without the
DTC's edge jitter, sets the divider's counted range from its own count points, writes the table
to blocks.json in its run folder, and runs the cocotb case crossing_cold_start of
tests/logic/logic_cases.py around it in Icarus. The case cold-starts the RTL at 2441 MHz and
passes at LOCKED only. After LOCKED the case goes on, for figures that no check judges: a hop
to 2402 MHz, 9000 cycles of the offset and LMS loops, the offset loop's trim and the gain
register against the DTC's own gain, the mean lock error, STATUS.one_sided, the fractional spur
over 65 periods of 48 cycles, and a hop to 2480 MHz with the largest 1 us mean frequency error
over the last 20 us of 60 us. The logic bench's groups leave the case out. The limit lies
midway between
the lowest wrong point and the highest right point below it, and a set in which no point below the
lowest wrong one counted right is refused. `python3 -m natiq.benches.crossing_start --crossing
NAME --points FILE` runs the cold start alone from a file of points. The figures are listed below.

| Figure | Meaning |
|---|---|
| count_errors | count points whose div periods are not all 21 VCO cycles, or fewer than the window holds |
| counted_max_mhz, stop_mhz | highest tank frequency of a right point, lowest of a wrong one |
| cold_start_locked | 1 when the logic reached LOCKED and held it for 2000 cycles, else 0 |
| fail_cause | STATUS cause of a FAIL (doc/logic.md section 4), 0 without one |
| divider_limit_mhz | the divider's counted range, not printed when every point counted right |
| lock_us | time from reset to LOCKED, printed at LOCKED only |
| characterise_cpu_s, case_cpu_s | CPU of the block benches, and of the RTL build and the case |
| trim, gain_error_pct, gain_drift_pct | after the hop to 2402 MHz and the loops' 9000 cycles: the offset loop's trim code, the gain register against the DTC's own gain, and its move over the spur's record |
| error_ps, one_sided | the mean divider edge minus delayed reference edge over the spur's record, and STATUS.one_sided at its end |
| spur_2402_dbc | fractional spur at 2402 MHz, RTL around the model plant |
| hop_2480_us, hop_2480_khz | time from the write of 2480 MHz to LOCKED, and the largest 1 us mean frequency error over the last 20 us of 60 us |
| beat_gap | the largest difference between CAL's beat count on transistors and the plant's (below) |
| beat_cpu_s | CPU of the beat count's transistor runs |

The case's record also gives the last band that CAL counted and its two counts.

After the cold start the bench compares CAL's beat count on transistors with the plant's, at
both count points of the two highest bands (natiq/benches/beat_counts.py). The transistor run
holds the reference path (a 96 MHz sine of 0.8 V peak to peak through 50 Ohm and 0.5 pF of pad
into ref_buffer), the drawn DTC with its sampling flop at code 53, CAL's code at that condition,
and trim 32, its output loaded by the PFD, and div from a pulse source at the count point's
frequency over 21 through two sky130_fd_sc_hd__inv_2 cells. After 8 reference cycles it counts
the rising signs over 200 cycles at the rising edges of ref_buffer's clk, where natiq_logic
registers the sign, and for comparison at its falling edges. The plant counts the same window
with its oscillator held at the point's frequency, the pump off, and the same code, trim and
ratio, on the cold start's block figures; a count may differ by one beat with the window's
phase.
