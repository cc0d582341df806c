# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mdac.tcl
# every coordinate below is in um; one internal unit is 5 nm

drc off
snap internal
set out_dir build/layout
file mkdir $out_dir/devices

proc iu {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

# cuts with the kit's enclosures: m1 long in y, m2 long in x
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.19}] [expr {$x + 0.22}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
}

# generated devices
# Each device is drawn by the kit's generator as a child cell. A copy of that cell is saved
# under build/ and read back, so the script knows where its contacts ended up.
proc begin_cell {name} {
    global current_cell devices channels
    load $name
    set current_cell $name
    set devices [dict create]
    set channels [dict create]
}

proc cell_rects {cell} {
    global out_dir current_cell
    load $cell
    save $out_dir/devices/$cell
    load $current_cell
    set rects {}
    set layer ""
    set file [open $out_dir/devices/$cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $layer [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $file
    return $rects
}

# place a generated device with the lower left corner of its cell at x y;
# pins: a (even source-drain stripes), b (odd stripes), g (gate bar), top and bottom (mim)
proc device {name model x y args} {
    global devices
    set parameters [sky130::${model}_defaults]
    dict set parameters guard 0
    dict set parameters topc 1
    dict set parameters botc 0
    foreach {key value} $args { dict set parameters $key $value }
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    magic::gencell sky130::$model $name {*}$parameters
    set cell [instance list celldef $name]
    set rects [cell_rects $cell]

    set left 1e9; set bottom 1e9; set right -1e9; set top -1e9
    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        set left [expr {min($left, $x1)}]; set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]; set top [expr {max($top, $y2)}]
    }
    set dx [expr {$x - $left}]
    set dy [expr {$y - $bottom}]

    set stripes {}
    set gates {}
    set plates {}
    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        set x1 [expr {$x1 + $dx}]; set x2 [expr {$x2 + $dx}]
        set y1 [expr {$y1 + $dy}]; set y2 [expr {$y2 + $dy}]
        switch -- $layer {
            ndiffc - pdiffc { lappend stripes [list [expr {($x1 + $x2) / 2}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]] }
            polycont { lappend gates [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]] }
            mimcap { lappend plates [list top $x1 $y1 $x2 $y2] }
            metal3 { lappend plates [list bottom $x1 $y1 $x2 $y2] }
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    set record [dict create model $model box [list [expr {$left + $dx}] [expr {$bottom + $dy}] \
        [expr {$right + $dx}] [expr {$top + $dy}]]]
    set a {}; set b {}
    set index 0
    foreach stripe $stripes {
        if {$index % 2 == 0} { lappend a $stripe } else { lappend b $stripe }
        incr index
    }
    dict set record a $a
    dict set record b $b

    # one m1 bar joins the gate pads, which must all sit above the channel
    if {[llength $gates] > 0} {
        set bar_y1 [lindex $gates 0 1]
        set bar_x1 1e9; set bar_x2 -1e9
        foreach gate $gates {
            lassign $gate x1 y1 x2 y2
            if {abs($y1 - $bar_y1) > 0.001} {
                error "$name: gate contacts on both sides; draw fingers of a wider pitch"
            }
            set bar_x1 [expr {min($bar_x1, $x1)}]; set bar_x2 [expr {max($bar_x2, $x2)}]
        }
        set bar_y2 [lindex $gates 0 3]
        rect m1 $bar_x1 $bar_y1 $bar_x2 $bar_y2
        dict set record g [list $bar_x1 $bar_y1 $bar_x2 $bar_y2]
    }
    if {[llength $plates] > 0} {
        foreach plate $plates {
            lassign $plate side x1 y1 x2 y2
            if {![dict exists $record $side]} { dict set record $side [list $x1 $y1 $x2 $y2] }
            lassign [dict get $record $side] u1 v1 u2 v2
            dict set record $side [list [expr {min($u1, $x1)}] [expr {min($v1, $y1)}] \
                [expr {max($u2, $x2)}] [expr {max($v2, $y2)}]]
        }
    }
    dict set devices $name $record
    return [expr {$right + $dx}]
}

