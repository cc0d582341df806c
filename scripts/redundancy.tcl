# prints max_disagreement_lsb of the forced conversions, or no value when
# the step codes do not show the forced d1 and the d2 it implies
source [file join [file dirname [info script]] codes.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh redundancy.tcl CODE_FILE"
    exit 2
}
if {[catch {
    set vref [codes::reference]
    set result [codes::disagreement [codes::read [lindex $argv 0] {input code forced steps cm_error_mv} {input forced}] $vref]
} message]} {
    puts stderr "redundancy: $message"
    exit 1
}
if {[lindex $result 0] eq "no"} {
    puts "redundancy: no value, [lindex $result 1]"
} else {
    puts "max_disagreement_lsb = $result"
}
