# Start error of the settling and core runs

## 1. Failure

Both closed-loop runs started well away from lock. In the clean-clone CI run at tt the settling
run's first edges after the filter's release were 61 to 91 ps early, and the loop was still
overshooting by 9 to 14 ps at cycle 39, one cycle before the 100 ps step. The core run's first
edge was 123 ps early (51 to 227 ps over the three corners). The model, started in lock, could not
follow either start, and model_agreement read 30% and over 400%.

## 2. Causes

- The settling run's fitted divider was placed by counting two periods at the reset ratio back
  from the meeting edge, but its phase runs at the divider's own rate from time zero. At 2441 MHz
  the divider gains 0.0117 of a period over the first 7 ns, which put the meeting edge 122 ps early.
- The reference's AC-coupled squarer settles its input bias over about six edges after a start.
  Started at a zero crossing, as the settling run's source was, the delayed edges came 187, 76, 31,
  13 and 5 ps late over the first five edges (ref_buffer and DTC at code 76, tt).
- The core run's reference was meant to start four periods ahead of its edge 0, which lies only
  8.3 ns after the divider's first edge, so the start fell before the edge that times it. Until that
  edge the source sat at a constant 0.38 V above its mean, which the coupling capacitor took up,
  and when the sine began the squarer's bias was 0.38 V off. The delayed edges came 830, 330 and
  130 ps late over the first three edges.

## 3. Fix

- The divider's phase is counted back from the meeting edge at the divider's own rate
  (loop.start_phase).
- Both runs hold the reference at its mean until it starts, and start it at a trough, where the
  squarer's input bias has no step to follow. Started so, the delayed edges came 18, 7, 2.5 and
  0.7 ps late over the first four edges. The settling run starts its reference two periods ahead of
  edge 0 (the meeting edge is its fifth edge), and the core run at a trough a quarter period ahead of
  edge 0, which always falls after the divider's first edge.
- The model starts from each run's own lag at its meeting edge (edge_model.Start.lag), and the gap
  is taken against its mean over the eight cycles before the step, so a start error that remains is
  carried by both.

After the fix the settling run at tt met its first edge 27 ps late, which the model carries. The
remaining start error comes from the DTC's delay at the reset code in the loop against the DTC
bench, which is not placed yet.

## 4. Found on the way

With the reference started at a trough, the core run at tt stopped under trap at 72.6 ns, and
the align run under gear at 37.5 ns, each on an overflow of log(cosh()) in the kit's varactor
model. The point moves with the time steps, so a run that stops so is made again with a step limit
of 7 and then 6 ps before the bench falls back to gear for both runs.
