# Whole-core run: a start in lock

## 1. Failures

- Free running in the whole core at the tuning curve's lock voltage, the oscillator rose from
  2444 MHz at 6 ns to 2477 MHz at 36 ns (band 8 at tt), 1.4% over 40 ns, while the same band in the
  vco bench held within 0.3 MHz after 50 ns. This was the core's frequency pull of the first landing.
- With the reference started after the divider's first edge, the detector held dn from that edge to
  the first reference edge, and the pump pulled vctrl down by about 160 uA for 9 ns.
- While the reference rests at its mean, the AC-coupled squarer sits at its trip point and its
  output at mid-level, so the first reference edge gave no DTC edge, and every later edge was paired
  one reference period off (errors of +-250 ps from cycle to cycle).

## 2. Causes

- The tanks' start-up pushes charge through the varactors into vctrl. The vco bench drives vctrl
  through 1.35 kOhm and does not see it, but in the core vctrl sits on the loop filter, which spreads
  that charge over tens of ns.
- The reference cannot start before the divider's first edge unless the bench predicts that edge,
  and a vctrl trim moves it by whole VCO cycles.
- The squarer's input bias takes about six edges to settle after a start.

## 3. Fixes

- The filter's three nodes are held at the lock voltage, as the preset switch holds them in CAL and
  SEARCH, until just before the edge where the loop starts in lock. A run without the reference,
  held throughout, gives the core's own frequency, from which vctrl is trimmed.
- The bench notes the time of the divider's first edge in the run itself (a latch of B sources on
  the divider output) and starts the reference from it, four cycles early with the logic in reset,
  so that its third delayed edge after the logic's release meets the divider's fourth edge.
- The settling run holds the filter the same way until its meeting edge, so the two cycles at the
  reset ratio no longer kick the loop.
