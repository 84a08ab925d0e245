# QVCO: a larger tail mirror diode, tried and reverted

## 1. Failure

The jitter estimate at 2441 MHz (model from .noise and simulated sensitivities, tt) gives the
QVCO 2.0 ps against its 1.0 ps share. Most of it is the flicker of the tail mirror's diode
(two units of 8/0.5 um at 100 uA), which every tail copies 18 times over.

## 2. Attempt

The diode was made eight units of 8/2 um, the tails' W/L at 16 times their unit area, which cuts
its flicker power by 16. The vco bench at tt (schematic) then gave 15.7 mW instead of 21.7 mW,
because the long diode does not mirror into the 0.5 um tails at the drawn ratio, and one start-up
ended 133 degrees from quadrature.

## 3. Outcome

Reverted. A quieter tail needs the diode and the tails at one length with the current ratio kept,
or a filter below the loop band that still lets the bias settle within the BIAS state, and both
change the tank's current and its start-up at ss cold, so they need the whole vco bench at every
corner and crossing. The jitter row stays listed with its figure.
