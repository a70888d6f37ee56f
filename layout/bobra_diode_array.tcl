# BOBRA diode array layout

source [file join [file dirname [info script]] helpers.tcl]

set cell bobra_diode_array
set output build/layout

# row pitch of the cells, in um
set pitch 3.0

# segment of each cell row, dummies at both ends
# The 1-cell segment is at the centre and every other segment is mirrored about it.
set rows {dummy 8 4 8 2 8 4 8 1 8 4 8 2 8 4 8 dummy}

# select and clamp rows above the cells
# The 4-cell segment's band is at the top and has a clamp but no select switch.
set band_y {50.2 51.8 53.4 55.0}
set band_segments {1 2 8 4}

# column centres
set sink_x 0.0
set diode_x -15.3
set select_x -19.3
set header_x -23.9
set header_y 40.0

# segment trunks on Metal3, between the well and the sinks
set trunk_x [dict create 1 -11.3 2 -12.1 8 -13.7 4 -12.9]

# wells and tap rings
# Taps are 0.44 um wide. A well edge is 0.62 um beyond its taps and 1.0 um from the substrate taps.
# The VDIODE well is an inverted L, narrow beside the diodes and full width under the select
# switches. The header's VDD well sits in the notch, 1.8 um or more from it.
set well_left -26.2
set well_right -12.4
set column_left -19.0
set step_y 44.6
set header_well_right [expr {$header_x + 1.46}]
set ring_bottom -2.3
set ring_top 56.3
set tap_width 0.44
set ptap_left -11.39
set ptap_right 10.95
set ptap_far 23.48

# sink mirror input, lowest pair of fingers and pitch
# The input keeps the sinks' orientation, with its current along x.
set input_x 17.45
set input_y 3.9
set input_pitch 11.0
set ipa_line {11.5 11.8}

# select lines on Metal3 and top buses on Metal4
set range_x -23.0
set rangeb_x -15.5
set enable_bus {57.3 57.7}
set vdiode_bus {56.6 57.0}
set clamp_enable_x 0.0
set input_clamp_x 12.9
set diode_clamp_x 16.5

