# BOBRA layout helpers
# Every script under layout/ sources this file. Sizes are in um.

# Magic only prints a warning for an unknown layer, so check the name first.
proc rectangle {layer x1 y1 x2 y2} {
    if {[tech layers $layer] eq ""} {
        error "unknown layer $layer"
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# kit device from its generator, as a cell of its own
proc device {generator name parameters} {
    cellname create $name
    pushstack $name
    set parameters [dict merge [sg13g2::${generator}_defaults] $parameters]
    set parameters [sg13g2::${generator}_check $parameters]
    sg13g2::${generator}_draw $parameters
    popstack
}

# instance of a cell, origin at x y
proc place {name instance x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
    identify $instance
}

# single cut, 0.2 um square
# The wire on each side carries the 0.05 um end enclosure.
proc cut {level x y} {
    rectangle via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via of one level, with pads on both metals
# A 0.3 um cut box holds one 0.19 um cut. The 0.4 um pads meet the Metal2 to Metal4 area rule.
proc via {level x y} {
    set lower [expr {$level == 1 ? "m1" : "m$level"}]
    set upper m[expr {$level + 1}]
    rectangle $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rectangle $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rectangle via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# tap strip with its contacts and Metal1
proc tap {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "n" ? "hvnsd" : "hvpsd"}]
    set contact [expr {$kind eq "n" ? "hvnsc" : "hvpsc"}]
    rectangle $diffusion $x1 $y1 $x2 $y2
    rectangle m1 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rectangle $contact [expr {$x1 + 0.14}] [expr {$y1 + 0.14}] [expr {$x2 - 0.14}] [expr {$y2 - 0.14}]
}

# port label on metal, in the schematic's order
proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# size report and GDS of the cell being drawn
proc write_cell {cell output} {
    select top cell
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    puts [format "cell %s is %.2f x %.2f um" $cell $width $height]
    file mkdir $output
    gds write $output/$cell.gds
    puts "wrote $output/$cell.gds"
}

# the script's build procedure, with a clear failure
proc run_build {cell} {
    if {[catch build message]} {
        puts stderr "layout of $cell failed: $message"
        exit 1
    }
    quit -noprompt
}
