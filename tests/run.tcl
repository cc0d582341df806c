# runs every tests/test_*.tcl; a test named in tests/misses fails without failing the run
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts codes.tcl]

set passed 0
set failed 0
set missed {}
set misses [dict create]
set stream [open [file join $here misses]]
foreach line [split [read $stream] \n] {
    if {[regexp {^(\S+)\s+(.+)$} $line -> name reason] && [string index $name 0] ne "#"} {
        dict set misses $name $reason
    }
}
close $stream

proc test {name script expected} {
    global passed failed missed misses
    if {[catch {uplevel #0 $script} result]} {
        set result "error: $result"
    }
    if {$result eq $expected} {
        incr passed
        if {[dict exists $misses $name]} {
            puts "$name passes but is listed in tests/misses"
            incr failed
        }
    } elseif {[dict exists $misses $name]} {
        lappend missed $name
        puts "miss $name: [dict get $misses $name]"
    } else {
        incr failed
        puts "FAIL $name: got {$result}, expected {$expected}"
    }
}

# runs a script as the benches do and returns {exit-code output}
proc run_script {script codes {vref 0.8}} {
    global root
    set saved [array get ::env SIGNOFF_VREF]
    if {$vref eq ""} {
        unset -nocomplain ::env(SIGNOFF_VREF)
    } else {
        set ::env(SIGNOFF_VREF) $vref
    }
    set status [catch {exec tclsh [file join $root scripts $script] $codes 2>@1} output options]
    array unset ::env SIGNOFF_VREF
    array set ::env $saved
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code [string trim $output]]
}

proc case {name} {
    global here
    return [file join $here cases $name]
}

foreach file [lsort [glob -directory $here test_*.tcl]] {
    source $file
}

foreach name [dict keys $misses] {
    if {$name ni $missed} {
        puts "listed miss $name did not run as a miss"
    }
}
puts "[llength $missed] listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
