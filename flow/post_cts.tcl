# ---------------------------------------------------------------------------
# flow/post_cts.tcl  timing repair once the clock tree is built
# ---------------------------------------------------------------------------
set ::clock_tree_built 1
read_sdc $::env(NATIQ_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
