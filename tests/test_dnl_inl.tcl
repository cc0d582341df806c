source [file join $root scripts dnl_inl.tcl]

# the sine is coherent and noiseless: 4099 cycles in 2^16 samples put one sample on
# each of 2^16 evenly spaced phases, which holds the dnl within 0.05 lsb, where random
# sampling would need millions of samples for 0.1 lsb
proc dnl_inl_sine {offset amplitude} {
    expr {srand(1241)}
    set pi [expr {acos(-1)}]
    set phase [expr {2 * $pi * rand()}]
    set inputs {}
    for {set n 0} {$n < 65536} {incr n} {
        lappend inputs [expr {$offset + $amplitude * sin(2 * $pi * 4099 * $n / 65536.0 + $phase)}]
    }
    return $inputs
}

# quantiser with ideal transitions k - (top + 1) / 2 lsb except for the code widths
# given in lsb, each of which moves every transition above its code
proc dnl_inl_codes {inputs widths top} {
    set shift 0
    set transitions {}
    for {set k 1} {$k <= $top} {incr k} {
        lappend transitions [expr {$k - ($top + 1) / 2.0 + $shift}]
        if {[dict exists $widths $k]} {
            set shift [expr {$shift + [dict get $widths $k] - 1}]
        }
    }
    set codes {}
    foreach input $inputs {
        lappend codes [expr {[lsearch -bisect -real $transitions $input] + 1}]
    }
    return $codes
}

set dnl_inl_full_scale [dnl_inl_sine 0 516]

# the measurement and its figures in one dict
proc dnl_inl_measure {widths {inputs {}}} {
    global dnl_inl_full_scale
    if {$inputs eq ""} {
        set inputs $dnl_inl_full_scale
    }
    set result [dnl_inl::measure [dnl_inl::histogram [dnl_inl_codes $inputs $widths 1023] 1023]]
    return [dict merge $result [dnl_inl::figures $result]]
}

proc dnl_inl_near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc dnl_inl_at {result name code} {
    return [lindex [dict get $result $name] $code]
}

proc dnl_inl_file {codes} {
    set stream [file tempfile path /tmp/dnl_inl_record.txt]
    puts $stream [join $codes \n]
    close $stream
    return $path
}