proc box_of {name} {
    global devices
    return [dict get $devices $name box]
}

# substrate (p) or well (n) tap, one contact stripe h tall with its m1, as pin a
proc tap {name kind x y h} {
    global devices
    set x1 [expr {$x + 0.125}]
    set y1 [expr {$y + 0.12}]
    box values [iu $x1] [iu $y1] [iu [expr {$x1 + 0.17}]] [iu [expr {$y1 + $h}]]
    if {$kind eq "p"} { sky130::subconn_draw } else {
        paint nsc
        box grow n 0.08um; box grow s 0.08um; paint li
        box grow n 0.04um; box grow s 0.04um; paint nsd
        box values [iu $x1] [iu $y1] [iu [expr {$x1 + 0.17}]] [iu [expr {$y1 + $h}]]
    }
    box values [iu $x1] [iu [expr {$y1 + 0.06}]] [iu [expr {$x1 + 0.17}]] [iu [expr {$y1 + $h - 0.06}]]
    sky130::mcon_draw vert
    set xc [expr {$x1 + 0.085}]
    dict set devices $name [dict create model tap box [list $x $y [expr {$x + 0.42}] [expr {$y + $h + 0.24}]] \
        a [list [list $xc $y1 [expr {$y1 + $h}]]] b {}]
    return [expr {$x + 0.42}]
}

# channels of horizontal m2 tracks, 0.7 um apart, the first at y and the rest below
# (direction -1) or above (+1)
set track_pitch 0.7
proc channel {name y direction nets} {
    global channels track_pitch
    set index 0
    foreach net $nets {
        dict set channels $name $net y [expr {$y + $direction * $index * $track_pitch}]
        dict set channels $name $net span {}
        incr index
    }
}

proc track_y {channel net} {
    global channels
    if {![dict exists $channels $channel $net]} { error "net $net has no track in channel $channel" }
    return [dict get $channels $channel $net y]
}

proc extend {channel net x} {
    global channels
    set span [dict get $channels $channel $net span]
    dict set channels $channel $net span [linsert $span end $x]
}

# source-drain stripes of a device down (or up) to a track, each by its own m1 stub
proc stub {name pin channel net} {
    global devices
    set y [track_y $channel $net]
    foreach stripe [dict get $devices $name $pin] {
        lassign $stripe x y1 y2
        if {$y < $y1} {
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y1 + 0.2}]
        } else {
            rect m1 [expr {$x - 0.13}] [expr {$y2 - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        }
        via1 $x $y
        extend $channel $net $x
    }
}

# the gate bar up to a track, at x or at the bar's middle
proc rise {name channel net {x ""}} {
    global devices
    lassign [dict get $devices $name g] x1 y1 x2 y2
    if {$x eq ""} { set x [expr {($x1 + $x2) / 2}] }
    set y [track_y $channel $net]
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y + 0.18}]
    via1 $x $y
    extend $channel $net $x
}

# vertical m3 at x through the net's tracks in the channels given, one via each
proc spine {net x chans} {
    set low 1e9; set high -1e9
    foreach channel $chans {
        set y [track_y $channel $net]
        via2 $x $y
        extend $channel $net $x
        set low [expr {min($low, $y)}]; set high [expr {max($high, $y)}]
    }
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.19}] [expr {$x + 0.2}] [expr {$high + 0.19}]
}

# each track runs over the stubs and spines it collected
proc tracks {channel} {
    global channels
    dict for {net record} [dict get $channels $channel] {
        set span [dict get $record span]
        if {[llength $span] == 0} continue
        set y [dict get $record y]
        set x1 [tcl::mathfunc::min {*}$span]
        set x2 [tcl::mathfunc::max {*}$span]
        rect m2 [expr {$x1 - 0.2}] [expr {$y - 0.15}] [expr {$x2 + 0.2}] [expr {$y + 0.15}]
    }
}

proc port_label {name layer x y {direction inout}} {
    global current_cell cell_ports
    dict set cell_ports $current_cell $name [list $layer $x $y]
    box values [iu [expr {$x - 0.1}]] [iu [expr {$y - 0.1}]] [iu [expr {$x + 0.1}]] [iu [expr {$y + 0.1}]]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
    port $name class $direction
}

