# ---------------------------------------------------------------------------
# flow/config.mk  stock OpenROAD flow settings of the logic
# ---------------------------------------------------------------------------
NATIQ_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = natiq_logic
export DESIGN_NICKNAME    = natiq_logic
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(addprefix $(NATIQ_ROOT)/rtl/, \
                              natiq_pkg.sv natiq_channel.sv natiq_accumulator.sv natiq_dtc_code.sv \
                              natiq_gain_lms.sv natiq_bow_lms.sv natiq_offset_loop.sv \
                              natiq_sign_monitor.sv natiq_loop_logic.sv natiq_beat_counter.sv \
                              natiq_lock_detect.sv natiq_calibration.sv natiq_band_search.sv \
                              natiq_sequencer.sv natiq_registers.sv natiq_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(NATIQ_ROOT)/flow/constraint.sdc

# ---------------------------------------------------------------- corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# One thread a step. On a loaded host, global placement took 199 CPU seconds
# on eight threads and 9 on one.
export NUM_CORES          = 1

# ---------------------------------------------------------------- floorplan
# The arithmetic packed at the platform's density of 0.60 left 3 to 8% of the
# routing tiles overflowed, so the cells are spread over the whole core.
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.45

# The placer's timing-driven passes ran the resizer for 10 CPU minutes without
# closing the code path, and its routability passes took 20 minutes more, so
# placement is driven by wire length alone.
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# ---------------------------------------------------------------- timing repair
# The tree's own repair is skipped and redone in post_cts.tcl, after the
# constraints are read again with the clock propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(NATIQ_ROOT)/flow/post_cts.tcl
export NATIQ_SDC          = $(NATIQ_ROOT)/flow/constraint.sdc
export HOLD_SLACK_MARGIN  = 0.1

# Setup repair works on the worst 5% of the endpoints only, which bounds its
# CPU time while the slow corner misses by tens of ns.
export TNS_END_PERCENT    = 5
export SKIP_LAST_GASP     = 1
