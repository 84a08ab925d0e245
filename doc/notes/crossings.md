# Crossings of process, temperature and passives

## 1. Settings

The specification's corners pair slow transistors with 85 C and fast ones with -40 C, where
process and temperature partly cancel. Each cell's shortest bench was also run once, outside
CI, at the four crossings below, on the schematics of the present circuits.

| Crossing | Transistors | Supply | Temperature | res_high_po and cap_mim_m3_1 |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot | ff | 1.71 V | 85 C | low |
| tt_high | tt | 1.8 V | 27 C | high |
| tt_low | tt | 1.8 V | 27 C | low |

The kit's combined library selects the passive corners by its parameter and rescap files
(parameters_res_high, parameters_cap_high and res_high__cap_high, or their low versions). The
header of a crossing is the kit's section for the transistor corner with those files swapped
in, so that tt_high equals the kit's hh section and tt_low its ll section (tests/test_kit.py).
`--crossing NAME` writes the header to build/crossings/NAME/header.spice, sets the supply and
temperature, and puts each bench's run folder under build/crossings/NAME. Every run uses one
ngspice thread, and at most three benches ran at once.

At a crossing the constant-gm bias moves far from its nominal currents, so there the VCO
bench takes its tail reference from the bias cell, with the cell's other outputs into copies of
their diodes. The divider bench takes its two CML references from the bias cell everywhere, in
CI too. In CI the VCO bench takes an ideal 100 uA, which the bias cell matches within 5% at the
specification's corners (100.1, 95.2 and 103.1 uA of ib_vco at tt, ss and ff from
`CORNER=<corner> python3 -m natiq.benches.bias`). `--ideal-references` runs a bench with 100 uA
references instead.

## 2. Runs

Each bench was run as `python3 -m natiq.benches.<bench> --crossing <crossing>`, and each
figure below is named by its bench and crossing. The cells and their benches are listed below.

| Bench | Cells |
|---|---|
| vco | qvco, coil, lo_buffer, div_tap |
| divider | div_tap, cml_div23, cml_to_cmos, cmos_div23, prog_latch |
| dtc | ref_buffer, dtc |
| pump | bias, pfd, pump (filter and varactor load on vctrl) |
| model | loop_filter (AC run of the cell and its fitted R and C), and the loop's bandwidth rows from the vco bench's band ramps, the pump's DC currents by code and the presets |
| bias | bias (start-up from every state and its currents; not a sign-off bench) |

All figures come from the schematics, except the bandwidth and phase margin, which come from
the loop model fed with those schematic runs. No layout is drawn.

## 3. Results

### 3.1 VCO bench

The figures of the VCO bench are shown below, with the bias cell feeding the tail reference.

| Figure | Limit | tt_high | tt_low | ss_cold | ff_hot |
|---|---|---|---|---|---|
| fmin_mhz | at most 2390 | 2074.4 | 2286.2 | 2108.3 | 2253.8 |
| fmax_mhz | at least 2495 | 2630.5 | 2806.7 | 2700.6 | 2761.7 |
| overlap_mhz | at least 15 | 42.6 | 46.5 | 36.7 | 49.3 |
| iq_error_deg | at most 5 | 0.41 | 0.27 | not printed, start-up failed | 0.30 |
| drift_mhz | within 0.5 | 0.407 | 0.098 | 0.171 | 0.027 |
| Kvco, band 0 to band 15 (MHz/V) | | 63.8 to 99.6 | 80.9 to 117.4 | 70.9 to 95.7 | 83.3 to 122.8 |
| cvctrl_pf | | 1.774 | 1.618 | 1.514 | 1.783 |
| power_mw, bias cell included | | 20.4 | 24.8 | 15.7 | 24.4 |

With 100 uA references (`--ideal-references`) every row held at every crossing. At ss_cold
those runs gave fmin 2109.8, fmax 2658.0 and overlap 31.7 MHz, a quadrature error of 0.52
degrees and a drift of 0.42 MHz.

### 3.2 Divider bench

The divider bench steps the ratio through 24, 25 and 26 at 2.75 GHz. Its figures with the
bias cell feeding the CML cells are shown below.

