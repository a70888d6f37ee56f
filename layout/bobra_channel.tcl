# BOBRA channel layout

source [file join [file dirname [info script]] helpers.tcl]

set cell bobra_channel
set output build/layout

# Floorplan
# The top row runs detector, array, stage, array, detector from the left. Everything on the VR
# side is the mirror image of the VF side about one vertical axis, so that VF and VR meet the same
# layers over the same lengths. Leaf coordinates below are read from the leaves' own scripts and
# port labels.

# stage origin
# The bottom row (75.06 um) and the middle channel (16 um) lie below the top row, so that the
# reference's bottom edge is the macro's.
set stage_x 122.84
set stage_y 91.06

# array origin, its right edge 3 um left of the stage for the stage's VDD stack
set array_x [expr {$stage_x - 28.69}]

# detector origin, 60 um left of the array
# That leaves 2 um of TopMetal1 spacing from the detector's plates to the array's VDD stack.
set detector_x [expr {$array_x - 60.0}]

# array origin 1.87 um above the stage's, so that its VF strap lies on the VF band
set array_y [expr {$stage_y + 1.87}]

# detector origin 33 um above the stage's, so that its bottom edge lines up with the stage's
set detector_y [expr {$stage_y + 33.0}]

# mirror axis
# VF meets the stage at the left end of its VF strap (78.06 um) and VR at the right edge of the
# replica kick plate (110.56 um). The axis lies midway between them.
set axis [expr {$stage_x + 94.31}]

# VF band on TopMetal1, the height of the stage's VF strap
set band_low [expr {$stage_y + 51.42}]
set band_high [expr {$stage_y + 53.42}]

# VSS shield on Metal5 under the band, 2 um wider on each side
set shield_low [expr {$band_low - 2.0}]
set shield_high [expr {$band_high + 2.0}]

# top of the top row, VSS strip on Metal5 just above the detectors' plates
set strip_low [expr {$stage_y + 64.0}]
set strip_high [expr {$stage_y + 65.0}]

# top channel on Metal4, ENB_HV lowest so that its stubs cross no other track
set top_tracks [dict create ENB_HV [expr {$stage_y + 66.0}] RANGEB_HV [expr {$stage_y + 66.8}] RANGE_HV [expr {$stage_y + 67.6}]]

# VSS walls on Metal4 beside the detectors' outer edges, and the logic column right of the right wall
set wall {1.0 2.0}
set column [dict create ENB_HV 434.8 RANGEB_HV 435.6 RANGE_HV 436.4]
set macro_right 437.2

# middle channel
# Pin stacks sit just under the top row, above a VSS plane on Metal3. The bias lane on Metal2 lies
# under the plane and the logic lane on Metal4 over it, so neither sees the other.
set pin_y [expr {$stage_y - 1.6}]
set plane_high [expr {$stage_y - 2.2}]
set plane_low [expr {$stage_y - 14.0}]
# IS lies below IPA, so that only the stage's IS line crosses IPA, on a Metal1 bridge.
set bias_tracks [dict create IPA [expr {$stage_y - 4.2}] IS [expr {$stage_y - 5.2}]]
set logic_tracks [dict create ENB_HV [expr {$stage_y - 7.0}] EN_HV [expr {$stage_y - 7.8}] WAKE_HV [expr {$stage_y - 8.6}] \
    ABSENT [expr {$stage_y - 9.4}] RANGE_HV [expr {$stage_y - 10.2}] RANGEB_HV [expr {$stage_y - 11.0}]]

# bottom row, top edges 16 um under the stage's origin
# The reference sits under the VF side and the stage, its bias and enable pins at its left end.
# The level shifter sits at the right under the VR side, its range pins 3 um left of the logic
# column.
set row_top [expr {$stage_y - 16.0}]
set reference_x 4.0
set reference_y [expr {$row_top - 74.61}]
set shift_x 368.0
set shift_y [expr {$row_top - 42.26}]

# pin stacks of the bottom row, between its top edge and the plane
set row_pin_y [expr {$row_top + 0.8}]

