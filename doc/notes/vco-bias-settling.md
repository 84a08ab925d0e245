# QVCO: bias that settled over 200 ns

## 1. Failure

Free running from rest at tt in band 9 with vctrl held at 0.8 V (oscillator with coils, LO
buffers and divider taps, the vco bench's fixture), the frequency was 2446.4 MHz from 5 to 15 ns,
2450.9 MHz at 50 ns and 2457.6 MHz at 250 ns, still rising. The varactors' upper gate bias
(vbiashi) rose to 1.384 V during the start-up and fell back towards its divider value of 1.35 V
only slowly. The vco bench swept vctrl from 8 ns on, so every tuning curve, the loop bench's
fitted oscillator and its trim of vctrl came from an oscillator that had not settled.

## 2. Cause

Two bias nodes were far slower than the plan's 10 ns.

- The varactor bias ladder was 110 kOhm of res_high_po. Its Thevenin resistance of about 20 kOhm
  charges the 0.5 pF bypass and the four coupling plates of 0.7 pF that hang on each bias node
  through the gate resistors, a time constant near 200 ns. The tanks' growing swing pushes charge
  through the nonlinear varactors into those plates at start-up, and the ladder then takes that
  long to remove it.
- The tail mirror's gate filter was 9.5 kOhm against the tails' 4 pF of gate. The overlap charge
  of the tails, pushed as the tail node moves at start-up, left with a time constant of about
  45 ns, and the tank common mode and the amplitude followed it.

## 3. Fix

- The ladder is now about 4 kOhm (res_high_po, w = 1.41 um), 0.8 mW, with the same ratios of
  0.75 and 0.45 of vdd.
- The tail mirror's gate resistor is about 1.5 kOhm, which still filters the twice-carrier
  ripple of the tails, 4.9 GHz against a corner near 25 MHz.
- The vco bench starts its sweep at 50 ns, and prints the drift between 50 and 250 ns from rest
  (`drift_mhz`, band 8 at 0.9 V), which the project row vco_settling holds within 0.5 MHz.

With both changes the same run gives 2458.5 MHz at 50 ns and 2458.75 MHz from 110 ns on. The vco
bench at tt gives a drift of 0.28 MHz (schematic, `python3 -m natiq.benches.vco`). The tuning
curves moved up by about 0.2% against the first cut, which is the pull that the whole-core run
had shown.
