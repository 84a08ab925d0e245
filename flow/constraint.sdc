# ---------------------------------------------------------------------------
# flow/constraint.sdc  timing constraints of the logic at 96 MHz
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------- clock
set period 10.417
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_input_transition 0.10 [get_ports clk]

# The flow reads this file again once the tree is built, and every later
# session sets the variable before reading it.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---------------------------------------------------------------- port groups
set bus_inputs      [get_ports {rst psel penable pwrite paddr[*] pwdata[*]}]
set detector_inputs [get_ports {sign wide}]
set falling_outputs [get_ports {code[*] ratio[*] trim[*]}]
set rising_outputs  [get_ports {prdata[*] pready pslverr enable divider_restart band[*] icode[*] preset[*] state[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $bus_inputs $detector_inputs]
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------- port delays
# Delays count from the clk port, not from the tree's mean arrival, because
# the analog blocks take the reference straight from ref_buffer.
set_input_delay  -clock clk -max 3.0 $bus_inputs
set_input_delay  -clock clk -min 0.2 $bus_inputs

# sign and wide leave the detector's flops about 1 ns after the reference edge
set_input_delay  -clock clk -max 2.0 $detector_inputs
set_input_delay  -clock clk -min 0.3 $detector_inputs

set_output_delay -clock clk -max 2.0 $rising_outputs
set_output_delay -clock clk -min 0.0 $rising_outputs

# code, ratio and trim leave the falling-edge registers and must settle half a
# period later, 1 ns before the rising reference edge reaches the DTC and
# prog_latch. These half-period paths are real and keep their single cycle.
set_output_delay -clock clk -max 1.0 $falling_outputs
set_output_delay -clock clk -min 0.0 $falling_outputs
