# BOBRA current reference layout

source [file join [file dirname [info script]] helpers.tcl]

set cell bobra_reference
set output build/layout

# Floor plan, from the bottom
# The rhigh block lies along the bottom with its pieces running in x. Above it come the VSS strap
# over the substrate tie rail, the nMOS row facing up onto channel B, the PGATE pMOS row facing down
# onto channel B, the CP pMOS row facing up onto channel A, and the VDD strap along the top. Both
# pMOS rows share one n-well and the VDD tie rail between them. A column of Metal2 trunks left of
# the rows joins the tracks of a net across the channels, takes NRES and CX down to the resistor
# and carries IPA, IS, EN_HV and ENB_HV up to the top edge.

# left edge of the device rows
set row_x 12.5

# spacings, in um
# Activ 1 um apart within a row and 0.8 um from its tie rail, tracks 0.9 um from the gate pads.
set device_gap 1.0
set tap_gap 0.8
set pad_clearance 0.9
set track_pitch 0.6

# tie rails 0.8 um tall, so a via lands on their Metal1
set rail_height 0.8

# rhigh block
# 37 pieces at a 1 um pitch, the generator's 0.48 um spacing and a little more. The left contact
# heads sit right of the trunk column.
set piece_pitch 1.0
set piece_center_x 121.24   ;# puts the left contact heads at x = 11
set piece_head 110.24       ;# head contact from the piece centre, as the generator draws it
set piece_y0 0.0

# piece types from the bottom, a dummy (D) at each end
# The ten PTAT pieces (P) lie in mirrored pairs about the middle piece and spread at about one in
# 3.5, so PTAT and CTAT (C) both have their centroid on the middle piece.
set pieces {D C P C C C P C C P C C P C C C P C C C P C C C P C C P C C P C C C P C D}

# Metal2 columns at the ends of the rhigh block
# Pairs of pieces in series share a column at one end, PTAT and CTAT each their own. The dummies,
# the last PTAT piece and the last CTAT piece drop on a VSS column.
set left_columns {VSS 1.6 P 3.2 C 4.8}
set right_columns {P 232.9 C 233.7 VSS 234.5}

# trunk column, Metal2, at a 0.8 um pitch from x = 0.8
# IPA, IS, EN_HV and ENB_HV go on to the top edge as ports, so they sit three slots apart and keep
# 2.1 um between them. NRES and CX, nearest the heads, go down to the resistor.
set trunk_slots {IPA CP CY IS PGATE NGATE EN_HV START STARTCTAT ENB_HV NRES CX}
set trunk_pitch 0.8
set trunk_x0 0.8

# track order of each channel from the bottom
# Channel B holds the nMOS row's nets in its lower half and the PGATE row's nets in its upper half,
# so stubs from the two rows never meet. The trunks join the halves.
set order_b_low {NRES CX SKICK START PGATE NGATE ENB_HV EN_HV SKICKCTAT STARTCTAT CY CP}
set order_b_high {START STARTCTAT EN_HV NGATE PGATE CP IPA}
set order_a {CP CY IPA IS}

# A device group {name w l strips gates} is one kit device of w per finger, with the nets of its
# diffusion strips and gates from left to right. Groups with fingers of several schematic
# devices share one diffusion, and LVS merges the fingers of each device. A gate marked - is a
# dummy at the group's end, tied to its outer strip.

# nMOS row
# The 1:8 core pair lies 4, 1, 4 with xcore1 in the middle, so both have their centroid there, and
# a dummy on NRES ends each half. xstartsense, which matches xcore1, sits beside the pair. The CTAT
# loop and the start-up devices of each core follow.
set row_n {
    {core2a 8 4 {NRES NRES PGATE NRES PGATE NRES} {- NGATE NGATE NGATE NGATE}}
    {core1 8 4 {VSS NGATE} {NGATE}}
    {core2b 8 4 {NRES PGATE NRES PGATE NRES NRES} {NGATE NGATE NGATE NGATE -}}
    {startsense 8 4 {START VSS} {NGATE}}
    {clampn 0.5 1 {NGATE VSS} {ENB_HV}}
    {startenable 0.5 1 {PGATE SKICK} {EN_HV}}
    {startkick 0.5 2 {SKICK VSS} {START}}
    {ctat1 8 4 {CY VSS} {CX}}
    {ctat2 8 4 {CP CX} {CY}}
    {clampcy 0.5 1 {CY VSS} {ENB_HV}}
    {startsensectat 1 4 {STARTCTAT VSS} {CY}}
    {startenablectat 0.5 1 {CP SKICKCTAT} {EN_HV}}
    {startkickctat 0.5 2 {SKICKCTAT VSS} {STARTCTAT}}
}

