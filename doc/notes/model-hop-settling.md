# Hop settling in the model

## What failed

In the model bench at ss, the hop from 2402 to 2480 MHz reached LOCKED 16.1 us after the
channel write, and the 1 us mean frequency error fell under 1 kHz by about 22 us. It then rose
again to between 1.0 and 1.45 kHz once the gain and bow loops started, 1024 cycles into
LOCKED, and never stayed within 1 kHz for 20 us in the 200 us after the write. The run was
noiseless (no DTC jitter). At tt the same run peaked at 0.68 kHz and settled in 19.5 us, and at
ff it settled in 18.0 us.

## Cause

The gain loop's step of 2^-6 dithers the gain register by about 0.2 LSB peak to peak in lock
(the frac_gain figures of the spur runs show the same drift). Each step moves the delays of
all residues by a fraction of an LSB, and the loop follows that as a phase step of a few
tenths of a ps. Over 1 us, 0.4 ps of phase is 1 kHz at 2480 MHz. With the gain and bow loops
off (CTRL = 5) the 1 us mean stays within 0.15 kHz at tt. With the gain step at 2^-9 (STEPS
written after the cold start) the ss hop settles in 22.2 us, and a bow step of 2^-18 alone
changes nothing.

## Fix

None in the model, which runs the logic's golden model with its reset steps. A smaller gain
step once the loop has converged would let the hop row hold at ss. The bench prints
hop_floor_khz, the largest 1 us mean error over the last 20 us of the noiseless run, beside
hop_us, and hop_noise_khz for the same hop with the DTC's jitter.

## At tt, after the DTC's curve was made in segments

The tt hop read 19.31 us until the DTC's curve was made in segments (doc/notes/ci-time.md
section 7) and 28.95 us after. The offset loop alone takes the 1 us mean error to within 0.2
kHz by 19.5 us; the gain loop then starts at its coarse step 1024 cycles into LOCKED (27.3 us
after the write) and moves the gain by 0.16% towards the new channel's, which lifts the 1 us
mean error for about 2 us. That excursion reached 1.09 kHz with the new curve and flop figures,
and 0.33 to 0.78 kHz with the old curve, the old flop threshold and trim step (19.178 ps and
0.807 ps against 19.228 and 0.811 ps), or both, in the same model with the same blocks
otherwise. The hop row (40 us) holds either way; the 1 kHz margin of the gain loop's start is
what the ss and ff figures (29.2 and 29.5 us) already showed.

## In the clean-clone run of 24ad5da

The hop read 19.25 us at tt, 27.51 at ss and 29.41 at ff, against 28.95, 30.25 and 18.83 in the
run of a22fe1d. The model bench's code did not change between this run and the tt check of
b9fd24a on the earlier host (29.375 us), and the same bench rerun here gives 19.25 and 29.41 us
again, so at tt the move from 29.375 to 19.25 us comes with the host alone; the moves against a22fe1d also hold the DTC code runs. The 1 us mean error of
the noiseless hop, traced from the same blocks outside signoff, shows the cause of both moves:
the offset loop alone brings it within 0.5 kHz by about 20 us at both corners, and when the gain
loop starts, 1024 cycles into LOCKED (about 28 us), it lifts the error to 0.66 kHz at tt and 1.59
kHz at ff for about 2 us. At ff that excursion crosses 1 kHz and sets the figure at 29.41 us; at
tt it stays inside, and the figure is 19.25 us. After 30 us the tt error dithers with the gain
loop by up to 0.93 kHz (hop_floor_khz), 0.07 kHz inside the 1 kHz. The hop row (40 us) holds at
every corner either way; the figure flips by about 10 us on whether the gain loop's start crosses
1 kHz, which the smaller gain step after convergence named above would remove.