proc magic_drc_count {} {
    select top cell
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    foreach {rule boxes} [drc listall why] { puts "drc: $rule ([llength $boxes])" }
    drc off
    return $count
}

# ota with its cmfb and bias, cell ota

proc draw_ota {} {
    begin_cell ota
}

# switches and their drivers of one bank, cell mdac_bank

proc draw_bank {} {
    begin_cell mdac_bank
}

# common-centroid array of the sixteen capacitor units, cell mdac_caps

# unit rows from the top; p and n mirror left to right, and each group's two units sit
# point-symmetric about the centre, so every group shares the array's centroid
set cap_groups {
    {a_cs_p b_cf_p b_cf_n a_cs_n}
    {b_cs_p a_cf_p a_cf_n b_cs_n}
    {b_cs_n a_cf_n a_cf_p b_cs_p}
    {a_cs_n b_cf_n b_cf_p a_cs_p}
}
set cap_pitch_x 14.3
set cap_pitch_y 19.2

proc cap_top_net {group} {
    lassign [split $group _] bank kind side
    return ${bank}_top_$side
}

proc cap_bottom_net {group} {
    lassign [split $group _] bank kind side
    return ${bank}_${kind}_bottom_$side
}

# x of the edge spines, bank a to the left of the array and bank b mirrored to the right;
# the top-plate spines sit nearest the array so that the m3 top tracks end before the
# m3 bottom spines
proc cap_spine_x {net} {
    global cap_pitch_x
    set order {top_p top_n cs_bottom_p cs_bottom_n cf_bottom_p cf_bottom_n}
    set bank [string index $net 0]
    set index [lsearch $order [string range $net 2 end]]
    if {$bank eq "a"} { return [expr {-1.8 - 1.0 * $index}] }
    return [expr {5 * $cap_pitch_x + 12.89 + 1.2 + 1.0 * $index}]
}

