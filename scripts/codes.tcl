namespace eval codes {}

# half-scale code 511 at zero input, one lsb is vref/512
proc codes::lsb {vref} {
    return [expr {$vref / 512.0}]
}

proc codes::ideal {input vref} {
    set code [expr {511 + round($input / [codes::lsb $vref])}]
    return [expr {min(1022, max(0, $code))}]
}

proc codes::reference {} {
    if {![info exists ::env(SIGNOFF_VREF)]} {
        error "SIGNOFF_VREF is not set"
    }
    set vref $::env(SIGNOFF_VREF)
    if {![string is double -strict $vref] || $vref <= 0} {
        error "SIGNOFF_VREF is not a positive number: $vref"
    }
    return $vref
}

# rows of numbers, skipping blank lines and lines that start with *
proc codes::read {path columns} {
    if {![file readable $path]} {
        error "no code file at $path"
    }
    set stream [open $path]
    set text [::read $stream]
    close $stream
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path:$number: expected $columns fields, found '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: '$field' is not a number"
            }
        }
        set code [lindex $fields 1]
        if {$code != round($code) || $code < 0 || $code > 1022} {
            error "$path:$number: '$code' is not a code from 0 to 1022"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path holds no conversion"
    }
    return $rows
}

proc codes::max_error {rows vref} {
    set worst 0
    foreach row $rows {
        lassign $row input code
        set worst [expr {max($worst, abs($code - [codes::ideal $input $vref]))}]
    }
    return $worst
}

# d_j of a packed step-code word, d1 in bits 17:16
proc codes::step {steps j} {
    return [expr {(int($steps) >> (2 * (9 - $j))) & 3}]
}

# +0.2 V: 10 then 00, 01 then 10; -0.2 V: 01 then 00, 00 then 10
proc codes::implied_second {input forced vref} {
    set residue [expr {2.0 * $input - ($forced - 1) * $vref}]
    if {$residue > $vref / 4.0} {
        return 2
    } elseif {$residue < -$vref / 4.0} {
        return 0
    }
    return 1
}

# the worst disagreement of the two forced conversions at each input, or
# a list {no reason} when the runs do not show that test mode acted
proc codes::disagreement {rows vref} {
    set pairs [dict create]
    foreach row $rows {
        lassign $row input code forced steps
        if {abs(abs($input) - $vref / 4.0) > 0.001} {
            error "input $input is not plus or minus vref/4"
        }
        set side [expr {$input > 0 ? "positive" : "negative"}]
        set wanted [expr {$side eq "positive" ? {2 1} : {1 0}}]
        if {$forced ni $wanted} {
            return [list no "forced code $forced is not one that keeps the residue in range at $input V"]
        }
        if {[codes::step $steps 1] != $forced} {
            return [list no "step codes show d1 = [codes::step $steps 1], not the forced $forced, at $input V"]
        }
        set second [codes::implied_second $input $forced $vref]
        if {[codes::step $steps 2] != $second} {
            return [list no "step codes show d2 = [codes::step $steps 2], not $second, after d1 = $forced at $input V"]
        }
        set error [expr {abs($code - [codes::ideal $input $vref])}]
        if {$error > 4} {
            return [list no "code $code is $error lsb from ideal at $input V with d1 = $forced"]
        }
        dict set pairs $side $forced $code
    }
    set worst 0
    foreach side {positive negative} {
        if {![dict exists $pairs $side] || [dict size [dict get $pairs $side]] != 2} {
            error "the runs at the $side input do not hold both forced codes"
        }
        lassign [dict values [dict get $pairs $side]] first second
        set worst [expr {max($worst, abs($first - $second))}]
    }
    return $worst
}
