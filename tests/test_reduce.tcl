# the simulation view of the extracted core: fingers merged, small couplings to ground
source [file join $root scripts reduce_extracted.tcl]

proc reduce_file {name} {
    set stream [open [case $name]]
    set lines [split [string trimright [read $stream] \n] \n]
    close $stream
    return [lump_couplings [merge_fingers $lines] 1e-16]
}

proc reduce_run {args} {
    global root
    set out [file join [pwd] build tests reduced.spice]
    file mkdir [file dirname $out]
    file delete $out
    set status [catch {exec tclsh [file join $root scripts reduce_extracted.tcl] {*}$args $out 2>@1} output options]
    return [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
}

# two fingers with the same nets, one of them mirrored, become one device of two fingers
# with the areas and perimeters of each side summed; the longer finger stays apart
test reduce_fingers_merged {lsearch -inline -all [reduce_file extracted_small.spice] XM*} \
    {{XM0 a g out vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.7 as=0.7 pd=3 ps=7} {XM1 a g out vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.4 as=0.5 pd=2 ps=3}}
# the 0.05 and 0.02 fF couplings go to ground on each of their nets, summed per net;
# the 0.3 fF coupling, the capacitor to ground and the MIM capacitor stay
test reduce_couplings_lumped {lsearch -inline -all -regexp [reduce_file extracted_small.spice] {^C|^X3}} \
    {{X3 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10} {C1 a out 3e-16} {C2 out vss 2e-15} {Clumped0 a vss 5e-17} {Clumped1 b vss 7e-17} {Clumped2 out vss 2e-17}}
test reduce_garbled_value {reduce_run [case extracted_garbled.spice]} 1
test reduce_missing_file {reduce_run [case no_such_extraction.spice]} 1