| Figure | Limit | tt_high | tt_low | ss_cold | ff_hot |
|---|---|---|---|---|---|
| count_errors | 0 | 0 | 0 | fails, div rises once | 0 |
| latency_edges | 2 | 2 | 2 | | 2 |
| power_mw, bias cell included | | 6.00 | 8.15 | | 7.99 |

The VCO reaches 2806.7 MHz at tt_low and 2761.7 MHz at ff_hot, above the bench's 2.75 GHz, so
the divider was also run just above those frequencies with `--frequency`. At ss_cold, where it
fails at 2.75 GHz, it was run at the VCO's highest frequency and below. The results are shown
below.

| Crossing | Input | count_errors | latency_edges | Command |
|---|---|---|---|---|
| tt_low | 2810 MHz | 0 | 2 | `divider --crossing tt_low --frequency 2810` |
| ff_hot | 2765 MHz | 0 | 2 | `divider --crossing ff_hot --frequency 2765` |
| ss_cold | 2700 MHz | fails, div rises twice and stops | | `divider --crossing ss_cold --frequency 2700` |
| ss_cold | 2500 MHz | 0 | 2 | `divider --crossing ss_cold --frequency 2500` |
| ss_cold | 2300 MHz | 0 | 2 | `divider --crossing ss_cold --frequency 2300` |

With 100 uA references (`--ideal-references`) at 2.75 GHz the chain counted without error at
tt_high, tt_low and ss_cold, and failed at ff_hot (see the note on the divider bench
references).

These runs were made before cell 3 was clocked on the falling edge of fo2. The present divider
counts at every count point at ss_cold (section 3.7) and at 2850 MHz or more at every crossing of
the note on the divider at CAL's count points.

### 3.3 DTC bench

The figures of the DTC bench are shown below.

| Figure | Limit | tt_high | tt_low | ss_cold | ff_hot |
|---|---|---|---|---|---|
| range_ps | at least 418 | 784.0 | 605.0 | 943.1 | 586.1 |
| lsb_ps | | 6.17 | 4.76 | 7.43 | 4.61 |
| inl_ps | | 5.02 | 1.48 | 7.03 | 2.90 |
| dnl_lsb | | 0.26 | 0.31 | 0.40 | 0.29 |
| delay0_ps | | 1211.2 | 1075.5 | 1967.2 | 929.4 |
| flop_offset_ps | | 1.26 | 1.00 | 10.50 | -3.71 |
| trim_step_ps | | 0.80 | 0.80 | 0.95 | 0.70 |
| trim_low_ps, from mid trim | | -22.5 | -23.1 | -29.5 | -18.1 |
| trim_high_ps, from mid trim | | 27.8 | 27.2 | 30.2 | 26.3 |
| glitches | | 0 | 0 | 0 | 0 |
| power_mw | | 0.413 | 0.362 | 0.341 | 0.336 |

The range row asks for the extracted DTC, so these schematic figures stand in until it is drawn.

### 3.4 Detector and pump bench

The figures of the pump bench are shown below. The reference spur takes the largest Kvco of
the crossing's own VCO runs, with the bias cell feeding them.

| Figure | Limit | tt_high | tt_low | ss_cold | ff_hot |
|---|---|---|---|---|---|
| iup_ua, idn_ua at code 16 | | 169.8, 169.6 | 261.5, 264.5 | 134.8, 141.4 | 289.4, 290.2 |
| iup_ua, idn_ua at code 31 | | 328.0, 327.6 | 504.6, 510.8 | 166.4, 272.7 | 558.4, 559.6 |
| mismatch_pct over the window | | 7.79 | 6.89 | 13.17 | 9.53 |
| small_gain_ratio | at least 0.8 | 1.28 | 1.27 | 1.27 | 1.26 |
| net_charge_fc, aligned edges | | -0.66 | 0.51 | -12.33 | 11.12 |
| static_offset_ps | | 2.6 | -1.3 | 106.0 | -23.5 |
| ref_spur_dbc | at most -40 (stretch -45) | -96.2 | -88.7 | -90.4 | -90.6 |
| reset_ps | | 272.1 | 272.0 | 404.3 | 240.3 |
| window_offset_ps | | 21.2 | -18.8 | -53.2 | -22.9 |
| lock_offset_ps | | 6.3 | -7.8 | -27.6 | -4.0 |
| power_mw | | 1.03 | 1.37 | 0.76 | 1.45 |

