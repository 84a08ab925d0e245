# Datasheet test case: a configuration of five benches, the DTC drawn.
include = "tests/cases/datasheet/natiq.limits.toml"

[library]
cells = ["qvco", "ref_buffer", "dtc", "pump", "loop_filter"]
schematic = "circuits/{cell}.spice"

[[cell]]
name   = "dtc"
layout = "build/dtc/dtc.gds"

[[bench]]
name    = "vco"
command = "python3 -m natiq.benches.vco"
cell    = ["qvco"]

[[bench]]
name    = "dtc"
command = "python3 -m natiq.benches.dtc"
cell    = ["ref_buffer", "dtc"]

[[bench]]
name    = "pump"
command = "python3 -m natiq.benches.pump"
cell    = ["pump", "loop_filter"]

[[bench]]
name    = "model"
command = "python3 -m natiq.benches.loop --model-only"
cell    = ["qvco", "ref_buffer", "dtc", "pump", "loop_filter"]

[[bench]]
name    = "loop"
command = "python3 -m natiq.benches.loop"
cell    = ["qvco", "ref_buffer", "dtc", "pump", "loop_filter"]
