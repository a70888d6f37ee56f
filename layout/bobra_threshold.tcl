# BOBRA threshold stage layout

source [file join [file dirname [info script]] helpers.tcl]

set cell bobra_threshold
set output build/layout

# left edge of the device rows
set row_x 12.5

# trunk column, one Metal4 trunk a net, left of the rows
set trunk_nets {DTRIP DREPLICA A RMIRROR ENB_HV EN_HV B PBIAS IS Y}

# nets joined inside a device, with no track
set local_nets {LEG}
set trunk_pitch 0.8
set trunk_x0 0.8

# supply straps on Metal2, VDD left and VSS right
set vdd_strap_x -1.2
set vss_strap_x 171.0

# channel tracks on Metal3
set track_pitch 0.6
set track_half 0.15

# spacings, in um
# Activ 1 um apart within a row, device Activ 0.8 um from its tap, tracks 0.9 um from the gate pads.
set device_gap 1.0
set tap_gap 0.8
set tap_width 0.44
set pad_clearance 0.9

# track order of each channel, from the bottom
# PBIAS, IS, KICK and KICKREPLICA lie between nets that stay still while armed, or behind empty
# tracks (-), so that X, Y, B and A couple little onto them. A VDD track (+) shields B from A in the
# lower half of channel 2, and B from ENB_HV in the upper half of channel 1, where the B track of
# the hysteresis switch runs to the middle of the mirror row. EN_HV and ENB_HV make no shield for B,
# because they switch at enable: 37 fF from them lifted B by 1 V there and woke the host.
set order_channel2_low {WAKE_HV Z HOLDB Y X B + A RMIRROR EN_HV KICK ENB_HV KICKREPLICA HOLD PBIAS IS}
set order_channel2_high {IS PBIAS KICKREPLICA - Y B}
set order_channel1_low {A - RMIRROR}
set order_channel1_high {RMIRROR DREPLICA DTRIP A B + ENB_HV PBIAS EN_HV}

# pMOS row under the pair
# A device is {instance w l nf strips gates}, with w per finger and the nets of its diffusion
# strips and gates from left to right. Terminals on the row's supply stay on Metal1, the others
# drop on Metal2 to their channel track.
set row_p1 {
    {xcuttrip 4 1 1 {DTRIP A} {ENB_HV}}
    {xcutreplica 4 1 1 {DREPLICA RMIRROR} {ENB_HV}}
    {xclampa 0.5 1 1 {A VDD} {EN_HV}}
    {xacap 4 4 1 {VDD VDD} {A}}
    {xinv1p 4 1 1 {B VDD} {A}}
    {xfloor 1 100 1 {A VDD} {PBIAS}}
    {xbiaspdiode 1 10 1 {PBIAS VDD} {PBIAS}}
    {xbiaspclamp 0.5 1 1 {PBIAS VDD} {EN_HV}}
}

# replica mirror row
# Ten input fingers (M), the load (L), the hysteresis unit (H) and its switch (S) share one
# diffusion, with a dummy on VSS at each end. Each drain strip serves two fingers, so L and H share
# the drain on A, and H and S share LEG. The input fingers lie six left and four right of the load,
# their centroid 0.3 of a finger left of it.
set row_n1 {
    {xmirror 1 10 15
        {VSS VSS RMIRROR VSS RMIRROR VSS RMIRROR VSS A LEG VSS RMIRROR VSS RMIRROR VSS VSS}
        {VSS RMIRROR RMIRROR RMIRROR RMIRROR RMIRROR RMIRROR RMIRROR RMIRROR B RMIRROR RMIRROR RMIRROR RMIRROR VSS}}
}

