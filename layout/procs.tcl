# Layout drawing procedures

# Paint one layer over a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Stack vias between two metals, each metal 0.5 um beyond the cuts
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# Drop a single via cut centred on a point, with both metals 0.2 um around it
# The pads are 0.4 um squares, which meet the endcap enclosure on every side
# and the 0.144 um2 minimum area of a lone Metal2 or Metal3 pad in a stack.
proc via {level x y} {
    set above [expr {$level + 1}]
    foreach layer [list metal$level metal$above] {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place an instance of a read cell with its origin at a point
proc place {cell name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

# Label a port on a small square of metal and number it
proc pin {name layer x y index} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
}
