# Fractional spur at 2402 MHz

## 1. Failure

The frac_spur_stretch row takes the specification's -45 dBc. The model bench on the extracted DTC gave -44.09
dBc at tt, and the last CI run with the schematic DTC gave -44.5, -44.6 and -46.1 dBc at tt, ss
and ff. The worst case was always one of the full-scale sweeps between 1065 and 1100 ps.

The spur cases of the model bench (natiq.benches.model.spur_cases, the corner's curve, 14 full
scales and the 10 ps bow, each with the worst flop offset of the mismatch seeds) were run on the
stored block tables with each corner's extracted DTC curve in place of the schematic one. The
extracted curves are those of the layout's extraction at tt and of the DTC bench on the extracted
netlist at ss and ff, with its flop threshold and trim step (985.2 ps, 4.40 ps INL at ss and 476.6
ps, 1.09 ps INL at ff). The results are listed below, model. With the schematic curves the same
cases give the CI figures again.

| Corner | Extracted DTC (dBc) | Worst case | Schematic DTC (dBc) | Worst case |
|---|---|---|---|---|
| tt | -43.80 | 1078 ps | -44.49 | 1078 ps |
| ss | -45.39 | 1072 ps | -44.60 | 1091 ps |
| ff | -44.96 | 1050 ps | -46.07 | 1100 ps |

## 2. Cause

The case at 1078 ps at tt was run with the LMS loops, the DTC curve and its jitter changed one
at a time. The results are listed below, model, with the gain error against T/LSB of the chord.

| LMS loops | DTC curve | DTC jitter | Spur (dBc) | Gain error | Bow (LSB) |
|---|---|---|---|---|---|
| running | extracted, stretched | 0.48 ps | -43.80 | -0.69% | -1.84 |
| running | linear | 0.48 ps | -41.72 | -0.68% | -1.97 |
| running | extracted, stretched | none | -42.69 | -0.68% | -2.06 |
| running | linear | none | -40.86 | -0.66% | -2.30 |
| held at the exact gain, no bow | extracted, stretched | 0.48 ps | -52.69 | 0 | 0 |
| held at the exact gain, no bow | linear | 0.48 ps | -64.21 | 0 | 0 |

The DTC's INL, the 7-bit code with its shaped rounding and the edge jitter are therefore not the
cause. The spur comes from where the gain and bow loops stop.

At 1078 ps the LSB is 8.49 ps, so the code falls by 1.022 LSB from one residue to the next. The
fraction f of the exact delay then drifts by only 0.022 LSB a residue and sweeps once across
the channel's 48 residues. With first-order feedback the step of the shaped error is f or f - 1
LSB, and the sampling flop sees that step on top of the loop's own error (their correlation was
0.92 over the last 6000 cycles of the case at 1091 ps). The flop gives a 1 with a probability
near 1 - f, so the bare sign follows the residue. The sign-LMS balances the sign's correlation
with the residue and its square, and it stops only once a gain 0.7% low and a bow of -2 LSB
balance that pattern. The full scales of 1065 to 1100 ps and 540 to 560 ps are the ones where
g/48 lies within a few hundredths of a whole LSB. Elsewhere f changes quickly from one residue
to the next and the pattern averages out.

## 3. Weighted sign

The logic knows each edge's step. The DTC code pipeline now carries, with each edge's residue,
the share of its sign that the step alone explains (8/16 at no step, 36/16 more for each LSB of
step, held within 2/16 and 14/16). The loops take the sign less that share, w = 16 sign - share,
where 8 is one LMS step. A sign that the step explains then moves a loop by 1/4 of a step at
most, and one that contradicts it by up to 7/4. The offset loop alone and the gain before its
gear take the bare sign (+-8), and the fine gain step is 2^-11. The change is in natiq_dtc_code,
natiq_loop_logic, natiq_offset_loop, natiq_gain_lms and natiq_bow_lms, and the same in the
golden model (natiq.logic_model).

Three trials on the golden model alone decided its form. With only the gain and bow loops
weighted, the trim still balanced the bare sign and left a mean of about -0.2 LSB under the
flop. The weighted gain loop sees the flop only where the step is small, which at 1091 ps is
one band of residues, and it took that offset up as a gain 0.63% high (-44.2 dBc at tt). With a
share from 0 to 16, the noiseless pipeline case at 2480 MHz and 3.75 ps stopped 1.18% low,
because no sign contradicted its step there. With half the slope (18/16 an LSB) the spur at tt
went back to -42.3 dBc with the schematic curve.

