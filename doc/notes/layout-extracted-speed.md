# DTC layout: CPU time of the extracted netlist

## 1. Failure

The dtc bench took 800 to 860 s of CPU a corner on Magic's extraction of the drawn DTC,
against about 110 s on the schematic. The loop and model benches, which also simulate the
DTC, would have grown by the same amount, taking CI well past its CPU budget.

## 2. Cause

Magic writes each transistor finger and each MIM unit as its own instance: 631 transistors
and 328 MIM units, 169 of them dummies with both plates on vss, where the schematic has
131 devices with m. The kit's MIM subcircuit holds a capacitor and two series resistors, so
every unit adds two internal nodes, and the dummies alone add 338 nodes that carry nothing.

## 3. Fix

`make dtc-netlist` takes Magic's extraction from `signoff extract` and merges every group of
devices with the same terminals, model, width and length into one instance with m
(natiq/netlist.py). Dummies whose plates share a net are dropped, the diffusion areas and
perimeters of merged fingers are averaged, and all 568 wiring capacitors stay. The merged
netlist is the one that signoff/dtc.toml and signoff/natiq.toml simulate (`extracted`), and
signoff matches it against the schematic (131 devices, 19 ports).

The tt dtc bench gives the same figures on both netlists to the printed digits (range
686.6 ps, INL 1.82 ps, delay at code 0 1586.0 ps, power 0.525 mW) in 128 s of CPU
instead of 800 to 860 s.