# PGATE row, 2/8 um fingers
# xcore3 (A, drain PGATE) and xcore4 (B, drain NGATE) have five fingers each, around xoutptat in
# pairs that share a drain, B B A A A, then the output, then B A A B B. Their centroids lie 0.2 of
# a finger either side of the output. The power-down clamps and the start-up pMOS follow.
set row_pgate {
    {pgatea 2 8 {VDD VDD NGATE VDD PGATE VDD PGATE} {- PGATE PGATE PGATE PGATE PGATE}}
    {outptat 0.55 8 {IPA VDD} {PGATE}}
    {pgateb 2 8 {NGATE VDD PGATE VDD NGATE VDD VDD} {PGATE PGATE PGATE PGATE PGATE -}}
    {clampp 0.5 1 {PGATE VDD} {EN_HV}}
    {startcharge 0.5 1 {START VDD} {EN_HV}}
    {startcap 2 2 {VDD VDD} {START}}
    {clampcp 0.5 1 {CP VDD} {EN_HV}}
    {startchargectat 0.5 1 {STARTCTAT VDD} {EN_HV}}
    {startcapctat 2 2 {VDD VDD} {STARTCTAT}}
}

# CP row, 2/8 um fingers
# Seven xctat3 fingers, xoutctat, xctat4 sharing a drain strip with one more xctat3 finger,
# xoutis, and seven xctat3 fingers, with a dummy at each end. xctat3 has its centroid within 0.03
# of a finger of the row's middle, and both outputs sit among its fingers. xoutabsent, 100 um
# long, lies beside them at the right end, where ABSENT rises to the top edge.
set row_cp {
    {cpa 2 8 {VDD VDD CP VDD CP VDD CP VDD CP} {- CP CP CP CP CP CP CP}}
    {outctat 1.65 8 {IPA VDD} {CP}}
    {ctat4 2 8 {CY VDD CP} {CP CP}}
    {outis 1 8 {IS VDD} {CP}}
    {cpb 2 8 {CP VDD CP VDD CP VDD CP VDD VDD} {CP CP CP CP CP CP CP -}}
    {outabsent 0.5 100 {VDD ABSENT} {CP}}
}

# supply straps on Metal3, 2.4 um wide
set strap_half 1.2

# Width of a group of fingers
proc group_width {group} {
    lassign $group name w l strips gates
    return [expr {[llength $gates] * ($l + 0.38) + 0.3}]
}

# Draw a row of groups and return the terminals off the supply as {net x y}.
# edge is the diffusion edge on the gate pad side and rail the centre of the tie rail. A facing up
# row has its pads above the diffusion, a facing down row below.
proc draw_row {kind facing x edge rail groups} {
    global device_gap row_end
    set terminals {}
    foreach group $groups {
        set terminals [concat $terminals [draw_group $kind $facing $x $edge $rail $group]]
        set x [expr {$x + [group_width $group] + $device_gap}]
    }
    set row_end [expr {$x - $device_gap}]
    return $terminals
}

