# Filter core placement

source layout/procs.tcl

set folder build/layout

# Instances from the bottom of the stack up
# CCCII1 and CCCII2 sit on either side of CCCII3, so that n1 and n2 run
# the same length, each with its x-port reference on its outer side.
set order {XR2 xref X2 cccii_p X3 cccii_d X1 cccii_n XR1 xref}
set gap 6.0

# Vertical Metal3 buses of the channel, from the capacitor bank outward
set buses {n1 n2 vss vdd vref en enb xr1 xr2}
set bus_pitch 2.0
set bus_width 1.0

# Ports of each instance and the core net that each one meets
array set hookup {
    X1  {vdd vdd vss vss en en enb enb ib ib1 y n2 x xr1 z n1}
    X2  {vdd vdd vss vss en en enb enb ib ib2 y n1 x xr2 z n2}
    X3  {vdd vdd vss vss en en enb enb ib ib3 y vref x n1 z iout}
    XR1 {vdd vdd vss vss en en enb enb ib ibx1 vref vref out xr1}
    XR2 {vdd vdd vss vss en en enb enb ib ibx2 vref vref out xr2}
    XCAP {n1 n1 n2 n2 vss vss}
}

# Read the drawn cells unchanged
gds readonly true
gds noduplicates true
foreach cell {capbank xref cccii_p cccii_n cccii_d} {
    gds read $folder/$cell.gds
}

# Find a cell's extent and where it labels its ports, in its own um
proc survey {cell names} {
    global extent labels
    load $cell
    units microns
    select top cell
    set extent($cell) [box values]
    foreach name $names {
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        set labels($cell,$name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
}
foreach {name cell} [concat $order XCAP capbank] {
    survey $cell [dict keys $hookup($name)]
}

# Clear the selection first, or edit keeps the last surveyed cell
select clear
cellname create biquad_core
load biquad_core
edit
units microns

# Place an instance with its lower left at a point, mirrored left to right if asked
proc place_at {cell name x y {mirror 0}} {
    global placed
    box values 0um 0um 0um 0um
    getcell $cell child 0 0
    identify $name
    select cell $name
    if {$mirror} {
        sideways
    }
    move to ${x}um ${y}um
    select clear
    set placed($name) [list $cell $x $y $mirror]
}

# Take a point of a placed cell to core um
proc core_point {name point} {
    global placed extent
    lassign $placed($name) cell x y mirror
    lassign $extent($cell) left bottom right
    lassign $point px py
    if {$mirror} {
        return [list [expr {$x + $right - $px}] [expr {$y + $py - $bottom}]]
    }
    return [list [expr {$x + $px - $left}] [expr {$y + $py - $bottom}]]
}

# Stack the conveyors and references right of the channel
set channel_right [expr {[llength $buses] * $bus_pitch + 2.0}]
set cells_x [expr {$channel_right + 2.0}]
set y 0.0
foreach {name cell} $order {
    lassign $extent($cell) left bottom right top
    place_at $cell $name $cells_x $y
    if {$name eq "X3"} {
        set x3_middle [expr {$y + ($top - $bottom) / 2.0}]
    }
    set y [expr {$y + $top - $bottom + $gap}]
}
set height [expr {$y - $gap}]

# Place the capacitor bank mirrored left of the channel, centred on CCCII3,
# so that its n1 and n2 pins face the channel
lassign $extent(capbank) left bottom right top
place_at capbank XCAP [expr {$left - $right - 1.0}] [expr {$x3_middle - ($top - $bottom) / 2.0}] 1

# Run every port out to its bus, or to the channel's edge for a port of its own
# vdd and vss leave on Metal1, the others on Metal2 as their tracks do.
foreach {name cell} [concat $order XCAP capbank] {
    foreach {port net} $hookup($name) {
        lassign [core_point $name $labels($cell,$port)] x y
        set layer [expr {$port in {vdd vss} ? 1 : 2}]
        set half [expr {$layer == 1 ? 0.2 : 0.12}]
        set column [lsearch $buses $net]
        if {$column < 0} {
            set end [expr {$channel_right + 0.5}]
            rect metal$layer [expr {min($x, $end)}] [expr {$y - $half}] [expr {max($x, $end)}] [expr {$y + $half}]
            set single($net) [list $end $y]
            continue
        }
        set bus_x [expr {1.0 + $column * $bus_pitch}]
        rect metal$layer [expr {min($x, $bus_x)}] [expr {$y - $half}] [expr {max($x, $bus_x)}] [expr {$y + $half}]
        if {$layer == 1} {
            via 1 $bus_x $y
        }
        via 2 $bus_x $y
        lappend reach($net) $y
    }
}

# Draw the buses over the reach of their vias
set half_bus [expr {$bus_width / 2.0}]
foreach net $buses {
    set ys [lsort -real $reach($net)]
    set bus_x [expr {1.0 + [lsearch $buses $net] * $bus_pitch}]
    rect metal3 [expr {$bus_x - $half_bus}] [expr {[lindex $ys 0] - 0.5}] [expr {$bus_x + $half_bus}] [expr {[lindex $ys end] + 0.5}]
    set bus_top($net) [expr {[lindex $ys end] + 0.5}]
}

# Label the ports: shared nets on their buses, the others at the channel's edge
set index 1
foreach net {vdd vss en enb ib1 ib2 ib3 ibx1 ibx2 vref n1 n2 iout} {
    if {[info exists single($net)]} {
        lassign $single($net) x y
        pin $net metal2 $x $y $index
    } else {
        set bus_x [expr {1.0 + [lsearch $buses $net] * $bus_pitch}]
        pin $net metal3 $bus_x [expr {$bus_top($net) - 0.3}] $index
    }
    incr index
}

# Write the layout
select top cell
gds write $folder/biquad_core.gds
quit -noprompt