### 3.5 Loop filter and bandwidth rows

The model bench's crossing run fits the filter cell's AC response from 10 kHz up and sweeps the
channels 2390 to 2495 MHz with CAL's pump codes from counts at a random phase and at both worst
phases, each also with every code one step high. Its band ramps take the tail reference from the
bias cell, as the VCO bench does. Its figures are shown below.

| Figure | Limit | tt_high | tt_low | ss_cold | ff_hot |
|---|---|---|---|---|---|
| resistor_factor | | 1.144 | 0.856 | 1.104 | 0.890 |
| capacitor_factor | | 1.134 | 0.891 | 1.135 | 0.893 |
| pump_ua_code16 | | 169.6 | 262.8 | 138.1 | 289.6 |
| CAL codes, bands 0, 5, 10, 15 | | 18, 16, 15, 13 | 16, 15, 13, 11 | 19, 16, 14, 13 | 17, 15, 13, 11 |
| bandwidth_min_mhz | at least 0.6 | 0.760 | 0.996 | 0.588 | 1.105 |
| bandwidth_max_mhz | at most 1.5 | 0.995 | 1.244 | 0.873 | 1.435 |
| phase_margin_deg | at least 50 | 54.1 | 57.0 | 58.0 | 53.6 |

### 3.6 Bias bench

The bias bench starts the cell from the enable edge and from the four rail states of its core.
Its figures are shown below.

| Figure | tt_high | tt_low | ss_cold | ff_hot |
|---|---|---|---|---|
| ib_pump_ua (25 nominal) | 20.66 | 32.41 | 17.23 | 35.56 |
| ib_cml1_ua, ib_cml2_ua (100 nominal) | 82.45 | 129.35 | 68.77 | 141.93 |
| ib_vco_ua (100 nominal) | 82.26 | 129.14 | 68.55 | 141.83 |
| startup_us | 0.77 | 0.59 | 0.80 | 0.49 |
| recovery_us | 0.80 | 0.68 | 0.80 | 0.68 |
| power_mw | 0.49 | 0.77 | 0.39 | 0.80 |

The cell starts from every state at every crossing. Its own check of the currents within 30%
of nominal fails at ss_cold and ff_hot, as in the note on the bias current at the temperature
crossings, whose figures (17.2 and 35.6 uA) these runs repeat on the unchanged cell.

### 3.7 CAL's count points, beat count and cold start

`make crossing-counts` runs crossings/crossing_ss_cold.toml, whose bench
(natiq/benches/cal_counts.py) drives the divider from the oscillator at ratio 21 with the bias
cell feeding the oscillator's tail and both CML references, every band at one and two thirds of
the supply (0.57 and 1.14 V), each point over eight or more div periods after the tank and vctrl
have settled. It then characterises the blocks at the same condition with the drawn DTC, sets the
plant's divider limit from the points (doc/model.md section 5), cold-starts the RTL at 2441 MHz
around that model in Icarus, and compares CAL's beat count on transistors with the plant's at the
count points of bands 14 and 15: the reference path, the drawn DTC's extraction with its flop at
code 53 and trim 32 and the PFD on its output, and div from a pulse source at the point's
frequency over 21 through two standard-cell inverters, 200 reference cycles after 8. Its figures
from the run on the code of 10a2564 are shown below (transistors; model and RTL for the cold
start, on block figures from the extracted DTC).

| Figure | ss_cold |
|---|---|
| count_errors | 0 of 32 points, 2125.1 to 2689.2 MHz, every period 21 cycles |
| counted_max_mhz | 2689.2 |
| beat_gap | 1 beat, at most 1 (band 15 at 2689.2 MHz) |
| cold_start_locked | 1, LOCKED 802.7 us after reset; CAL's last band 15 counted 552 and 597 |
| bench_cpu_s | 11523 (16 transistor runs of 411 to 551 s, block figures 780 s, case 39 s, four beat-count runs 2968 s), 38.2 minutes of wall time |

