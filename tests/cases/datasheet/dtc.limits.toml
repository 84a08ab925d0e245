# Datasheet test case: the DTC's corner and row.
kind = "analog"
kit  = "sky130"

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.89
temp    = -40

[[spec]]
name   = "dtc_range"
figure = "dtc.range_ps"
min    = 418
unit   = "ps"
about  = "full-scale delay, one period at 2390 MHz"
