# Loop bandwidth at the bias crossings

## 1. Case

The constant-gm bias moves by -31% at ss and -40 C and by +42% at ff and 85 C, both at 1.71 V
(see the note on the bias current at the temperature crossings). The pump current follows it,
while CAL sets the pump code from counted Kvco alone and never measures the current. The model
was run at both crossings to see whether CAL's code still holds the bandwidth and phase margin
rows.

## 2. Run

`python3 -m natiq.benches.model --crossing ss_cold` and `--crossing ff_hot` write a header for
the crossing (ss with high passives at -40 C, ff with low passives at 85 C, both at 1.71 V), run
the VCO bench's ramp of all 16 bands, the filter cell's AC run, the pump's DC runs for every
code and the preset levels there, and then sweep 2390 to 2495 MHz as the model bench does. The
pump codes come from 20 us counts at a random phase and at both worst phases, each also with
every code one step high. The run is made outside CI and took 85 and 118 CPU seconds.

At ff and 85 C the filter cell shows a leak of about 8 MOhm at its input, which bends its
response below 10 kHz. The filter is therefore fitted from 10 kHz up at the crossings. The leak
is far below the crossover and does not move the rows. It draws about 0.11 uA at 0.9 V, a static
offset of about 6 ps against 200 uA, which lies within the 6-bit trim's range.

## 3. Results

The figures below are from the model, with the blocks on schematics at the crossing.

| Figure | ss, -40 C, 1.71 V | ff, 85 C, 1.71 V | Row |
|---|---|---|---|
| pump current at code 16 | 138.1 uA | 289.6 uA | |
| pump codes of bands 0, 5, 10, 15 | 24, 22, 19, 16 | 19, 17, 15, 13 | |
| lowest bandwidth | 0.628 MHz | 1.134 MHz | at least 0.6 MHz |
| highest bandwidth | 0.891 MHz | 1.478 MHz | at most 1.5 MHz |
| smallest phase margin | 57.8 deg | 53.5 deg | at least 50 deg |

CAL's code holds all three rows at both crossings, with little room. At ss and -40 C the
lowest bandwidth is 0.628 MHz, set by the worst count phase that reads Kvco one beat high.
At ff and 85 C the highest is 1.478 MHz, with Kvco read one beat low and every code one step
high. A further drop of the bias current, or a pump code chosen from a measured Kvco times Icp,
would move these figures.
