# Pump bench time step

## What failed

With a 50 ps maximum step and the default truncation tolerance, small_gain_ratio read 0.70
where a 5 ps step gave 1.25, and the net charge a cycle moved by 20%.

## Cause

The charge a cycle is the trapezoidal integral of the pump current, and the switching
transients were covered by too few points.

## Fix

The decks use trtol = 1 with a 50 ps maximum step. Against a 5 ps reference the charges and
the gains agree within 2%, and the bench runs in about a minute at tt. A 20 ps step with the
default tolerance was as accurate but took twice as long.
