# flow/dacyc_ctrl.sdc with valid left out of the outputs, so valid has no output delay
set period 166.667
create_clock -name clk -period $period [get_ports clk]

# propagated once the tree is built, when the flow and the reports read this file again
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set inputs [get_ports {cmp_high cmp_low test_force test_code[*] rst_n}]
set outputs [get_ports {track_a select_a select_b look_input clear code[*] data[*] step_codes[*]}]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# the comparators resolve just after clk rises, half a period ahead of the fall that
# samples them, and the test and reset inputs get the same budget
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# every output must settle within 3 ns of the fall at the clk pin, tree included, and
# the check runs to the next fall, so the external delay is the period less 3 ns
set_output_delay -clock clk -clock_fall -max [expr {$period - 3.0}] $outputs
set_output_delay -clock clk -clock_fall -min 0.0 $outputs

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