proc draw_caps {} {
    global cap_groups cap_pitch_x cap_pitch_y devices
    begin_cell mdac_caps

    # six by six units, the outer ring dummies
    for {set row 0} {$row < 6} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            set x [expr {$column * $cap_pitch_x}]
            set y [expr {(5 - $row) * $cap_pitch_y}]
            device unit_${row}_$column sky130_fd_pr__cap_mim_m3_1 $x $y w 11.03 l 11.03
        }
    }

    # dummies: top plate shorted to the bottom-plate strip, and the ring joined on m4
    for {set row 0} {$row < 6} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            if {$row > 0 && $row < 5 && $column > 0 && $column < 5} continue
            lassign [box_of unit_${row}_$column] x0 y0 x1 y1
            rect m4 [expr {$x0 + 10.9}] [expr {$y0 + 4.5}] [expr {$x0 + 12.5}] [expr {$y0 + 6.9}]
            if {$column == 0 || $column == 5} {
                if {$row < 5} {
                    rect m4 [expr {$x0 + 12.39}] [expr {$y0 - $cap_pitch_y + 11.0}] [expr {$x0 + 12.87}] [expr {$y0 + 0.5}]
                }
            }
            if {($row == 0 || $row == 5) && $column < 5} {
                rect m4 [expr {$x0 + 12.4}] [expr {$y0 + 4.5}] [expr {$x0 + $cap_pitch_x + 1.0}] [expr {$y0 + 6.9}]
            }
        }
    }

    # channel under unit row r: bottom plates of row r on m2 (upper band), top plates
    # of row r+1 on m3 (lower band)
    set spans {}
    for {set row 0} {$row < 5} {incr row} {
        set plate_bottom [expr {(5 - $row) * $cap_pitch_y}]
        set upper {}
        set lower {}
        if {$row >= 1} { foreach group [lindex $cap_groups [expr {$row - 1}]] { lappend upper [cap_bottom_net $group] } }
        if {$row <= 3} {
            foreach group [lindex $cap_groups $row] {
                set net [cap_top_net $group]
                if {[lsearch $lower $net] < 0} { lappend lower $net }
            }
        }
        set upper_y [expr {$plate_bottom - 0.8}]
        # bottom stubs of row r
        if {$row >= 1} {
            set index 0
            foreach group [lindex $cap_groups [expr {$row - 1}]] {
                set column [expr {$index + 1}]
                set net [cap_bottom_net $group]
                set y [expr {$upper_y - 0.7 * [lsearch $upper $net]}]
                set x [expr {$column * $cap_pitch_x + 9.5}]
                rect m3 [expr {$x - 0.2}] [expr {$y - 0.19}] [expr {$x + 0.2}] [expr {$plate_bottom + 0.2}]
                via2 $x $y
                set edge [cap_spine_x $net]
                rect m2 [expr {min($x, $edge) - 0.2}] [expr {$y - 0.15}] [expr {max($x, $edge) + 0.2}] [expr {$y + 0.15}]
                via2 $edge $y
                dict lappend spans $net $y
                incr index
            }
        }
        # top stubs of row r+1
        set lower_y [expr {$plate_bottom - 3.9}]
        if {$row <= 3} {
            set index 0
            set row_top [expr {(4 - $row) * $cap_pitch_y + 11.43}]
            foreach group [lindex $cap_groups $row] {
                set column [expr {$index + 1}]
                set net [cap_top_net $group]
                set y [expr {$lower_y - 0.8 * [lsearch $lower $net]}]
                set x [expr {$column * $cap_pitch_x + 3.0}]
                rect m4 [expr {$x - 0.3}] [expr {$row_top - 0.6}] [expr {$x + 0.3}] [expr {$y + 0.22}]
                via3 $x $y
                set edge [cap_spine_x $net]
                rect m3 [expr {min($x, $edge) - 0.22}] [expr {$y - 0.2}] [expr {max($x, $edge) + 0.22}] [expr {$y + 0.2}]
                via3 $edge $y
                dict lappend spans $net $y
                incr index
            }
        }
    }

    # edge spines: m4 for top plates, m3 for bottom plates
    dict for {net ys} $spans {
        set x [cap_spine_x $net]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {[string match *_top_* $net]} {
            rect m4 [expr {$x - 0.3}] [expr {$low - 0.22}] [expr {$x + 0.3}] [expr {$high + 0.22}]
            port_label $net m4 $x $high
        } else {
            rect m3 [expr {$x - 0.2}] [expr {$low - 0.19}] [expr {$x + 0.2}] [expr {$high + 0.19}]
            port_label $net m3 $x $high
        }
    }

    # the dummy ring, tied to vss in the core
    lassign [box_of unit_5_0] x0 y0 x1 y1
    port_label dummy m4 [expr {$x0 + 12.63}] [expr {$y0 + 2.0}]
}

# the core: array in the middle, a bank on each side, ota above, cell mdac

proc cell_bbox {cell} {
    global current_cell
    load $cell
    select top cell
    set values [box values]
    load $current_cell
    return [lmap value $values {expr {$value / 200.0}}]
}

# a drawn part placed with its lower left corner at x y, mirrored left to right by "h"
proc place {cell name x y {orientation ""}} {
    global instances
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    if {$orientation eq ""} { getcell $cell } else { getcell $cell $orientation }
    identify $name
    dict set instances $name [list $cell $x $y $orientation [cell_bbox $cell]]
}

# a port of a placed part in the core's coordinates: layer x y
proc pin {name port} {
    global instances cell_ports
    lassign [dict get $instances $name] cell x0 y0 orientation bbox
    lassign $bbox left bottom right top
    lassign [dict get $cell_ports $cell $port] layer x y
    if {$orientation eq "h"} {
        return [list $layer [expr {$x0 + $right - $x}] [expr {$y0 + $y - $bottom}]]
    }
    return [list $layer [expr {$x0 + $x - $left}] [expr {$y0 + $y - $bottom}]]
}

proc draw_mdac {} {
    begin_cell mdac
}

if {![info exists parts]} { set parts {ota bank caps mdac} }
foreach part $parts { draw_$part }
if {![info exists keep_open]} { quit -noprompt }
