# Model agreement: the attempts

The row asks the edge model to follow the loop runs after a reference step within 20% of the
step. It is taken twice: on the settling run's response to a 100 ps step (phase error, in ps)
and on the whole core's charge a cycle after a 20 ps step (as a share of the pump current times
the step). Each attempt below was run on the loop bench at the corner named, on schematics.

## 1. Starts

The clean-clone CI run of the previous landing gave 28.3 to 33.8% on the settling run and 433 to
1470% on the core run. Both runs started 60 to 230 ps off lock, from a misplaced divider phase and
from the reference squarer's bias settling after its start, and the model started in lock
(doc/notes/loop-start-error.md). With the divider placed at its own rate, the reference started
at a trough, and the model started from each run's own lag at its meeting edge, the settling
gap at tt in a 60-cycle run was 27.6%, and the core gap at ff 170% (start 8.9 ps).

## 2. The pump's transfer

The settling run came back from the step faster than the model. The pump's charge gain is 1.4
to 1.7 times its DC current within 10 ps of aligned edges (doc/notes/model-pump-transfer.md).
With the measured transfer in the model, the settling gap fell to 8.0% at tt, 8.9% at ss and 7.0%
at ff over the whole 220-cycle run (loop bench runs outside CI), which meets the row. The core gap
was 38% at tt, 49% at ss and 170% at ff.

## 3. The core run's warm-up and step

The core's oscillator still rose by 1 to 2 MHz between 25 and 45 ns after its start, so the
trim and the model's frequency were taken from a moving oscillator, and the 20 ps step came at a
zero crossing of the source, where it jumps the source by 4.8 mV and the AC-coupled squarer takes
part of it up over the next edges. With the divider released at 45 ns and the step at a crest of
the source, the core gap was 27.2% at tt, 103% at ss and 17.8% at ff.

## 4. What remains

At ss the core's oscillator wanders by about 0.5 MHz between 5 ns windows after the trim, and
the trim itself left it 242 ppm low because the whole core's Kvco differs from the VCO bench's
curve, so the charges before the step still climb from 3.4 to 10 fC while the model starts near
its lock. At tt the core's oscillator still rises by about 0.4 MHz over the run after its trim
(2441.06 MHz before the reference starts, 2441.4 to 2441.6 MHz from 100 ns on), which the model,
started at the trimmed frequency, does not follow: the run's phase error falls by 9 ps over the
four cycles before the step where the model's falls by 1 ps, and the gap after the step carries
that difference. The core part of model_agreement stays listed with these figures.