# supply straps on TopMetal2, across the whole macro
# VDD lies over the top row's VDD stacks, VSS over the top channel and over the middle channel,
# and a VDD and a VSS strap over the bottom row's stacks. Straps wider than 5 um keep 5 um from
# their neighbours (TM2.bR).
set vdd_strap [list [expr {$stage_y + 35.0}] [expr {$stage_y + 43.0}]]
set vss_strap_top [list [expr {$stage_y + 58.5}] [expr {$stage_y + 68.5}]]
set vss_strap_middle [list [expr {$stage_y - 8.0}] [expr {$stage_y - 3.0}]]
set vdd_strap_bottom [list [expr {$stage_y - 21.5}] [expr {$stage_y - 16.5}]]
set vss_strap_bottom [list [expr {$stage_y - 54.0}] [expr {$stage_y - 45.0}]]

# mirror image of x about the axis
proc mirror {x} {
    global axis
    return [expr {2.0 * $axis - $x}]
}

# rectangle on the VF side and its mirror image on the VR side
proc mirrored {layer x1 y1 x2 y2} {
    rectangle $layer $x1 $y1 $x2 $y2
    rectangle $layer [mirror $x2] $y1 [mirror $x1] $y2
}

# via stack from one metal to another, with pads that meet each level's rules
# TopVia1 takes a 0.62 um cut box and a 1.64 um TopMetal1 pad (TM1.a), TopVia2 a 1.9 um cut box
# and a 2 um TopMetal2 pad (TM2.a).
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        if {$level <= 4} {
            via $level $x $y
        } elseif {$level == 5} {
            rectangle m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            rectangle via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            rectangle m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        } else {
            rectangle m6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
            rectangle via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
            rectangle m7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        }
    }
}

# stack on the VF side and its mirror image
proc mirrored_stack {x y low high} {
    stack $x $y $low $high
    stack [mirror $x] $y $low $high
}

# leaf instance, mirrored about a vertical axis through its origin where asked
proc instance {name instance x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $name child 0 0 parent ${x}um ${y}um
    } else {
        getcell $name $orientation child 0 0 parent ${x}um ${y}um
    }
    identify $instance
}

# plain label on metal, not a port
proc net_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# centre of a leaf port's label, in the top cell
# Both bottom leaves label their signal ports on Metal2 lines 0.3 um wide. findlabel leaves the
# box where it was when it finds no label, so the box starts empty and must move.
proc pin_x {instance name} {
    box values 0 0 0 0
    findlabel $instance/$name
    lassign [box values] x1 y1 x2 y2
    if {$x1 == 0 && $y1 == 0 && $x2 == 0 && $y2 == 0} {
        error "no label $name in $instance"
    }
    return [expr {($x1 + $x2) / 2.0}]
}

# Metal2 from a bottom-row pin up to a stack at the pin height
proc pin_stub {x y} {
    global row_top
    rectangle m2 [expr {$x - 0.15}] [expr {$row_top - 0.3}] [expr {$x + 0.15}] $y
}

# bottom-row supply strap out past a leaf's side on Metal3, up to a TopMetal2 strap
# edge lies 0.5 um inside the leaf, on its strap, and the stack sits at x outside.
proc strap_out {edge x low high} {
    rectangle m3 [expr {min($edge, $x - 1.0)}] $low [expr {max($edge, $x + 1.0)}] $high
    stack $x [expr {($low + $high) / 2.0}] 3 7
}