## 4. Attempts

Each attempt was made in the RTL and the golden model. Its spur and hop were taken in the model
on three sets of block tables, each with the 16 spur cases of section 1 and the model bench's
noiseless hop from 2402 to 2480 MHz (the specification's 40 us):

- the bench tables, written by the model bench's block benches on the extracted DTC netlist at
  each corner (python3 -m natiq.benches.model --write-blocks with SIGNOFF_NETLIST set to the
  extracted netlist), which give the model bench's own figures again.
- the stored tables (tests/cases/blocks_*.json) with each corner's extracted curve swapped in.
- the stored tables with their schematic curves.

The unit tests are python3 -m pytest -q tests, and the logic bench is python3 -m
natiq.benches.logic. The results are listed below, with the spur as tt / ss / ff in dBc and the
hop as tt / ss / ff in us.

| Attempt | Change | Spur, bench tables | Spur, stored tables, extracted curve | Spur, schematic curve | Hop, bench tables | Hop, stored tables | Other figures | Kept | Why |
|---|---|---|---|---|---|---|---|---|---|
| none | bare sign | -44.09 / -45.51 / -45.19 | -43.80 / -45.39 / -44.96 | -44.49 / -44.60 / -46.07 | 30.1 / 27.9 / 29.3 | 29.5 / 21.5 / 18.9 | 412 unit tests pass, and the logic bench fails the 3 cold_ff cases | | |
| 1 | weighted sign for the offset, gain and bow loops at every phase, bow steps of 2^-14 and a fine gain step of 2^-10 | -49.75 / -50.98 / -47.17 | -49.31 / -50.34 / -46.57 | -46.87 / -46.86 / -46.43 | 19.2 / 21.5 / 32.7 | 42.5 / 28.9 / 18.8 | 420 unit tests pass, and the logic bench fails the same 3 cases | no | judged on the stored tables, where the hop at tt took 42.5 us with a floor of 0.86 kHz (the bench tables, written later, give 19.2 us) |
| 2 | as 1, but the offset loop alone and the coarse gain take the bare sign, and the bow steps stay at 2^-15 | -49.84 / -53.01 / -48.94 | -49.63 / -51.26 / -48.14 | -45.02 / -46.82 / -49.58 | 56.1 / 31.1 / 34.2 | 28.7 / 29.2 / 18.8 | 421 unit tests pass, the logic bench fails the same 3 cases, and the model bench at tt and ss gave the bench tables' figures | no | the model bench's hop at tt took 56.1 us, with a floor of 0.88 kHz |
| 3 | as 2, with the fine gain step at 2^-11 | -49.85 / -52.97 / -49.44 | -49.37 / -51.29 / -49.19 | -44.84 / -47.43 / -49.92 | 28.3 / 28.5 / 33.0 | 103.7 / 31.6 / 18.8 | 421 unit tests pass, and the logic bench fails the same 3 cases | yes | every corner under -45 dBc on the bench tables, with 4.4 dB to spare, and the hop within 40 us |

The hop at ff on the stored tables takes the schematic curve, because those tables with the
extracted curve fail CAL's entry check before and after every change. The floors of the kept
attempt's hop, the largest 1 us mean error over its last 20 us, are 0.44, 0.45 and 0.18 kHz on
the bench tables (0.58, 0.41 and 0.38 kHz before), and 1.15, 1.75 and 0.74 kHz with the DTC's
jitter (1.53, 1.71 and 0.88 kHz before).

## 5. Status

Attempt 3 is kept. The model bench on the extracted DTC (python3 -m natiq.benches.loop
--model-only) gave frac_spur_dbc -49.85 dBc and a hop of 28.3 us at tt, and -49.44 dBc and 33.0
us at ff, the bench tables' figures. The bandwidth, phase margin and jitter rows do not depend on
the three loops, because CAL's pump table is taken before LOCKED. The same runs gave 0.826 to
1.121 MHz and 55.5 deg at tt and 0.774 to 1.098 MHz and 56.8 deg at ff, and the run of attempt 2
at ss gave 0.697 to 1.218 MHz and 51.2 deg.

The hop row is not robust. Its 1 us mean error sits within a few tenths of a kHz of its 1 kHz
before and after the change, and on the stored tables the kept attempt's hop at tt takes 103.7
us. The schematic curve at tt gives -44.84 dBc at 1100 ps, which the row does not judge.
