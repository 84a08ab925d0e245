# Gain loop dither against the hop's 1 kHz

## Failure

In the model bench at ss the hop from 2402 to 2480 MHz reached LOCKED 16.1 us after the channel
write, but the 1 us mean frequency error rose to between 1.0 and 1.45 kHz once the gain and bow
loops started and never held within 1 kHz (noiseless run, floor 1.42 kHz).

## Cause

The gain loop's step of 2^-6 dithers the gain register by about 0.2 LSB in lock. Each step moves
the delay of every residue by a fraction of an LSB, which the loop follows as a phase step of a
few tenths of a ps, and 0.4 ps over 1 us is 1 kHz at 2480 MHz.

## Fix

The loop core now shifts gear. After the offset loop's lone phase, a channel write or a gain
load, the gain and bow loops take their STEPS values in windows of 512 updates (GEAR register).
Each gain update is tallied as up or down, and a window whose net tally is under a quarter of
its length moves both loops to their fine steps (gain 2^-9, bow unchanged at 576 x 2^-15). A
gain that is still far off moves one way and keeps the coarse step, so a preset 10% off still
converges within 1% in 8000 cycles at 2441 MHz.

The results of the golden model around the plant with the regenerated block figures are shown
below (the model bench's cold start and hop run on their own, model). The clean-clone CI run's
model bench gave 19.9, 30.8 and 18.2 us noiseless at tt, ss and ff.

| Corner | Noiseless hop | Noiseless floor | Hop with DTC jitter | Floor with DTC jitter |
|---|---|---|---|---|
| tt | 19.7 us | 0.30 kHz | 35.1 us | 0.99 kHz |
| ss | 28.6 us | 0.43 kHz | not settled in 200 us | 1.67 kHz |
| ff | 18.1 us | 0.36 kHz | 44.2 us | 0.65 kHz |

At ss the floor with the DTC's jitter (0.75 ps rms an edge) stays at 1.56 kHz with the gain and
bow loops off and the offset loop off (CTRL = 1), so it is set by the DTC's edge noise through
the loop and not by the logic. The row stays missed at ss with jitter, and at ff the noisy hop
takes 44.2 us.

## Later change

The bow loop no longer shifts with the gain. It holds until the gain has geared, then runs one
window at its STEPS shift and goes on at its GEAR shift (Residual of the gain case at 2402 MHz,
section 4). With this and the limited step of the DTC code, the model bench at tt gave a noiseless
hop of 19.7 us (19.9 us before) with a floor of 0.33 kHz (0.30 kHz), and 1.00 kHz with the DTC's
jitter (1.02 kHz).

The loops now weigh each sign against the step of its code once the gain has geared, and the
fine gain step is 2^-11, up to 7/4 of it for a sign against its step (Fractional spur at 2402
MHz, section 3). On the model bench's block tables with the extracted DTC the noiseless hop took
28.3, 28.5 and 33.0 us at tt, ss and ff, with floors of 0.44, 0.45 and 0.18 kHz (model). The
hop time moves by tens of us with small changes of the tables (same note, section 5).
