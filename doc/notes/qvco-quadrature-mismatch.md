# QVCO: quadrature error with mismatch

The row quadrature_mismatch holds the quadrature error to 2 deg at tt in each of five mismatch
samples, which signoff draws with seeds 1 to 5. In a mismatch sample the vco bench runs bands 0
and 15 over the control window and from rest and from the wrong sequence at 0.35 and 1.45 V, and
takes the largest departure of Q's lead over I from 90 degrees on the tanks and on the LO outputs
(lo_qp against lo_ip, rising edges at vdd/2). Every figure below is from that bench on the
schematic, `CORNER=tt SIGNOFF_SEED=n python3 -m natiq.benches.vco`, unless it says otherwise. Run
by hand, a sample takes the kit's mismatch section only since the fix in the note "Kit headers: a
standalone mismatch sample without mismatch".

## 1. Failure

The five samples give the figures below (degrees, signed as Q's lead less 90).

| Seed | Worst | Where |
|---|---|---|
| 1 | -1.53 | tank, band 0, start from the wrong sequence at 1.45 V |
| 2 | +0.54 | tank, band 0, start from the wrong sequence at 0.35 V |
| 3 | -2.21 | LO outputs, band 0, start from the wrong sequence at 0.35 V |
| 4 | -1.00 | LO outputs, band 0, start from the wrong sequence at 0.35 V |
| 5 | -2.21 | LO outputs, band 0, start from rest at 0.35 V |

With mismatch in the bench's own source resistors and loads alone, the same runs stay within
0.19 deg, and the nominal bench gives 0.18 deg at tt.

## 2. Cause

Each sample was run again with the mismatch of one group of devices alone. The other devices
took copies of the kit's subcircuits with MC_MM_SWITCH at 0, so that every AGAUSS draw still
happens in the same order and each group keeps its own draw of that seed. In a test chain of
three resistors, the second and third kept their values when the first lost its mismatch. The
table gives the error on the LO outputs at the start from rest in band 0 at 0.35 V, where most
samples are worst, and the group's worst over all runs.

| Devices with mismatch | Seed 1 | Seed 3 | Seed 5 | Worst alone |
|---|---|---|---|---|
| none | -0.17 | -0.19 | -0.18 | 0.19 |
| RC lag resistors (xrlip, xrlin, xrlqp, xrlqn) | -2.73 | +0.63 | -1.66 | 2.74 (seed 1) |
| varactors (cap_var_lvt in qvco_varactor) | +1.23 | -1.40 | -0.42 | 1.41 (seed 3) |
| LO buffers | +0.57 | -1.59 | -0.44 | 1.59 (seed 3) |
| tails and mirror | -0.19 | -0.23 | -0.15 | 0.39 (seed 1) |
| coupling pairs | -0.12 | -0.20 | -0.16 | 0.22 (seed 3) |
| cross-coupled NMOS, PMOS | -0.25, +0.13 | | | 0.38 (seed 1, PMOS) |
| all (the sample itself) | -0.34 | -2.20 | -2.21 | |

Three groups set the error, and they add roughly in degrees.

- The lag resistors are res_high_po 0.69 by 1.5 um, about 1.23 kOhm. The kit gives such a
  resistor a sigma near 2.8%, most of it from its heads (6.3% over the square root of the width,
  on a third of the resistance). The lag's RC sets the phase of each coupling path, and unequal
  resistors give the I and Q paths unequal phases.
- The varactors' mismatch detunes one tank against the other. It is largest at 0.35 V, where
  the varactors sit near their maximum capacitance, and reaches the tanks themselves (-0.79 deg
  on the tanks in seed 3).
- The LO buffers add a delay mismatch. From the tank's zero crossing to lo_ip takes about 203 ps
  at tt in band 0 (78 ps to the first inverter's output, 136 ps to the second's). In seed 3 the Q
  buffer is 2.6 ps slower than the I buffer, 0.8 ps in the first inverter, 1.4 ps in the second
  and 0.4 ps in the third, which is 2.0 deg at 2.18 GHz. Rising and falling edges move together
  (2.6 and 2.9 ps), so it is not a duty cycle error.

In the present design the lag's share partly cancels the others in seeds 1 and 3, and adds to
the varactors' and the buffers' in seed 5.

The divider taps were checked as well. Only the I taps drive the divider's clock input, so 4 by
4 um MIM dummy loads were placed on the Q taps (with the lag resistors of attempt 1). Seeds 3 and
1 gave 2.60 and 2.18 deg against 2.87 and 2.09 without them, and the tank error at 0.35 V moved by
0.03 to 0.04 deg, so the taps are not a cause and the dummies were removed.

## 3. Attempts

Each attempt was run on all five seeds at tt unless the table says otherwise. The other figures
come from the nominal vco bench at tt, ss and ff (schematic), against the same bench on the
unchanged cells in brackets.

| Attempt | Change | Worst of five at tt | Other figures | Kept | Why |
|---|---|---|---|---|---|
| 1 | lag resistors at 2.85 by 9.5 um, 1.225 kOhm against 1.232, sigma near 0.5% | 2.87 deg (seeds 1 to 5: 2.09, 0.91, 2.87, 1.48, 0.97) | every row held at tt, ss and ff (below) | no | the lag's share is gone, and in seeds 1 and 3 the varactors' and the buffers' shares no longer cancel against it |
| 2 | attempt 1, and the LO buffers' first inverter at twice the width and length (8/0.3 and 4/0.3 um) with a 10 by 10 um input capacitor | 3.37 deg (seeds 3, 1 and 5: 3.37, 2.42, 1.15; 2 and 4 not run) | not run | no | in seed 3 the first inverter's own delay mismatch fell from 0.7 ps to none, but its edge is slower (107 ps from the tank's crossing against 78), and the Q buffer came out 3.3 ps slower than the I buffer against 2.7 with attempt 1 alone |
| 3 | attempt 1, and the LO buffers' input bias taken from the chain's output through the feedback resistor, a duty cycle loop | 2.90 deg (seeds 1 to 5: 1.71, 0.90, 2.90, 1.46, 0.92) | not run | no | the buffers' error is a delay, which moves both edges, and a duty cycle loop leaves it |

Attempt 1's other figures are given below with the unchanged cells' in brackets.

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_mhz | 2183.6 (2184.6) | 2084.1 (2085.6) | 2288.6 (2289.1) |
| fmax_mhz | 2718.2 (2719.7) | 2617.1 (2619.0) | 2823.4 (2823.9) |
| overlap_mhz | 43.31 (43.34) | 29.92 (29.88) | 51.42 (51.40) |
| power_mw | 21.69 (21.69) | 19.60 (19.61) | 23.42 (23.42) |
| drift_mhz | 0.277 (0.279) | 0.202 (0.208) | 0.283 (0.279) |
| iq_error_deg | 0.18 (0.18) | 0.18 (0.18) | 0.24 (0.23) |

Kvco moved by at most 0.15, 0.39 and 0.62 MHz/V in any band at tt, ss and ff, under 1%. The
phase noise was not estimated again. The lag resistors keep their resistance, and the VCO's share
of the jitter estimate is set by the tail mirror's flicker.

## 4. Outcome

The row stays missed at 2.21 deg (seeds 3 and 5), the figure of the unchanged cells, which is
the best of the three attempts. Meeting it needs all three shares cut together. Attempt 1 removes
the lag's share at no cost in any row. The varactors' relative mismatch falls only with their
area, so a cut needs larger varactors and less fixed capacitance, which moves Kvco and the tuning
tables. The LO buffers need a first and second inverter with less delay mismatch, which means
more area at the same or shorter delay. The first inverter is biased at its threshold, so its
current grows with its width and counts in the power row.
