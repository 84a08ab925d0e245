# Pump bench with a static offset beyond 100 ps

## What failed

At ss, -40 C and 1.71 V the pump bench stopped with "the charge crosses zero 0 times, not
once", so the static offset, the reference spur and the figures after them were not printed.

## Cause

With aligned edges the pump delivered -12.3 fC a cycle. Every point of the transfer was
negative, from -26.7 fC at -100 ps to -0.8 fC at +100 ps. The lock run is placed at the first
estimate of the zero, which divides the net charge by the slope at +-5 ps (0.165 fC/ps). The
slope further out is 0.13 fC/ps, so the lock run landed at +75.8 ps with -2.9 fC left, and no
point lay beyond the zero.

## Fix

When the points do not bracket the zero, the bench makes a second lock run at the secant zero
of the two points nearest it, and the reference spur takes its ripple from that run. At the
crossing the second run landed at +109.1 ps with +0.44 fC left, and the static offset is
+106.0 ps. At tt, ss and ff the first lock run brackets the zero, so the bench runs as
before.
