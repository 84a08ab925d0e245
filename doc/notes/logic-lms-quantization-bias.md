# Gain loop bias at a coarse DTC LSB

## 1. Failure

With a linear DTC of 8.33 ps LSB (about 50 LSB per VCO period, the slow corner), the pipeline
case of the logic testbench misses its rule in two places.

| Channel | Jitter (ps rms) | g error (%) | Residual (LSB p-p) |
|---|---|---|---|
| 2402 | 0 | -0.51 | 2.024 |
| 2402 | 0.3 | -0.50 | 2.031 |
| 2480 | 0 | -1.52 | 1.362 |

With a 3.75 ps LSB every channel passes, with g within 0.12% and a residual of 1.41 to 1.96 LSB.

## 2. Cause

At 2402 MHz the residue falls by 1/48 a cycle, which is about 1.04 LSB at this gain, so the
fractional part of the ideal code drifts slowly and the rounding error follows the residue. The
sign-LMS solves for a balanced sign over the residue, and that balance is reached with g about
0.5% low whatever the start, the step or 0.3 to 1 ps of jitter. The gain error adds a 0.25 LSB
sawtooth to the error-feedback noise, which alone spans 1.95 to 1.98 LSB peak to peak. The
result is just over 2 LSB. The same case lies in the window of DTC full scales (1065 to 1091 ps)
where plain rounding would slip one code every 48 cycles.

At 2480 MHz the residue repeats every 6 cycles. Without noise the sign pattern is the same for
every g within about 1.5% of T/LSB, so the loop stops wherever it enters that dead zone. Started
10% high it stops at -0.17%, and started 10% low at -1.52%. A jitter of 0.3 ps rms at the
sampling flop, below what the reference and DTC add, removes the dead zone (-0.07%).

## 3. Status

Both cases stay in tests/test_logic.py as listed misses (expected failures that must keep
failing until fixed). The 0.5% bias at 2402 MHz is above the 0.3% of gain error that the
fractional spur budget allows, so the model's frac_spur run at ss must use the LMS result from
this arithmetic rather than an exact gain. Dither in the code rounding could break the
correlation, but it adds its own spread to the residual. A DTC full scale outside the window at
ss would move the case away. Neither has been tried.

## 4. After the offset loop and the bow loop

With the regressors centred on the channel's mean residue, the wait of 1024 cycles and the bow
loop, the case at 2402 MHz without jitter stays a miss (g 0.50% low, residual 2.07 LSB), and
with 0.3 ps of jitter it now passes (1.98 LSB). The dead zone at 2480 MHz no longer stops the
gain 1.5% low (+0.63% noiseless), because the bow loop moves the sign pattern with it.

## 5. After the limited step

With the step of the shaped error limited to 15/16 LSB and the bow loop waiting for the gain's
gear (Residual of the gain case at 2402 MHz, section 4), the case at 8.33 ps and 2402 MHz without
jitter passes with 1.865 LSB, and the case at 3.75 ps with 20 ps of offset with 1.918 LSB. The
gain at 8.33 ps and 2402 MHz still ends 0.51% low, because the rounding error stays correlated
with the residue.
