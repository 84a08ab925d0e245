# Jitter estimate at 2441 MHz

## 1. Method

The jitter row is a model estimate from .noise and simulated sensitivities. ngspice has no
periodic noise analysis and its devices are silent in a transient, so every source is taken at
bias points read from a transient, frozen by DC sources, and run through .noise with the sparse
solver (KLU gives wrong .noise results). Each source then passes through its closed-loop
transfer in the loop model of natiq/loop.py, built from the corner's fitted filter, the
oscillator's local Kvco at the lock voltage and the pump current of the code that the logic
picks for the band. The phase noise of every source is integrated from 10 kHz to 10 MHz and the
sources are added in power. The command below prints every figure at one corner and can plot
the spectra.

```
CORNER=tt python3 -m natiq.benches.jitter --plot doc/phase_noise.png
```

The sources and their estimates are listed below.

| Source | Bias points | Noise | Transfer to the output |
|---|---|---|---|
| QVCO | 12 points of the settled cycle, tank and lag-gate nodes held | ISF-weighted tank currents, white averaged over the cycle, flicker summed with its sign | 1/(1 + G) |
| coils | none (ideal series R of the pi model) | loop current, weighted by the differential ISF | 1/(1 + G) |
| pump and bias | both switches on, output at the lock voltage | short-circuit output current, switched for the reset pulse | (2 pi / Icp) N G/(1 + G) |
| PFD | each stage from the clock inputs to up and dn at its crossing | edge time error as for the DTC | N G/(1 + G) in time |
| DTC, mid code | each stage at its crossing | edge time error | N G/(1 + G) in time |
| reference buffer | each stage at its crossing, and its input node | edge time error | N G/(1 + G) in time |
| filter | the filter cell, preset off, varactors as a MIM plate | voltage on vctrl | (Kvco/f) / (1 + G) |
| reference source | none | a -150 dBc/Hz floor at 96 MHz | N G/(1 + G) |

## 2. Oscillator

The impulse sensitivity function of the tank node ip comes from 24 charge kicks of 20 fC, one
every 12 cycles, in one transient of the VCO bench's fixture at the band and control voltage of
the channel. Each kick's phase step is read from the rising crossings of ip - in 5 cycles before
and 6 to 11.5 cycles after it, fitted together with a slowly changing period, because the
oscillator is still settling when the kicks start. A slot without a kick follows them, and its
apparent step must stay under 15% of the largest. The ISF of in, qp and qn follows from that of
ip by the cell's symmetry (half a cycle, and Q's measured lead of about 90 degrees).

The device noise comes from the QVCO cell at 12 points of a settled cycle, with the four tank
nodes held at their transient levels. Each RC lag resistor is moved onto a series source that
sets its coupling gate at its transient level, so that the resistor's own noise still reaches
the gate. A behavioural source sums the currents of the held nodes, each weighted by its ISF at
that point, so that .noise gives the rate of phase change directly. White noise is averaged over
the cycle. Flicker is summed over the cycle device by device with the sign of the device's
transfer, which an AC run of a unit current through each device gives. Devices inside the bank
and varactor cells have no sign and are added with one sign, as a bound. The LO buffers, the
divider taps and the bias cell are not in the frozen cell, and ib comes from an ideal 100 uA
source as in the VCO bench.

The estimate is checked against the frequency pushing of the tail bias current, because the mirror
diode's flicker sets the close-in noise. The .noise transfer of the diode gives 1.4 to 1.6 times
the pushing that two transients show (section 4), so the VCO figure is high by up to that
factor in amplitude for its flicker part. The kicks read the phase within 12 cycles, and the
slower return of the varactor gates after a common-mode kick is partly missed, which is the
likely cause.

## 3. Edges

Each stage on an edge's path is rebuilt with its gate and other outside nodes held at their
values at the stage's mid-rail crossing and its output held at mid-rail through a 0 V sensor.
.noise gives the stage's short-circuit noise current, and two more operating points give its
output conductance. The node holds that current for the time it took to leave its rail, leaking
with the time constant of its capacitance (current over slew) and conductance. The charge that
it holds at the crossing, divided by the current, is the edge's time error, and sampling at the
reference folds every band onto the offsets. The reference buffer's input node is added as a
noise voltage through the first stage's transconductance. The DTC is run at code 64 with the DTC
bench's source (0.4 V at 96 MHz through 50 Ohm) and loads, and the PFD with aligned inputs from
the pump bench's clock drivers.

## 4. Results

The figures below come from `CORNER=<corner> python3 -m natiq.benches.jitter` on the
schematics. The row limit is the specification's 2.0 ps rms.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, control voltage | 9, 0.800 V | 11, 1.004 V | 6, 0.794 V |
| pump code, bandwidth, margin | 17, 1.02 MHz, 56.9 deg | 20, 1.00 MHz, 55.2 deg | 19, 0.85 MHz, 58.2 deg |
| VCO alone at 1 MHz (dBc/Hz) | -97.1 | -98.6 | -94.2 |
| pushing, transient and .noise (MHz/uA) | -0.713, -1.023 | -0.692, -0.971 | -0.770, -1.226 |
| jitter_vco_ps | 2.02 | 1.79 | 3.18 |
| jitter_pump_ps | 0.21 | 0.25 | 0.13 |
| jitter_pfd_ps | 0.05 | 0.07 | 0.03 |
| jitter_dtc_ps | 0.12 | 0.20 | 0.07 |
| jitter_ref_buffer_ps | 1.65 | 1.82 | 1.49 |
| jitter_filter_ps | 0.11 | 0.10 | 0.08 |
| jitter_reference_ps | 0.11 | 0.11 | 0.10 |
| jitter_ps (limit 2.0) | 2.63, missed | 2.57, missed | 3.51, missed |
| DTC edge, per edge (fs rms) | 481 | 754 | 308 |
| reference buffer edge, per edge (fs rms) | 3198 | 3667 | 2880 |
| CPU time of the simulations (s) | 152 | 123 | 121 |

The two sources over their shares are the VCO's tail bias mirror (see QVCO tail bias flicker) and
the reference buffer's first stage (see Reference buffer squarer flicker). The divider and the
DTC's quantization are not counted.
