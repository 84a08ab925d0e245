# Loop bench: operating point of the core run at ff

## 1. Failure

With the drawn DTC in the loop, the core run at ff stopped at its initial time point under trap
at every step limit (8, 7 and 6 ps), and the bench went on to gear, whose first run failed the
same way. Its log shows dynamic and true gmin stepping failing, then source stepping failing
with a singular matrix at xosc.xcore.xvarip.xvlo.p2, and the transient's own operating point
running the varactor model's cosh out of range.

## 2. Cause

The node named is a varactor's inner node, joined to the rest of the circuit through
capacitors only, so it has no DC path of its own. The step limit has no bearing on the
operating point, so the ladder of step limits only repeated it. Why the merged extraction of
the DTC tipped the solver at ff was not found; the run without the reference (core_align)
converged.

## 3. Fix

The core decks carry `.option rshunt=1e12`, a 1 TOhm shunt from every node to ground. Source
stepping then completes on the same deck (2 ns run from the clean-clone CI run's ff deck). The
shunt draws under 2 pA from any node, which moves the filter's charge by about 2e-20 C a
reference period against the pump's 200 uA pulses.
