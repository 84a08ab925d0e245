# Residual of the gain case at 2402 MHz

## 1. Failure

The logic bench case gain_high_tt_2402 (linear noiseless DTC at tt, 5.42 ps LSB, gain preset 10%
high) left 2.01 LSB peak to peak of detector residual over its last 1000 cycles, against its rule
of 2 LSB. The same case started 10% low left 1.82 LSB. Both gains ended within 0.02% of T/LSB.

## 2. Cause

The residual is the step of the shaped rounding error, the ideal code x less the code sent, plus
0.05 LSB of loop phase. With first-order error feedback the step at an edge whose x has the
fraction f is either f or f - 1 LSB, chosen by the running error, so it spans up to 2 LSB. At 2402
MHz the residue takes 48 values and g/48 is close to 8/5 at this LSB, so every fifth code lies
0.002 to 0.014 LSB below a whole code. While all of them stay below, the steps run from -0.815 LSB
(f - 1 at the smallest other fraction, 0.185) to +0.998 LSB, 1.81 LSB in all. One of them pushed
above a whole code adds a step of nearly -1 LSB next to the +0.99 LSB of the others, and the span
becomes 1.99 LSB before the loop phase is added.

The cycle-by-cycle trace of the last 1000 cycles of the high case shows exactly this. The code for
residue 3584 should be 31.994 LSB, and the logic asked for 32.004, so at cycle 89565 the code went
to 33 (a step of -0.996 LSB) while residue 1024 gave +0.987 LSB at cycle 89305. Of the 0.010 LSB,
0.008 came from the bow register at -0.10 LSB and 0.002 from the gain at +0.008%. The bow had taken
up -0.16 LSB during the coarse gain steps, when a gain 10% off reads as a bow through the loop's
lag on the residue sawtooth, and it was still shedding that at about 0.007 LSB per 1000 cycles.
The low case took up +0.38 LSB on the way and had come back to -0.04 LSB, where every near-whole
code stays below. The gain register was already in its fine gear in both cases (from 4610 and 3584
cycles after LOCKED) and dithered by 0.01 LSB, and the trim sat at 31 to 32 in both.

The figure is therefore set by two things in the logic: the first-order feedback, which leaves
almost no margin under 2 LSB at any channel whose codes come near whole values, and a bow that
absorbs the gain's acquisition error. The noiseless sign-LMS then holds the gain to about 0.02%
and the bow to about 0.1 LSB, which decides by chance on which side of a whole code the near codes
fall.

## 3. Attempts

Each attempt was run on the golden model around the plant (the six gain cases, and the same cases
from 5% and 15% high and low), on the noiseless core pipeline cases and on 100 noiseless runs of
the core around a linear DTC (10 channels from 2402 to 2491 MHz, LSBs of 3.75 to 8.33 ps, gain
10% low and high, residual over the last 2000 cycles of 14 000). The fractional spur was taken
with the model bench's own spur cases on the stored block figures (tests/cases/blocks_ss.json).
The results are listed below, model.

| Attempt | gain_high_tt_2402 | Six gain cases | Twelve other starts | 100 core runs over 2 LSB | Worst spur at ss |
|---|---|---|---|---|---|
| none | 2.008 LSB | 1.82 to 2.01 | 0 misses, up to 1.965 | 27 | -43.25 dBc |
| 1: bow held until the gain gears | 1.640 LSB | 1.64 to 1.96 | 1 miss (2.017) | 23 | -43.40 dBc |
| 2: step of the shaped error limited | 1.624 LSB | 1.62 to 1.87 | 0 misses, up to 1.863 | 5 (and one gain 1.04% off) | -43.28 dBc |
| 3: both | 1.644 LSB | 1.62 to 1.85 | 0 misses, up to 1.887 | 4 | -43.36 dBc |

Attempt 1 passes the case but only moves the chance: three core pipeline cases that passed went
over 2 LSB (up to 2.05 LSB) while the two listed misses passed. Attempt 2 removes most of the
cause. Its one regression is the core case at 2480 MHz and 3.75 ps without noise, whose gain ended
1.04% low: there the bow takes up +1.5 LSB during the coarse steps and holds the gain in the
six-residue dead zone until it has shed it, which it did about 2000 cycles later than before.
Attempt 3 is the fix.

## 4. Fix

The DTC code now limits the step of the shaped error. A step beyond 15/16 LSB is taken one code
the other way while the running error stays within 5/8 LSB, so the running error may reach 5/8
instead of 1/2 LSB. The next edge then steps the other way, and no step exceeds 1 LSB, as before.
The bow loop holds until the gain loop takes its fine step, runs one window of coarse_cycles
updates at its STEPS shift, and then goes on at its GEAR shift.

With the fix `make logic` passes all 21 cases (RTL around the model plant). The six gain cases
leave 1.62 to 1.85 LSB, and gain_high_tt_2402 leaves 1.64 LSB with the gain +0.016% off. Every core
pipeline case passes (1.36 to 1.97 LSB over 2000 cycles, RTL in loop mode), the two listed misses
included. Four of the 100 noiseless core runs stay over 2 LSB (at most 2.04 LSB, at 2410 and 2434
MHz with 8.33 ps and at 2417 MHz with 4.6 ps), where first-order feedback and the bow's noiseless
wander still meet.

The model bench at tt (python3 -m natiq.benches.loop --model-only) gave a noiseless hop of 19.7 us
(19.9 us before), LOCKED 16.4 us after the write as before, and a worst fractional spur of -44.55
dBc (-44.26 dBc before). The same spur cases on the stored block figures give -43.36 dBc at ss and
-45.53 dBc at ff (-43.25 and -45.46 dBc before), model.

The loop bench's settling runs start from reset with the LMS loops idle, so only the limited step
reaches them. With the gain presets of their plans at 2441 MHz it changes two codes at cycles 40
and 41 (the reference step) and two at 51 and 52 at tt, two at 154 and 155 at ss, and none within
the 220 cycles at ff. The plan and settling run of the loop bench were run again at each corner
with the logic before and after the change (schematic, settling run). Their figures are listed
below.

| Corner | Lock (ppm) | Largest error (ps) | High signs | Trim | Settling gap |
|---|---|---|---|---|---|
| tt | 0.20 to 2.13 | 7.89 to 8.31 | 0.344 to 0.438 | 40 to 41 | 29.7% to 29.5% |
| ss | 0.36 to 4.17 | 13.86 to 14.36 | 0.812 to 0.781 | 47 to 47 | 33.8% to 33.9% |
| ff | 1.90 to 1.90 | 9.74 to 9.74 | 1.000 to 1.000 | 51 to 51 | not run |

The mean frequency over the last 20 cycles resolves 4.8 ppm for each ps of drift of the edge error
across them, and the pattern of the shaped error sets the last tenths of a ps of that drift, so
the lock figure moves at this level with the codes and stays within its 10 ppm. The core run's 10
cycles see the same codes as before at every corner.