proc draw_group {kind facing x edge rail group} {
    global cell
    lassign $group name w l strips gates
    set nf [llength $gates]
    if {[llength $strips] != $nf + 1} {
        error "$name: [llength $strips] strips for $nf fingers"
    }
    set supply [expr {$kind eq "p" ? "VDD" : "VSS"}]
    set side [expr {$facing eq "up" ? 1 : -1}]
    set pitch [expr {$l + 0.38}]
    set center [expr {$x + [group_width $group] / 2.0}]
    set middle [expr {$edge - $side * $w / 2.0}]
    set pad_y [expr {$edge + $side * 0.22}]

    # vias on the strips that leave the row, even strips being drains
    set drain_via 0
    set source_via 0
    for {set j 0} {$j <= $nf} {incr j} {
        if {[lindex $strips $j] ne $supply} {
            if {$j % 2 == 0} {set drain_via 100} else {set source_via 100}
        }
    }

    # kit device, one cell for each set of parameters
    set top [expr {$facing eq "up" ? 1 : 0}]
    set device [string map {. p} "${cell}_${kind}_${w}_${l}_${nf}_${facing}_${drain_via}_${source_via}"]
    if {[lsearch [cellname list allcells] $device] < 0} {
        set generator [expr {$kind eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
        device $generator $device [list w $w l $l nf $nf guard 0 doports 0 topc $top botc [expr {1 - $top}] \
            viadrn $drain_via viasrc $source_via viagate 0]
    }
    load $cell
    place $device x$name $center [expr {$middle + $side * 0.095}]

    # strips, supply ones down to the rail on Metal1
    set terminals {}
    for {set j 0} {$j <= $nf} {incr j} {
        set net [lindex $strips $j]
        set strip_x [expr {$center + ($j - $nf / 2.0) * $pitch}]
        if {$net eq $supply} {
            rectangle m1 [expr {$strip_x - 0.15}] [expr {min($middle, $rail)}] [expr {$strip_x + 0.15}] [expr {max($middle, $rail)}]
        } else {
            lappend terminals [list $net $strip_x $middle]
        }
    }

    # gates
    for {set k 0} {$k < $nf} {incr k} {
        set net [lindex $gates $k]
        set gate_x [expr {$center + ($k + 0.5 - $nf / 2.0) * $pitch}]
        if {$net eq "-"} {
            # dummy, gate tied to its outer strip
            if {$k == 0} {
                set outer 0
            } elseif {$k == $nf - 1} {
                set outer $nf
            } else {
                error "$name: dummy gate $k is not at an end"
            }
            set strip_x [expr {$center + ($outer - $nf / 2.0) * $pitch}]
            rectangle m1 [expr {min($strip_x - 0.15, $gate_x)}] [expr {$pad_y - 0.105}] [expr {max($strip_x + 0.15, $gate_x)}] [expr {$pad_y + 0.105}]
            rectangle m1 [expr {$strip_x - 0.15}] [expr {min($pad_y, $middle)}] [expr {$strip_x + 0.15}] [expr {max($pad_y, $middle)}]
        } elseif {$net eq $supply} {
            error "$name: gate $k on $supply is no dummy at an end"
        } else {
            # The pad grows 0.3 um outward, so the Via1 keeps its enclosure wherever its cut lands.
            set half [expr {$l / 2.0 - 0.06}]
            set far [expr {$pad_y + $side * 0.305}]
            rectangle m1 [expr {$gate_x - $half}] [expr {min($pad_y, $far)}] [expr {$gate_x + $half}] [expr {max($pad_y, $far)}]
            set via_y [expr {$pad_y + $side * 0.1}]
            cut 1 $gate_x $via_y
            lappend terminals [list $net $gate_x [expr {$via_y - $side * 0.15}]]
        }
    }
    return $terminals
}

# Give each net of an order a track, from first_y on.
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

# Metal2 stubs from terminals to their tracks, each with its Via2
proc draw_stubs {terminals tracks zone} {
    set used {}
    foreach terminal $terminals {
        lassign $terminal net x y
        if {![dict exists $tracks $net]} {
            error "net $net has no track in $zone"
        }
        set track_y [dict get $tracks $net]
        set end [expr {$track_y + ($track_y < $y ? -0.15 : 0.15)}]
        rectangle m2 [expr {$x - 0.1}] [expr {min($y, $end)}] [expr {$x + 0.1}] [expr {max($y, $end)}]
        cut 2 $x $track_y
        add_span $net $track_y $x
        lappend used $net
    }
    foreach net [dict keys $tracks] {
        if {$net ni $used} {
            error "track of $net in $zone serves no terminal"
        }
    }
}

# extent of each Metal3 track, by net and height
proc add_span {net y x} {
    global spans
    set key [list $net $y]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

# via stack from Metal1 to a Metal3 strap
proc strap_drop {x y} {
    via 1 $x $y
    via 2 $x $y
}

# rhigh piece turned to run in x
proc place_piece {name instance x y} {
    box values 0 0 0 0
    getcell $name 90 child 0 0 parent ${x}um ${y}um
    identify $instance
}

# Draw the rhigh block and return the heights of the NRES and CX pieces.
proc draw_resistor {} {
    global cell pieces piece_pitch piece_center_x piece_head piece_y0 left_columns right_columns
    device rhigh ${cell}_rhigh {w 0.5 l 220 guard 0 bar 0 doports 0}
    load $cell
    set left_x [expr {$piece_center_x - $piece_head}]
    set right_x [expr {$piece_center_x + $piece_head}]

    # pieces, with the ends of each in order of the chain
    # A chain starts on the left, and each piece meets the next at the right, then the left, and so on.
    set ends [dict create]
    set count [dict create P 0 C 0 D 0]
    for {set k 0} {$k < [llength $pieces]} {incr k} {
        set type [lindex $pieces $k]
        set y [expr {$piece_y0 + $k * $piece_pitch}]
        dict incr count $type
        set index [dict get $count $type]
        set prefix [dict get {P xres C xrctat D xrdummy} $type]
        place_piece ${cell}_rhigh $prefix$index $piece_center_x $y
        dict lappend ends $type $y
    }
    if {[dict get $count P] != 10 || [dict get $count C] != 25} {
        error "rhigh block holds [dict get $count P] PTAT and [dict get $count C] CTAT pieces"
    }

    # joins at the piece ends, each {end column lower upper}
    set joins {}
    foreach type {P C} {
        set ys [dict get $ends $type]
        set n [llength $ys]
        for {set i 0} {$i < $n - 1} {incr i} {
            # piece i meets piece i + 1 on the right for even i, on the left for odd i
            set where [expr {$i % 2 == 0 ? "right" : "left"}]
            lappend joins [list $where $type [lindex $ys $i] [lindex $ys [expr {$i + 1}]]]
        }
        # far end of the chain to VSS
        set where [expr {$n % 2 == 0 ? "left" : "right"}]
        lappend joins [list $where VSS [lindex $ys end] [lindex $ys end]]
    }
    foreach y [dict get $ends D] {
        lappend joins [list left VSS $y $y] [list right VSS $y $y]
    }

    # Metal2 of each contact head grown to the area rule
    # The generator leaves 0.13 um2 of Metal2 over the Via1 of a head (M2.d 0.144).
    for {set k 0} {$k < [llength $pieces]} {incr k} {
        set y [expr {$piece_y0 + $k * $piece_pitch}]
        foreach head [list $left_x $right_x] {
            rectangle m2 [expr {$head - 0.3}] [expr {$y - 0.18}] [expr {$head + 0.3}] [expr {$y + 0.18}]
        }
    }

    # stubs from the heads to the columns, Metal2 between the pieces of a join
    foreach join $joins {
        lassign $join where column ya yb
        set columns [expr {$where eq "left" ? $left_columns : $right_columns}]
        set x [dict get $columns $column]
        set head [expr {$where eq "left" ? $left_x : $right_x}]
        foreach y [list $ya $yb] {
            rectangle m1 [expr {min($x, $head)}] [expr {$y - 0.15}] [expr {max($x, $head)}] [expr {$y + 0.15}]
            via 1 $x $y
        }
        rectangle m2 [expr {$x - 0.15}] $ya [expr {$x + 0.15}] $yb
    }
    return [list [lindex [dict get $ends P] 0] [lindex [dict get $ends C] 0] $left_x]
}

proc build {} {
    global cell output row_x device_gap tap_gap pad_clearance track_pitch rail_height
    global trunk_slots trunk_pitch trunk_x0 order_b_low order_b_high order_a
    global row_n row_pgate row_cp strap_half left_columns right_columns pieces piece_pitch piece_y0
    global spans row_end
    set spans [dict create]
    cellname create $cell
    load $cell
    box values 0 0 0 0

    # rhigh block
    puts "drawing the rhigh block"
    lassign [draw_resistor] nres_y cx_y left_head
    set block_top [expr {$piece_y0 + ([llength $pieces] - 1) * $piece_pitch + 0.45}]

    # substrate tie rail under the VSS strap, 2.5 um above the block
    set vss_y [expr {$block_top + 2.5}]
    set rail_half [expr {$rail_height / 2.0}]

    # nMOS row, facing up from the VSS rail
    puts "drawing the nMOS row"
    set edge_n [expr {$vss_y + $rail_half + $tap_gap + 8.0}]
    set terminals_n [draw_row n up $row_x $edge_n $vss_y $row_n]
    set n_end $row_end

    # channel B
    set first [expr {$edge_n + 0.22 + $pad_clearance}]
    set tracks_b_low [assign_tracks $order_b_low $first]
    set first [expr {$first + [llength $order_b_low] * $track_pitch}]
    set tracks_b_high [assign_tracks $order_b_high $first]
    set last_b [expr {$first + ([llength $order_b_high] - 1) * $track_pitch}]

    # PGATE row, facing down onto channel B
    puts "drawing the PGATE row"
    set edge_pg [expr {$last_b + $pad_clearance + 0.22}]
    set vdd_y [expr {$edge_pg + 2.0 + $tap_gap + $rail_half}]
    set terminals_pg [draw_row p down $row_x $edge_pg $vdd_y $row_pgate]
    set pg_end $row_end

    # CP row, facing up from the same VDD rail
    puts "drawing the CP row"
    set edge_cp [expr {$vdd_y + $rail_half + $tap_gap + 2.0}]
    set terminals_cp [draw_row p up $row_x $edge_cp $vdd_y $row_cp]
    set cp_end $row_end

    # ABSENT rises from its drain to the top edge and needs no track.
    set absent [lsearch -inline -index 0 $terminals_cp ABSENT]
    set terminals_cp [lsearch -all -inline -not -index 0 $terminals_cp ABSENT]

    # channel A and the VDD strap above it
    set first [expr {$edge_cp + 0.22 + $pad_clearance}]
    set tracks_a [assign_tracks $order_a $first]
    set last_a [expr {$first + ([llength $order_a] - 1) * $track_pitch}]
    set vdd_strap_y [expr {$last_a + 1.0 + $strap_half}]
    set top_y [expr {$vdd_strap_y + $strap_half + 0.7}]

    # stubs to the tracks
    puts "drawing the channels"
    draw_stubs $terminals_n $tracks_b_low "the lower half of channel B"
    draw_stubs $terminals_pg $tracks_b_high "the upper half of channel B"
    draw_stubs $terminals_cp $tracks_a "channel A"

    # trunks
    puts "drawing the trunks"
    set trunk_x [dict create]
    set k 0
    foreach net $trunk_slots {
        dict set trunk_x $net [expr {$trunk_x0 + $k * $trunk_pitch}]
        incr k
    }
    set heights [dict create]
    foreach tracks [list $tracks_b_low $tracks_b_high $tracks_a] {
        dict for {net y} $tracks {
            if {[dict exists $trunk_x $net]} {
                dict lappend heights $net $y
                add_span $net $y [dict get $trunk_x $net]
                cut 2 [dict get $trunk_x $net] $y
            }
        }
    }

    # NRES and CX down to the first piece of each chain
    foreach net {NRES CX} y [list $nres_y $cx_y] {
        set x [dict get $trunk_x $net]
        dict lappend heights $net $y
        rectangle m1 $x [expr {$y - 0.15}] $left_head [expr {$y + 0.15}]
        via 1 $x $y
    }

    # ports on to the top edge
    foreach net {IPA IS EN_HV ENB_HV} {
        dict lappend heights $net $top_y
    }
    dict for {net ys} $heights {
        set x [dict get $trunk_x $net]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        set low [expr {$low - 0.15}]
        if {$high < $top_y} {set high [expr {$high + 0.15}]}
        rectangle m2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    }

    # ABSENT from its drain to the top edge
    lassign $absent net absent_x absent_y
    rectangle m2 [expr {$absent_x - 0.15}] $absent_y [expr {$absent_x + 0.15}] $top_y

    # Metal3 tracks, each 0.15 um past its outer vias
    dict for {key span} $spans {
        lassign $key net y
        lassign $span low high
        rectangle m3 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
    }

    # n-well over both pMOS rows, and its VDD tie rail
    puts "drawing the wells, rails and straps"
    set p_end [expr {max($pg_end, $cp_end)}]
    set well_left [expr {$row_x - 2.0}]
    set well_right [expr {$p_end + 2.0}]
    rectangle nwell $well_left [expr {$edge_pg - 0.22 - 0.9}] $well_right [expr {$edge_cp + 0.22 + 0.9}]
    tap n [expr {$well_left + 0.62}] [expr {$vdd_y - $rail_half}] [expr {$well_right - 0.62}] [expr {$vdd_y + $rail_half}]

    # substrate tie rail under the nMOS row, as far as the right columns of the block
    set vss_right [expr {[dict get $right_columns VSS] + 1.0}]
    tap p [expr {$row_x - 1.0}] [expr {$vss_y - $rail_half}] $vss_right [expr {$vss_y + $rail_half}]

    # VSS strap over the rail, with drops every 6 um that stop short of the block's VSS column
    set cell_right $well_right
    rectangle m3 0.0 [expr {$vss_y - $strap_half}] $cell_right [expr {$vss_y + $strap_half}]
    for {set x [expr {$row_x - 0.5}]} {$x < $vss_right - 3.0} {set x [expr {$x + 6.0}]} {
        strap_drop $x $vss_y
    }

    # block VSS columns up to the strap
    foreach columns [list $left_columns $right_columns] {
        set x [dict get $columns VSS]
        rectangle m2 [expr {$x - 0.15}] $piece_y0 [expr {$x + 0.15}] [expr {$vss_y + 0.2}]
        via 2 $x $vss_y
    }

    # VDD strap, with risers from the rail at both ends of the well
    rectangle m3 0.0 [expr {$vdd_strap_y - $strap_half}] $cell_right [expr {$vdd_strap_y + $strap_half}]
    foreach x [list [expr {$well_left + 1.0}] [expr {$well_right - 1.0}]] {
        via 1 $x $vdd_y
        rectangle m2 [expr {$x - 0.2}] $vdd_y [expr {$x + 0.2}] $vdd_strap_y
        via 2 $x $vdd_strap_y
    }

    # inner nets named on their trunks, so that benches probe them as in the schematic
    foreach net {NRES CX PGATE NGATE CP CY START STARTCTAT} {
        set x [dict get $trunk_x $net]
        set y [tcl::mathfunc::max {*}[dict get $heights $net]]
        box values [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
        label $net c m2
    }

    # ports in the schematic's order
    port_label VDD m3 2.0 [expr {$vdd_strap_y - $strap_half}] 4.0 [expr {$vdd_strap_y + $strap_half}] 1
    port_label VSS m3 2.0 [expr {$vss_y - $strap_half}] 4.0 [expr {$vss_y + $strap_half}] 2
    set index 3
    foreach net {EN_HV ENB_HV IPA IS} {
        set x [dict get $trunk_x $net]
        port_label $net m2 [expr {$x - 0.15}] [expr {$top_y - 0.5}] [expr {$x + 0.15}] $top_y [dict get {EN_HV 3 ENB_HV 4 IPA 5 IS 6} $net]
    }
    port_label ABSENT m2 [expr {$absent_x - 0.15}] [expr {$top_y - 0.5}] [expr {$absent_x + 0.15}] $top_y 7

    # size and GDS
    write_cell $cell $output
}

run_build $cell
