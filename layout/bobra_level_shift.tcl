# BOBRA level shifter layout

source [file join [file dirname [info script]] helpers.tcl]

set cell bobra_level_shift
set output build/layout

# A device is {instance kind w l left gate right}, with the nets of its left strip, its gate and
# its right strip. Kinds hvn and hvp are thick oxide, lvn and lvp core devices. Every device has one
# finger. A segment is {body well devices}: its devices share one tie rail on the body net, and a
# segment with a well gets an n-well of its own.

# thick-oxide pMOS over the VDD rail, facing up to the top channel
# The two 20 um devices fill a row of their own, and their four nets are all that the row needs.
set row_upper {
    {VDD 1 {
        {xabsentkeep hvp 0.5 20 ABSENT ABSENTB VDD}
        {xabsentinvp hvp 0.5 20 VDD ABSENT ABSENTB}
    }}
}

# thick-oxide pMOS under the VDD rail, facing down to the middle channel
# The latch loads sit together, each next to the load or header that shares a net with it.
set row_lower {
    {VDD 1 {
        {xabsentcap hvp 6 6 VDD ABSENT VDD}
        {xforcecap hvp 4 4 VDD FORCE VDD}
        {xforcep hvp 0.5 1 FORCE ABSENTB VDD}
        {xenload1 hvp 0.5 1 VDD EN_HV ENB_HV}
        {xenload2 hvp 0.5 1 EN_HV ENB_HV VDD}
        {xrangehead hvp 0.5 10 VDD ENB_HV RANGEHEAD}
        {xrangeload1 hvp 0.5 1 RANGEHEAD RANGE_HV RANGEB_HV}
        {xrangeload2 hvp 0.5 1 RANGE_HV RANGEB_HV RANGEHEAD}
    }}
}

# thick-oxide nMOS over the VSS rail, facing up to the middle channel
# The sense and the force chain come first, then the EN and RANGE pull-downs in the order of their
# outputs. The down-shifter's thick-oxide devices end the row, each pMOS in the well of its body, so
# WAKE_HV stays short on its way to the top edge.
set row_middle {
    {VSS 0 {
        {xabsentclear hvn 2 1 ABSENT VDDL VSS}
        {xabsentinvn hvn 1 1 VSS ABSENT ABSENTB}
        {xabsentbcap hvn 2 2 VSS ABSENTB VSS}
        {xforcen hvn 0.5 1 VSS ABSENTB FORCE}
        {xenforce hvn 1 0.5 VSS FORCE EN_HV}
        {xenpull2 hvn 4 0.5 EN_HV ENLOWB VSS}
        {xenpermit hvn 4 0.5 VSS ABSENTB ENPERMIT}
        {xenpull1 hvn 4 0.5 ENPERMIT EN ENB_HV}
        {xrangeoff1 hvn 0.5 1 VSS ENB_HV RANGEB_HV}
        {xrangepull1 hvn 4 0.5 RANGEB_HV RANGE VSS}
        {xrangepull2 hvn 4 0.5 VSS RANGELOWB RANGE_HV}
        {xrangeoff2 hvn 0.5 1 RANGE_HV ENB_HV VSS}
        {xwaken hvn 0.5 2 VSS WAKE_HV WAKELOWB}
    }}
    {VDDL 1 {
        {xwakep hvp 1 2 WAKELOWB WAKE_HV VDDL}
    }}
    {WAKELOWB 1 {
        {xwakecap hvp 8 8 WAKELOWB VDDL WAKELOWB}
    }}
}

# core devices on VDDL, facing down to the bottom channel at the logic edge
set row_logic {
    {VDDL 1 {
        {xenp lvp 0.5 0.13 VDDL EN ENLOWB}
        {xrangep lvp 0.5 0.13 VDDL RANGE RANGELOWB}
        {xwakeoutp lvp 2 1 VDDL WAKELOWB WAKE}
    }}
    {VSS 0 {
        {xenn lvn 0.3 0.13 VSS EN ENLOWB}
        {xrangen lvn 0.3 0.13 VSS RANGE RANGELOWB}
        {xwakeoutn lvn 1 1 VSS WAKELOWB WAKE}
    }}
}

# track order of each channel, from the bottom
# In the middle channel the logic nets lie next to the nMOS gates that they drive, the hv outputs
# next to the pMOS loads, and the nets that stay still while armed lie between the two groups.
set order_bottom {WAKE VDDL WAKELOWB RANGELOWB ENLOWB RANGE EN}
set order_middle {EN ENLOWB RANGE RANGELOWB VDDL WAKELOWB ENPERMIT ABSENTB ABSENT FORCE WAKE_HV
    EN_HV ENB_HV RANGEB_HV RANGE_HV RANGEHEAD}