proc build {} {
    global cell output stage_x stage_y array_x array_y detector_x detector_y axis
    global band_low band_high shield_low shield_high strip_low strip_high top_tracks wall column macro_right
    global pin_y plane_high plane_low bias_tracks logic_tracks vdd_strap vss_strap_top vss_strap_middle
    global row_top reference_x reference_y shift_x shift_y row_pin_y vdd_strap_bottom vss_strap_bottom

    # leaves, read as they are
    # readonly keeps the layers that Magic does not draw itself.
    puts "reading the leaves from $output"
    gds readonly true
    foreach leaf {bobra_level_shift bobra_reference bobra_detector bobra_diode_array bobra_threshold} {
        if {![file exists $output/$leaf.gds]} {
            error "no $output/$leaf.gds, make layout builds the leaves first"
        }
        gds read $output/$leaf.gds
    }
    cellname create $cell
    load $cell
    box values 0 0 0 0

    # top row
    puts "placing the top row about the axis at $axis um"
    instance bobra_detector xdetector $detector_x $detector_y
    instance bobra_diode_array xarray $array_x $array_y
    instance bobra_threshold xthreshold $stage_x $stage_y
    instance bobra_diode_array xarrayreplica [mirror $array_x] $array_y h
    instance bobra_detector xdetectorreplica [mirror $detector_x] $detector_y h

    # bottom row
    puts "placing the bottom row"
    instance bobra_reference xreference $reference_x $reference_y
    instance bobra_level_shift xshift $shift_x $shift_y

    # VF and VR bands on TopMetal1
    # Each band joins its detector's inner upper plate, runs over its array, and ends on the
    # stage's VF strap or on the replica kick plate.
    puts "drawing VF and VR"
    mirrored m6 [expr {$detector_x + 28.0}] $band_low [expr {$stage_x + 79.0}] $band_high

    # VF down to the array's VF strap, left of the array
    set strap_stack_x [expr {$array_x - 27.5}]
    set band_middle [expr {($band_low + $band_high) / 2.0}]
    mirrored_stack $strap_stack_x $band_middle 2 6
    mirrored m2 [expr {$strap_stack_x - 0.2}] [expr {$band_middle - 0.2}] [expr {$array_x - 24.69}] [expr {$band_middle + 0.2}]

    # VSS shields under the bands, from the array's left edge to short of the stage's kick plates
    # The VR shield keeps 0.46 um from the replica kick plate's bottom plate (M5.b 0.21).
    set shield_left [expr {$array_x - 26.2}]
    set shield_right [expr {$stage_x + 76.8}]
    mirrored m5 $shield_left $shield_low $shield_right $shield_high

    # shield ends up to the VSS strip
    mirrored m5 $shield_left $shield_high [expr {$shield_left + 1.0}] $strip_low
    mirrored m5 [expr {$shield_right - 1.0}] $shield_high $shield_right $strip_low

    # VSS strip along the top of the top row
    # It keeps 0.85 um above the detectors' Metal5 plates (M5.f, 0.6 um beside a wide plate).
    rectangle m5 [lindex $wall 0] $strip_low [mirror [lindex $wall 0]] $strip_high

    # VSS walls beside the detectors, from the middle channel's plane to the strip
    set wall_low [expr {$plane_high - 1.0}]
    mirrored m4 [lindex $wall 0] $wall_low [lindex $wall 1] [expr {$strip_high - 0.1}]
    set wall_x [expr {([lindex $wall 0] + [lindex $wall 1]) / 2.0}]
    mirrored_stack $wall_x [expr {$wall_low + 0.3}] 3 4
    mirrored_stack $wall_x [expr {$strip_low + 0.5}] 4 5

    # PIE out to the left edge on Metal5, over the left wall
    rectangle m5 0 [expr {$detector_y - 1.0}] [expr {$detector_x - 30.0}] [expr {$detector_y + 1.0}]

    # replica detector's PIE plate to the right wall
    set plate_edge [mirror [expr {$detector_x - 30.0}]]
    rectangle m5 $plate_edge [expr {$detector_y - 1.0}] [mirror [lindex $wall 0]] [expr {$detector_y + 1.0}]
    stack [mirror $wall_x] $detector_y 4 5

    # middle channel VSS plane, stopping short of the logic column
    puts "drawing the middle channel"
    rectangle m3 0.5 $plane_low [expr {[dict get $column ENB_HV] - 0.85}] $plane_high

    # top-row VSS taps down to the plane
    # Detector ring tab, array ring bottom and stage strap each drop to a Metal3 tab on the plane.
    foreach x [list [expr {$detector_x + 23.64}] [expr {$array_x + 5.0}]] top {0.5 -0.1} {
        mirrored m1 [expr {$x - 0.45}] [expr {$pin_y - 0.3}] [expr {$x + 0.45}] [expr {$stage_y + $top}]
        mirrored_stack $x $pin_y 1 3
        mirrored m3 [expr {$x - 0.2}] [expr {$plane_high - 0.1}] [expr {$x + 0.2}] $pin_y
    }
    set vss_x [expr {$stage_x + 171.0}]
    rectangle m2 [expr {$vss_x - 0.3}] [expr {$pin_y - 0.2}] [expr {$vss_x + 0.3}] $stage_y
    stack $vss_x $pin_y 2 3
    rectangle m3 [expr {$vss_x - 0.2}] [expr {$plane_high - 0.1}] [expr {$vss_x + 0.2}] $pin_y

    # detector ENB_HV tabs, down from the logic lane on Metal5
    set enb_track [dict get $logic_tracks ENB_HV]
    set tab_x [expr {$detector_x + 12.19}]
    mirrored_stack $tab_x $pin_y 2 5
    mirrored m2 [expr {$tab_x - 0.4}] [expr {$pin_y - 0.2}] [expr {$tab_x + 0.4}] [expr {$stage_y - 0.8}]
    mirrored m5 [expr {$tab_x - 0.15}] $enb_track [expr {$tab_x + 0.15}] $pin_y
    mirrored_stack $tab_x $enb_track 4 5

    # stage EN_HV and ENB_HV trunks, up from the logic lane
    foreach net {ENB_HV EN_HV} offset {4.0 4.8} {
        set x [expr {$stage_x + $offset}]
        set y [dict get $logic_tracks $net]
        rectangle m4 [expr {$x - 0.15}] [expr {$pin_y - 0.2}] [expr {$x + 0.15}] [expr {$stage_y + 0.1}]
        stack $x $pin_y 4 5
        rectangle m5 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $pin_y
        stack $x $y 4 5
    }

    # bottom-row pins, found by their labels
    set reference_pins [dict create]
    foreach net {IPA IS EN_HV ENB_HV ABSENT} {
        dict set reference_pins $net [pin_x xreference $net]
    }
    set shift_pins [dict create]
    foreach net {ABSENT WAKE_HV EN_HV ENB_HV RANGE_HV RANGEB_HV VDDL EN RANGE WAKE} {
        dict set shift_pins $net [pin_x xshift $net]
    }

    # stage IS trunk, up from the bias lane
    # IS crosses the IPA track on a Metal1 bridge under it.
    set is_x [expr {$stage_x + 7.2}]
    set is_track [dict get $bias_tracks IS]
    set ipa_track [dict get $bias_tracks IPA]
    rectangle m4 [expr {$is_x - 0.15}] [expr {$pin_y - 0.2}] [expr {$is_x + 0.15}] [expr {$stage_y + 0.1}]
    stack $is_x $pin_y 2 4
    set bridge_low $is_track
    set bridge_high [expr {$ipa_track + 0.6}]
    stack $is_x $bridge_low 1 2
    rectangle m1 [expr {$is_x - 0.2}] $bridge_low [expr {$is_x + 0.2}] $bridge_high
    stack $is_x $bridge_high 1 2
    rectangle m2 [expr {$is_x - 0.15}] $bridge_high [expr {$is_x + 0.15}] $pin_y

    # VSS wire between the EN_HV and IS trunks below the stage
    # The stage's trunks lie 2.4 um apart, and a wire on the plane keeps EN_HV's edges off IS.
    set guard_x [expr {$stage_x + 6.0}]
    rectangle m4 [expr {$guard_x - 0.15}] [expr {$plane_high - 0.8}] [expr {$guard_x + 0.15}] [expr {$stage_y - 0.6}]
    stack $guard_x [expr {$plane_high - 0.4}] 3 4

    # stage WAKE_HV, down from the right end of its track over its own Metal2 stub
    # The stub at 113.35 um drops from the output devices' drains; Metal4 above it stays off Z.
    set wake_x [expr {$stage_x + 113.35}]
    set wake_track [dict get $logic_tracks WAKE_HV]
    cut 3 $wake_x [expr {$stage_y + 8.14}]
    rectangle m4 [expr {$wake_x - 0.15}] [expr {$pin_y - 0.2}] [expr {$wake_x + 0.15}] [expr {$stage_y + 8.29}]
    stack $wake_x $pin_y 4 5
    rectangle m5 [expr {$wake_x - 0.15}] $wake_track [expr {$wake_x + 0.15}] $pin_y
    stack $wake_x $wake_track 4 5

    # arrays' IPA lines, up from the bias lane
    set ipa_x [expr {$array_x + 11.65}]
    mirrored m2 [expr {$ipa_x - 0.15}] [expr {$ipa_track - 0.15}] [expr {$ipa_x + 0.15}] [expr {$array_y - 1.2}]

    # reference's bias pins up to the bias lane, under the plane
    foreach net {IPA IS} {
        set x [dict get $reference_pins $net]
        pin_stub $x [dict get $bias_tracks $net]
    }

    # VSS wire between the reference's IS and EN_HV pins, up to the plane
    # These pins lie 2.4 um apart, and the wire keeps EN_HV's stack off IS.
    set x [expr {([dict get $reference_pins IS] + [dict get $reference_pins EN_HV]) / 2.0}]
    rectangle m2 [expr {$x - 0.15}] [expr {$row_top - 0.3}] [expr {$x + 0.15}] [expr {$plane_low + 0.4}]
    stack $x [expr {$plane_low + 0.2}] 2 3

    # bias lane on Metal2
    set left [dict get $reference_pins IPA]
    rectangle m2 [expr {$left - 0.15}] [expr {$ipa_track - 0.15}] [expr {[mirror $ipa_x] + 0.15}] [expr {$ipa_track + 0.15}]
    set left [dict get $reference_pins IS]
    rectangle m2 [expr {$left - 0.15}] [expr {$is_track - 0.15}] [expr {$is_x + 0.15}] [expr {$is_track + 0.15}]

    # bottom-row logic pins up to the logic lane on Metal5
    set lane_pins [dict create ENB_HV [list $tab_x [mirror $tab_x] [expr {$stage_x + 4.0}]] \
        EN_HV [list [expr {$stage_x + 4.8}]] WAKE_HV [list $wake_x] ABSENT {} RANGE_HV {} RANGEB_HV {}]
    foreach pins [list $reference_pins $shift_pins] {
        dict for {net x} $pins {
            if {![dict exists $logic_tracks $net]} {
                continue
            }
            set y [dict get $logic_tracks $net]
            pin_stub $x $row_pin_y
            stack $x $row_pin_y 2 5
            rectangle m5 [expr {$x - 0.15}] $row_pin_y [expr {$x + 0.15}] $y
            stack $x $y 4 5
            dict lappend lane_pins $net $x
        }
    }

    # logic lane on Metal4
    # Each track runs between its outermost pins, and the range lines and ENB_HV on to the column.
    set lane_spans [dict create]
    dict for {net places} $lane_pins {
        if {[dict exists $column $net]} {
            lappend places [dict get $column $net]
        }
        set y [dict get $logic_tracks $net]
        set left [tcl::mathfunc::min {*}$places]
        set right [tcl::mathfunc::max {*}$places]
        rectangle m4 [expr {$left - 0.2}] [expr {$y - 0.15}] [expr {$right + 0.2}] [expr {$y + 0.15}]
        dict set lane_spans $net [list $left $right]
    }

    # level shifter's 1.2 V pins down to the macro's bottom edge
    foreach net {VDDL EN RANGE WAKE} {
        set x [dict get $shift_pins $net]
        rectangle m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$shift_y + 0.3}]
    }

    # logic column up the right edge on Metal3, to the top channel
    puts "drawing the logic column and the top channel"
    dict for {net x} $column {
        set low [dict get $logic_tracks $net]
        set high [dict get $top_tracks $net]
        rectangle m3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
        cut 3 $x $low
        cut 3 $x $high
    }

    # top channel on Metal4, from the column to the VF array
    set enb_x [expr {$array_x + 5.0}]
    set rangeb_x [expr {$array_x - 15.5}]
    set range_x [expr {$array_x - 23.0}]
    set channel_left [dict create ENB_HV $enb_x RANGEB_HV $rangeb_x RANGE_HV $range_x]
    dict for {net y} $top_tracks {
        set left [dict get $channel_left $net]
        rectangle m4 [expr {$left - 0.2}] [expr {$y - 0.15}] [expr {[dict get $column $net] + 0.15}] [expr {$y + 0.15}]
    }

    # stubs down to the arrays' top edges
    # ENB_HV drops on Metal4 to the enable bus, the range lines on Metal3 to their select lines.
    set array_top [expr {$array_y + 57.7}]
    mirrored m4 [expr {$enb_x - 0.2}] [expr {$array_top - 0.4}] [expr {$enb_x + 0.2}] [dict get $top_tracks ENB_HV]
    foreach x [list $rangeb_x $range_x] net {RANGEB_HV RANGE_HV} {
        set y [dict get $top_tracks $net]
        mirrored m3 [expr {$x - 0.2}] [expr {$array_top - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.15}]
        cut 3 $x $y
        cut 3 [mirror $x] $y
    }

    # supplies
    puts "drawing the supply straps and stacks"

    foreach strap [list $vdd_strap $vss_strap_top $vss_strap_middle $vdd_strap_bottom $vss_strap_bottom] {
        rectangle m7 0 [lindex $strap 0] $macro_right [lindex $strap 1]
    }

    # array VDD ties out to the left and up to the VDD strap
    set vdd_y [expr {$array_y + 38.17}]
    mirrored m1 [expr {$strap_stack_x - 0.45}] [expr {$vdd_y - 0.5}] [expr {$array_x - 25.3}] [expr {$vdd_y + 0.5}]
    mirrored_stack $strap_stack_x $vdd_y 1 7

    # stage VDD strap out to the left and up
    set stage_vdd_x [expr {$stage_x - 3.0}]
    set stage_vdd_y [expr {$stage_y + 38.1}]
    rectangle m2 [expr {$stage_vdd_x - 0.2}] [expr {$stage_vdd_y - 0.3}] [expr {$stage_x - 0.9}] [expr {$stage_vdd_y + 0.3}]
    stack $stage_vdd_x $stage_vdd_y 2 7

    # VSS strip up to the top strap, over the arrays and the stage where no plate lies below
    set strip_middle [expr {($strip_low + $strip_high) / 2.0}]
    foreach x [list [expr {$array_x + 0.0}] [expr {$stage_x + 30.0}] [expr {$stage_x + 60.0}]] {
        mirrored_stack $x $strip_middle 5 7
    }

    # VDD straps of the two rows joined on TopMetal1, in the gaps beside the stage
    # The links pass under the middle VSS strap.
    set link_x [expr {$stage_x - 3.0}]
    set link_low [expr {[lindex $vdd_strap_bottom 0] + 2.5}]
    mirrored m6 [expr {$link_x - 0.82}] [expr {$link_low - 0.95}] [expr {$link_x + 0.82}] $stage_vdd_y
    mirrored_stack $link_x $link_low 6 7
    stack [mirror $link_x] $stage_vdd_y 6 7

    # middle plane up to the middle strap at both ends of the macro
    set plane_stack_y [expr {$stage_y - 5.5}]
    mirrored_stack 3.5 $plane_stack_y 3 7

    # bottom row's Metal3 straps out at both sides of each leaf
    # The straps span each leaf's width, and the stacks stand just outside its sides.
    set reference_right [expr {$reference_x + 289.28}]
    set shift_left $shift_x
    set shift_right [expr {$shift_x + 64.06}]
    foreach {low high} [list [expr {$reference_y + 71.51}] [expr {$reference_y + 73.91}] \
        [expr {$reference_y + 37.75}] [expr {$reference_y + 40.15}]] {
        strap_out [expr {$reference_x + 0.5}] 2.0 $low $high
        strap_out [expr {$reference_right - 0.5}] [expr {$reference_right + 2.7}] $low $high
    }
    foreach {low high} [list [expr {$shift_y + 37.12}] [expr {$shift_y + 39.12}] \
        [expr {$shift_y + 8.14}] [expr {$shift_y + 11.34}]] {
        strap_out [expr {$shift_left + 0.5}] [expr {$shift_left - 2.4}] $low $high
        strap_out [expr {$shift_right - 0.5}] [expr {$shift_right + 2.4}] $low $high
    }

    # labels
    puts "labelling the pins and the inner nets"
    # Each supply label spans its whole strap, so that the LEF pin is the whole strap.
    port_label VDD m7 0 [lindex $vdd_strap 0] $macro_right [lindex $vdd_strap 1] 1
    port_label VSS m7 0 [lindex $vss_strap_top 0] $macro_right [lindex $vss_strap_top 1] 3
    port_label VSS m7 0 [lindex $vss_strap_middle 0] $macro_right [lindex $vss_strap_middle 1] 3
    port_label VDD m7 0 [lindex $vdd_strap_bottom 0] $macro_right [lindex $vdd_strap_bottom 1] 1
    port_label VSS m7 0 [lindex $vss_strap_bottom 0] $macro_right [lindex $vss_strap_bottom 1] 3
    port_label PIE m5 0 [expr {$detector_y - 1.0}] 1.0 [expr {$detector_y + 1.0}] 4
    foreach net {VDDL EN RANGE WAKE} index {2 5 6 7} {
        set x [dict get $shift_pins $net]
        port_label $net m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 1.0 $index
    }
    set gap_x [expr {$stage_x - 3.0}]
    net_label VF m6 [expr {$gap_x - 0.5}] $band_low [expr {$gap_x + 0.5}] $band_high
    net_label VR m6 [expr {[mirror $gap_x] - 0.5}] $band_low [expr {[mirror $gap_x] + 0.5}] $band_high
    net_label IPA m2 [expr {$ipa_x + 10.0}] [expr {$ipa_track - 0.15}] [expr {$ipa_x + 11.0}] [expr {$ipa_track + 0.15}]
    net_label IS m2 [expr {$is_x - 0.15}] [expr {$is_track - 0.15}] [expr {$is_x + 0.15}] [expr {$is_track + 0.15}]
    dict for {net span} $lane_spans {
        set y [dict get $logic_tracks $net]
        set x [expr {[lindex $span 0] + 1.0}]
        net_label $net m4 $x [expr {$y - 0.15}] [expr {$x + 0.5}] [expr {$y + 0.15}]
    }
    dict for {net y} $top_tracks {
        set x [expr {[dict get $column ENB_HV] - 2.0}]
        net_label $net m4 $x [expr {$y - 0.15}] [expr {$x + 0.5}] [expr {$y + 0.15}]
    }

    # size and GDS
    write_cell $cell $output

    # TopMetal2 obstruction between the straps, for the LEF alone
    # It keeps a chip's signals off VF and VR. It is drawn after the GDS is written, since Magic
    # writes it as a no-fill marker that the extraction would read as a shield. The kit's tech file
    # locks the obstruction types, so the script unlocks this one.
    tech unlock obsm7
    set edge 0.0
    foreach strap [lsort -real -index 0 [list $vss_strap_bottom $vdd_strap_bottom $vss_strap_middle $vdd_strap $vss_strap_top]] {
        rectangle obsm7 0 $edge $macro_right [lindex $strap 0]
        set edge [lindex $strap 1]
    }

    # LEF abstract
    # Supply pins carry their use, or a chip's power grid leaves them unconnected. -hide writes
    # one obstruction a layer over all but the pins.
    foreach {name use class} {VDD power inout VDDL power inout VSS ground inout PIE analog input
        EN signal input RANGE signal input WAKE signal output} {
        findlabel $name
        port use $use
        port class $class
    }
    lef write $output/$cell.lef -hide
    puts "wrote $output/$cell.lef"
}

run_build $cell
