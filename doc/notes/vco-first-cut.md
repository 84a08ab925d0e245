# QVCO: failures met in the first cut

The oscillator was brought up with the VCO bench (`python3 -m natiq.benches.vco`) at tt, ss and
ff. Each failure below was seen in that bench on the schematic, and the fix is in the cells.

## Tails in triode at ss

With standard-Vt cross pairs (NMOS 24 um, PMOS 60 um) the slow corner left the tail nodes at
35 mV in the operating point. The supply of 1.71 V had to hold the PMOS source-gate voltage
(0.88 V) and the NMOS gate-source voltage (0.80 V) in series, so the tails went into triode, the
core drew 2.5 mA instead of 7 mA, and band 0 did not start. The NMOS pairs became
nfet_01v8_lvt at 48 um and the tail units 8/0.5 um, so their overdrive falls to about 0.2 V, and
the core current was cut to 1.8 mA a tank.

The crossing run at ss and -40 C then showed the same fault in band 0, where the bank switches
are all on and the tank has its lowest conductance. The PMOS pair (pfet_01v8, 100 um) needed
1.12 V of source-gate voltage at 1.3 mA there, so the amplitude decayed to 0.15 V. The PMOS
pairs are now pfet_01v8_lvt at 120/0.35 um, which need 0.87 V at the same current, and band 0
starts with 1 V of differential amplitude at ss cold. The extra gate capacitance was taken out
of the fixed MIM capacitor.

## LO buffers stuck low

Driven straight from the tank, whose common mode sits near 0.95 V at tt, the first inverter of
each LO buffer spent most of the cycle above its threshold. The chain output never reached the
rail at ss. The first inverter of the LO buffer and of the divider tap is now AC coupled through
a MIM capacitor and biased at its own threshold by a feedback res_high_po, which gives a duty
cycle near 50% at every corner.

## Tuning curve moved by the corners

With the varactor gates on the tank, the C-V curve followed the tank common mode, which is
vdd less a PMOS source-gate voltage. Kvco at mid-window ran from 36 MHz/V (ss, band 0) to
149 MHz/V (ff, band 15). The varactors are now AC coupled and their gates held by a
res_high_po divider, half of them at 0.45 vdd and half at 0.75 vdd. The kit moves the varactor
threshold by 0.11 V at ss and ff on top of the 5% supply change, and the two bias points keep
part of the curve inside the window at both. Kvco at mid-window is now 53 to 98 MHz/V at tt, ss
and ff.

## Slow settling of the varactor gate bias

The first AC-coupled version had 56 kOhm gate resistors against 1.5 pF, a time constant of
about 84 ns. The start-up transient shifts the gate bias of the I and Q varactors unequally,
so the two tanks were detuned for tens of nanoseconds and Q led I by 84 degrees instead of
90 at the end of a 20 ns run. The gate resistors are now 5 kOhm, which costs about 3% of the
tank's conductance and settles within 10 ns.

## Wrong sequence held for 20 ns

With coupling pairs at 0.7 mA against 1.8 mA cores, a start forced with Q lagging was still
at 127 degrees after 20 ns in band 0. The coupling tails are now 1.2 mA and the pairs 24 um,
and the forced start turns to Q leading within about 10 ns at every corner.

## Trap stalls in the varactor model

cap_var_lvt computes its charge with log(cosh()). In a rejected trap step the argument can pass
700 and ngspice stops with "timestep too small" (seen at ff, band 15). `.option rshunt` is not
a cure, because it loads the internal node of the charge source and the varactors stop tuning.
The bench reruns a stalled process under gear (maxord 2), which runs about 0.4% slow at
50 steps a cycle, and prints a note on stderr when it does.