set order_top {ABSENTB ABSENT}

# Metal2 trunks joining a net's tracks, logic nets at the left edge and hv nets at the right
# The logic pins are the lower ends of the first four left trunks, from left to right as the
# macro's logic edge wants them. The hv pins are the upper ends of right trunks 2.4 um apart, with
# ABSENTB, which has no pin, between ABSENT and WAKE_HV.
set left_trunks {VDDL 0.0 EN 0.7 RANGE 1.4 WAKE 2.1 ENLOWB 2.8 RANGELOWB 3.5 WAKELOWB 4.2}
set right_trunks {ABSENT 0.0 ABSENTB 1.2 WAKE_HV 2.4 EN_HV 4.8 ENB_HV 7.2 RANGE_HV 9.6 RANGEB_HV 12.0}
set bottom_pins {VDDL EN RANGE WAKE}
set top_pins {ABSENT WAKE_HV EN_HV ENB_HV RANGE_HV RANGEB_HV}
# The first left trunk's edge is the cell's left edge.
set left_trunk_x 0.15
set trunk_width 0.3

# spacings, in um
# Activ 1 um apart in a segment and 0.8 um from its tie rail, tracks 0.6 um apart. Wells reach
# 0.8 um past their devices and ties, and two wells of different nets keep 1.8 um (NW.b1).
set device_gap 1.0
set tap_gap 0.8
set tap_width 0.44
set track_pitch 0.6
set pad_clearance 0.9
set well_margin 0.8
set well_space 1.8
set row_x 5.65

# The lower pMOS row starts 1.6 um right of the nMOS row, where no wire of one row meets a wire of
# the other in the middle channel (Metal2 wires of both rows meeting in the level shifter's middle
# channel, among the design failures).
set lower_shift 1.6

# A strip's wire to its track stays 0.45 um from the gate's, so that Metal2 keeps 0.25 um at the
# 0.13 um core gates, whose strips are only 0.255 um from the gate.
set strip_offset 0.45

# tie strip of a core device row
proc core_tap {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rectangle $diffusion $x1 $y1 $x2 $y2
    rectangle m1 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rectangle $contact [expr {$x1 + 0.14}] [expr {$y1 + 0.14}] [expr {$x2 - 0.14}] [expr {$y2 - 0.14}]
}

# Activ width of a one-finger device
proc device_width {l} {
    return [expr {$l + 0.68}]
}

# gap between two segments of a row
proc segment_gap {a b} {
    global well_margin well_space
    set wells [expr {[lindex $a 1] + [lindex $b 1]}]
    set gap [expr {$wells * $well_margin}]
    if {$wells == 2} {
        return [expr {$gap + $well_space}]
    }
    return [expr {$gap + $well_margin}]
}

# width and tallest device of a row
proc row_size {segments} {
    global device_gap
    set width 0.0
    set tallest 0.0
    set previous {}
    foreach segment $segments {
        if {$previous ne {}} {
            set width [expr {$width + [segment_gap $previous $segment]}]
        }
        set devices [lindex $segment 2]
        foreach device $devices {
            lassign $device instance kind w l
            set width [expr {$width + [device_width $l]}]
            set tallest [expr {max($tallest, $w)}]
        }
        set width [expr {$width + ([llength $devices] - 1) * $device_gap}]
        set previous $segment
    }
    return [list $width $tallest]
}

