# Jitter row: attempts

The row asks for 2.0 ps rms from 10 kHz to 10 MHz at 2441 MHz. Every figure below is the jitter
bench's estimate at tt (model from .noise and simulated sensitivities, schematic,
`CORNER=tt python3 -m natiq.benches.jitter`).

| Attempt | Change | jitter_ps | Largest source | Kept |
|---|---|---|---|---|
| first estimate | none | 2.63 | VCO 2.02, reference buffer 1.65 | |
| 1 | first squarer of the reference buffer at 16 times the gate area | 2.03 | VCO 1.92 | yes |
| 2 | QVCO tail mirror diode at 8/2 um, eight units | not run | | no: 15.7 mW and one start-up 133 degrees from quadrature in the vco bench |
| 3 | QVCO diode and tails at 16/1 um, gate resistor 0.4 kOhm | 1.36 | VCO 1.21 | no: drift_mhz 0.71 against the 0.5 MHz of row vco_settling |

The VCO's share is set by the flicker of the tail mirror's diode, which every tail copies 18
times over. Attempt 3 meets the row but lets the tail bias settle more slowly, because the diode's
transconductance charges four times the tail gate. A diode with more current, so that the mirror
ratio falls, is the next step and needs the bias cell's VCO output changed with it.
