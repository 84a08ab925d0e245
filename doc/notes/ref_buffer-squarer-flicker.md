# Reference buffer squarer flicker

## 1. Failure

The jitter estimate gives the reference buffer 1.65 ps at tt (1.82 at ss, 1.49 at ff), against
0.6 ps for the DTC and reference path together. Each output edge moves by 3.2 ps rms between
10 kHz and 48 MHz at tt, where the DTC's own edge moves by 0.48 ps.

## 2. Cause

The source is a 0.4 V sine, so the first stage's input slews at only 0.23 V/ns. The first stage
and the replica that biases its input are minimum size (0.42/0.15 and 0.84/0.15 um), and their
flicker noise, about 0.12 uV/rtHz at 1 MHz referred to the input, becomes about 0.5 fs/rtHz of
edge time there. The replica's noise reaches the input node through the 12 kOhm bias resistor,
and the first stage adds its own, about 2.9 ps and 1.3 ps per edge. Inside the loop band the
reference path passes to the output with the gain N, so this noise is not filtered.

## 3. Fix

Not made yet. Flicker noise falls with gate area, so the first stage and the replica must grow
together (to keep their trip points matched) by about 16 times in area, for example 3.4/0.6 and
6.7/0.6 um, which cuts the noise amplitude by 4 and the path's share to about 0.4 ps. The larger
first stage draws more crowbar current near its trip point and loads the input node, whose RC
with the coupling capacitor and bias resistor must then be checked again. A larger source
amplitude, where the board allows it, helps in proportion.
