# Divider: CML tails in triode

The first cut of cml_div23 divided by 2 at tt but not by 3, and stopped dividing at ss. The tail
mirrors were lvt devices at W/L = 4 (2/0.5 um), which need about 0.98 V of gate drive for the
100 uA reference. At that overdrive the 300 uA tails need more than 0.5 V of drain voltage,
while the clock pairs, DC coupled to the inverter taps, left them about 0.15 V whenever the two
clock phases crossed. The tail current then collapsed on every clock edge and the NOR latches
lost their decisions.

The mirrors are now W/L = 20 (6/0.3 um for the diode, 18/0.3 um for each tail), which puts the
overdrive near 0.2 V. The clock enters through 150 fF MIM capacitors and is re-biased at about
1.15 V by a res_high_po divider, so the tails stay above 0.3 V at the crossing. The cell then
divides by 2 and by 3 at tt, ss and ff up to 3.6 GHz at ss (cell alone, modulus input held
active).
