# PFD reset pulse

## What failed

The first detector, built from minimum-size master-slave flops, gave a reset pulse of about
1.07 ns at tt, and the reference-to-up delay was near 500 ps. After the flops were sped up,
the pulse fell to 135 ps at ff, under the 150 ps limit.

## Cause

Each flop output drove the reset gate, the window gate and the output driver through a
series-PMOS NOR, so every edge of the reset loop was slow. Once that was fixed, the two
reset delay stages at L = 0.5 um had been replaced by minimum-length ones tuned at tt only.

## Fix

Each flop output now drives two small inverters, a light one for the reset and window gates
and a larger one for the output driver. The reset delay is two minimum-length inverters, the
first of which also clocks the window flop. The pulse (both outputs above mid-rail, aligned
edges, pump load) is 249 ps at tt, 335 ps at ss and 175 ps at ff.

With the two delay stages shorted, up and dn never overlap above mid-rail. The pump then has
a dead zone at tt (small_gain_ratio of -0.02), and at ff the detector misbehaves and the
bench stops on a non-rising charge transfer.
