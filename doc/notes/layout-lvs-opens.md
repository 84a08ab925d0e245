# DTC layout: two LVS failures of the first whole block

## 1. na on vdd

LVS found the arbiter node na on vdd. The m3 riser that carries na up to the dummy inverter
of the capture row ran through the m3 strap joining the capture row's vdd rail to the row
below. The straps now sit left of the capture row, on rail ends drawn for them.

## 2. Driver row fed through the substrate

signoff reported a driver transistor that reached the rest of its net only through the
substrate. The vss strap at the left end stopped 0.05 um short of the driver row's vss rail,
so the row's sources and its taps formed a net of their own that Magic joined to vss through
the substrate alone. The strap now overlaps the rail.
