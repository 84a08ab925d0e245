# The logic's datapath at 96 MHz

## What failed

Through the stock flow the logic was 17 669 cells, missed the 10.417 ns period by 42.55 ns at
the slow Liberty (sky130_fd_sc_hd__ss_100C_1v60 with the 5% derate) and 6.50 ns at the fast one,
and its detailed routing stopped with 9247 violations. The DTC code's whole sum (a 36 x 13 bit
gain product, the bow's square and product, a 52-bit sum and a division by 9), the LMS updates
fed from CHANNEL through the channel split, and CAL's and SEARCH's products by 21 each sat in
one cycle (doc/logic.md section 10.5 of the earlier landing).

## Fix

The datapath was reshaped as doc/logic.md sections 5 to 7 describe, with the golden model
following every new register:

- the accumulator as an 11-bit field and a modulo-3 digit, and a look-ahead copy two steps
  ahead that feeds a three-stage code pipeline, primed while the core is held so that the codes
  after a restart are those of the earlier single-cycle sum;
- the products on the residue's upper 10 bits, with the gain and bow held in LSBs per residue
  unit times a power of two, so no division by 3 or 9 is left; 8 bits of error fraction;
- gain and bow as sliced accumulators (14-bit lower, 16-bit upper slice a cycle later), their
  regressors taken from the code pipeline's own residue terms and their products with the
  expected share formed a cycle ahead of the sign;
- sign and wide registered on arrival, settle_done kept in its own register;
- the channel's constants from natiq_channel, one bit a cycle after a write, and the gain's
  rescale as a serial multiply and divide;
- CAL's checks over five cycles, its pump code by restoring division, and SEARCH's scan of the
  table against a level from a division of the channel by 21.

The LMS steps are 63/64 of their former values, because 7/64 stands in for the 1/9 that the new
units leave. Every target is rounded to 1/256 LSB. Both kept the unit tests' figures and the
logic bench's verdicts: 18 of 21 cases pass and the three cold starts at ff fail on the
product check as before, with Kvco x Icp from 1.014 to 1.155 (logic bench on 4da96b6).

## Runs

The figures below come from make flow on 4da96b6, read with OpenSTA on its globally routed
design with the wiring estimated from global routing, one corner at a time, except the last row,
which is the flow bench's on the routed layout with extracted RC. The flow took 49 CPU minutes,
39 of them in detailed routing, against the plan's 15.

| Figure | Before | After |
|---|---|---|
| cells after synthesis | 17 669 | 11 865 |
| cells after placement and the clock tree | | 12 512 |
| worst setup slack, slow (ns) | -42.55 | -14.10 |
| worst setup slack, fast (ns) | -6.50 | +0.62 |
| worst hold slack, slow and fast (ns) | +0.319, +0.108 | +0.42, +0.10 |
| global routing overflow | 3 to 8% of tiles | none |
| detailed routing violations after the second pass | 9247, midway | 3395 |
| routed layout: violations, setup at slow and fast, hold (ns) | not finished | 0; -13.44, +0.62; +0.41, +0.10 |

The failing endpoints at the slow corner are grouped below by module.

| Module | Endpoints | Worst slack (ns) | Path |
|---|---|---|---|
| natiq_dtc_code | 57 | -14.10 | the two products of stage 2 in one tree |
| natiq_bow_lms | 76 | -8.94 | the regressor times the expected share |
| natiq_loop_logic | 10 | -8.52 | sign to the gear's tally and its compare |
| natiq_offset_loop | 27 | -6.49 | settle_done to the count and the trim |
| natiq_accumulator | 17 | -6.42 | the step through the field's add to ratio_next |
| natiq_gain_lms | 73 | -6.20 | the lower slice's 14-bit add |
| top | 17 | -4.55 | TABLE_SELECT through the table read to prdata |
| natiq_band_search | 8 | -2.34 | the level's compare |
| natiq_calibration | 2 | -0.38 | |

## Cause of what is left

The stock flow maps every adder, after yosys has formed it, to a ripple of the kit's full and
half adder cells (ADDER_MAP_FILE of the platform), and a full adder takes about 0.9 ns a bit at
the slow Liberty, not the 0.5 ns a bit that the plan assumed. A 14-bit add then takes about 13 ns,
and a multiplier, which yosys builds as an array of such adders, 15 to 18 ns for 16 x 11 bits.
In a module synthesised alone with the same recipe, a 22 x 4 bit product took 6.6 ns and a
16 x 11 bit one 16.8 ns; with yosys's Booth mapping (-booth) the 16 x 11 bit product fell to
11.8 ns but the 22 x 4 bit one rose to 14.4 ns. The platform's wrapped operators, which choose an
adder architecture per operator, need the flow's hierarchical mode.

## Next

- the code's products as carry-save trees written in the RTL with one carry-propagate add, or
  split so that each stage holds one narrow product;
- the gear's tally, the offset loop's count, the slices and the accumulator's field in about 8
  bits of ripple each, or their adds written as carry look-ahead;
- the table read to prdata registered;
- the cells: the two 16 x 11 bit products, the squarer, the two expected-share products and the
  rescale's serial multiply and divide are most of the core's 7054 cells (quick synthesis of
  natiq_loop_logic alone), and the plan's 5000 for the whole logic is not in reach without
  narrower products;
- then the flow bench in signoff/natiq.toml and CI.

## The hop after the gear change

With the new datapath the model bench's noiseless hop at tt first read 37.4 us (make model,
CORNER=tt): the 1 us mean error had fallen under 0.3 kHz by 20 us, and the gain loop's coarse
restart 1024 cycles into LOCKED lifted it to 1.06 kHz for one window at 32 us. The gear now holds
across a channel write and a relock, since the rescale keeps g per reference period. The same
hop on the bench's own blocks then took 19.5 us at tt, 21.9 at ss and 18.9 at ff, against 19.3,
27.5 and 29.4 us for the earlier logic on the same blocks (the golden models of e1c0782 and
4da96b6 around the same plant). hop_floor_khz fell from 0.93 to 0.29 kHz and hop_noise_khz from
1.31 to 1.09 kHz at tt (signoff sim of the model bench at tt on 4da96b6).

## The settling run at tt

The loop bench's settling run at tt on 4da96b6 (signoff sim of the loop bench at tt) meets its
rows with lock 5.39 ppm against 1.61 in the clean-clone run of 24ad5da, lock_phase 7.7 ps, a
high-sign share of 0.47 and the trim at 24. The divider-to-reference error, cycle by cycle, falls
from a mean of 5.9 ps over cycles 100 to 120 to 2.9 ps over cycles 200 to 218, a slow tail that
the model follows from 3.6 to 1.2 ps, and that tail sets the mean frequency error. Its cause was
not traced; the sign reaches the offset loop a cycle later than before, and the trim ends two
steps lower.
