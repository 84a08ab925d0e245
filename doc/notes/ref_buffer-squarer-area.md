# Reference buffer: flicker of the first squarer

## 1. Failure

The jitter estimate at 2441 MHz (model from .noise and simulated sensitivities, tt) gave the
reference path 1.65 ps against its 0.6 ps share, and 2.63 ps in all against the 2.0 ps row.
The first squarer and its replica were minimum devices. They sit near their trip point through
the slow part of the 0.4 V, 96 MHz sine (0.23 V/ns), where their flicker becomes edge time.

## 2. Fix

The first squarer and the replica keep minimum W/L, and so their crowbar current and trip point,
at 16 times the gate area (1.68/0.6 and 3.36/0.6 um). The same estimate then gives 0.59 ps for the
reference path and 2.03 ps in all at tt. The buffer's delay from the source grows from 234 to
716 ps, and its input bias still settles within about six edges after a start.
