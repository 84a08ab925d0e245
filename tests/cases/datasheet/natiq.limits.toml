# Datasheet test case: an excerpt of the specification's corners and rows.
kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.71
temp    = 85

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.89
temp    = -40

[[spec]]
name   = "band_low"
figure = "vco.fmin_mhz"
max    = 2390
unit   = "MHz"
about  = "lowest frequency of the lowest band inside the control window (transistors, VCO bench)"

[[spec]]
name   = "band_high"
figure = "vco.fmax_mhz"
min    = 2495
unit   = "MHz"
about  = "highest frequency of the highest band inside the control window (transistors, VCO bench)"

[[spec]]
name    = "quadrature_mismatch"
figure  = "vco.iq_error_deg"
max     = 2
unit    = "deg"
samples = 3
stretch = true
about   = "quadrature error with device mismatch, three fixed seeds"

[[spec]]
name   = "dtc_range"
figure = "dtc.range_ps"
min    = 418
unit   = "ps"
about  = "full-scale delay, one period at 2390 MHz"

[[spec]]
name    = "ref_spur_mismatch"
figure  = "pump.ref_spur_dbc"
max     = -40
unit    = "dBc"
samples = 3
about   = "reference spur with device mismatch"

[[spec]]
name   = "frac_spur"
figure = "model.frac_spur_dbc"
max    = -40
unit   = "dBc"
about  = "largest fractional spur at 2402 MHz after LMS converges"

[[spec]]
name   = "jitter"
figure = "model.jitter_ps"
max    = 2.0
unit   = "ps"
about  = "rms jitter 10 kHz to 10 MHz at 2441 MHz"

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 60
unit    = "mW"
corners = ["tt"]
reason  = "the specification states power at the typical corner"

[[spec]]
name   = "model_agreement"
figure = "loop.model_error_pct"
max    = 20
unit   = "%"
about  = "largest gap between model and the loop runs after a reference phase step"

[[spec]]
name    = "logic_setup"
figure  = "flow.setup_slack_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
reason  = "the flow times its own slow and fast corners in one run"

[[spec]]
name   = "bandwidth_low"
figure = "model.bandwidth_min_mhz"
min    = 0.6
unit   = "MHz"
about  = "lowest open-loop unity-gain frequency over the channels 2390 to 2495 MHz"

[[spec]]
name   = "phase_margin"
figure = "model.phase_margin_deg"
min    = 50
unit   = "deg"
about  = "smallest phase margin over the channels 2390 to 2495 MHz"

[[spec]]
name   = "hop"
figure = "model.hop_us"
max    = 40
unit   = "us"
about  = "2402 to 2480 MHz, band search included, until the 1 us mean frequency stays within 1 kHz"
