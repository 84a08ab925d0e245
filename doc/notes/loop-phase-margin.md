# Loop phase margin with the loaded filter

## 1. Finding

The first-cut filter (C2 = 86 pF, C1 = 2.9 pF, R1 = 10.4 kOhm, R2 = 7.4 kOhm, C3 = 2.0 pF at
Icp = 200 uA, Kvco = 80 MHz/V and N = 25.4) was expected to give 62 degrees at a 1.0 MHz
crossover. The linear model in natiq/loop.py gives 58.8 degrees at 0.945 MHz for the same
values. The design equations themselves are reproduced within 1% (R1 comes out at 10.29 kOhm).

## 2. Cause

The first-cut estimate treats the R2 and C3 section as a separate pole after the second-order
filter. In the real ladder, C3 (2.0 pF, varactors included) hangs on the in node through R2.
At the crossover its reactance is about 80 kOhm against 7.4 kOhm of R2, so it acts almost as
extra capacitance beside C1 (2.9 pF). The second pole therefore falls from about 5.6 MHz to
about 3.4 MHz, which costs 5.5 degrees. Without that loading the same model gives 64.4 degrees
at 0.99 MHz, which confirms the cause.

## 3. Effect on the corners

The table below compares the first-cut estimates with the loaded model. The slow corner has
resistors 18% high and MIM 12% high, with the pump code chosen for the nominal filter.

| Case | First-cut estimate | Loaded model |
|---|---|---|
| nominal loop gain | 62 deg at 1.0 MHz | 58.8 deg at 0.945 MHz |
| 1.4 times the loop gain | 59 deg | 55.1 deg at 1.27 MHz |
| ss, calibration 8% high | 57 deg | 52.3 deg at 1.12 MHz |
| ss, calibration 8% high and pump 16% high | not given | 49.7 deg at 1.26 MHz |
| closed-loop gain at 2 MHz, nominal | 0.59 | 0.52 |
| closed-loop gain at 2 MHz, 1.4 times | 0.84 | 0.78 |

The phase_margin row (50 degrees) is met at nominal, but with less margin than estimated. It is
missed only if the pump current is at its high end while the filter is at the slow corner.
Because the constant-gm pump current falls as the resistors rise, that combination is
unlikely, but only the corner benches can show it.

## 4. Fix

The model bench must compute the margin from the loaded ladder, as natiq/loop.py does, with
the filter's R and C and the varactor load measured at the corner. If the corner runs leave
less than 2 degrees over the row, p3 can be raised from 60 to 90 (R2 = 4.9 kOhm with C3 still
2.0 pF). This adds about 1.5 degrees at nominal and 2.1 degrees in the slow case above, and
leaves C1, C2 and R1 unchanged. The first-cut values stay until the corner runs are in.