proc build {} {
    global cell output pitch rows band_y band_segments sink_x diode_x select_x header_x header_y
    global trunk_x well_left well_right column_left step_y header_well_right ring_bottom ring_top tap_width ptap_left ptap_right ptap_far
    global input_x input_y input_pitch ipa_line range_x rangeb_x enable_bus vdiode_bus clamp_enable_x input_clamp_x diode_clamp_x
    cellname create $cell
    load $cell
    box values 0 0 0 0

    # kit devices
    # Sinks and diodes carry Metal2 only on the side that faces the trunks.
    puts "drawing the devices"
    device sg13_hv_nmos ${cell}_sink {w 2 l 20 guard 0 doports 0 viasrc 0}
    device sg13_hv_pmos ${cell}_diode {w 1 l 2 guard 0 doports 0 viadrn 0 viagate 0}
    device sg13_hv_nmos ${cell}_input {w 10 l 5 nf 2 guard 0 doports 0 viasrc 0 viadrn 0}
    device sg13_hv_pmos ${cell}_select {w 0.3 l 10 guard 0 doports 0 topc 1 botc 0}
    device sg13_hv_nmos ${cell}_segment_clamp {w 0.3 l 20 guard 0 doports 0 topc 1 botc 0 viasrc 0}
    device sg13_hv_nmos ${cell}_clamp {w 0.5 l 1 guard 0 doports 0 topc 1 botc 0 viasrc 0 viadrn 0}
    device sg13_hv_pmos ${cell}_header {w 2 l 1 guard 0 doports 0 topc 1 botc 0 viasrc 0 viadrn 0}
    load $cell

    # VDIODE well and its tap ring
    puts "drawing the wells and the taps"
    set top_edge [expr {$ring_top + $tap_width}]
    rectangle nwell $column_left [expr {$ring_bottom - 0.62}] $well_right [expr {$top_edge + 0.62}]
    rectangle nwell $well_left $step_y $well_right [expr {$top_edge + 0.62}]
    set left_tap [expr {$well_left + 0.62}]
    set right_tap [expr {$well_right - 0.62 - $tap_width}]
    set column_tap [expr {$column_left + 0.62}]
    set step_tap [expr {$step_y + 0.62}]
    tap n $left_tap $step_tap [expr {$left_tap + $tap_width}] $top_edge
    tap n $left_tap $step_tap [expr {$column_tap + $tap_width}] [expr {$step_tap + $tap_width}]
    tap n $column_tap $ring_bottom [expr {$column_tap + $tap_width}] [expr {$step_tap + $tap_width}]
    tap n $right_tap $ring_bottom [expr {$right_tap + $tap_width}] $top_edge
    tap n $column_tap $ring_bottom [expr {$right_tap + $tap_width}] [expr {$ring_bottom + $tap_width}]
    tap n $left_tap $ring_top [expr {$right_tap + $tap_width}] $top_edge

    # header well with ties to VDD on three sides
    # The right side stays open for the header's drain wire to VDIODE.
    set header_low [expr {$header_y - 2.4}]
    set header_high [expr {$header_y + 1.7}]
    set header_tap_right [expr {$header_well_right - 0.62}]
    rectangle nwell $well_left [expr {$header_low - 0.62}] $header_well_right [expr {$header_high + $tap_width + 0.62}]
    tap n $left_tap $header_low [expr {$left_tap + $tap_width}] [expr {$header_high + $tap_width}]
    tap n $left_tap $header_low $header_tap_right [expr {$header_low + $tap_width}]
    tap n $left_tap $header_high $header_tap_right [expr {$header_high + $tap_width}]

    # substrate ties
    foreach x [list $ptap_left $ptap_right $ptap_far] {
        tap p $x $ring_bottom [expr {$x + $tap_width}] $top_edge
    }
    tap p $ptap_left $ring_bottom [expr {$ptap_far + $tap_width}] [expr {$ring_bottom + $tap_width}]
    tap p $ptap_left $ring_top [expr {$ptap_far + $tap_width}] $top_edge
    set ntap_metal [expr {$right_tap + 0.07}]
    set ptap_left_metal [expr {$ptap_left + $tap_width - 0.07}]
    set ptap_right_metal [expr {$ptap_right + 0.07}]

    # cell rows
    puts "placing [llength $rows] cell rows"
    set counts [dict create 1 0 2 0 4 0 8 0 dummy 0]
    set trunk_low [dict create]
    set vdiode_strap [list [expr {$diode_x - 2.0}] [expr {$diode_x - 1.6}]]
    for {set k 0} {$k < [llength $rows]} {incr k} {
        set segment [lindex $rows $k]
        set y [expr {$k * $pitch}]
        set letter [string index "abcdefgh" [dict get $counts $segment]]
        dict incr counts $segment
        if {$segment eq "dummy"} {
            place ${cell}_sink xsinkdummy$letter $sink_x $y
            place ${cell}_diode xdiodedummy$letter $diode_x $y
        } else {
            place ${cell}_sink xsink$segment$letter $sink_x $y
            place ${cell}_diode xdiode$segment$letter $diode_x $y
            if {![dict exists $trunk_low $segment]} {
                dict set trunk_low $segment $y
            }
        }

        # diode gate to its trunk side
        foreach sign {1 -1} {
            set ya [expr {$y + $sign * 0.33}]
            set yb [expr {$y + $sign * 0.825}]
            rectangle m1 [expr {$diode_x + 0.84}] [expr {min($ya, $yb)}] [expr {$diode_x + 1.34}] [expr {max($ya, $yb)}]
        }

        if {$segment eq "dummy"} {
            # dummy diode on VDIODE, every terminal, through the well's ties
            foreach sign {1 -1} {
                set ya [expr {$y + $sign * 0.33}]
                set yb [expr {$y + $sign * 0.825}]
                rectangle m1 [expr {$diode_x - 1.34}] [expr {min($ya, $yb)}] [expr {$diode_x - 0.84}] [expr {max($ya, $yb)}]
            }
            rectangle m1 [expr {$diode_x + 1.04}] [expr {$y - 0.3}] [expr {$ntap_metal + 0.1}] [expr {$y + 0.3}]

            # dummy sink on VSS, every terminal
            rectangle m1 [expr {$ptap_left_metal - 0.1}] [expr {$y - 0.3}] [expr {$sink_x - 10.04}] [expr {$y + 0.3}]
            rectangle m1 [expr {$sink_x + 9.8}] [expr {$y - 1.325}] [expr {$ptap_right_metal + 0.1}] [expr {$y + 1.325}]
            continue
        }

        # diode source to VDIODE
        rectangle m1 [lindex $vdiode_strap 1] [expr {$y - 0.3}] [expr {$diode_x - 1.04}] [expr {$y + 0.3}]

        # segment wire from diode to sink, through its trunk
        rectangle m2 [expr {$diode_x + 1.09}] [expr {$y - 0.2}] [expr {$sink_x - 10.09}] [expr {$y + 0.2}]
        via 2 [dict get $trunk_x $segment] $y

        # sink source to VSS
        rectangle m1 [expr {$sink_x + 10.04}] [expr {$y - 0.3}] [expr {$ptap_right_metal + 0.1}] [expr {$y + 0.3}]

        # sink gates to the IPA line
        foreach sign {1 -1} {
            set ya [expr {$y + $sign * 1.075}]
            set yb [expr {$y + $sign * 1.365}]
            rectangle m2 [expr {$sink_x + 9.8}] [expr {min($ya, $yb)}] [lindex $ipa_line 1] [expr {max($ya, $yb)}]
        }
    }

    # VDIODE strap along the diode sources, down to the well's bottom ties
    set last_y [expr {([llength $rows] - 1) * $pitch}]
    rectangle m1 [lindex $vdiode_strap 0] [expr {$ring_bottom + 0.07}] [lindex $vdiode_strap 1] [expr {$last_y + 1.0}]

    # select and clamp rows
    # Devices are placed 0.095 um high, which puts the contacts of a 0.3 um device on the row line.
    puts "placing the select switches and the segment clamps"
    for {set t 0} {$t < 4} {incr t} {
        set y [lindex $band_y $t]
        set segment [lindex $band_segments $t]
        place ${cell}_segment_clamp xclampseg$segment $sink_x [expr {$y + 0.095}]
        rectangle m1 [expr {$sink_x - 10.64}] [expr {$y - 0.105}] [expr {$sink_x - 10.04}] [expr {$y + 0.105}]
        via 2 [dict get $trunk_x $segment] $y

        # The 4-cell segment has no select switch, so it never reaches VF.
        if {$segment != 4} {
            place ${cell}_select xselect$segment $select_x [expr {$y + 0.095}]

            # narrow pads grown to the Metal1 area rule
            rectangle m1 [expr {$select_x - 5.54}] [expr {$y - 0.105}] [expr {$select_x - 5.04}] [expr {$y + 0.105}]
            rectangle m1 [expr {$select_x + 5.04}] [expr {$y - 0.105}] [expr {$select_x + 5.64}] [expr {$y + 0.105}]

            # select drain to the VF strap
            rectangle m2 [expr {$select_x - 5.69}] [expr {$y - 0.145}] [expr {$select_x - 5.09}] [expr {$y + 0.145}]
        }

        # segment wire from select to clamp, through its trunk
        rectangle m2 [expr {$select_x + 5.09}] [expr {$y - 0.145}] [expr {$sink_x - 10.09}] [expr {$y + 0.145}]

        # clamp source to VSS
        rectangle m1 [expr {$sink_x + 10.04}] [expr {$y - 0.105}] [expr {$ptap_right_metal + 0.1}] [expr {$y + 0.105}]

        # clamp gate to the enable line
        via 2 $clamp_enable_x [expr {$y + 0.37}]
    }

    # VF strap
    set vf_x [list [expr {$select_x - 5.69}] [expr {$select_x - 5.39}]]
    set vf_low [expr {[lindex $band_y 0] - 0.145}]
    set vf_high [expr {[lindex $band_y 2] + 0.145}]
    rectangle m2 [lindex $vf_x 0] $vf_low [lindex $vf_x 1] $vf_high

    # segment trunks
    foreach segment {1 2 4 8} t {0 1 3 2} {
        set x [dict get $trunk_x $segment]
        rectangle m3 [expr {$x - 0.2}] [expr {[dict get $trunk_low $segment] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $band_y $t] + 0.2}]
    }

    # select gates
    # Select 1 takes RANGE_HV and selects 2 and 8 take RANGEB_HV.
    set gate_offset 0.37
    via 2 $range_x [expr {[lindex $band_y 0] + $gate_offset}]
    via 2 $rangeb_x [expr {[lindex $band_y 1] + $gate_offset}]
    via 2 $rangeb_x [expr {[lindex $band_y 2] + $gate_offset}]
    set top [lindex $enable_bus 1]
    rectangle m3 [expr {$range_x - 0.2}] [expr {[lindex $band_y 0] + 0.17}] [expr {$range_x + 0.2}] $top
    rectangle m3 [expr {$rangeb_x - 0.2}] [expr {[lindex $band_y 1] + 0.17}] [expr {$rangeb_x + 0.2}] $top

    # segment clamp gates up to the enable bus
    rectangle m3 [expr {$clamp_enable_x - 0.2}] [expr {[lindex $band_y 0] + 0.17}] [expr {$clamp_enable_x + 0.2}] $top
    via 3 $clamp_enable_x [expr {$top - 0.2}]

    # diode header in its own well
    puts "placing the header and the clamps"
    place ${cell}_header xhead $header_x $header_y
    set header_contact [expr {$header_y - 0.095}]
    rectangle m1 [expr {$left_tap + 0.3}] [expr {$header_contact - 0.3}] [expr {$header_x - 0.54}] [expr {$header_contact + 0.3}]
    rectangle m1 [expr {$header_x + 0.54}] [expr {$header_contact - 0.3}] [lindex $vdiode_strap 1] [expr {$header_contact + 0.3}]
    via 2 $header_x [expr {$header_y + 1.125}]
    rectangle m3 [expr {$header_x - 0.2}] [expr {$header_y + 1.125}] [expr {$header_x + 0.2}] $top
    via 3 $header_x [expr {$top - 0.2}]

    # sink mirror input, five pairs of fingers stacked beside the sinks
    # Outer contacts go to VSS and the middle one to IPA, so each pair meets a tap on both sides.
    puts "placing the sink mirror input"
    for {set i 0} {$i < 5} {incr i} {
        set y [expr {$input_y + $i * $input_pitch}]
        place ${cell}_input xinput[string index "abcde" $i] $input_x $y

        # gate bars joined across the middle contact, and to it
        foreach sign {1 -1} {
            set ya [expr {$y + $sign * 5.115}]
            set yb [expr {$y + $sign * 5.325}]
            rectangle m1 [expr {$input_x - 5.13}] [expr {min($ya, $yb)}] [expr {$input_x + 5.13}] [expr {max($ya, $yb)}]
            set ya [expr {$y + $sign * 4.9}]
            set yb [expr {$y + $sign * 5.2}]
            rectangle m1 [expr {$input_x - 0.13}] [expr {min($ya, $yb)}] [expr {$input_x + 0.13}] [expr {max($ya, $yb)}]

            # gate bars to the IPA line over the outer source
            set ya [expr {$y + $sign * 5.075}]
            set yb [expr {$y + $sign * 5.365}]
            rectangle m2 [lindex $ipa_line 0] [expr {min($ya, $yb)}] [expr {$input_x + 5.08}] [expr {max($ya, $yb)}]
        }

        # outer sources to the taps on both sides
        rectangle m1 [expr {$ptap_right_metal + 0.1}] [expr {$y - 0.3}] [expr {$input_x - 5.25}] [expr {$y + 0.3}]
        rectangle m1 [expr {$input_x + 5.25}] [expr {$y - 0.3}] [expr {$ptap_far + 0.3}] [expr {$y + 0.3}]
    }

    # IPA line up to its clamp
    set y [lindex $band_y 3]
    set line_bottom [expr {$input_y - 5.365}]
    rectangle m2 [lindex $ipa_line 0] $line_bottom [lindex $ipa_line 1] [expr {$y + 0.2}]

    # IPA clamp at the top of the IPA line
    # Its via sits right of the line, to clear the Metal1 of the substrate tap.
    place ${cell}_clamp xclamp $input_clamp_x [expr {$y + 0.095}]
    set ipa_via [expr {[lindex $ipa_line 1] - 0.05}]
    via 1 $ipa_via $y
    rectangle m1 $ipa_via [expr {$y - 0.18}] [expr {$input_clamp_x - 0.56}] [expr {$y + 0.18}]

    # VDIODE clamp beside it
    place ${cell}_clamp xclampdiode $diode_clamp_x [expr {$y + 0.095}]

    # clamp sources up to the top tap
    foreach x [list $input_clamp_x $diode_clamp_x] {
        rectangle m1 [expr {$x + 0.56}] [expr {$y - 0.18}] [expr {$x + 1.6}] [expr {$y + 0.18}]
        rectangle m1 [expr {$x + 1.3}] [expr {$y - 0.18}] [expr {$x + 1.6}] [expr {$ring_top + 0.2}]
    }

    # clamp gates up to the enable bus
    foreach x [list $input_clamp_x $diode_clamp_x] {
        via 2 $x [expr {$y + 0.47}]
        rectangle m3 [expr {$x - 0.2}] [expr {$y + 0.47}] [expr {$x + 0.2}] $top
        via 3 $x [expr {$top - 0.2}]
    }

    # VDIODE from the strap to its clamp on Metal4
    set strap_x [expr {([lindex $vdiode_strap 0] + [lindex $vdiode_strap 1]) / 2.0}]
    set strap_y [expr {$last_y + 0.7}]
    via 1 $strap_x $strap_y
    via 2 $strap_x $strap_y
    via 3 $strap_x $strap_y
    rectangle m4 [expr {$strap_x - 0.2}] $strap_y [expr {$strap_x + 0.2}] [lindex $vdiode_bus 1]
    set drain_x [expr {$diode_clamp_x - 0.9}]
    rectangle m1 [expr {$drain_x - 0.2}] [expr {$y - 0.18}] [expr {$diode_clamp_x - 0.56}] [expr {$y + 0.18}]
    via 1 $drain_x $y
    via 2 $drain_x $y
    via 3 $drain_x $y
    rectangle m4 [expr {$drain_x - 0.2}] $y [expr {$drain_x + 0.2}] [lindex $vdiode_bus 1]
    rectangle m4 [expr {$strap_x - 0.2}] [lindex $vdiode_bus 0] [expr {$drain_x + 0.2}] [lindex $vdiode_bus 1]

    # enable bus
    rectangle m4 [expr {$header_x - 0.2}] [lindex $enable_bus 0] [expr {$diode_clamp_x + 0.2}] [lindex $enable_bus 1]

    # ports in the schematic's order
    set bus_low [lindex $enable_bus 0]
    port_label VDD m1 [expr {$left_tap + 0.07}] [expr {$header_low + 0.07}] [expr {$left_tap + 0.37}] [expr {$header_low + 1.07}] 1
    port_label VSS m1 4.0 [expr {$ring_bottom + 0.07}] 6.0 [expr {$ring_bottom + 0.37}] 2
    port_label VF m2 [lindex $vf_x 0] $vf_low [lindex $vf_x 1] [expr {$vf_low + 1.0}] 3
    port_label IPA m2 [lindex $ipa_line 0] 24.0 [lindex $ipa_line 1] 25.0 4
    port_label ENB_HV m4 4.0 $bus_low 6.0 $top 5
    port_label RANGE_HV m3 [expr {$range_x - 0.2}] 56.0 [expr {$range_x + 0.2}] 56.6 6
    port_label RANGEB_HV m3 [expr {$rangeb_x - 0.2}] 53.0 [expr {$rangeb_x + 0.2}] 53.6 7

    # size and GDS
    write_cell $cell $output
}

run_build $cell
