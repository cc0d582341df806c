# ideal code
test ideal_zero {codes::ideal 0 0.8} 511
test ideal_positive {codes::ideal 0.1 0.8} 575
test ideal_negative {codes::ideal -0.1 0.8} 447
test ideal_clipped_high {codes::ideal 0.8 0.8} 1022
test ideal_clipped_low {codes::ideal -0.8 0.8} 0
test ideal_half_reference {codes::ideal 0.1 0.4} 639

# code error
test error_exact {run_script code_error.tcl [case codes_exact.txt]} {0 {max_error_lsb = 0}}
test error_up_first {run_script code_error.tcl [case codes_up_first.txt]} {0 {max_error_lsb = 3}}
test error_up_last {run_script code_error.tcl [case codes_up_last.txt]} {0 {max_error_lsb = 3}}
test error_below_ideal {run_script code_error.tcl [case codes_down.txt]} {0 {max_error_lsb = 3}}
test error_ends {run_script code_error.tcl [case codes_ends.txt]} {0 {max_error_lsb = 0}}
test error_reference_from_corner {run_script code_error.tcl [case codes_exact.txt] 0.4} {0 {max_error_lsb = 64}}

# code error, inputs that must fail
test error_missing_file {lindex [run_script code_error.tcl [case no_such_file.txt]] 0} 1
test error_garbled {lindex [run_script code_error.tcl [case codes_garbled.txt]] 0} 1
test error_extra_field {lindex [run_script code_error.tcl [case codes_extra_field.txt]] 0} 1
test error_empty {lindex [run_script code_error.tcl [case codes_empty.txt]] 0} 1
test error_fraction {lindex [run_script code_error.tcl [case codes_fraction.txt]] 0} 1
test error_out_of_range {lindex [run_script code_error.tcl [case codes_range.txt]] 0} 1
test error_no_reference {lindex [run_script code_error.tcl [case codes_exact.txt] ""] 0} 1
test error_bad_reference {lindex [run_script code_error.tcl [case codes_exact.txt] -0.8] 0} 1

# step codes
test step_first {codes::step [expr {2 << 16 | 1 << 14}] 1} 2
test step_second {codes::step [expr {2 << 16 | 1 << 14}] 2} 1
test step_last {codes::step 2 9} 2
test implied_positive_high {codes::implied_second 0.2 2 0.8} 0
test implied_positive_mid {codes::implied_second 0.2 1 0.8} 2
test implied_negative_mid {codes::implied_second -0.2 1 0.8} 0
test implied_negative_low {codes::implied_second -0.2 0 0.8} 2

# redundancy
test redundancy_worst_negative {run_script redundancy.tcl [case redundancy_good.txt]} {0 {max_disagreement_lsb = 3}}
test redundancy_worst_positive {run_script redundancy.tcl [case redundancy_worst_positive.txt]} {0 {max_disagreement_lsb = 4}}
test redundancy_stuck_test_mode {run_script redundancy.tcl [case redundancy_stuck.txt]} \
    {0 {redundancy: no value, step codes show d1 = 2, not the forced 1, at 0.2 V}}
test redundancy_far_from_ideal {run_script redundancy.tcl [case redundancy_far.txt]} \
    {0 {redundancy: no value, code 645 is 6 lsb from ideal at 0.2 V with d1 = 1}}
test redundancy_missing_run {lindex [run_script redundancy.tcl [case redundancy_missing.txt]] 0} 1
test redundancy_garbled {lindex [run_script redundancy.tcl [case codes_garbled.txt]] 0} 1
