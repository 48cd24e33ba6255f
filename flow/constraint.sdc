current_design $::env(DESIGN_NAME)

# CLOCK
set period 79.473
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
# The phase lines run across the three or four channels to their switch drivers, so each load
# counts the driver gates and a few hundred microns of line.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# MODE INPUTS
# RATE and TEST_LENGTH are static mode pins, timed as if launched on CLK outside the block. Half
# the period is left to the logic and route outside, and a minimum of zero checks hold with no help from there.
set mode_inputs [get_ports {rate test_length}]
set_input_delay -clock clk -max [expr {0.5 * $period}] $mode_inputs
set_input_delay -clock clk -min 0.0 $mode_inputs

# RESET
# RST_N is asynchronous. It clears the two-stage reset synchronizer and the mode registers, which
# reload from the pins before the first frame, so its release needs no removal check. Its path is
# bounded at 10 ns without the tree's latency.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# PHASE OUTPUTS
# The outputs feed the core's switch drivers and the modulator. They must be valid 10 ns after
# the edge, so that the drivers finish well inside the 39.7 ns half period in which the
# modulator samples. No hold requirement comes from the analog side.
set_output_delay -clock clk -max [expr {$period - 10.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
