# Pump mismatch samples without the ±100 ps points

## What failed

In a clean-clone CI run of 0064191, three of the ten mismatch samples of the pump bench at tt
(samples 1, 8 and 10) stopped with "the charge crosses zero 0 times, not once", so
ref_spur_mismatch had no value from them and the spec check ended in an error.

## Cause

The sample runs had been cut to the phase run's aligned and ±5 ps errors, the lock run and the
top band's Kvco (doc/notes/ci-time.md section 8), and the cut was checked with seed 3 alone. With
mismatch the pump's static offset lies well beyond ±5 ps: in the failed samples the aligned
edges gave +1.9, +3.8 and -4.3 fC a cycle, and every point of the phase run had the same sign.
The lock run, and the secant run after it, then ended within 1 ps of the zero but on the same side
(seed 8: +0.13 fC at -13.9 ps; seed 1: +0.97 fC at +0.5 ps), so no two points bracketed the zero.
The ±100 ps points, which the cut had dropped as read only by the dead-zone row, are what bracket
it in every run.

## Fix

Every pump bench run, sample or corner, makes the whole phase run with its ±100 ps points. A
sample still leaves out the static current sweep, which only the current, mismatch and
dead-zone figures of the corner runs read. `signoff sim signoff/natiq.toml pump --corner tt
--samples 10` then gave all ten samples, with static offsets from -28.1 to +45.4 ps, the reference
spur from -93.4 to -90.74 dBc (worst at sample 4, as in the failed run) and 39.0 to 40.1 s of CPU
a sample. tests/test_pump_bench_runs.py holds a sample whose zero lies near -14 ps, as in
sample 8, and one whose charge never turns, which must fail.
