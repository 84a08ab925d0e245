# DTC layout: the dtc bench on the extracted netlist

## 1. Row not measured on the layout

With the reference buffer entered in signoff/dtc.toml as a cell without a layout, signoff
judged dtc_range on the schematic only ("ref_buffer has no layout yet; not measured"),
because the bench named a cell that was not drawn. The configuration now names the DTC
alone as the bench's cell and brings the reference buffer's schematic in through
[spice] include, which enters the model header that the bench already reads.

## 2. No output edge at ss

The first whole run stopped at ss with "no edge within 5.21e-09 s of the start". The drawn
DTC puts its code-127 edge 3.03 ns after the source at ss (2.45 ns for the schematic), while
the bench searched from a quarter period before the source for half a period, that is up to
2.6 ns after it. The delay grew because x carries 303 fF of wiring along the 180 um row
(track, x strips, x guards and shields), which moves delay0 from 1475 to 2038 ps at ss but
not the range. The search now stays open for three quarters of a period, up to 5.2 ns after
the source, and still ends before the next period's edge.