# exit code and output of the script
proc dnl_inl_run {args} {
    global root
    set status [catch {exec tclsh [file join $root scripts dnl_inl.tcl] {*}$args 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code [string trim $output]]
}

proc dnl_inl_refused {pattern args} {
    lassign [dnl_inl_run {*}$args] code output
    return [list $code [regexp -- $pattern $output]]
}

# ideal quantiser, 5 lsb of overdrive at each end
test dnl_inl_ideal {
    set result [dnl_inl_measure {}]
    list [dnl_inl_near [dict get $result dnl_min_lsb] 0 0.05] [dnl_inl_near [dict get $result dnl_max_lsb] 0 0.05] \
        [dnl_inl_near [dict get $result inl_lsb] 0 0.05] [dict get $result missing_codes]
} {1 1 1 0}

# offset and amplitude of the sine
test dnl_inl_offset_positive {
    set result [dnl_inl_measure {} [dnl_inl_sine 2.5 516]]
    list [dnl_inl_near [dict get $result offset_lsb] 2.5 0.05] [dnl_inl_near [dict get $result amplitude_lsb] 516 0.1] \
        [dnl_inl_near [dict get $result dnl_min_lsb] 0 0.05] [dnl_inl_near [dict get $result dnl_max_lsb] 0 0.05]
} {1 1 1 1}
test dnl_inl_offset_negative {
    set result [dnl_inl_measure {} [dnl_inl_sine -2.5 520]]
    list [dnl_inl_near [dict get $result offset_lsb] -2.5 0.05] [dnl_inl_near [dict get $result amplitude_lsb] 520 0.1] \
        [dnl_inl_near [dict get $result inl_lsb] 0 0.05]
} {1 1 1}

# a missing code at m steps the inl down by 1 lsb across m, against the end-point line:
# +(m - 1)/1021 at code m and -(1022 - m)/1021 at code m + 1
test dnl_inl_missing_below_mid {
    set result [dnl_inl_measure {300 0}]
    list [dnl_inl_near [dnl_inl_at $result dnl 300] -1 0.02] [dict get $result dnl_min_code] [dict get $result missing_codes] \
        [dnl_inl_near [dnl_inl_at $result inl 300] 0.293 0.05] [dnl_inl_near [dnl_inl_at $result inl 301] -0.707 0.05] \
        [dnl_inl_near [dict get $result inl_signed_lsb] -0.707 0.05] [dnl_inl_near [dict get $result inl_lsb] 0.707 0.05] \
        [expr {[dict get $result inl_code] > 300}]
} {1 300 1 1 1 1 1 1}
test dnl_inl_missing_above_mid {
    set result [dnl_inl_measure {700 0}]
    list [dnl_inl_near [dnl_inl_at $result dnl 700] -1 0.02] [dict get $result dnl_min_code] [dict get $result missing_codes] \
        [dnl_inl_near [dnl_inl_at $result inl 700] 0.685 0.05] [dnl_inl_near [dnl_inl_at $result inl 701] -0.315 0.05] \
        [dnl_inl_near [dict get $result inl_signed_lsb] 0.685 0.05] [expr {[dict get $result inl_code] <= 700}]
} {1 700 1 1 1 1 1}

# a code twice as wide steps it up: -(m - 1)/1023 at code m and +(1022 - m)/1023 at m + 1
test dnl_inl_wide_below_mid {
    set result [dnl_inl_measure {300 2}]
    list [dnl_inl_near [dnl_inl_at $result dnl 300] 1 0.05] [dict get $result dnl_max_code] [dict get $result missing_codes] \
        [dnl_inl_near [dnl_inl_at $result inl 300] -0.292 0.05] [dnl_inl_near [dnl_inl_at $result inl 301] 0.706 0.05] \
        [dnl_inl_near [dict get $result inl_signed_lsb] 0.706 0.05] [expr {[dict get $result inl_code] > 300}]
} {1 300 0 1 1 1 1}
test dnl_inl_wide_above_mid {
    set result [dnl_inl_measure {700 2}]
    list [dnl_inl_near [dnl_inl_at $result dnl 700] 1 0.05] [dict get $result dnl_max_code] [dict get $result missing_codes] \
        [dnl_inl_near [dnl_inl_at $result inl 700] -0.683 0.05] [dnl_inl_near [dnl_inl_at $result inl 701] 0.315 0.05] \
        [dnl_inl_near [dict get $result inl_signed_lsb] -0.683 0.05] [expr {[dict get $result inl_code] <= 700}]
} {1 700 0 1 1 1 1}

# worst dnl of two faults, in both orders
test dnl_inl_narrowest_last {
    set result [dnl_inl_measure {300 0.5 700 0.25}]
    list [dict get $result dnl_min_code] [dnl_inl_near [dict get $result dnl_min_lsb] -0.75 0.05] \
        [dnl_inl_near [dnl_inl_at $result dnl 300] -0.5 0.05] [dict get $result missing_codes]
} {700 1 1 0}
test dnl_inl_narrowest_first {
    set result [dnl_inl_measure {300 0.25 700 0.5}]
    list [dict get $result dnl_min_code] [dnl_inl_near [dict get $result dnl_min_lsb] -0.75 0.05] \
        [dnl_inl_near [dnl_inl_at $result dnl 700] -0.5 0.05] [dict get $result missing_codes]
} {300 1 1 0}
test dnl_inl_widest_last {
    set result [dnl_inl_measure {300 1.5 700 2}]
    list [dict get $result dnl_max_code] [dnl_inl_near [dict get $result dnl_max_lsb] 1 0.05] \
        [dnl_inl_near [dnl_inl_at $result dnl 300] 0.5 0.05]
} {700 1 1}
test dnl_inl_widest_first {
    set result [dnl_inl_measure {300 2 700 1.5}]
    list [dict get $result dnl_max_code] [dnl_inl_near [dict get $result dnl_max_lsb] 1 0.05] \
        [dnl_inl_near [dnl_inl_at $result dnl 700] 0.5 0.05]
} {300 1 1}

# the script on a record file
test dnl_inl_script_ideal {
    set path [dnl_inl_file [dnl_inl_codes $dnl_inl_full_scale {} 1023]]
    lassign [dnl_inl_run $path] code output
    file delete $path
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (-?[0-9.]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $code [llength [split $output \n]] [dict size $figures] \
        [dnl_inl_near [dict get $figures dnl_min_lsb] 0 0.05] [dnl_inl_near [dict get $figures dnl_max_lsb] 0 0.05] \
        [dnl_inl_near [dict get $figures inl_lsb] 0 0.05] [dict get $figures missing_codes]
} {0 10 10 1 1 1 0}
test dnl_inl_script_missing {
    set path [dnl_inl_file [dnl_inl_codes $dnl_inl_full_scale {700 0} 1023]]
    lassign [dnl_inl_run $path] code output
    file delete $path
    list $code [regexp {dnl_min_lsb = -1.000\n} $output] [regexp {inl_signed_lsb = 0.6[6-9]\d\n} $output] \
        [regexp {missing_codes = 1$} $output]
} {0 1 1 1}

# a converter whose top code is 1022, as the overlapped sum of dacyc gives
test dnl_inl_top_1022 {
    set path [dnl_inl_file [dnl_inl_codes $dnl_inl_full_scale {300 0} 1022]]
    lassign [dnl_inl_run -top 1022 $path] code output
    file delete $path
    list $code [regexp {dnl_min_code = 300\n} $output] [regexp {missing_codes = 1$} $output]
} {0 1 1}
test dnl_inl_top_1022_read_as_1023 {
    set path [dnl_inl_file [dnl_inl_codes $dnl_inl_full_scale {} 1022]]
    set refused [dnl_inl_refused {end code 1023 has no hits} $path]
    file delete $path
    set refused
} {1 1}
test dnl_inl_top_1022_refuses_1023 {dnl_inl_refused {:5: '1023' is not a code from 0 to 1022} -top 1022 [case dnl_inl_comments.txt]} {1 1}
test dnl_inl_top_garbled {lindex [dnl_inl_run -top ten [case dnl_inl_comments.txt]] 0} 2

# a sine that does not reach an end code
test dnl_inl_not_overdriven_high {dnl_inl_measure {} [dnl_inl_sine -8 510]} \
    {error: end code 1023 has no hits, so the sine does not overdrive the high end}
test dnl_inl_not_overdriven_low {dnl_inl_measure {} [dnl_inl_sine 8 510]} \
    {error: end code 0 has no hits, so the sine does not overdrive the low end}

# reading
test dnl_inl_read_comments {dnl_inl::read [case dnl_inl_comments.txt] 1023} {12 10 1023}
test dnl_inl_histogram {dnl_inl::histogram {0 2 2 3 0 2} 3} {2 0 3 1}

# inputs that must fail
test dnl_inl_missing_file {dnl_inl_refused {no code file at} [case no_such_file.txt]} {1 1}
test dnl_inl_empty {dnl_inl_refused {holds no code} [case dnl_inl_empty.txt]} {1 1}
test dnl_inl_garbled {dnl_inl_refused {:4: 'abc' is not a code from 0 to 1023} [case dnl_inl_garbled.txt]} {1 1}
test dnl_inl_out_of_range {dnl_inl_refused {:3: '1024' is not a code} [case dnl_inl_range.txt]} {1 1}
test dnl_inl_negative {dnl_inl_refused {:2: '-3' is not a code} [case dnl_inl_negative.txt]} {1 1}
test dnl_inl_fraction {dnl_inl_refused {:2: '511.5' is not a code} [case dnl_inl_fraction.txt]} {1 1}
test dnl_inl_short {dnl_inl_refused {40 codes give 0.0 hits an inner code on average, fewer than 16} [case dnl_inl_short.txt]} {1 1}
test dnl_inl_no_file_named {lindex [dnl_inl_run] 0} 2
