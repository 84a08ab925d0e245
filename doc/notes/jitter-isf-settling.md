# ISF kicks on a settling oscillator

## 1. Failure

The first ISF run read phase steps of 0.2 rad for 20 fC kicks, about 30 times too large, and the
empty slot after the kicks read 0.26 rad as well. At ff, with 10 cycles between kicks, the empty
slot still read 12% of the largest step.

## 2. Cause

The oscillator is not settled when the kicks start, 14 ns after the run begins. Its period moves
from 412.2 to 410.5 ps over the next 150 ns at tt (0.4%), with its amplitude falling from 1.11 to
1.04 V, and by a similar amount at ff. The period taken from the first 14 ns therefore put the
crossings after each kick off by a growing amount. The drift has a time constant of 50 to 80 ns,
and the nodes behind it are not identified yet. A common-mode kick also moves the varactor gates,
which return through their 5 kOhm resistors over several cycles, so part of its phase step
arrives after the measurement window.

## 3. Fix

Each step is now fitted over the crossings before and after the kick with a period that changes
linearly, and the kicks are 12 cycles apart with the after window from 6 to 11.5 cycles. The empty
slot then reads 2 to 4% of the largest step at tt, ss and ff, and the check fails the run above 15%. The
VCO bench measures its curves from 8 ns on, while the frequency still drifts by several MHz over
the next 100 ns. This is not traced further here.
