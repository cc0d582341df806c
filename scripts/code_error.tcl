# prints max_error_lsb of a code file written by the converter benches
source [file join [file dirname [info script]] codes.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh code_error.tcl CODE_FILE"
    exit 2
}
if {[catch {
    set vref [codes::reference]
    set worst [codes::max_error [codes::read [lindex $argv 0] {input code steps cm_error_mv} input] $vref]
} message]} {
    puts stderr "code_error: $message"
    exit 1
}
puts "max_error_lsb = $worst"