# Draw one row, its ties and wells, and return its terminals as {net x y}.
# edge is the Activ edge on the gate pad side, rail the centre of the tie rail on the other side.
# A terminal's y is where its Metal2 wire to the track starts.
proc draw_row {facing x0 edge rail segments} {
    global cell device_gap tap_gap tap_width well_margin strip_offset rail_vias supply_spans
    set side [expr {$facing eq "down" ? -1 : 1}]
    set pad_y [expr {$edge + $side * 0.22}]
    set terminals {}
    set x $x0
    set previous {}
    foreach segment $segments {
        lassign $segment body well devices
        if {$previous ne {}} {
            set x [expr {$x + [segment_gap $previous $segment]}]
        }
        set segment_left $x
        set tallest 0.0
        set body_terminal 0
        foreach device $devices {
            lassign $device instance kind w l left gate right
            set width [device_width $l]
            set center [expr {$x + $width / 2.0}]
            set middle [expr {$edge - $side * $w / 2.0}]
            set tallest [expr {max($tallest, $w)}]

            # kit device without vias, which the wiring below adds
            set generator [dict get {hvn sg13_hv_nmos hvp sg13_hv_pmos lvn sg13_lv_nmos lvp sg13_lv_pmos} $kind]
            set top [expr {$side > 0 ? 1 : 0}]
            set name [string map {. p} "${cell}_${kind}_${w}_${l}_${facing}"]
            if {[lsearch [cellname list allcells] $name] < 0} {
                device $generator $name [list w $w l $l nf 1 guard 0 doports 0 topc $top botc [expr {1 - $top}] \
                    viadrn 0 viasrc 0 viagate 0]
            }
            load $cell
            place $name $instance $center [expr {$middle + $side * 0.095}]

            # strips
            set half_pitch [expr {($l + 0.38) / 2.0}]
            foreach net [list $left $right] sign {-1 1} {
                set strip_x [expr {$center + $sign * $half_pitch}]
                set via_x [expr {$center + $sign * max($half_pitch, $strip_offset)}]
                if {$net eq $body} {
                    # body strips to the rail on Metal1
                    rectangle m1 [expr {$strip_x - 0.15}] [expr {min($middle, $rail)}] [expr {$strip_x + 0.15}] [expr {max($middle, $rail)}]
                    lappend rail_vias $rail $strip_x
                    if {$body in {VDD VSS} || $body_terminal} {
                        continue
                    }
                    # A body off the supplies also reaches its track, once a segment.
                    set body_terminal 1
                }
                if {$via_x != $strip_x} {
                    # Metal1 jog out to the via, 0.24 um high for the cut's enclosure
                    set xa [expr {min($strip_x, $via_x - 0.15)}]
                    set xb [expr {max($strip_x, $via_x + 0.15)}]
                    rectangle m1 $xa [expr {$middle - 0.12}] $xb [expr {$middle + 0.12}]
                }
                cut 1 $via_x $middle
                lappend terminals [list $net $via_x [expr {$middle - $side * 0.15}]]
            }

            # gate pad grown 0.2 um outward, so the cut keeps its enclosure on the 5 nm grid
            set pad_half [expr {max(0.13, $l / 2.0 - 0.06)}]
            set outer [expr {$pad_y + $side * 0.305}]
            rectangle m1 [expr {$center - $pad_half}] [expr {min($pad_y, $outer)}] [expr {$center + $pad_half}] [expr {max($pad_y, $outer)}]
            set via_y [expr {$pad_y + $side * 0.1}]
            cut 1 $center $via_y
            lappend terminals [list $gate $center [expr {$via_y - $side * 0.15}]]
            set x [expr {$x + $width + $device_gap}]
        }
        set segment_right [expr {$x - $device_gap}]
        if {$body in {VDD VSS}} {
            lappend supply_spans [list $rail $segment_left $segment_right]
        }

        # tie rail of the segment, on its body
        set core [string match lv* [lindex $devices 0 1]]
        set kind [expr {$well ? "n" : "p"}]
        set y1 [expr {$rail - $tap_width / 2.0}]
        set y2 [expr {$rail + $tap_width / 2.0}]
        if {$core} {
            core_tap $kind $segment_left $y1 $segment_right $y2
        } else {
            tap $kind $segment_left $y1 $segment_right $y2
        }

        # well around the devices and the ties
        if {$well} {
            set far [expr {$edge + $side * $well_margin}]
            set near [expr {$rail - $side * ($tap_width / 2.0 + $well_margin)}]
            rectangle nwell [expr {$segment_left - $well_margin}] [expr {min($far, $near)}] \
                [expr {$segment_right + $well_margin}] [expr {max($far, $near)}]
        }
        set previous $segment
    }
    return $terminals
}

# Give each net of a channel its track, in the order given from the bottom.
proc assign_tracks {order first_y} {
    global track_pitch
    set tracks [dict create]
    set y $first_y
    foreach net $order {
        dict set tracks $net $y
        set y [expr {$y + $track_pitch}]
    }
    return $tracks
}

# extent of each Metal3 track, by net and height
proc add_span {net y x} {
    global track_spans
    set key [list $net $y]
    if {[dict exists $track_spans $key]} {
        lassign [dict get $track_spans $key] low high
        dict set track_spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set track_spans $key [list $x $x]
    }
}

