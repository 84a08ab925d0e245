# DTC bench time step

With trap, the default truncation tolerance and a 100 ps step limit, the measured delay moved by
1 to 2 ps from period to period at a fixed code, and the curve showed steps from -1.7 to 12 ps
against a 5.2 ps LSB. The cause is the slow node x ahead of the output inverters. Its ramp is
nearly straight, so the truncation control allows 50 to 100 ps steps across it, and the point at
which the first output inverter trips is placed only to within a step. Against a 10 ps limit,
a 20 ps limit with trtol=1 agrees within 0.3 ps and a 40 ps limit is off by up to 2 ps. The
bench uses 20 ps and trtol=1, which costs about 0.6 CPU s a reference period.