| Band | vctrl | MHz | Beats due | Transistors, clk rising | Transistors, clk falling | Plant |
|---|---|---|---|---|---|---|
| 15 | 0.57 | 2635.1 | 61.4 | 62 | 60 | 62 |
| 15 | 1.14 | 2689.2 | 66.8 | 67 | 54 | 66 |
| 14 | 0.57 | 2591.3 | 57.1 | 57 | 57 | 57 |
| 14 | 1.14 | 2644.6 | 62.4 | 63 | 61 | 63 |

Read at the rising edge of ref_buffer's clk, where natiq_logic registers the sign, the
transistors count every beat, and the plant, which now gives the logic the flop's state at that
edge, counts the same within the window's one. The plant read at the falling edge before (the
same bench on the code of 624a8ab counted 58, 67, 57 and 59, beat_gap 4, and the cold start ended
in FAIL with cause entry, band 15 counting 552 and 562); the cause and the fix are in the note on
the plant's sign at the rising edge. Read at the falling edges the transistors lose beats too, up
to 13 at 2689.2 MHz: the flop's output follows div by 1.27 ns as it rises (median), and there 38 of
the 65 rising signs come within 0.3 ns of a falling edge of clk. The plant takes the flop's output as
immediate and the source's edge as the logic's clock edge: on transistors the DTC output at code 53
rises 1.57 ns after clk does, and the plant places it 2.94 ns after the source edge.

With the cold start locked, the case goes on (doc/model.md section 5). The hop to 2402 MHz reaches
LOCKED in 16.4 us. There the offset loop ends at trim 63, its top, with the divider edge 149.7 ps
behind the delayed reference edge on average over the spur's record, the pump's static offset of
item 3 in section 5 beyond the trim's reach, and the sign is one-sided (STATUS.one_sided). The gain
loop then does not converge, and the gain keeps the preset that it held at lock: its register
moves by 0.00% over the spur's record. So at this condition the fractional spur and the hop depend
on what GAIN held.

The case writes GAIN before enable from that condition's own DTC curve, the block figures', which a
chip's host does not have. The rescale of that 2441 MHz preset at the hop puts the register 0.08%
under the DTC's own gain, and on that preset the fractional spur at 2402 MHz is -68.0 dBc. The hop
to 2480 MHz reaches LOCKED 17.3 us after the write, and the largest 1 us mean frequency error over
the last 20 us of 60 us is 0.16 kHz. The model carries no DTC edge jitter here.

From GAIN's reset value the fractional spur at 2402 MHz misses the specification's -40 dBc. The
reset value is 108 LSBs a VCO period, about twice the 56 LSBs a period of the schematic DTC's
7.43 ps step at 2402 MHz at this condition (section 3.3), so the DTC puts back about as much error
as it takes away. No run of this project starts the case from the reset value.

## 4. CPU time

The CPU time of each run, its own and its simulators', is given below in seconds (bench_cpu_s).
The VCO bench splits its bands over four ngspice processes, and was held to three cores.

| Bench | tt_high | tt_low | ss_cold | ff_hot |
|---|---|---|---|---|
| vco | 380 | 359 | 263 (stopped at the start-ups) | 384 |
| divider | 95 | 104 | 17 (stopped) | 92 |
| dtc | 97 | 100 | 97 | 98 |
| pump | 76 | 67 | 84 | 82 |
| model | 244 | 238 | 257 | 299 |
| bias | 4 | 4 | 4 | 4 |

The runs in the table took 57.5 CPU minutes, the divider's five runs at other frequencies
6.8 more (75.8 to 135.5 s each, 21.6 s at ss_cold and 2700 MHz), and the runs with the 100 uA
references 20.9 more. With the 100 uA reference the VCO runs took 195 to 245 s. The pump's
second lock run, made only at ss_cold, takes 17 s.

