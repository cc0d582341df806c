# tclsh scripts/reduce_extracted.tcl EXTRACTED REDUCED
# The simulation view of the drawn core, made from the netlist that `signoff extract` writes.
# Two reductions, which together move the residue gain by at most 0.01 % (see the design
# notes, Drawn core):
# - Magic writes every finger of a drawn transistor as a device of its own. Fingers with
#   the same four nets, model, width and length are written back as one device of nf
#   fingers (W the total, areas and perimeters summed), which the kit's models treat as
#   the same fingers in parallel.
# - A coupling capacitor under 0.1 fF between two signal nets is replaced by a capacitor of
#   the same value from each of its nets to the subcircuit's last port (its ground); the
#   values are summed per net. This keeps every node's total capacitance.
# Every other line is copied as it is.

set coupling_floor 1e-16

proc merge_fingers {lines} {
    set order {}
    set groups [dict create]
    set output {}
    foreach line $lines {
        if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$} \
                $line -> drain gate source body model rest]} {
            lappend output $line
            continue
        }
        set values [dict create]
        foreach pair $rest {
            if {![regexp {^(\w+)=(\S+)$} $pair -> key value] || ![string is double -strict $value]} {
                error "unread device parameter '$pair' in: $line"
            }
            dict set values $key $value
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key]} { error "device without $key: $line" }
        }
        if {[dict size $values] != 6} { error "unexpected device parameters: $line" }

        # source and drain in one order, so that mirrored fingers meet
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            lassign [list [dict get $values as] [dict get $values ad]] area_drain area_source
            lassign [list [dict get $values ps] [dict get $values pd]] perimeter_drain perimeter_source
            dict set values ad $area_drain
            dict set values as $area_source
            dict set values pd $perimeter_drain
            dict set values ps $perimeter_source
        }
        set key [list $drain $gate $source $body $model [dict get $values w] [dict get $values l]]
        if {![dict exists $groups $key]} {
            lappend order $key
            lappend output [list device $key]
            dict set groups $key [dict create nf 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        dict with groups $key {
            incr nf
            set ad [expr {$ad + [dict get $values ad]}]
            set as [expr {$as + [dict get $values as]}]
            set pd [expr {$pd + [dict get $values pd]}]
            set ps [expr {$ps + [dict get $values ps]}]
        }
    }

    set result {}
    set index 0
    foreach line $output {
        if {[llength $line] == 2 && [lindex $line 0] eq "device"} {
            set key [lindex $line 1]
            lassign $key drain gate source body model width length
            set group [dict get $groups $key]
            set nf [dict get $group nf]
            lappend result [format "XM%d %s %s %s %s %s W=%.6g L=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
                $index $drain $gate $source $body $model [expr {$width * $nf}] $length $nf \
                [dict get $group ad] [dict get $group as] [dict get $group pd] [dict get $group ps]]
            incr index
        } else {
            lappend result $line
        }
    }
    return $result
}

# small couplings to ground; the ground is the last port of the one subcircuit
proc lump_couplings {lines floor} {
    set ground ""
    set subcircuits 0
    set lumped [dict create]
    set order {}
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            incr subcircuits
            set ground [lindex $line end]
        }
        if {[regexp {^C(\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name a b value]} {
            if {![string is double -strict $value] || $value < 0} {
                error "unread capacitor value '$value' in: $line"
            }
            if {$ground eq ""} { error "capacitor outside a subcircuit: $line" }
            if {$value < $floor && $a ne $ground && $b ne $ground && $a ne $b} {
                foreach net [list $a $b] {
                    if {![dict exists $lumped $net]} { lappend order $net; dict set lumped $net 0.0 }
                    dict set lumped $net [expr {[dict get $lumped $net] + $value}]
                }
                continue
            }
        } elseif {[string match {C*} $line]} {
            error "unread capacitor line: $line"
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set index 0
            foreach net $order {
                lappend result [format "Clumped%d %s %s %.6g" $index $net $ground [dict get $lumped $net]]
                incr index
            }
            set lumped [dict create]
            set order {}
        }
        lappend result $line
    }
    if {$subcircuits != 1} { error "expected one subcircuit, found $subcircuits" }
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq "reduce_extracted.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/reduce_extracted.tcl EXTRACTED REDUCED"
        exit 2
    }
    lassign $argv input merged
    set stream [open $input]
    set lines [split [string trimright [read $stream] \n] \n]
    close $stream
    if {[lsearch -regexp $lines {^\+}] >= 0} {
        puts stderr "$input: continuation lines are not read"
        exit 1
    }
    if {[catch {lump_couplings [merge_fingers $lines] $coupling_floor} result]} {
        puts stderr "$input: $result"
        exit 1
    }
    set stream [open $merged w]
    puts $stream [join $result \n]
    close $stream
}