# Metal2 wires from the terminals to their tracks, with the via on the track
proc draw_stubs {terminals tracks} {
    global metal2
    set used {}
    foreach terminal $terminals {
        lassign $terminal net x y
        if {![dict exists $tracks $net]} {
            error "net $net has no track"
        }
        lappend used $net
        set track_y [dict get $tracks $net]
        set end [expr {$track_y + ($track_y < $y ? -0.15 : 0.15)}]
        rectangle m2 [expr {$x - 0.1}] [expr {min($y, $end)}] [expr {$x + 0.1}] [expr {max($y, $end)}]
        lappend metal2 [list $net [expr {$x - 0.1}] [expr {min($y, $end)}] [expr {$x + 0.1}] [expr {max($y, $end)}]]
        cut 2 $x $track_y
        add_span $net $track_y $x
    }
    dict for {net y} $tracks {
        if {$net ni $used} {
            error "track of $net serves no terminal"
        }
    }
}

# Metal2 of two nets closer than 0.21 um would short or break M2.b, so stop with the places.
proc check_metal2 {} {
    global metal2
    set clashes {}
    set count [llength $metal2]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $metal2 $i] net xa1 ya1 xa2 ya2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $metal2 $j] other xb1 yb1 xb2 yb2
            if {$net eq $other} {
                continue
            }
            set dx [expr {max($xa1, $xb1) - min($xa2, $xb2)}]
            set dy [expr {max($ya1, $yb1) - min($ya2, $yb2)}]
            if {$dx < 0.21 && $dy < 0.21} {
                lappend clashes [format "%s at x %.2f, y %.2f to %.2f against %s at x %.2f, y %.2f to %.2f" \
                    $net $xa1 $ya1 $ya2 $other $xb1 $yb1 $yb2]
            }
        }
    }
    if {[llength $clashes]} {
        error "Metal2 too close:\n[join $clashes \n]"
    }
}

# via stacks from a tie rail to the supply strap above it
# They keep 0.6 um from every body strip's wire onto the rail.
proc rail_stacks {rail x1 x2} {
    global rail_vias
    set taken {}
    foreach {y x} $rail_vias {
        if {abs($y - $rail) < 0.01} {
            lappend taken $x
        }
    }
    set x [expr {$x1 + 0.6}]
    while {$x < $x2 - 0.6} {
        set clear 1
        foreach t $taken {
            if {abs($t - $x) < 0.6} {
                set clear 0
            }
        }
        if {$clear} {
            via 1 $x $rail
            via 2 $x $rail
            set x [expr {$x + 4.0}]
        } else {
            set x [expr {$x + 0.1}]
        }
    }
}

