set period 166.667
create_clock -name clk -period $period [get_ports clk]

# propagated once the tree is built, when the flow and the reports read this file again
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set inputs [get_ports {cmp_high cmp_low test_force test_code[*] rst_n}]
set outputs [get_ports {track_a select_a select_b look_input clear code[*] data[*] valid step_codes[*]}]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# in steps 2 to 9 the comparators resolve a few ns after clk rises and their latches hold
# the decision through the fall that samples it, and the test and reset inputs get the
# same budget
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# d1 is captured at the clk fall at which the comparators, looking at the input, start to
# reset and pull their outputs low, so the clock insertion to the capturing flops plus
# their hold time must stay below that delay; from clk to the first output, both at half
# supply, it is 0.394 ns at ff, the fastest corner (clock_edges, cmp_reset_ns), and the
# own row cmp_reset holds the comparators to the 0.39 ns given here
set_input_delay -clock clk -clock_fall -min 0.39 -add_delay [get_ports {cmp_high cmp_low}]

# every output must settle within 3 ns of the fall at the clk pin, tree included, and
# the check runs to the next fall, so the external delay is the period less 3 ns
set_output_delay -clock clk -clock_fall -max [expr {$period - 3.0}] $outputs
set_output_delay -clock clk -clock_fall -min 0.0 $outputs

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
