# DTC bench edge window at ss and -40 C

## What failed

At ss, -40 C and 1.71 V the DTC bench stopped in its first timing run with "no edge within
5.21e-09 s". The output edge at code 127 came 2.91 ns after the source edge, while every edge
search closed a quarter period (2.60 ns) after it.

## Cause

The circuit was working. The reference buffer takes 1.39 ns from the source's mid-rail
crossing to the DTC input at that crossing, and the DTC adds 0.60 ns at code 0 and 0.94 ns
more at code 127, so the whole path outgrew the bench's window. The output still comes once a
period and long before the next source edge.

## Fix

Every search still opens a quarter period before the source edge and now closes half a period
after it. Only one output edge can fall in that window, so the figures at tt, ss and ff are
unchanged. The bench then ran at the crossing (range 943.1 ps, see the note on the crossings).