# bias row
set row_n2 {
    {xbiasin 1 10 10 {VSS IS VSS IS VSS IS VSS IS VSS IS VSS} {IS IS IS IS IS IS IS IS IS IS}}
    {xbiasp 1 10 1 {PBIAS VSS} {IS}}
    {xinv1n 1 10 1 {B VSS} {IS}}
    {xinv2n 1 10 1 {Y VSS} {IS}}
    {xkickrestorereplica 1 4 1 {VSS KICKREPLICA} {VSS}}
    {xkickdiodereplica 1 4 1 {KICKREPLICA VSS} {KICKREPLICA}}
}

# wake chain, pMOS part
# The devices on X sit at the right end, next to the nMOS part, so that X stays short.
set row_p3 {
    {xholdcap 4 4 1 {VDD VDD} {HOLD}}
    {xholdinvp 0.5 20 1 {HOLDB VDD} {HOLD}}
    {xinv3p 1 10 1 {Z VDD} {PBIAS}}
    {xinv3clamp 0.5 1 1 {Z VDD} {EN_HV}}
    {xholdz 0.5 1 1 {Z VDD} {HOLDB}}
    {xoutcap 4 4 1 {VDD VDD} {Z}}
    {xoutp 1 0.5 1 {WAKE_HV VDD} {Z}}
    {xstretchsource 1 20 1 {X VDD} {PBIAS}}
    {xstretchcap 6 6 1 {VDD VDD} {X}}
    {xinv2p 2 1 1 {Y VDD} {X}}
    {xholdx 0.5 1 1 {X VDD} {HOLDB}}
    {xstretchclamp 0.5 1 1 {X VDD} {EN_HV}}
}

# wake chain, nMOS part
# The IS clamp stays at least 0.5 um from the IS gates of the bias row, because both rows drop
# onto one shared IS track and closer vias break the Via2 spacing.
set row_n3 {
    {xstretchpull 1 1 1 {X VSS} {B}}
    {xinv2clamp 0.5 1 1 {Y VSS} {ENB_HV}}
    {xinv3n 1 1 1 {Z VSS} {Y}}
    {xoutn 0.5 0.5 1 {WAKE_HV VSS} {Z}}
    {xholdinvn 1 1 1 {HOLDB VSS} {HOLD}}
    {xholdb 0.5 1 1 {B VSS} {HOLD}}
    {xholdy 0.5 1 1 {Y VSS} {HOLD}}
    {xholdclamp 0.5 1 1 {HOLD VSS} {ENB_HV}}
    {xholdsink 1 10 1 {HOLD VSS} {IS}}
    {xclampmirror 0.5 1 1 {RMIRROR VSS} {ENB_HV}}
    {xinv1clamp 0.5 1 1 {B VSS} {ENB_HV}}
    {xbiasclamp 0.5 1 1 {IS VSS} {ENB_HV}}
    {xkickrestore 1 4 1 {VSS KICK} {VSS}}
    {xkickdiode 1 4 1 {KICK VSS} {KICK}}
    {xkickpull 5 4 1 {A VSS} {KICK}}
    {xkickpullreplica 5 4 1 {VSS VSS} {KICKREPLICA}}
}

# trip pair, 12 fingers each of 12/2 um
# Pairs of fingers that share a drain go trip, replica, replica, trip and so on, so both devices
# have their centroid at the middle. A dummy on VDD closes each end.
set pair_fingers {A B B A A B B A A B B A}
set pair_width 12
set pair_length 2