## 5. Misses and failures

The crossings are not corners of the specification, so the misses below are recorded and fail
no CI run. Only the divider (item 2) and the plant's reading of the flop (item 6) have been
changed since.

1. **ss_cold, VCO start-up.** The bias cell gives the oscillator 68.6 uA instead of 100 uA
   (-31%), and band 0 at 0.35 V, started from rest, decays to 0.61 V of differential tank
   amplitude (0.91 V with 100 uA). The AC-coupled first inverter of lo_buffer stops toggling
   9.5 ns after the start, as the tank falls below about 0.64 V, and the output then stays
   between 1.23 and 1.74 V, so the bench's quadrature measurement finds too few edges. Band 0
   at 1.45 V holds 0.70 V and still toggles. The tail current follows the constant-gm bias, and
   the buffer needs more tank swing than band 0 keeps there.
2. **ss_cold, divider.** Mended: cell 3 is clocked on the falling edge of fo2, and the divider
   counts every count point to 2689 MHz (section 3.7) and 3000 MHz with a sine input (the note on
   the divider at CAL's count points).
3. **ss_cold, pump static offset.** With aligned edges the pump delivers -12.3 fC a cycle, so
   the loop would lock at +106.0 ps, far beyond the flop trim's +30.2 ps. In the bench's phase
   run the charge comes in two lumps, up early in the 404 ps reset pulse and down late in it:
   +25 and -37 fC at ss_cold, against +25 and -26 fC at tt_high and +20 and -10 fC at ff_hot.
   Their balance is set by when each switch conducts against its drive edges, as in the note
   on the pump's static offset, and it moves with process and temperature. The follower's own
   offset (-5.4 mV, about 4 fC on pu and nd) adds to it. The offset loop would sit at its end,
   and the LMS loops would run on a one-sided sign.
4. **ff_hot, pump static offset.** The net charge is +11.1 fC and the static offset -23.5 ps,
   beyond the trim's -18.1 ps at this crossing (DTC bench), for the same cause.
5. **ss_cold, lowest bandwidth.** The lowest bandwidth is 0.588 MHz against at least 0.6 MHz,
   with CAL's codes at a random count phase (0.625 MHz with every code one step high). The pump
   gives 138 uA at code 16 (-31%) because its reference follows the bias, while CAL chooses the
   code from the counted Kvco alone. The phase margin (58.0 degrees) has room.
6. **ss_cold, cold start.** Mended in the model: the plant gave the logic the flop's state at
   the falling reference edge and so lost CAL's beats above about 2.6 GHz, which the circuit
   counts (the note on the plant's sign at the rising edge). The cold start now locks, with the
   offset loop at its end and the sign one-sided, as item 3 leads to, so the fractional spur
   there follows what GAIN held at lock (section 3.7).
7. **ss_cold and ff_hot, bias range.** The bias bench's own 30% check fails (ib_pump 17.2 and
   35.6 uA). This is the cause of items 1 and 5.

The bench failures met at the crossings and mended are described in the notes on the DTC
bench edge window, the pump bench with a static offset beyond 100 ps, and the divider bench
references. The divider bench also drops the repeated times that ngspice prints when it steps
by under 1e-17 s at a bit source's breakpoint, which stopped the run at ss_cold and 2.5 GHz.

## 6. Earlier crossing runs

The note on the loop bandwidth at the bias crossings ran the model at ss_cold and ff_hot before
the present oscillator, DTC and reference buffer and before CAL's design product was taken at
1.71 V. It gave a lowest bandwidth of 0.628 MHz at ss_cold and a highest of 1.478 MHz at
ff_hot. The rerun in section 3.5 supersedes those figures, and the row now misses at ss_cold.
The note on the bias current at the temperature crossings stands, because the bias cell has not
changed since, and section 3.6 repeats its figures. The first-cut crossing runs named in the
notes on the QVCO's first cut (band 0 at ss_cold) and on the DTC flop balance (threshold spread
at ss_cold) recorded no figures, and sections 3.1 and 3.3 rerun both benches on the present
circuits.
