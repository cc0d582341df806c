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

# one generated mos with its stripes and gate hooked to tracks; nets are {a b g}
proc mos {name model x y size sd gate nets} {
    lassign $size w l nf
    lassign $nets a b g
    device $name sky130_fd_pr__$model $x $y w $w l $l nf $nf
    stub $name a $sd $a
    stub $name b $sd $b
    rise $name $gate $g
}

# tracks at given heights; nets whose spans never meet share a height
proc lanes {name pairs} {
    global channels
    foreach {net y} $pairs {
        dict set channels $name $net y $y
        dict set channels $name $net span {}
    }
}

proc draw_bank {} {
    begin_cell mdac_bank

    # tracks
    lanes sd0 {clear_b 5.900 amp_low_b_s2 5.900 amp_low 5.900 amp_or_samp_b 5.900 input_on_b 5.900 input_on 5.900 feedback_on_b_s1 5.900 cf_bottom_p 5.900 cf_bottom_n 5.900 vss 5.200 inn 4.500 outn 4.500 code1_b 3.800 amp_low_b 3.800 amp_or_samp 3.800 feedback_on_b 3.800 vcm 3.800 code0_b 3.100 amp_high 3.100 amp_low_b_s1 3.100 clr_b 3.100 feedback_on 3.100 outp 3.100 inp 3.100 track_b 2.400 clr_b_s1 2.400 clr 2.400 input_on_b_s1 2.400 amp_high_b 1.700 amp_high_b_s1 1.000 amp_high_b_s2 0.300}
    lanes g0 {clear 12.620 clr 12.620 code1 13.320 phi2_b 13.320 code0 14.020 track_b 14.020 track 14.720 input_on 14.720 amp 15.420 amp_or_samp_b 15.420 samp 16.120 amp_or_samp 16.120 code0_b 16.820 phi2 16.820 amp_b 17.520 feedback_on 17.520 code1_b 18.220 clear_b 18.920}
    lanes sd1 {clear_b 23.820 amp_low 23.820 amp_low_s2 23.820 amp_or_samp_b 23.820 clr_s1 23.820 input_on 23.820 feedback_on_s1 23.820 cf_bottom_p 23.820 inp 23.120 cf_bottom_n 23.120 vdd 22.420 code1_b 21.720 amp_high_s2 21.720 amp_low_b 21.720 amp_low_s1 21.720 amp_or_samp_b_s1 21.720 amp_or_samp 21.720 feedback_on_b 21.720 vcm 21.720 code0_b 21.020 amp_high 21.020 clr_b 21.020 input_on_s1 21.020 outp 21.020 inn 21.020 outn 21.020 track_b 20.320 clr 20.320 feedback_on 20.320 amp_high_b 19.620 amp_high_s1 19.620 input_on_b 19.620}
    lanes g1 {clear 31.780 input_on_b 31.780 code1 32.480 phi2_b 32.480 code0 33.180 track_b 33.180 track 33.880 feedback_on_b 33.880 amp 34.580 amp_or_samp_b 34.580 samp 35.280 amp_or_samp 35.280 code0_b 35.980 clr_b 35.980 amp_b 36.680 code1_b 37.380 phi2 37.380 clear_b 38.080}
    lanes sd2 {sample_on_b 42.980 cs_bottom_p 42.980 cs_bottom_n 42.980 vss 42.280 sample_on_b_s1 41.580 sample_on 41.580 vrefn 41.580 dac_high_on_b 40.880 vcm 40.880 dac_high_on_b_s1 40.180 dac_high_on 40.180 vrefp 40.180 dac_low_on_b 39.480 outp 39.480 inp 39.480 inn 39.480 outn 39.480 dac_low_on_b_s1 38.780 dac_low_on 38.780}
    lanes g2 {phi2 49.700 sample_on 49.700 phi2_b 50.400 dac_high_on 50.400 samp 51.100 amp_low 51.100 input_on 51.100 samp_b 51.800 amp_high 51.800 amp_low_b 51.800 dac_mid_on 51.800 amp_high_b 52.500 dac_low_on 52.500}
    lanes sd3 {sample_on_b 60.200 cs_bottom_p 60.200 sample_on 59.500 outp 59.500 inp 59.500 cs_bottom_n 59.500 vcm 58.800 vrefp 58.100 vrefn 57.400 vdd 56.700 sample_on_s1 56.000 dac_high_on_b 56.000 inn 56.000 outn 56.000 dac_high_on 55.300 dac_high_on_s1 54.600 dac_low_on_b 54.600 dac_low_on 53.900 dac_low_on_s1 53.200}
    lanes g3 {phi2 68.160 sample_on_b 68.160 samp 68.860 amp_low 68.860 dac_high_on_b 68.860 samp_b 69.560 amp_high 69.560 amp_low_b 69.560 dac_mid_on_b 69.560 phi2_b 70.260 dac_low_on_b 70.260 amp_high_b 70.960 input_on_b 70.960}
    lanes sd4 {samp_b 75.860 track_or_samp_b 75.860 dac_mid_on 75.860 top_p 75.860 top_n 75.860 vss 75.160 amp_b 74.460 dac_mid_on_s1 74.460 loop_on_b 74.460 vcm 74.460 track_or_samp 73.760 loop_on_b_s1 73.760 loop_on 73.760 sump 73.760 sumn 73.760 amp_mid_b 73.060 dac_mid_on_b 73.060 top_vcm_on 73.060 amp_mid_b_s1 72.360 amp_mid 72.360 dac_mid_on_b_s1 72.360 top_vcm_on_b 72.360 top_vcm_on_b_s1 71.660 top_vcm_on_s1 71.660}
    lanes g4 {track 82.580 top_vcm_on 82.580 amp 83.280 loop_on 83.280 samp 83.980 code0 83.980 amp_mid 83.980 clr 83.980 phi2e 84.680 phi2e_b 85.380 track_or_samp_b 86.080 code0_b 86.780 phi2 86.780 amp_b 87.480 amp_mid_b 88.180 clr_b 88.180 track_or_samp 88.880 phi2_b 89.580}
    lanes sd5 {samp_b 94.480 track_or_samp_b 94.480 dac_mid_on 94.480 top_p 94.480 amp_b 93.780 dac_mid_on_s2 93.780 loop_on_b 93.780 sump 93.780 top_n 93.780 vdd 93.080 track_or_samp_b_s1 92.380 track_or_samp 92.380 loop_on 92.380 vcm 92.380 amp_mid_b 91.680 dac_mid_on_b 91.680 top_vcm_on 91.680 sumn 91.680 amp_mid 90.980 dac_mid_on_b_s2 90.980 loop_on_s1 90.980 top_vcm_on_b 90.980 amp_mid_s1 90.280 top_vcm_on_b_s2 90.280 top_vcm_on_s2 90.280}
    lanes g5 {samp 102.440 code0 102.440 amp_mid 102.440 clr 102.440 loop_on_b 102.440 amp 103.140 phi2e 103.140 phi2e_b 103.140 top_vcm_on_b 103.140 track 103.840 clr_b 103.840 track_or_samp_b 104.540 code0_b 105.240 phi2 105.240 amp_b 105.940 amp_mid_b 106.640 track_or_samp 107.340 phi2_b 108.040}

    # row 0, nfet
    mos Mn7 nfet_01v8 1.370 6.500 {0.5 0.15 1} sd0 g0 {clear_b vss clear}
    mos Mn9 nfet_01v8 2.960 6.500 {0.5 0.15 1} sd0 g0 {code1_b vss code1}
    mos Mn11 nfet_01v8 4.550 6.500 {0.5 0.15 1} sd0 g0 {code0_b vss code0}
    mos Mn1 nfet_01v8 6.140 6.500 {0.5 0.15 1} sd0 g0 {track_b vss track}
    mos Mn25 nfet_01v8 7.730 6.500 {0.75 0.15 1} sd0 g0 {amp_high_b amp_high_b_s1 amp}
    mos Mn26 nfet_01v8 8.810 6.500 {0.75 0.15 1} sd0 g0 {amp_high_b_s1 amp_high_b_s2 code1}
    mos Mn27 nfet_01v8 9.890 6.500 {0.75 0.15 1} sd0 g0 {amp_high_b_s2 vss code0_b}
    mos Mn34 nfet_01v8 12.870 6.500 {0.5 0.15 1} sd0 g0 {amp_high vss amp_b}
    mos Mn35 nfet_01v8 13.950 6.500 {0.5 0.15 1} sd0 g0 {amp_high vss code1_b}
    mos Mn36 nfet_01v8 15.030 6.500 {0.5 0.15 1} sd0 g0 {amp_high vss code0}
    mos Mn45 nfet_01v8 17.240 6.500 {0.75 0.15 1} sd0 g0 {amp_low_b amp_low_b_s1 amp}
    mos Mn46 nfet_01v8 18.320 6.500 {0.75 0.15 1} sd0 g0 {amp_low_b_s1 amp_low_b_s2 code1_b}
    mos Mn47 nfet_01v8 19.400 6.500 {0.75 0.15 1} sd0 g0 {amp_low_b_s2 vss code0_b}
    mos Mn54 nfet_01v8 21.610 6.500 {0.5 0.15 1} sd0 g0 {amp_low vss amp_b}
    mos Mn55 nfet_01v8 22.690 6.500 {0.5 0.15 1} sd0 g0 {amp_low vss code1}
    mos Mn56 nfet_01v8 23.770 6.500 {0.5 0.15 1} sd0 g0 {amp_low vss code0}
    mos Mn21 nfet_01v8 26.750 6.500 {0.5 0.15 1} sd0 g0 {amp_or_samp_b vss amp}
    mos Mn22 nfet_01v8 27.830 6.500 {0.5 0.15 1} sd0 g0 {amp_or_samp_b vss samp}
    mos Mn23 nfet_01v8 29.730 6.500 {0.5 0.15 1} sd0 g0 {amp_or_samp vss amp_or_samp_b}
    mos Mn57 nfet_01v8 31.320 6.500 {1 0.15 1} sd0 g0 {clr_b clr_b_s1 clear}
    mos Mn58 nfet_01v8 32.400 6.500 {1 0.15 1} sd0 g0 {clr_b_s1 vss track_b}
    mos Mn63 nfet_01v8 34.300 6.500 {0.5 0.15 1} sd0 g0 {clr vss clear_b}
    mos Mn64 nfet_01v8 35.380 6.500 {0.5 0.15 1} sd0 g0 {clr vss track}
    mos Mn65 nfet_01v8 38.050 6.500 {1 0.15 1} sd0 g0 {input_on_b input_on_b_s1 phi2}
    mos Mn66 nfet_01v8 39.130 6.500 {1 0.15 1} sd0 g0 {input_on_b_s1 vss track}
    mos Mn71 nfet_01v8 41.030 6.500 {0.84 0.15 1} sd0 g0 {input_on vss phi2_b}
    mos Mn72 nfet_01v8 42.110 6.500 {0.84 0.15 1} sd0 g0 {input_on vss track_b}
    mos Mn93 nfet_01v8 44.010 6.500 {0.8 0.15 1} sd0 g0 {feedback_on_b feedback_on_b_s1 phi2}
    mos Mn94 nfet_01v8 45.090 6.500 {0.8 0.15 1} sd0 g0 {feedback_on_b_s1 vss amp_or_samp}
    mos Mn99 nfet_01v8 46.990 6.500 {0.42 0.15 1} sd0 g0 {feedback_on vss phi2_b}
    mos Mn100 nfet_01v8 48.070 6.500 {0.42 0.15 1} sd0 g0 {feedback_on vss amp_or_samp_b}
    mos in_cf_p_n1 nfet_01v8_lvt 58.720 6.500 {3 0.15 1} sd0 g0 {cf_bottom_p inp input_on}
    mos in_cf_p_n2 nfet_01v8_lvt 59.800 6.500 {3 0.15 1} sd0 g0 {inp cf_bottom_p input_on}
    mos in_cf_n_n1 nfet_01v8_lvt 62.070 6.500 {3 0.15 1} sd0 g0 {inn cf_bottom_n input_on}
    mos in_cf_n_n2 nfet_01v8_lvt 63.150 6.500 {3 0.15 1} sd0 g0 {cf_bottom_n inn input_on}
    mos cf_out_p_n1 nfet_01v8_lvt 55.650 6.500 {5 0.15 1} sd0 g0 {cf_bottom_p outp feedback_on}
    mos cf_out_p_n2 nfet_01v8_lvt 56.730 6.500 {5 0.15 1} sd0 g0 {outp cf_bottom_p feedback_on}
    mos cf_out_n_n1 nfet_01v8_lvt 65.140 6.500 {5 0.15 1} sd0 g0 {outn cf_bottom_n feedback_on}
    mos cf_out_n_n2 nfet_01v8_lvt 66.220 6.500 {5 0.15 1} sd0 g0 {cf_bottom_n outn feedback_on}
    mos cf_vcm_p_n1 nfet_01v8_lvt 53.440 6.500 {1 0.15 1} sd0 g0 {cf_bottom_p vcm clr}
    mos cf_vcm_n_n1 nfet_01v8_lvt 68.430 6.500 {1 0.15 1} sd0 g0 {vcm cf_bottom_n clr}
    tap tn0_0 p 0.600 6.500 1.0
    stub tn0_0 a sd0 vss
    tap tn0_2 p 12.100 6.500 1.0
    stub tn0_2 a sd0 vss
    tap tn0_4 p 25.980 6.500 1.0
    stub tn0_4 a sd0 vss
    tap tn0_6 p 37.280 6.500 1.0
    stub tn0_6 a sd0 vss
    tap tn0_8 p 49.970 6.500 1.0
    stub tn0_8 a sd0 vss
    tap tna0 p 61.090 6.500 1.0
    stub tna0 a sd0 vss
    tap tnl0 p 52.240 6.500 1.0
    stub tnl0 a sd0 vss
    tap tnr0 p 69.940 6.500 1.0
    stub tnr0 a sd0 vss

    # row 1, pfet
    mos Mp8 pfet_01v8 1.370 24.420 {1 0.15 1} sd1 g1 {clear_b vdd clear}
    mos Mp10 pfet_01v8 2.960 24.420 {1 0.15 1} sd1 g1 {code1_b vdd code1}
    mos Mp12 pfet_01v8 4.550 24.420 {1 0.15 1} sd1 g1 {code0_b vdd code0}
    mos Mp2 pfet_01v8 6.140 24.420 {1 0.15 1} sd1 g1 {track_b vdd track}
    mos Mp28 pfet_01v8 7.730 24.420 {1 0.15 1} sd1 g1 {amp_high_b vdd amp}
    mos Mp29 pfet_01v8 9.120 24.420 {1 0.15 1} sd1 g1 {amp_high_b vdd code1}
    mos Mp30 pfet_01v8 10.510 24.420 {1 0.15 1} sd1 g1 {amp_high_b vdd code0_b}
    mos Mp31 pfet_01v8 12.870 24.420 {3 0.15 1} sd1 g1 {amp_high amp_high_s1 amp_b}
    mos Mp32 pfet_01v8 14.260 24.420 {3 0.15 1} sd1 g1 {amp_high_s1 amp_high_s2 code1_b}
    mos Mp33 pfet_01v8 15.650 24.420 {3 0.15 1} sd1 g1 {amp_high_s2 vdd code0}
    mos Mp48 pfet_01v8 17.240 24.420 {1 0.15 1} sd1 g1 {amp_low_b vdd amp}
    mos Mp49 pfet_01v8 18.630 24.420 {1 0.15 1} sd1 g1 {amp_low_b vdd code1_b}
    mos Mp50 pfet_01v8 20.020 24.420 {1 0.15 1} sd1 g1 {amp_low_b vdd code0_b}
    mos Mp51 pfet_01v8 21.610 24.420 {3 0.15 1} sd1 g1 {amp_low amp_low_s1 amp_b}
    mos Mp52 pfet_01v8 23.000 24.420 {3 0.15 1} sd1 g1 {amp_low_s1 amp_low_s2 code1}
    mos Mp53 pfet_01v8 24.390 24.420 {3 0.15 1} sd1 g1 {amp_low_s2 vdd code0}
    mos Mp19 pfet_01v8 26.750 24.420 {2 0.15 1} sd1 g1 {amp_or_samp_b amp_or_samp_b_s1 amp}
    mos Mp20 pfet_01v8 28.140 24.420 {2 0.15 1} sd1 g1 {amp_or_samp_b_s1 vdd samp}
    mos Mp24 pfet_01v8 29.730 24.420 {1 0.15 1} sd1 g1 {amp_or_samp vdd amp_or_samp_b}
    mos Mp59 pfet_01v8 31.320 24.420 {1 0.15 1} sd1 g1 {clr_b vdd clear}
    mos Mp60 pfet_01v8 32.710 24.420 {1 0.15 1} sd1 g1 {clr_b vdd track_b}
    mos Mp61 pfet_01v8 34.300 24.420 {2 0.15 1} sd1 g1 {clr clr_s1 clear_b}
    mos Mp62 pfet_01v8 35.690 24.420 {2 0.15 1} sd1 g1 {clr_s1 vdd track}
    mos Mp67 pfet_01v8 38.050 24.420 {1.6 0.15 1} sd1 g1 {input_on_b vdd phi2}
    mos Mp68 pfet_01v8 39.440 24.420 {1.6 0.15 1} sd1 g1 {input_on_b vdd track}
    mos Mp69 pfet_01v8 41.030 24.420 {1.6 0.15 1} sd1 g1 {input_on input_on_s1 phi2_b}
    mos Mp70 pfet_01v8 42.420 24.420 {1.6 0.15 1} sd1 g1 {input_on_s1 vdd track_b}
    mos Mp95 pfet_01v8 44.010 24.420 {0.8 0.15 1} sd1 g1 {feedback_on_b vdd phi2}
    mos Mp96 pfet_01v8 45.400 24.420 {0.8 0.15 1} sd1 g1 {feedback_on_b vdd amp_or_samp}
    mos Mp97 pfet_01v8 46.990 24.420 {1.2 0.15 1} sd1 g1 {feedback_on feedback_on_s1 phi2_b}
    mos Mp98 pfet_01v8 48.380 24.420 {1.2 0.15 1} sd1 g1 {feedback_on_s1 vdd amp_or_samp_b}
    mos in_cf_p_p pfet_01v8_lvt 58.660 24.420 {6 0.35 2} sd1 g1 {inp cf_bottom_p input_on_b}
    mos in_cf_n_p pfet_01v8_lvt 62.010 24.420 {6 0.35 2} sd1 g1 {inn cf_bottom_n input_on_b}
    mos cf_out_p_p pfet_01v8_lvt 54.950 24.420 {5 0.35 4} sd1 g1 {outp cf_bottom_p feedback_on_b}
    mos cf_out_n_p pfet_01v8_lvt 64.440 24.420 {5 0.35 4} sd1 g1 {outn cf_bottom_n feedback_on_b}
    mos cf_vcm_p_p pfet_01v8_lvt 53.160 24.420 {2 0.35 1} sd1 g1 {vcm cf_bottom_p clr_b}
    mos cf_vcm_n_p pfet_01v8_lvt 68.150 24.420 {2 0.35 1} sd1 g1 {vcm cf_bottom_n clr_b}
    tap tp0_1 n 0.600 24.420 1.0
    stub tp0_1 a sd1 vdd
    tap tp0_3 n 12.100 24.420 1.0
    stub tp0_3 a sd1 vdd
    tap tp0_5 n 25.980 24.420 1.0
    stub tp0_5 a sd1 vdd
    tap tp0_7 n 37.280 24.420 1.0
    stub tp0_7 a sd1 vdd
    tap tp0_9 n 49.970 24.420 1.0
    stub tp0_9 a sd1 vdd
    tap tpa0 n 61.090 24.420 1.0
    stub tpa0 a sd1 vdd
    tap tpl0 n 52.240 24.420 1.0
    stub tpl0 a sd1 vdd
    tap tpr0 n 69.940 24.420 1.0
    stub tpr0 a sd1 vdd
    rect nwell 0.3 24.020 80.000 31.630

    # row 2, nfet
    mos Mn101 nfet_01v8 1.370 43.580 {0.8 0.15 1} sd2 g2 {sample_on_b sample_on_b_s1 phi2}
    mos Mn102 nfet_01v8 2.450 43.580 {0.8 0.15 1} sd2 g2 {sample_on_b_s1 vss samp}
    mos Mn107 nfet_01v8 4.350 43.580 {0.42 0.15 1} sd2 g2 {sample_on vss phi2_b}
    mos Mn108 nfet_01v8 5.430 43.580 {0.42 0.15 1} sd2 g2 {sample_on vss samp_b}
    mos Mn109 nfet_01v8 7.330 43.580 {0.8 0.15 1} sd2 g2 {dac_high_on_b dac_high_on_b_s1 phi2}
    mos Mn110 nfet_01v8 8.410 43.580 {0.8 0.15 1} sd2 g2 {dac_high_on_b_s1 vss amp_high}
    mos Mn115 nfet_01v8 11.080 43.580 {0.42 0.15 1} sd2 g2 {dac_high_on vss phi2_b}
    mos Mn116 nfet_01v8 12.160 43.580 {0.42 0.15 1} sd2 g2 {dac_high_on vss amp_high_b}
    mos Mn129 nfet_01v8 14.060 43.580 {0.8 0.15 1} sd2 g2 {dac_low_on_b dac_low_on_b_s1 phi2}
    mos Mn130 nfet_01v8 15.140 43.580 {0.8 0.15 1} sd2 g2 {dac_low_on_b_s1 vss amp_low}
    mos Mn135 nfet_01v8 17.040 43.580 {0.42 0.15 1} sd2 g2 {dac_low_on vss phi2_b}
    mos Mn136 nfet_01v8 18.120 43.580 {0.42 0.15 1} sd2 g2 {dac_low_on vss amp_low_b}
    mos in_cs_p_n1 nfet_01v8_lvt 58.720 43.580 {3 0.15 1} sd2 g2 {cs_bottom_p inp input_on}
    mos in_cs_p_n2 nfet_01v8_lvt 59.800 43.580 {3 0.15 1} sd2 g2 {inp cs_bottom_p input_on}
    mos in_cs_n_n1 nfet_01v8_lvt 62.070 43.580 {3 0.15 1} sd2 g2 {inn cs_bottom_n input_on}
    mos in_cs_n_n2 nfet_01v8_lvt 63.150 43.580 {3 0.15 1} sd2 g2 {cs_bottom_n inn input_on}
    mos cs_out_p_n1 nfet_01v8_lvt 55.650 43.580 {5 0.15 1} sd2 g2 {cs_bottom_p outp sample_on}
    mos cs_out_p_n2 nfet_01v8_lvt 56.730 43.580 {5 0.15 1} sd2 g2 {outp cs_bottom_p sample_on}
    mos cs_out_n_n1 nfet_01v8_lvt 65.140 43.580 {5 0.15 1} sd2 g2 {outn cs_bottom_n sample_on}
    mos cs_out_n_n2 nfet_01v8_lvt 66.220 43.580 {5 0.15 1} sd2 g2 {cs_bottom_n outn sample_on}
    mos dac_high_p_n1 nfet_01v8_lvt 51.940 43.580 {5 0.15 1} sd2 g2 {cs_bottom_p vrefp dac_high_on}
    mos dac_high_p_n2 nfet_01v8_lvt 53.020 43.580 {5 0.15 1} sd2 g2 {vrefp cs_bottom_p dac_high_on}
    mos dac_high_n_n1 nfet_01v8_lvt 68.850 43.580 {5 0.15 1} sd2 g2 {vrefn cs_bottom_n dac_high_on}
    mos dac_high_n_n2 nfet_01v8_lvt 69.930 43.580 {5 0.15 1} sd2 g2 {cs_bottom_n vrefn dac_high_on}
    mos dac_mid_p_n1 nfet_01v8_lvt 48.230 43.580 {5 0.15 1} sd2 g2 {cs_bottom_p vcm dac_mid_on}
    mos dac_mid_p_n2 nfet_01v8_lvt 49.310 43.580 {5 0.15 1} sd2 g2 {vcm cs_bottom_p dac_mid_on}
    mos dac_mid_n_n1 nfet_01v8_lvt 72.560 43.580 {5 0.15 1} sd2 g2 {vcm cs_bottom_n dac_mid_on}
    mos dac_mid_n_n2 nfet_01v8_lvt 73.640 43.580 {5 0.15 1} sd2 g2 {cs_bottom_n vcm dac_mid_on}
    mos dac_low_p_n1 nfet_01v8_lvt 44.520 43.580 {5 0.15 1} sd2 g2 {cs_bottom_p vrefn dac_low_on}
    mos dac_low_p_n2 nfet_01v8_lvt 45.600 43.580 {5 0.15 1} sd2 g2 {vrefn cs_bottom_p dac_low_on}
    mos dac_low_n_n1 nfet_01v8_lvt 76.270 43.580 {5 0.15 1} sd2 g2 {vrefp cs_bottom_n dac_low_on}
    mos dac_low_n_n2 nfet_01v8_lvt 77.350 43.580 {5 0.15 1} sd2 g2 {cs_bottom_n vrefp dac_low_on}
    tap tn1_10 p 0.600 43.580 1.0
    stub tn1_10 a sd2 vss
    tap tn1_12 p 10.310 43.580 1.0
    stub tn1_12 a sd2 vss
    tap tna1 p 61.090 43.580 1.0
    stub tna1 a sd2 vss
    tap tnl1 p 42.900 43.580 1.0
    stub tnl1 a sd2 vss
    tap tnr1 p 79.280 43.580 1.0
    stub tnr1 a sd2 vss

    # row 3, pfet
    mos Mp103 pfet_01v8 1.370 60.800 {0.8 0.15 1} sd3 g3 {sample_on_b vdd phi2}
    mos Mp104 pfet_01v8 2.760 60.800 {0.8 0.15 1} sd3 g3 {sample_on_b vdd samp}
    mos Mp105 pfet_01v8 4.350 60.800 {1.2 0.15 1} sd3 g3 {sample_on sample_on_s1 phi2_b}
    mos Mp106 pfet_01v8 5.740 60.800 {1.2 0.15 1} sd3 g3 {sample_on_s1 vdd samp_b}
    mos Mp111 pfet_01v8 7.330 60.800 {0.8 0.15 1} sd3 g3 {dac_high_on_b vdd phi2}
    mos Mp112 pfet_01v8 8.720 60.800 {0.8 0.15 1} sd3 g3 {dac_high_on_b vdd amp_high}
    mos Mp113 pfet_01v8 11.080 60.800 {1.2 0.15 1} sd3 g3 {dac_high_on dac_high_on_s1 phi2_b}
    mos Mp114 pfet_01v8 12.470 60.800 {1.2 0.15 1} sd3 g3 {dac_high_on_s1 vdd amp_high_b}
    mos Mp131 pfet_01v8 14.060 60.800 {0.8 0.15 1} sd3 g3 {dac_low_on_b vdd phi2}
    mos Mp132 pfet_01v8 15.450 60.800 {0.8 0.15 1} sd3 g3 {dac_low_on_b vdd amp_low}
    mos Mp133 pfet_01v8 17.040 60.800 {1.2 0.15 1} sd3 g3 {dac_low_on dac_low_on_s1 phi2_b}
    mos Mp134 pfet_01v8 18.430 60.800 {1.2 0.15 1} sd3 g3 {dac_low_on_s1 vdd amp_low_b}
    mos in_cs_p_p pfet_01v8_lvt 58.660 60.800 {6 0.35 2} sd3 g3 {inp cs_bottom_p input_on_b}
    mos in_cs_n_p pfet_01v8_lvt 62.010 60.800 {6 0.35 2} sd3 g3 {inn cs_bottom_n input_on_b}
    mos cs_out_p_p pfet_01v8_lvt 54.950 60.800 {5 0.35 4} sd3 g3 {outp cs_bottom_p sample_on_b}
    mos cs_out_n_p pfet_01v8_lvt 64.440 60.800 {5 0.35 4} sd3 g3 {outn cs_bottom_n sample_on_b}
    mos dac_high_p_p pfet_01v8_lvt 51.240 60.800 {5 0.35 4} sd3 g3 {vrefp cs_bottom_p dac_high_on_b}
    mos dac_high_n_p pfet_01v8_lvt 68.150 60.800 {5 0.35 4} sd3 g3 {vrefn cs_bottom_n dac_high_on_b}
    mos dac_mid_p_p pfet_01v8_lvt 47.530 60.800 {5 0.35 4} sd3 g3 {vcm cs_bottom_p dac_mid_on_b}
    mos dac_mid_n_p pfet_01v8_lvt 71.860 60.800 {5 0.35 4} sd3 g3 {vcm cs_bottom_n dac_mid_on_b}
    mos dac_low_p_p pfet_01v8_lvt 43.820 60.800 {5 0.35 4} sd3 g3 {vrefn cs_bottom_p dac_low_on_b}
    mos dac_low_n_p pfet_01v8_lvt 75.570 60.800 {5 0.35 4} sd3 g3 {vrefp cs_bottom_n dac_low_on_b}
    tap tp1_11 n 0.600 60.800 1.0
    stub tp1_11 a sd3 vdd
    tap tp1_13 n 10.310 60.800 1.0
    stub tp1_13 a sd3 vdd
    tap tpa1 n 61.090 60.800 1.0
    stub tpa1 a sd3 vdd
    tap tpl1 n 42.900 60.800 1.0
    stub tpl1 a sd3 vdd
    tap tpr1 n 79.280 60.800 1.0
    stub tpr1 a sd3 vdd
    rect nwell 0.3 60.400 80.000 68.010

    # row 4, nfet
    mos Mn3 nfet_01v8 1.370 76.460 {0.5 0.15 1} sd4 g4 {samp_b vss samp}
    mos Mn5 nfet_01v8 2.960 76.460 {0.5 0.15 1} sd4 g4 {amp_b vss amp}
    mos Mn15 nfet_01v8 4.550 76.460 {0.5 0.15 1} sd4 g4 {track_or_samp_b vss track}
    mos Mn16 nfet_01v8 5.630 76.460 {0.5 0.15 1} sd4 g4 {track_or_samp_b vss samp}
    mos Mn17 nfet_01v8 7.530 76.460 {0.5 0.15 1} sd4 g4 {track_or_samp vss track_or_samp_b}
    mos Mn37 nfet_01v8 9.120 76.460 {1 0.15 1} sd4 g4 {amp_mid_b amp_mid_b_s1 amp}
    mos Mn38 nfet_01v8 10.200 76.460 {1 0.15 1} sd4 g4 {amp_mid_b_s1 vss code0}
    mos Mn43 nfet_01v8 12.870 76.460 {0.5 0.15 1} sd4 g4 {amp_mid vss amp_b}
    mos Mn44 nfet_01v8 13.950 76.460 {0.5 0.15 1} sd4 g4 {amp_mid vss code0_b}
    mos Mn117 nfet_01v8 15.850 76.460 {0.8 0.15 1} sd4 g4 {dac_mid_on_b dac_mid_on_b_s1 phi2}
    mos Mn118 nfet_01v8 16.930 76.460 {0.8 0.15 1} sd4 g4 {dac_mid_on_b_s1 vss amp_mid}
    mos Mn119 nfet_01v8 18.010 76.460 {0.42 0.15 1} sd4 g4 {dac_mid_on_b vss clr}
    mos Mn123 nfet_01v8 20.220 76.460 {0.42 0.15 1} sd4 g4 {dac_mid_on dac_mid_on_s1 phi2_b}
    mos Mn124 nfet_01v8 21.300 76.460 {0.42 0.15 1} sd4 g4 {dac_mid_on dac_mid_on_s1 amp_mid_b}
    mos Mn125 nfet_01v8 22.380 76.460 {0.42 0.15 1} sd4 g4 {dac_mid_on_s1 vss clr_b}
    mos Mn85 nfet_01v8 25.360 76.460 {0.8 0.15 1} sd4 g4 {loop_on_b loop_on_b_s1 phi2}
    mos Mn86 nfet_01v8 26.440 76.460 {0.8 0.15 1} sd4 g4 {loop_on_b_s1 vss amp}
    mos Mn91 nfet_01v8 28.340 76.460 {0.42 0.15 1} sd4 g4 {loop_on vss phi2_b}
    mos Mn92 nfet_01v8 29.420 76.460 {0.42 0.15 1} sd4 g4 {loop_on vss amp_b}
    mos Mn73 nfet_01v8 31.320 76.460 {0.5 0.15 1} sd4 g4 {top_vcm_on_b top_vcm_on_b_s1 phi2e}
    mos Mn74 nfet_01v8 32.400 76.460 {0.5 0.15 1} sd4 g4 {top_vcm_on_b_s1 vss track_or_samp}
    mos Mn75 nfet_01v8 33.480 76.460 {0.42 0.15 1} sd4 g4 {top_vcm_on_b vss clr}
    mos Mn79 nfet_01v8 36.460 76.460 {0.42 0.15 1} sd4 g4 {top_vcm_on top_vcm_on_s1 phi2e_b}
    mos Mn80 nfet_01v8 37.540 76.460 {0.42 0.15 1} sd4 g4 {top_vcm_on top_vcm_on_s1 track_or_samp_b}
    mos Mn81 nfet_01v8 38.620 76.460 {0.42 0.15 1} sd4 g4 {top_vcm_on_s1 vss clr_b}
    mos top_amp_p_n1 nfet_01v8_lvt 58.080 76.460 {5 0.15 1} sd4 g4 {top_p sump loop_on}
    mos top_amp_p_n2 nfet_01v8_lvt 59.160 76.460 {5 0.15 1} sd4 g4 {sump top_p loop_on}
    mos top_amp_n_n1 nfet_01v8_lvt 62.710 76.460 {5 0.15 1} sd4 g4 {sumn top_n loop_on}
    mos top_amp_n_n2 nfet_01v8_lvt 63.790 76.460 {5 0.15 1} sd4 g4 {top_n sumn loop_on}
    mos top_vcm_p_n1 nfet_01v8_lvt 55.010 76.460 {3 0.15 1} sd4 g4 {top_p vcm top_vcm_on}
    mos top_vcm_p_n2 nfet_01v8_lvt 56.090 76.460 {3 0.15 1} sd4 g4 {vcm top_p top_vcm_on}
    mos top_vcm_n_n1 nfet_01v8_lvt 65.780 76.460 {3 0.15 1} sd4 g4 {vcm top_n top_vcm_on}
    mos top_vcm_n_n2 nfet_01v8_lvt 66.860 76.460 {3 0.15 1} sd4 g4 {top_n vcm top_vcm_on}
    tap tn2_14 p 0.600 76.460 1.0
    stub tn2_14 a sd4 vss
    tap tn2_16 p 12.100 76.460 1.0
    stub tn2_16 a sd4 vss
    tap tn2_18 p 24.590 76.460 1.0
    stub tn2_18 a sd4 vss
    tap tn2_20 p 35.690 76.460 1.0
    stub tn2_20 a sd4 vss
    tap tna2 p 61.090 76.460 1.0
    stub tna2 a sd4 vss
    tap tnl2 p 54.030 76.460 1.0
    stub tnl2 a sd4 vss
    tap tnr2 p 68.150 76.460 1.0
    stub tnr2 a sd4 vss

    # row 5, pfet
    mos Mp4 pfet_01v8 1.370 95.080 {1 0.15 1} sd5 g5 {samp_b vdd samp}
    mos Mp6 pfet_01v8 2.960 95.080 {1 0.15 1} sd5 g5 {amp_b vdd amp}
    mos Mp13 pfet_01v8 4.550 95.080 {2 0.15 1} sd5 g5 {track_or_samp_b track_or_samp_b_s1 track}
    mos Mp14 pfet_01v8 5.940 95.080 {2 0.15 1} sd5 g5 {track_or_samp_b_s1 vdd samp}
    mos Mp18 pfet_01v8 7.530 95.080 {1 0.15 1} sd5 g5 {track_or_samp vdd track_or_samp_b}
    mos Mp39 pfet_01v8 9.120 95.080 {1 0.15 1} sd5 g5 {amp_mid_b vdd amp}
    mos Mp40 pfet_01v8 10.510 95.080 {1 0.15 1} sd5 g5 {amp_mid_b vdd code0}
    mos Mp41 pfet_01v8 12.870 95.080 {2 0.15 1} sd5 g5 {amp_mid amp_mid_s1 amp_b}
    mos Mp42 pfet_01v8 14.260 95.080 {2 0.15 1} sd5 g5 {amp_mid_s1 vdd code0_b}
    mos Mp120 pfet_01v8 15.850 95.080 {0.8 0.15 1} sd5 g5 {dac_mid_on_b dac_mid_on_b_s2 phi2}
    mos Mp121 pfet_01v8 17.240 95.080 {0.8 0.15 1} sd5 g5 {dac_mid_on_b dac_mid_on_b_s2 amp_mid}
    mos Mp122 pfet_01v8 18.630 95.080 {0.8 0.15 1} sd5 g5 {dac_mid_on_b_s2 vdd clr}
    mos Mp126 pfet_01v8 20.220 95.080 {1.2 0.15 1} sd5 g5 {dac_mid_on dac_mid_on_s2 phi2_b}
    mos Mp127 pfet_01v8 21.610 95.080 {1.2 0.15 1} sd5 g5 {dac_mid_on_s2 vdd amp_mid_b}
    mos Mp128 pfet_01v8 23.000 95.080 {0.6 0.15 1} sd5 g5 {dac_mid_on vdd clr_b}
    mos Mp87 pfet_01v8 25.360 95.080 {0.8 0.15 1} sd5 g5 {loop_on_b vdd phi2}
    mos Mp88 pfet_01v8 26.750 95.080 {0.8 0.15 1} sd5 g5 {loop_on_b vdd amp}
    mos Mp89 pfet_01v8 28.340 95.080 {1.2 0.15 1} sd5 g5 {loop_on loop_on_s1 phi2_b}
    mos Mp90 pfet_01v8 29.730 95.080 {1.2 0.15 1} sd5 g5 {loop_on_s1 vdd amp_b}
    mos Mp76 pfet_01v8 31.320 95.080 {0.8 0.15 1} sd5 g5 {top_vcm_on_b top_vcm_on_b_s2 phi2e}
    mos Mp77 pfet_01v8 32.710 95.080 {0.8 0.15 1} sd5 g5 {top_vcm_on_b top_vcm_on_b_s2 track_or_samp}
    mos Mp78 pfet_01v8 34.100 95.080 {0.8 0.15 1} sd5 g5 {top_vcm_on_b_s2 vdd clr}
    mos Mp82 pfet_01v8 36.460 95.080 {0.8 0.15 1} sd5 g5 {top_vcm_on top_vcm_on_s2 phi2e_b}
    mos Mp83 pfet_01v8 37.850 95.080 {0.8 0.15 1} sd5 g5 {top_vcm_on_s2 vdd track_or_samp_b}
    mos Mp84 pfet_01v8 39.240 95.080 {0.42 0.15 1} sd5 g5 {top_vcm_on vdd clr_b}
    mos top_amp_p_p pfet_01v8_lvt 57.380 95.080 {5 0.35 4} sd5 g5 {sump top_p loop_on_b}
    mos top_amp_n_p pfet_01v8_lvt 62.010 95.080 {5 0.35 4} sd5 g5 {sumn top_n loop_on_b}
    mos top_vcm_p_p pfet_01v8_lvt 54.950 95.080 {6 0.35 2} sd5 g5 {vcm top_p top_vcm_on_b}
    mos top_vcm_n_p pfet_01v8_lvt 65.720 95.080 {6 0.35 2} sd5 g5 {vcm top_n top_vcm_on_b}
    tap tp2_15 n 0.600 95.080 1.0
    stub tp2_15 a sd5 vdd
    tap tp2_17 n 12.100 95.080 1.0
    stub tp2_17 a sd5 vdd
    tap tp2_19 n 24.590 95.080 1.0
    stub tp2_19 a sd5 vdd
    tap tp2_21 n 35.690 95.080 1.0
    stub tp2_21 a sd5 vdd
    tap tpa2 n 61.090 95.080 1.0
    stub tpa2 a sd5 vdd
    tap tpl2 n 54.030 95.080 1.0
    stub tpl2 a sd5 vdd
    tap tpr2 n 68.150 95.080 1.0
    stub tpr2 a sd5 vdd
    rect nwell 0.3 94.680 80.000 102.290

    # spines
    spine sump 58.100 {sd4 sd5}
    spine sumn 64.500 {sd4 sd5}
    spine outp 54.900 {sd0 sd1 sd2 sd3}
    spine outn 67.700 {sd0 sd1 sd2 sd3}
    spine top_p 57.300 {sd4 sd5}
    spine top_n 65.300 {sd4 sd5}
    spine cs_bottom_p 52.500 {sd2 sd3}
    spine cs_bottom_n 70.100 {sd2 sd3}
    spine cf_bottom_p 57.300 {sd0 sd1}
    spine cf_bottom_n 65.300 {sd0 sd1}
    spine vss 25.300 {sd0 sd2 sd4}
    spine vdd 26.100 {sd1 sd3 sd5}
    spine amp 15.700 {g0 g1 g4 g5}
    spine amp_b 16.500 {g0 g1 sd4 g4 sd5 g5}
    spine amp_high 12.500 {sd0 sd1 g2 g3}
    spine amp_high_b 10.100 {sd0 sd1 g2 g3}
    spine amp_low 20.500 {sd0 sd1 g2 g3}
    spine amp_low_b 18.900 {sd0 sd1 g2 g3}
    spine amp_mid 14.900 {sd4 g4 sd5 g5}
    spine amp_mid_b 14.100 {sd4 g4 sd5 g5}
    spine amp_or_samp 38.100 {sd0 g0 sd1 g1}
    spine amp_or_samp_b 34.100 {sd0 g0 sd1 g1}
    spine clear 17.300 {g0 g1}
    spine clear_b 18.100 {sd0 g0 sd1 g1}
    spine clr 37.300 {sd0 g0 sd1 g4 g5}
    spine clr_b 38.900 {sd0 sd1 g1 g4 g5}
    spine code0 13.300 {g0 g1 g4 g5}
    spine code0_b 11.700 {sd0 g0 sd1 g1 g4 g5}
    spine code1 10.900 {g0 g1}
    spine code1_b 14.100 {sd0 g0 sd1 g1}
    spine dac_high_on 39.700 {sd2 g2 sd3}
    spine dac_high_on_b 29.300 {sd2 sd3 g3}
    spine dac_low_on 42.100 {sd2 g2 sd3}
    spine dac_low_on_b 33.300 {sd2 sd3 g3}
    spine dac_mid_on 41.300 {g2 sd4 sd5}
    spine dac_mid_on_b 31.700 {g3 sd4 sd5}
    spine feedback_on 42.100 {sd0 g0 sd1}
    spine feedback_on_b 41.300 {sd0 sd1 g1}
    spine inn 62.900 {sd0 sd1 sd2 sd3}
    spine inp 59.700 {sd0 sd1 sd2 sd3}
    spine input_on 40.500 {sd0 g0 sd1 g2}
    spine input_on_b 36.500 {sd0 sd1 g1 g3}
    spine loop_on 42.100 {sd4 g4 sd5}
    spine loop_on_b 40.500 {sd4 sd5 g5}
    spine phi2 21.300 {g0 g1 g2 g3 g4 g5}
    spine phi2_b 24.500 {g0 g1 g2 g3 g4 g5}
    spine phi2e 32.500 {g4 g5}
    spine phi2e_b 36.500 {g4 g5}
    spine samp 9.300 {g0 g1 g2 g3 g4 g5}
    spine samp_b 3.700 {g2 g3 sd4 sd5}
    spine sample_on 35.700 {sd2 g2 sd3}
    spine sample_on_b 26.900 {sd2 sd3 g3}
    spine top_vcm_on 39.700 {sd4 g4 sd5}
    spine top_vcm_on_b 38.100 {sd4 sd5 g5}
    spine track 22.100 {g0 g1 g4 g5}
    spine track_b 27.700 {sd0 g0 sd1 g1}
    spine track_or_samp 19.700 {sd4 g4 sd5 g5}
    spine track_or_samp_b 17.300 {sd4 g4 sd5 g5}
    spine vcm 61.300 {sd0 sd1 sd2 sd3 sd4 sd5}
    spine vrefn 57.300 {sd2 sd3}
    spine vrefp 65.300 {sd2 sd3}

    # ports
    extend sd5 top_p 80.100
    extend sd5 top_n 80.100
    extend sd3 cs_bottom_p 80.100
    extend sd3 cs_bottom_n 80.100
    extend sd1 cf_bottom_p 80.100
    extend sd1 cf_bottom_n 80.100
    extend sd1 inp 0.200
    extend sd0 inn 0.200
    extend sd3 vrefp 0.200
    extend sd3 vrefn 0.200
    extend sd3 vcm 0.200
    extend g2 phi2 0.200
    extend g2 phi2_b 0.200
    extend g4 phi2e 0.200
    extend g4 phi2e_b 0.200
    extend g4 track 0.200
    extend g4 amp 0.200
    extend g4 samp 0.200
    extend g0 clear 0.200
    extend g0 code1 0.200
    extend g0 code0 0.200
    extend sd1 vdd 0.200
    extend sd0 vss 0.200
    foreach channel {sd0 g0 sd1 g1 sd2 g2 sd3 g3 sd4 g4 sd5 g5} { tracks $channel }
    rect m3 57.900 93.780 58.300 108.640
    rect m3 64.300 91.680 64.700 108.640
    rect m3 54.700 59.500 55.100 108.640
    rect m3 67.500 56.000 67.900 108.640
    port_label top_p m2 80.200 [track_y sd5 top_p]
    port_label top_n m2 80.200 [track_y sd5 top_n]
    port_label cs_bottom_p m2 80.200 [track_y sd3 cs_bottom_p]
    port_label cs_bottom_n m2 80.200 [track_y sd3 cs_bottom_n]
    port_label cf_bottom_p m2 80.200 [track_y sd1 cf_bottom_p]
    port_label cf_bottom_n m2 80.200 [track_y sd1 cf_bottom_n]
    port_label inp m2 0.100 [track_y sd1 inp]
    port_label inn m2 0.100 [track_y sd0 inn]
    port_label vrefp m2 0.100 [track_y sd3 vrefp]
    port_label vrefn m2 0.100 [track_y sd3 vrefn]
    port_label vcm m2 0.100 [track_y sd3 vcm]
    port_label phi2 m2 0.100 [track_y g2 phi2]
    port_label phi2_b m2 0.100 [track_y g2 phi2_b]
    port_label phi2e m2 0.100 [track_y g4 phi2e]
    port_label phi2e_b m2 0.100 [track_y g4 phi2e_b]
    port_label track m2 0.100 [track_y g4 track]
    port_label amp m2 0.100 [track_y g4 amp]
    port_label samp m2 0.100 [track_y g4 samp]
    port_label clear m2 0.100 [track_y g0 clear]
    port_label code1 m2 0.100 [track_y g0 code1]
    port_label code0 m2 0.100 [track_y g0 code0]
    port_label vdd m2 0.100 [track_y sd1 vdd]
    port_label vss m2 0.100 [track_y sd0 vss]
    port_label sump m3 58.100 108.540
    port_label sumn m3 64.500 108.540
    port_label outp m3 54.900 108.540
    port_label outn m3 67.700 108.540
}

# common-centroid array of the sixteen capacitor units, cell mdac_caps

proc draw_caps {} {
    begin_cell mdac_caps
}

# the core: array in the middle, a bank on each side, ota above, cell mdac

proc draw_mdac {} {
    begin_cell mdac
}

if {![info exists parts]} { set parts {ota bank caps mdac} }
foreach part $parts { draw_$part }
if {![info exists keep_open]} { quit -noprompt }
