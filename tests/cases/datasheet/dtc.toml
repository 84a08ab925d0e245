# Datasheet test case: the drawn DTC's configuration.
include = "tests/cases/datasheet/dtc.limits.toml"

[[cell]]
name       = "dtc"
layout     = "build/dtc/dtc.gds"
schematic  = "circuits/dtc.spice"
parasitics = "c"

[[bench]]
name    = "dtc"
command = "python3 -m natiq.benches.dtc"
cell    = ["dtc"]