proc build {} {
    global cell output row_upper row_lower row_middle row_logic order_bottom order_middle order_top
    global left_trunks right_trunks bottom_pins top_pins left_trunk_x trunk_width
    global device_gap tap_gap tap_width track_pitch pad_clearance well_margin row_x lower_shift
    global track_spans metal2 rail_vias supply_spans
    set supply_spans {}
    set track_spans [dict create]
    set metal2 {}
    set rail_vias {}
    cellname create $cell
    load $cell
    box values 0 0 0 0

    # bottom channel, its lowest track 0.9 um above the logic edge
    set tracks_bottom [assign_tracks $order_bottom 0.9]
    set top_bottom [expr {0.9 + ([llength $order_bottom] - 1) * $track_pitch}]

    # core row, facing down
    puts "drawing the core device row"
    lassign [row_size $row_logic] width_logic tall_logic
    set edge_logic [expr {$top_bottom + 0.22 + $pad_clearance}]
    set rail_logic [expr {$edge_logic + $tall_logic + $tap_gap + $tap_width / 2.0}]
    set terminals [draw_row down $row_x $edge_logic $rail_logic $row_logic]
    draw_stubs $terminals $tracks_bottom

    # nMOS row, facing up
    # Its thick-oxide ties lie 1.8 um above the core ties, outside the core well's 0.8 um margin
    # and its 0.62 um space to a thick-oxide tie (NW.f1), and far enough that the thick-oxide
    # marker stays off the core devices.
    puts "drawing the nMOS row"
    lassign [row_size $row_middle] width_middle tall_middle
    set rail_middle [expr {$rail_logic + 2.2}]
    set edge_middle [expr {$rail_middle + $tap_width / 2.0 + $tap_gap + $tall_middle}]
    set terminals_middle [draw_row up $row_x $edge_middle $rail_middle $row_middle]

    # middle channel
    set first [expr {$edge_middle + 0.22 + $pad_clearance}]
    set tracks_middle [assign_tracks $order_middle $first]
    set top_middle [expr {$first + ([llength $order_middle] - 1) * $track_pitch}]

    # lower pMOS row, facing down
    puts "drawing the pMOS rows"
    lassign [row_size $row_lower] width_lower tall_lower
    set edge_lower [expr {$top_middle + 0.22 + $pad_clearance}]
    set rail_vdd [expr {$edge_lower + $tall_lower + $tap_gap + $tap_width / 2.0}]
    set terminals_lower [draw_row down [expr {$row_x + $lower_shift}] $edge_lower $rail_vdd $row_lower]
    draw_stubs [concat $terminals_middle $terminals_lower] $tracks_middle

    # upper pMOS row on the same rail, facing up
    lassign [row_size $row_upper] width_upper tall_upper
    set edge_upper [expr {$rail_vdd + $tap_width / 2.0 + $tap_gap + $tall_upper}]
    set terminals_upper [draw_row up $row_x $edge_upper $rail_vdd $row_upper]
    set first [expr {$edge_upper + 0.22 + $pad_clearance}]
    set tracks_top [assign_tracks $order_top $first]
    set top_top [expr {$first + ([llength $order_top] - 1) * $track_pitch}]
    draw_stubs $terminals_upper $tracks_top

    # cell edges
    set cell_top [expr {$top_top + 0.9}]
    set rows_right [expr {$row_x + max($width_logic, $width_middle, $width_lower, $width_upper)}]
    set right_trunk_x [expr {$row_x + $lower_shift + max($width_lower, $width_upper) + $well_margin + 1.5}]

    # trunks
    puts "drawing the trunks"
    set channels [list $tracks_bottom $tracks_middle $tracks_top]
    foreach {trunks x0} [list $left_trunks $left_trunk_x $right_trunks $right_trunk_x] {
        foreach {net offset} $trunks {
            set x [expr {$x0 + $offset}]
            set heights {}
            foreach tracks $channels {
                if {[dict exists $tracks $net]} {
                    set y [dict get $tracks $net]
                    lappend heights $y
                    cut 2 $x $y
                    add_span $net $y $x
                }
            }
            if {[llength $heights] == 0} {
                error "trunk of $net meets no track"
            }
            set low [expr {[tcl::mathfunc::min {*}$heights] - 0.15}]
            set high [expr {[tcl::mathfunc::max {*}$heights] + 0.15}]
            if {$net in $bottom_pins} {
                set low 0.0
            }
            if {$net in $top_pins} {
                set high $cell_top
            }
            set half [expr {$trunk_width / 2.0}]
            rectangle m2 [expr {$x - $half}] $low [expr {$x + $half}] $high
            lappend metal2 [list $net [expr {$x - $half}] $low [expr {$x + $half}] $high]
        }
    }
    check_metal2

    # Metal3 tracks, each 0.15 um past its outer vias
    dict for {key span} $track_spans {
        lassign $key net y
        lassign $span low high
        rectangle m3 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
    }

    # supply straps on Metal3 across the cell
    # The VSS strap covers both VSS rails, the VDD strap the shared rail of the pMOS rows.
    puts "drawing the supply straps"
    set cell_left [expr {$left_trunk_x - $trunk_width / 2.0}]
    set cell_right [expr {$right_trunk_x + [lindex $right_trunks end] + $trunk_width / 2.0}]
    set vss_strap [list $cell_left [expr {$rail_logic - 0.5}] $cell_right [expr {$rail_middle + 0.5}]]
    set vdd_strap [list $cell_left [expr {$rail_vdd - 1.0}] $cell_right [expr {$rail_vdd + 1.0}]]
    rectangle m3 {*}$vss_strap
    rectangle m3 {*}$vdd_strap
    foreach span $supply_spans {
        rail_stacks {*}$span
    }

    # ports in the schematic's order
    set index 1
    foreach net {VDD VDDL VSS EN RANGE WAKE_HV EN_HV ENB_HV RANGE_HV RANGEB_HV WAKE ABSENT} {
        if {$net eq "VDD"} {
            port_label VDD m3 {*}$vdd_strap $index
        } elseif {$net eq "VSS"} {
            port_label VSS m3 {*}$vss_strap $index
        } elseif {$net in $bottom_pins} {
            set x [expr {$left_trunk_x + [dict get $left_trunks $net]}]
            port_label $net m2 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.6 $index
        } else {
            set x [expr {$right_trunk_x + [dict get $right_trunks $net]}]
            port_label $net m2 [expr {$x - 0.15}] [expr {$cell_top - 0.6}] [expr {$x + 0.15}] $cell_top $index
        }
        incr index
    }

    # size and GDS
    write_cell $cell $output
}

run_build $cell
