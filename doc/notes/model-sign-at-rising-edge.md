# The plant gave the logic the sampling flop's state at the falling reference edge

## What failed

At slow transistors, 1.71 V and -40 C with high passives the divider counts every one of CAL's
32 count points on transistors (up to 2689.2 MHz), but the logic's cold start at 2441 MHz around
the model of that condition ended in FAIL with cause entry: CAL's last band, 15, counted 552 and
562 beats where the model's oscillator gives 552.1 and 597.7 in CAL's 20 us (make
crossing-counts, and again on the code of 624a8ab).
The crossings note and the pending list then said that CAL fails there and the synthesizer does
not lock.

## Cause

`Plant.cycle` runs from one falling reference edge to the next, so that the code and ratio bits
are constant over it, and it returned the flop's state at the later falling edge. The logic
bench drives that onto sign, and natiq_logic registers it at the next rising edge. In the chip
that register takes the flop's output at the rising edge itself, half a period later, and so
also sees every divider edge of that half period.

CAL counts the rising signs at ratio 21 with the DTC at the reset code of its gain preset, 53 at
this condition. Above about 2.6 GHz div runs about a third faster than the reference, and some
beats give the flop a single high sample, held for one div period of about 8 ns. Once the DTC
output at code 53 comes about 2.7 ns or more after the plant's reference edge, some of those
samples lie between two falling edges without covering one, so the plant dropped them where the
rising edge takes them. With the stored ss block figures of the test cases (DTC delay 2.04 ns at
code 0, no jitter), the plant held at band 14, preset 3, ratio 5 and code 53 at 2642 MHz counted
596 of 596 beats in 1920 cycles, and with the whole DTC curve moved 0.3, 0.4 and 0.5 ns later
586, 564 and 562 (tests/test_plant.py, test_sign_is_taken_at_the_rising_edge_and_keeps_every_beat,
run on the plant before the fix). At the crossing the DTC gives 2.94 ns at code 53 (the cold
start's block figures), 0.49 ns more than the stored ss figures' 2.45 ns, and its run lost beats
in the same way.

The benches had not shown it: at the specification's corners the DTC's delay at code 53 stays
under the point where beats are lost, and the crossing run compared the plant's count at code 53
with its count at code 0, not with the circuit.

## Fix

The plant's cycle now runs its edges on to the next rising edge with its own inputs, takes the
sign and window flops there and undoes that run; the next cycle runs the same edges again with
its inputs (doc/model.md section 2). The next delayed reference edge comes after that rising
edge and the ratio loaded at an edge there sets only later edges, so the two runs differ only by
the next cycle's trim step or a band, pump code or preset that the logic changes at the rising
edge. natiq_logic and its golden model are unchanged.

At the three corners, the cold start at 2441 MHz and the hop to 2480 MHz of LogicRun on the
stored block figures give the same states, bands, pump codes, presets, phases, errors, window
flops and control voltages, cycle for cycle, as the plant before the fix; only sign records in
BIAS to ACQUIRE moved, and the bands and pump codes that CAL and SEARCH chose came out the same.

The model bench's own hop, from 2402 to 2480 MHz, changed at tt (clean-clone CI run of 17bb1f1
against that of 2f49426; the same with the stored tt figures in LogicRun). 2480 MHz lies between
band 9 (2464.0 MHz at mid-rail) and band 10 (2495.7 MHz), 0.3 MHz nearer band 10. SEARCH's count
at band 10 changed with the signs read at the rising edge, and SEARCH took band 9 on a second try
where it had kept band 10, which adds a count of about 5.4 us: the hop now reaches LOCKED 22.9 us
after the write (17.0 before) and a 1 us mean within 1 kHz at 25.0 us (19.5), within the 40 us
row. The noiseless floor over the last 20 us went from 0.29 to 0.30 kHz and the floor with the
DTC's edge jitter from 1.09 to 1.13 kHz, over the 1 kHz as before (pending, hop_with_jitter). The
figures at ss and ff and every other row of the datasheet came out as before.

## Runs

`make crossing-counts` now compares CAL's beat count on transistors, read at the rising edge of
ref_buffer's clk, with the plant's at the count points of bands 14 and 15 (row beat_counts, at
most one beat apart; doc/model.md section 5). Its runs are listed below.

| Run | Plant's counts at 2635.1, 2689.2, 2591.3 and 2644.6 MHz | beat_gap | Cold start |
|---|---|---|---|
| code of 624a8ab, flop read at the falling edge | 58, 67, 57, 59 | 4 | FAIL with cause entry, band 15 counting 552 and 562 |
| code of 10a2564, flop read at the rising edge | 62, 66, 57, 63 | 1 | LOCKED 802.7 us after reset, band 15 counting 552 and 597 |

The transistors counted 62, 67, 57 and 63 in both runs (61.4, 66.8, 57.1 and 62.4 beats due).
What the cold start then reaches, with the offset loop at its end, is in the crossings note,
section 3.7.

The plant still places the DTC output against the logic's clock edges differently from the
circuit: on transistors the output at code 53 rises 1.57 ns after clk, and the plant places it
2.94 ns after the source edge, which it takes as the logic's clock edge; it also takes the flop's
output as immediate, where on transistors it follows div by 1.27 ns. With the sign read at the
rising edge these counts agree within the window's beat; read at the falling edge, the transistors
themselves lose up to 13 beats at 2689.2 MHz (crossings note, section 3.7).

## Tests

tests/test_plant.py: CAL's count with the stored ss figures and the DTC curve moved 0 to 2 ns
later (the plant before the fix fails at 0.3 ns and beyond), and a divider edge placed between
the falling and the rising edge, high against low, with the edges that were run ahead run again
once. tests/test_beat_counts.py: the bench's counts, clock edges and comparison.