# via stack from Metal3 to Metal5, under a TopMetal1 strap
proc via_stack {x y} {
    rectangle m3 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    rectangle m4 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    rectangle m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rectangle via3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rectangle via4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rectangle via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# tab below a kick capacitor's bottom plate, down on Metal4 to a channel track
proc kick_tab {x cap_y track_y} {
    set tab_y [expr {$cap_y - 6.35 - 1.5}]
    rectangle m5 [expr {$x - 0.5}] [expr {$tab_y - 0.5}] [expr {$x + 0.5}] [expr {$cap_y - 6.0}]
    rectangle m4 [expr {$x - 0.45}] [expr {$tab_y - 0.45}] [expr {$x + 0.45}] [expr {$tab_y + 0.45}]
    rectangle via4 [expr {$x - 0.25}] [expr {$tab_y - 0.25}] [expr {$x + 0.25}] [expr {$tab_y + 0.25}]
    rectangle m4 [expr {$x - 0.15}] [expr {$track_y - 0.15}] [expr {$x + 0.15}] $tab_y
    cut 3 $x $track_y
}

# widths of a row and of its tallest device
proc row_extent {devices} {
    global device_gap
    set width 0.0
    set tallest 0.0
    foreach device $devices {
        lassign $device instance w l nf
        set width [expr {$width + $nf * ($l + 0.38) + 0.3 + $device_gap}]
        set tallest [expr {max($tallest, $w)}]
    }
    return [list [expr {$width - $device_gap}] $tallest]
}

# Draw one row and return its terminals as {net x y} for the channel.
# Facing down, the gate pads are below the diffusion and the supply rail above, facing up the
# reverse. edge is the diffusion edge on the pad side.
proc draw_row {kind facing x0 edge rail devices} {
    global cell device_gap local_nets
    set supply [expr {$kind eq "p" ? "VDD" : "VSS"}]
    set generator [expr {$kind eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set side [expr {$facing eq "down" ? -1 : 1}]
    set pad_y [expr {$edge + $side * 0.22}]
    set terminals {}
    set x $x0
    foreach device $devices {
        lassign $device instance w l nf strips gates
        if {[llength $strips] != $nf + 1 || [llength $gates] != $nf} {
            error "$instance: [llength $strips] strips and [llength $gates] gates for $nf fingers"
        }
        set pitch [expr {$l + 0.38}]
        set width [expr {$nf * $pitch + 0.3}]
        set center [expr {$x + $width / 2.0}]
        set middle [expr {$edge - $side * $w / 2.0}]

        # vias only on strips that leave for the channel
        set drain_via 0
        set source_via 0
        for {set j 0} {$j <= $nf} {incr j} {
            if {[lindex $strips $j] ne $supply} {
                if {$j % 2 == 0} {set drain_via 100} else {set source_via 100}
            }
        }

        # kit device
        set top [expr {$facing eq "up" ? 1 : 0}]
        set name [string map {. p} "${cell}_${kind}_${w}_${l}_${nf}_${facing}_${drain_via}_${source_via}"]
        if {[lsearch [cellname list allcells] $name] < 0} {
            device $generator $name [list w $w l $l nf $nf guard 0 doports 0 topc $top botc [expr {1 - $top}] \
                viadrn $drain_via viasrc $source_via viagate 0]
        }
        load $cell
        place $name $instance $center [expr {$middle + $side * 0.095}]

        # diffusion strips
        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $strips $j]
            set strip_x [expr {$center + ($j - $nf / 2.0) * $pitch}]
            if {$net eq $supply} {
                rectangle m1 [expr {$strip_x - 0.15}] [expr {min($middle, $rail)}] [expr {$strip_x + 0.15}] [expr {max($middle, $rail)}]
            } elseif {$net ni $local_nets} {
                lappend terminals [list $net $strip_x $middle]
            }
        }

        # gates
        for {set k 0} {$k < $nf} {incr k} {
            set net [lindex $gates $k]
            set gate_x [expr {$center + ($k + 0.5 - $nf / 2.0) * $pitch}]
            set pad_half [expr {$l / 2.0 - 0.06}]
            if {$net eq $supply} {
                # dummy gate to its outer strip
                if {$k == 0} {
                    set strip_x [expr {$center - $nf / 2.0 * $pitch}]
                } elseif {$k == $nf - 1} {
                    set strip_x [expr {$center + $nf / 2.0 * $pitch}]
                } else {
                    error "$instance: gate $k on $supply is not at an end"
                }
                if {[lindex $strips [expr {$k == 0 ? 0 : $nf}]] ne $supply} {
                    error "$instance: dummy gate $k beside a strip that is not on $supply"
                }
                set xa [expr {min($strip_x - 0.15, $gate_x)}]
                set xb [expr {max($strip_x + 0.15, $gate_x)}]
                rectangle m1 $xa [expr {$pad_y - 0.105}] $xb [expr {$pad_y + 0.105}]
                rectangle m1 [expr {$strip_x - 0.15}] [expr {min($pad_y, $middle)}] [expr {$strip_x + 0.15}] [expr {max($pad_y, $middle)}]
            } else {
                # pad grown 0.2 um outward, so the cut keeps its enclosure on the 5 nm grid
                set outer [expr {$pad_y + $side * 0.305}]
                rectangle m1 [expr {$gate_x - $pad_half}] [expr {min($pad_y, $outer)}] [expr {$gate_x + $pad_half}] [expr {max($pad_y, $outer)}]
                set via_y [expr {$pad_y + $side * 0.1}]
                cut 1 $gate_x $via_y
                lappend terminals [list $net $gate_x [expr {$via_y - $side * 0.15}]]
            }
        }
        set x [expr {$x + $width + $device_gap}]
    }
    return $terminals
}

# Give each net of a terminal set its track, in the order given from the bottom.
proc assign_tracks {terminals order first_y step} {
    global shield_tracks
    set tracks [dict create]
    set shields {}
    set y $first_y
    foreach net $order {
        if {$net eq "+"} {
            lappend shields $y
        } elseif {$net ne "-"} {
            dict set tracks $net $y
        }
        set y [expr {$y + $step}]
    }
    set used [lsort -unique [lmap terminal $terminals {lindex $terminal 0}]]
    foreach net $used {
        if {![dict exists $tracks $net]} {
            error "net $net has no track"
        }
    }
    dict for {net y} $tracks {
        if {$net ni $used} {
            error "track of $net serves no terminal"
        }
    }
    foreach shield $shields {
        lappend shield_tracks [list $shield $order]
    }
    return [list $tracks $y]
}

# Metal2 stubs from the terminals to their tracks, with the via on the track
proc draw_stubs {terminals tracks} {
    global track_spans
    foreach terminal $terminals {
        lassign $terminal net x y
        set track_y [dict get $tracks $net]
        set end [expr {$track_y + ($track_y < $y ? -0.15 : 0.15)}]
        rectangle m2 [expr {$x - 0.1}] [expr {min($y, $end)}] [expr {$x + 0.1}] [expr {max($y, $end)}]
        cut 2 $x $track_y
        add_span $net $track_y $x
    }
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

proc build {} {
    global cell output row_x trunk_nets trunk_pitch trunk_x0 vdd_strap_x vss_strap_x
    global track_pitch track_half device_gap tap_gap tap_width pad_clearance
    global row_p1 row_n1 row_n2 row_p3 row_n3 pair_fingers pair_width pair_length track_spans shield_tracks
    global order_channel2_low order_channel2_high order_channel1_low order_channel1_high
    set track_spans [dict create]
    set shield_tracks {}
    cellname create $cell
    load $cell
    box values 0 0 0 0

    # trunk places
    set trunk_x [dict create]
    set k 0
    foreach net $trunk_nets {
        dict set trunk_x $net [expr {$trunk_x0 + $k * $trunk_pitch}]
        incr k
    }

    # row 3, wake chain, rail at y = 0
    puts "drawing the wake chain row"
    set rail3 0.0
    lassign [row_extent $row_p3] width_p3 tall_p3
    lassign [row_extent $row_n3] width_n3 tall_n3
    set edge3 [expr {$rail3 + $tap_width / 2.0 + $tap_gap + max($tall_p3, $tall_n3)}]
    set n3_x [expr {$row_x + $width_p3 + 4.0}]
    set terminals_low2 [draw_row p up $row_x $edge3 $rail3 $row_p3]
    set terminals_low2 [concat $terminals_low2 [draw_row n up $n3_x $edge3 $rail3 $row_n3]]
    set p3_end [expr {$row_x + $width_p3}]
    set n3_end [expr {$n3_x + $width_n3}]

    # channel 2
    set first [expr {$edge3 + 0.22 + $pad_clearance}]
    lassign [assign_tracks $terminals_low2 $order_channel2_low $first $track_pitch] tracks_low2 next
    set top2 [expr {$next + ([llength $order_channel2_high] - 1) * $track_pitch}]

    # row 2, bias, facing down
    puts "drawing the bias row"
    set pad2 [expr {$top2 + $pad_clearance}]
    set edge2 [expr {$pad2 + 0.22}]
    lassign [row_extent $row_n2] width_n2 tall_n2
    set rail2 [expr {$edge2 + $tall_n2 + $tap_gap + $tap_width / 2.0}]
    set terminals_up2 [draw_row n down $row_x $edge2 $rail2 $row_n2]
    lassign [assign_tracks $terminals_up2 $order_channel2_high $next $track_pitch] tracks_up2
    draw_stubs $terminals_low2 $tracks_low2
    draw_stubs $terminals_up2 $tracks_up2

    # row 1, replica mirror, facing up, sharing the VSS rail of row 2
    puts "drawing the replica mirror row"
    lassign [row_extent $row_n1] width_n1 tall_n1
    set edge1 [expr {$rail2 + $tap_width / 2.0 + $tap_gap + $tall_n1}]
    set terminals_mirror [draw_row n up $row_x $edge1 $rail2 $row_n1]

    # the switch gate on B goes to the upper tracks, the rest to the lower
    set terminals_low1 [lsearch -all -inline -not -index 0 $terminals_mirror B]
    set terminals_switch [lsearch -all -inline -index 0 $terminals_mirror B]

    # channel 1, mirror tracks low, pMOS tracks high
    set first [expr {$edge1 + 0.22 + $pad_clearance}]
    lassign [assign_tracks $terminals_low1 $order_channel1_low $first $track_pitch] tracks_low1 next
    set top1 [expr {$next + ([llength $order_channel1_high] - 1) * $track_pitch}]

    # pMOS row under the pair, facing down
    puts "drawing the pMOS row"
    set pad_p1 [expr {$top1 + $pad_clearance}]
    set edge_p1 [expr {$pad_p1 + 0.22}]
    lassign [row_extent $row_p1] width_p1 tall_p1
    set rail_p1 [expr {$edge_p1 + $tall_p1 + $tap_gap + $tap_width / 2.0}]
    set terminals_up1 [concat [draw_row p down $row_x $edge_p1 $rail_p1 $row_p1] $terminals_switch]
    lassign [assign_tracks $terminals_up1 $order_channel1_high $next $track_pitch] tracks_up1
    draw_stubs $terminals_low1 $tracks_low1
    draw_stubs $terminals_up1 $tracks_up1
    set p1_end [expr {$row_x + $width_p1}]

    # trip pair
    puts "drawing the trip pair"
    set nf [expr {2 * [llength $pair_fingers] + 2}]
    set pitch [expr {$pair_length + 0.38}]
    set pair_activ [expr {$nf * $pitch + 0.3}]
    set pair_left [expr {$row_x + $tap_width + $tap_gap}]
    set pair_x [expr {$pair_left + $pair_activ / 2.0}]
    set pair_low_pad [expr {$rail_p1 + $tap_width / 2.0 + 1.2}]
    set pair_y [expr {$pair_low_pad + 0.22 + $pair_width / 2.0}]
    set pair_high_pad [expr {$pair_y + $pair_width / 2.0 + 0.22}]
    device sg13_hv_pmos ${cell}_pair [list w $pair_width l $pair_length nf $nf guard 0 doports 0 topc 1 botc 1 \
        viadrn 100 viasrc 100 viagate 100]
    load $cell
    place ${cell}_pair xpair $pair_x $pair_y

    # strip nets, dummies at both ends
    set strips [list VDD VDD]
    foreach device $pair_fingers {
        lappend strips [expr {$device eq "A" ? "DTRIP" : "DREPLICA"}] VDD
    }
    lappend strips VDD

    # drain and source lines across the middle of the strips
    set line_y [dict create DTRIP [expr {$pair_y + 1.2}] VDD $pair_y DREPLICA [expr {$pair_y - 1.2}]]
    for {set j 0} {$j <= $nf} {incr j} {
        set net [lindex $strips $j]
        set strip_x [expr {$pair_x + ($j - $nf / 2.0) * $pitch}]
        cut 2 $strip_x [dict get $line_y $net]
        add_span $net [dict get $line_y $net] $strip_x
    }

    # gates, VF from the top pads and VR from the bottom pads
    set gates [list dummy]
    foreach device $pair_fingers {
        lappend gates $device $device
    }
    lappend gates dummy
    for {set k 0} {$k < $nf} {incr k} {
        set gate_x [expr {$pair_x + ($k + 0.5 - $nf / 2.0) * $pitch}]
        switch [lindex $gates $k] {
            A {
                cut 2 $gate_x $pair_high_pad
                add_span VF $pair_high_pad $gate_x
            }
            B {
                cut 2 $gate_x $pair_low_pad
                add_span VR $pair_low_pad $gate_x
            }
            dummy {
                # dummy gate pads to the outer strip on VDD
                set strip_x [expr {$pair_x + ($k == 0 ? -1 : 1) * $nf / 2.0 * $pitch}]
                set xa [expr {min($strip_x - 0.15, $gate_x)}]
                set xb [expr {max($strip_x + 0.15, $gate_x)}]
                foreach pad [list $pair_high_pad $pair_low_pad] {
                    rectangle m1 $xa [expr {$pad - 0.105}] $xb [expr {$pad + 0.105}]
                    rectangle m1 [expr {$strip_x - 0.15}] [expr {min($pad, $pair_y)}] [expr {$strip_x + 0.15}] [expr {max($pad, $pair_y)}]
                }
            }
        }
    }

    # well taps beside the pair, down to the pMOS rail
    set tap_left $row_x
    set tap_right [expr {$pair_left + $pair_activ + $tap_gap}]
    set tap_top [expr {$pair_high_pad + 0.8}]
    foreach x [list $tap_left $tap_right] {
        tap n $x [expr {$rail_p1 - $tap_width / 2.0}] [expr {$x + $tap_width}] $tap_top
        set tap_x [expr {$x + $tap_width / 2.0}]
        cut 1 $tap_x $pair_y
        rectangle m2 [expr {$tap_x - 0.15}] [expr {$pair_y - 0.3}] [expr {$tap_x + 0.15}] [expr {$pair_y + 0.3}]
        cut 2 $tap_x $pair_y
        add_span VDD $pair_y $tap_x
    }

    # kick capacitor right of the pair, VF on its top plate
    puts "drawing the kick capacitors"
    device cap_cmim ${cell}_kickcap {w 11.5 l 11.5 doports 0}
    load $cell
    set cap_x [expr {$tap_right + $tap_width + 3.5 + 6.35}]
    set cap_y [expr {$pair_high_pad + 1.0 - 5.55}]
    place ${cell}_kickcap xkickcap $cap_x $cap_y

    # VF stack from the bus to TopMetal1, left of the bottom plate
    set stack_x [expr {$cap_x - 6.35 - 1.6}]
    add_span VF $pair_high_pad $stack_x
    via_stack $stack_x $pair_high_pad
    rectangle m6 [expr {$stack_x - 1.0}] [expr {$pair_high_pad - 1.0}] $cap_x [expr {$pair_high_pad + 1.0}]

    # KICK tab below the bottom plate, down to its track
    set kick_track [dict get $tracks_low2 KICK]
    kick_tab $cap_x $cap_y $kick_track
    add_span KICK $kick_track $cap_x

    # replica kick capacitor, VR on its top plate
    # It is the same cell as the VF one, at the same height and 18 um to the right. VR reaches its
    # stack from the lower gate line of the pair and climbs on TopMetal1 to the height of the VF
    # strap. The stack lies 0.5 um further left of the bottom plate than the VF one, because the
    # climb and the top plate left a TopMetal1 notch of 1.4 um. KICKREPLICA drops past its track in
    # the upper half of channel 2, for the diode and restore replicas, to its track in the lower
    # half, for the dummy pull gate.
    set replica_x [expr {$cap_x + 18.0}]
    place ${cell}_kickcap xkickcapreplica $replica_x $cap_y
    set stack_x [expr {$replica_x - 6.35 - 2.1}]
    add_span VR $pair_low_pad $stack_x
    via_stack $stack_x $pair_low_pad
    rectangle m6 [expr {$stack_x - 1.0}] [expr {$pair_low_pad - 1.0}] [expr {$stack_x + 1.0}] [expr {$pair_high_pad + 1.0}]
    rectangle m6 [expr {$stack_x - 1.0}] [expr {$pair_high_pad - 1.0}] $replica_x [expr {$pair_high_pad + 1.0}]
    set replica_low [dict get $tracks_low2 KICKREPLICA]
    set replica_high [dict get $tracks_up2 KICKREPLICA]
    kick_tab $replica_x $cap_y $replica_low
    cut 3 $replica_x $replica_high
    add_span KICKREPLICA $replica_low $replica_x
    add_span KICKREPLICA $replica_high $replica_x

    # trunks joining the tracks of a net
    puts "drawing the trunks"
    set places [dict create]
    foreach tracks [list $tracks_low2 $tracks_up2 $tracks_low1 $tracks_up1 [dict create DTRIP [dict get $line_y DTRIP] DREPLICA [dict get $line_y DREPLICA]]] {
        dict for {net y} $tracks {
            if {[dict exists $trunk_x $net]} {
                dict lappend places $net $y
            }
        }
    }
    foreach net [list IS EN_HV ENB_HV] {
        dict lappend places $net $rail3
    }
    dict for {net heights} $places {
        set x [dict get $trunk_x $net]
        set low [expr {[tcl::mathfunc::min {*}$heights] - 0.15}]
        set high [expr {[tcl::mathfunc::max {*}$heights] + 0.15}]
        rectangle m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        foreach y $heights {
            if {$y != $rail3} {
                cut 3 $x $y
                add_span $net $y $x
            }
        }
    }

    # VDD shield tracks from the VDD strap as far as the longer of their neighbours
    foreach shield $shield_tracks {
        lassign $shield y order
        set k [lsearch -exact $order +]
        set far $vdd_strap_x
        foreach net [list [lindex $order [expr {$k - 1}]] [lindex $order [expr {$k + 1}]]] {
            dict for {key span} $track_spans {
                lassign $key span_net span_y
                if {$span_net eq $net && abs($span_y - $y) < 0.7} {
                    set far [expr {max($far, [lindex $span 1])}]
                }
            }
        }
        add_span VDD $y $vdd_strap_x
        add_span VDD $y $far
        cut 2 $vdd_strap_x $y
    }

    # Metal3 tracks and lines
    # Every track runs 0.15 um past its outer vias.
    dict for {key span} $track_spans {
        lassign $key net y
        lassign $span low high
        rectangle m3 [expr {$low - 0.15}] [expr {$y - $track_half}] [expr {$high + 0.15}] [expr {$y + $track_half}]
    }

    # wells
    puts "drawing the wells and the supply rails"
    set well_right [expr {max($p1_end, $tap_right + $tap_width) + 0.8}]
    rectangle nwell [expr {$row_x - 0.8}] [expr {$pad_p1 - 0.9}] $well_right [expr {$tap_top + 0.8}]
    rectangle nwell [expr {$row_x - 0.8}] [expr {$rail3 - 1.0}] [expr {$p3_end + 0.8}] [expr {$edge3 + 1.2}]

    # supply rails
    set half_tap [expr {$tap_width / 2.0}]
    tap n $row_x [expr {$rail_p1 - $half_tap}] $p1_end [expr {$rail_p1 + $half_tap}]
    tap n $row_x [expr {$rail3 - $half_tap}] $p3_end [expr {$rail3 + $half_tap}]
    tap p $n3_x [expr {$rail3 - $half_tap}] $n3_end [expr {$rail3 + $half_tap}]
    set n12_end [expr {max($row_x + $width_n1, $row_x + $width_n2)}]
    tap p $row_x [expr {$rail2 - $half_tap}] $n12_end [expr {$rail2 + $half_tap}]

    # rails out to the straps
    foreach y [list $rail_p1 $rail3] {
        rectangle m1 [expr {$vdd_strap_x - 0.3}] [expr {$y - 0.15}] [expr {$row_x + 0.1}] [expr {$y + 0.15}]
        cut 1 $vdd_strap_x $y
    }
    rectangle m1 [expr {$n3_end - 0.1}] [expr {$rail3 - 0.15}] [expr {$vss_strap_x + 0.3}] [expr {$rail3 + 0.15}]
    rectangle m1 [expr {$n12_end - 0.1}] [expr {$rail2 - 0.15}] [expr {$vss_strap_x + 0.3}] [expr {$rail2 + 0.15}]
    cut 1 $vss_strap_x $rail3
    cut 1 $vss_strap_x $rail2
    rectangle m2 [expr {$vdd_strap_x - 0.3}] [expr {$rail3 - 0.3}] [expr {$vdd_strap_x + 0.3}] [expr {$rail_p1 + 0.3}]
    rectangle m2 [expr {$vss_strap_x - 0.3}] [expr {$rail3 - 0.3}] [expr {$vss_strap_x + 0.3}] [expr {$rail2 + 0.3}]

    # ports in the schematic's order
    set wake_y [dict get $tracks_low2 WAKE_HV]
    lassign [dict get $track_spans [list WAKE_HV $wake_y]] wake_low
    port_label VDD m2 [expr {$vdd_strap_x - 0.3}] [expr {$rail3 + 1.0}] [expr {$vdd_strap_x + 0.3}] [expr {$rail3 + 2.0}] 1
    port_label VSS m2 [expr {$vss_strap_x - 0.3}] [expr {$rail3 + 1.0}] [expr {$vss_strap_x + 0.3}] [expr {$rail3 + 2.0}] 2
    lassign [dict get $track_spans [list VF $pair_high_pad]] vf_low
    port_label VF m3 [expr {$vf_low - 0.15}] [expr {$pair_high_pad - 0.15}] [expr {$vf_low + 0.5}] [expr {$pair_high_pad + 0.15}] 3
    lassign [dict get $track_spans [list VR $pair_low_pad]] vr_low
    port_label VR m3 [expr {$vr_low - 0.15}] [expr {$pair_low_pad - 0.15}] [expr {$vr_low + 0.5}] [expr {$pair_low_pad + 0.15}] 4
    set index 5
    foreach net {IS EN_HV ENB_HV} {
        set x [dict get $trunk_x $net]
        port_label $net m4 [expr {$x - 0.15}] [expr {$rail3 - 0.15}] [expr {$x + 0.15}] [expr {$rail3 + 0.5}] $index
        incr index
    }
    port_label WAKE_HV m3 [expr {$wake_low - 0.15}] [expr {$wake_y - 0.15}] [expr {$wake_low + 0.5}] [expr {$wake_y + 0.15}] 8

    # size and GDS
    write_cell $cell $output
}

run_build $cell
