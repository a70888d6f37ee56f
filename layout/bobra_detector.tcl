# BOBRA detector layout

source [file join [file dirname [info script]] helpers.tcl]

set cell bobra_detector
set output build/layout

# unit pitch, in um from the array centre
# Top plates 28.5 um wide at 30.2 um keep TopMetal1 1.7 um apart (TM1.b 1.64).
set half 15.1

# park switch contacts and ring, from its centre
# These are the offsets that the generator draws for a 0.3/20 um device.
set contact_offset 10.19
set ring_inner 10.62
set ring_outer 10.78

# park switch row, drain at x = 2
set switch_y -32.2
set switch_x [expr {2.0 + $contact_offset}]

proc build {} {
    global cell output half contact_offset ring_inner ring_outer switch_x switch_y
    cellname create $cell
    load $cell
    box values 0 0 0 0

    # kit devices
    puts "drawing the cmim unit and the park switch"
    device cap_cmim ${cell}_unit {w 28.9 l 28.9 doports 0}
    device sg13_hv_nmos ${cell}_park {w 0.3 l 20 guard 1 doports 0}

    # four cmim units, 2 x 2
    set index 1
    foreach {x y} [list -$half -$half $half -$half -$half $half $half $half] {
        getcell ${cell}_unit child 0 0 parent ${x}um ${y}um
        identify xcc$index
        incr index
    }

    # park switch with its substrate ring
    getcell ${cell}_park child 0 0 parent ${switch_x}um ${switch_y}um
    identify xpark

    # PIE plane, bottom plates joined
    set edge [expr {$half + 15.05}]
    rectangle m5 -$edge -$edge $edge $edge

    # VF top plates joined at the centre
    # A small centre patch, not a filled cross, keeps TopMetal1 under 30 um wide without slits.
    rectangle m6 -3 -3 3 3

    # VF strap down the gap to the via stack
    rectangle m6 -1 [expr {$switch_y - 0.8}] 1 3

    # VF via stack from Metal2 to TopMetal1
    set y $switch_y
    rectangle m2 -0.45 [expr {$y - 0.45}] 0.45 [expr {$y + 0.45}]
    rectangle m3 -0.45 [expr {$y - 0.45}] 0.45 [expr {$y + 0.45}]
    rectangle m4 -0.45 [expr {$y - 0.45}] 0.45 [expr {$y + 0.45}]
    rectangle m5 -0.5 [expr {$y - 0.5}] 0.5 [expr {$y + 0.5}]
    rectangle via2 -0.25 [expr {$y - 0.25}] 0.25 [expr {$y + 0.25}]
    rectangle via3 -0.25 [expr {$y - 0.25}] 0.25 [expr {$y + 0.25}]
    rectangle via4 -0.25 [expr {$y - 0.25}] 0.25 [expr {$y + 0.25}]
    rectangle via5 -0.31 [expr {$y - 0.31}] 0.31 [expr {$y + 0.31}]

    # VF from the stack to the drain on Metal2
    set drain_x [expr {$switch_x - $contact_offset}]
    rectangle m2 0 [expr {$y - 0.145}] [expr {$drain_x + 0.1}] [expr {$y + 0.145}]

    # drain pad grown to the Metal1 area rule
    # The generator leaves 0.063 um2 of Metal1 on the drain of a 0.3 um wide device (M1.d 0.09).
    rectangle m1 [expr {$drain_x - 0.24}] [expr {$y - 0.15}] [expr {$drain_x + 0.05}] [expr {$y + 0.15}]

    # source to the substrate ring
    # The unused Metal2 pad on the source is grown to the Metal2 area rule (M2.d 0.144).
    set source_x [expr {$switch_x + $contact_offset}]
    rectangle m1 [expr {$source_x - 0.15}] [expr {$y - 0.105}] [expr {$switch_x + $ring_outer}] [expr {$y + 0.105}]
    rectangle m2 [expr {$source_x - 0.1}] [expr {$y - 0.145}] [expr {$source_x + 0.5}] [expr {$y + 0.145}]

    # VSS tab beside the ring
    # The tab sits right of the gate strips, since a wide tab along them needs 0.22 um (M1.e).
    rectangle m1 [expr {$switch_x + $ring_inner}] [expr {$y - 0.6}] [expr {$switch_x + 11.9}] [expr {$y + 0.6}]

    # ENB_HV tab from the lower gate strip
    rectangle m2 [expr {$switch_x - 0.5}] [expr {$y - 1.8}] [expr {$switch_x + 0.5}] [expr {$y - 0.225}]

    # ports in the schematic's order
    port_label PIE m5 [expr {-$edge}] -1 [expr {-$edge + 2}] 1 1
    port_label VF m6 -1 [expr {$y - 0.8}] 1 [expr {$y + 1.2}] 2
    port_label VSS m1 [expr {$switch_x + 11.0}] [expr {$y - 0.6}] [expr {$switch_x + 11.9}] [expr {$y + 0.6}] 3
    port_label ENB_HV m2 [expr {$switch_x - 0.5}] [expr {$y - 1.8}] [expr {$switch_x + 0.5}] [expr {$y - 1.0}] 4

    # size and GDS
    write_cell $cell $output
}

run_build $cell
