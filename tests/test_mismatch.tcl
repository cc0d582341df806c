source [file join $root scripts mismatch.tcl]

proc mismatch_run {args} {
    global root
    set ::env(SIGNOFF_VREF) 0.8
    set status [catch {exec tclsh [file join $root scripts mismatch.tcl] {*}$args 2>@1} output options]
    unset ::env(SIGNOFF_VREF)
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code [lindex [split [string trim $output] \n] end]]
}

proc rounded {table} {
    set out {}
    foreach line $table {
        lappend out [lmap value $line {format %.3f $value}]
    }
    return $out
}

# mean, sample sigma and |mean| + 3 sigma of the signed code error
test mismatch_table {rounded [mismatch::table [list [case mismatch_first.txt] [case mismatch_second.txt]] 0.8]} \
    {{-0.100 2.000 0.000 2.000} {0.000 -3.000 0.000 3.000} {0.100 0.000 1.414 4.243}}
test mismatch_rows_in_other_order {rounded [mismatch::table [list [case mismatch_first.txt] [case mismatch_second_reordered.txt]] 0.8]} \
    {{-0.100 2.000 0.000 2.000} {0.000 -3.000 0.000 3.000} {0.100 0.000 1.414 4.243}}
test mismatch_worst_last {mismatch_run [case mismatch_first.txt] [case mismatch_second.txt]} \
    {0 {worst_mean_3sigma_lsb = 4.24}}
test mismatch_worst_first_negative {mismatch_run [case mismatch_low_first.txt] [case mismatch_low_second.txt]} \
    {0 {worst_mean_3sigma_lsb = 5.00}}
test mismatch_files_swapped {mismatch_run [case mismatch_second.txt] [case mismatch_first.txt]} \
    {0 {worst_mean_3sigma_lsb = 4.24}}

# mean signed error of one file
test mismatch_mean_zero {mismatch_run -mean [case mismatch_first.txt]} {0 {mean_error_lsb = 0.0000}}
test mismatch_mean_negative {mismatch_run -mean [case mismatch_low_first.txt]} {0 {mean_error_lsb = -1.3333}}
test mismatch_mean_missing_file {lindex [mismatch_run -mean [case no_such_file.txt]] 0} 1
test mismatch_mean_two_files {lindex [mismatch_run -mean [case mismatch_first.txt] [case mismatch_second.txt]] 0} 2

# inputs that must fail
test mismatch_one_file {lindex [mismatch_run [case mismatch_first.txt]] 0} 1
test mismatch_other_inputs {lindex [mismatch_run [case mismatch_first.txt] [case mismatch_other_input.txt]] 0} 1
test mismatch_missing_file {lindex [mismatch_run [case mismatch_first.txt] [case no_such_file.txt]] 0} 1
test mismatch_garbled {lindex [mismatch_run [case mismatch_first.txt] [case mismatch_garbled.txt]] 0} 1
