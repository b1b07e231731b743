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

# Name the copies of a repeated device
proc copies {name count} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names ${name}_$index
    }
    return $names
}

# Interleave two sets of copies as A B B A, which puts both on one centroid
proc interleave {first second count} {
    set names {}
    for {set index 1} {$index < $count} {incr index 2} {
        set next [expr {$index + 1}]
        lappend names ${first}_$index ${second}_$index ${second}_$next ${first}_$next
    }
    return $names
}

# Name a device as its schematic does, without the copy number
proc device_name {name} {
    regsub {_[0-9]+$} $name ""
}

# Size a MOS device as its schematic does: total width and length in um, fingers
proc mos_size {name kind width length fingers} {
    global size
    set size($name) [list $kind $width $length $fingers]
}

# Name a kit PCell after its size, with "p" for the decimal point
proc pcell_name {cell kind width length {fingers 1}} {
    string map {. p} "${cell}_${kind}_${width}_${length}_$fingers"
}

# Row pitches and tracks, in um
set pitch 5.8
set track_pitch 1.0
set half_width 0.1
set rail_height 1.0

# Read the kit's cells unchanged
# Magic's own npn generator writes GDS that the kit's deck refuses, so the
# npn13G2 comes from the kit's library, and the MOS devices and the resistors
# are the kit's KLayout PCells, written one at a time.
proc read_cells {folder pcells} {
    global env
    if {![info exists env(PYTHON_EXE)]} {
        set env(PYTHON_EXE) python3
    }
    file mkdir $folder
    gds readonly true
    gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    foreach {cell pcell parameters} $pcells {
        exec $env(PYTHON_EXE) layout/pcell.py $folder/$cell.gds $cell $pcell {*}$parameters >@ stdout
        gds read $folder/$cell.gds
    }
}

# Set the heights of the Metal2 tracks and of the MOS row above them
# The lists run outward from the transistor row.
proc set_tracks {above below} {
    global track track_pitch mos_y
    foreach net $above {
        set track(above,$net) [expr {4.8 + [lsearch $above $net] * $track_pitch}]
    }
    foreach net $below {
        set track(below,$net) [expr {-4.4 - [lsearch $below $net] * $track_pitch}]
    }
    set mos_y [expr {$track(above,[lindex $above end]) + 2.2}]
}

# Run a vertical wire from a point to a net's track and drop a via onto the track
# Metal1 and Metal3 wires both land on the Metal2 tracks.
proc tap {layer net side x y} {
    global track reach half_width
    set level [expr {$layer == 1 ? 1 : 2}]
    set to $track($side,$net)
    rect metal$layer [expr {$x - $half_width}] [expr {min($y, $to)}] [expr {$x + $half_width}] [expr {max($y, $to)}]
    via $level $x $to
    lappend reach($side,$net) $x
}

# Place the npn13G2 row and return its number of columns
# The npn13G2 origin is the middle of its emitter. The collector's Metal1
# strip is above it, the base's below, and the emitter is reached on Metal2.
proc npn_row {row} {
    global pitch
    set column 0
    foreach {name nets} $row {
        lassign $nets collector base emitter
        set x [expr {$column * $pitch}]
        place npn13G2 $name $x 0
        tap 1 $collector above $x 1.1
        tap 1 $base below $x -1.1
        if {$emitter eq "vss"} {
            rect metal2 [expr {$x + 0.5}] -0.2 [expr {$x + $pitch / 2.0}] 0.2
            via 1 [expr {$x + $pitch / 2.0}] 0
        } else {
            via 2 $x 0
            tap 3 $emitter above $x 0
        }
        incr column
    }
    return $column
}

# Tie the substrate on the sides of the npn rings
# The kit's npn13G2 carries a p+ ring without contacts. Neighbours overlap
# their rings by one side, and each shared side is contacted here. Extra p+
# between two rings would need its own pSD 0.2 um beyond it (npnG2.c), which
# Magic does not draw around a cell that it only reads.
proc npn_ties {columns} {
    global pitch
    for {set gap 0} {$gap <= $columns} {incr gap} {
        set x [expr {($gap - 0.5) * $pitch}]
        rect psd [expr {$x - 0.25}] -3.13 [expr {$x + 0.25}] 3.58
        rect metal1 [expr {$x - 0.25}] -3.13 [expr {$x + 0.25}] 3.58
        rect psc [expr {$x - 0.08}] -2.9 [expr {$x + 0.08}] 3.35
    }
}

# Link the nets that have tracks on both sides, over the row in the gap right of a column
proc link_tracks {links} {
    global pitch track reach
    foreach {net column} $links {
        set x [expr {($column + 0.5) * $pitch}]
        via 2 $x $track(below,$net)
        tap 3 $net above $x $track(below,$net)
        lappend reach(below,$net) $x
    }
}

# Place one MOS row and return its diffusion's left and right edges
# A PCell's origin is the lower left of its diffusion, whose stripes
# alternate source and drain at a pitch of l + 0.38 um, with the gates
# between. Sources on the row's own net run up to its strap, and the others
# go down on Metal3 like the gates.
proc mos_row {devices strap_net strap_y} {
    global pitch mos_y half_width
    set left 1e9
    set right -1e9
    foreach {name column cell fingers width length drain gate source} $devices {
        set stripe_pitch [expr {$length + 0.38}]
        set x0 [expr {$column * $pitch + 0.9}]
        place $cell $name $x0 $mos_y
        set top [expr {$mos_y + $width}]
        set last [expr {$x0 + $fingers * $stripe_pitch}]
        set left [expr {min($left, $x0)}]
        set right [expr {max($right, $last + 0.3)}]

        # Join the gates over the diffusion and take them down on Metal3
        # A single finger's strap runs on past the drain to hold the contact.
        set gate_x [expr {$x0 + $stripe_pitch + 0.15}]
        set gate_y [expr {$top + 0.45}]
        set strap_end [expr {max($last - 0.04, $gate_x + 0.2)}]
        rect poly [expr {$x0 + 0.34}] [expr {$top + 0.1}] $strap_end [expr {$top + 0.7}]
        rect pc [expr {$gate_x - 0.08}] [expr {$gate_y - 0.08}] [expr {$gate_x + 0.08}] [expr {$gate_y + 0.08}]
        via 1 $gate_x $gate_y
        via 2 $gate_x $gate_y
        tap 3 $gate above $gate_x $gate_y

        # Take the drains down on Metal1, joined below the diffusion
        set first_drain [expr {$x0 + $stripe_pitch + 0.15}]
        set last_drain $first_drain
        for {set stripe 1} {$stripe <= $fingers} {incr stripe 2} {
            set x [expr {$x0 + $stripe * $stripe_pitch + 0.15}]
            set last_drain $x
            rect metal1 [expr {$x - $half_width}] [expr {$mos_y - 0.6}] [expr {$x + $half_width}] [expr {$mos_y + 0.4}]
        }
        rect metal1 [expr {$first_drain - $half_width}] [expr {$mos_y - 0.6}] [expr {$last_drain + $half_width}] [expr {$mos_y - 0.3}]
        tap 1 $drain above $first_drain [expr {$mos_y - 0.3}]

        # Take the sources up to the strap, or down to their track
        for {set stripe 0} {$stripe <= $fingers} {incr stripe 2} {
            set x [expr {$x0 + $stripe * $stripe_pitch}]
            if {$source eq $strap_net} {
                rect metal1 [expr {$x + 0.07}] [expr {$top - 0.5}] [expr {$x + 0.23}] $strap_y
            } else {
                set source_y [expr {$mos_y + $width / 2.0}]
                via 1 [expr {$x + 0.15}] $source_y
                via 2 [expr {$x + 0.15}] $source_y
                tap 3 $source above [expr {$x + 0.15}] $source_y
            }
        }
    }
    return [list $left $right]
}

# Place the PMOS row in its NWell under the vdd rail, the well's tie
# The rail's thick oxide must clear the PCells' own by 0.86 um (TGO.e).
proc pmos_block {devices rail_y} {
    global mos_y rail_height
    lassign [mos_row $devices vdd $rail_y] left right
    rect nwell [expr {$left - 1.5}] [expr {$mos_y - 1.2}] [expr {$right + 1.5}] [expr {$rail_y + $rail_height + 0.8}]
    rect hvnsd [expr {$left - 0.5}] $rail_y [expr {$right + 0.5}] [expr {$rail_y + $rail_height}]
    rect metal1 [expr {$left - 0.5}] $rail_y [expr {$right + 0.5}] [expr {$rail_y + $rail_height}]
    rect hvnsc [expr {$left - 0.2}] [expr {$rail_y + 0.3}] [expr {$right + 0.2}] [expr {$rail_y + $rail_height - 0.3}]
    return [list $left $right]
}

# Place the NMOS row under its vss strap, a substrate tie, and join the strap
# to the npn row's ties on Metal1 in one gap of the row, under the tracks
proc nmos_block {devices strap_y gap} {
    global pitch rail_height
    lassign [mos_row $devices vss $strap_y] left right
    rect hvpsd [expr {$left - 0.5}] $strap_y [expr {$right + 0.5}] [expr {$strap_y + $rail_height}]
    rect metal1 [expr {$left - 0.5}] $strap_y [expr {$right + 0.5}] [expr {$strap_y + $rail_height}]
    rect hvpsc [expr {$left - 0.2}] [expr {$strap_y + 0.3}] [expr {$right + 0.2}] [expr {$strap_y + $rail_height - 0.3}]
    set x [expr {($gap - 0.5) * $pitch}]
    rect metal1 [expr {$x - 0.2}] 3.0 [expr {$x + 0.2}] [expr {$strap_y + 0.5}]
}

# Place an rppd PCell and tap its heads onto the tracks of one side
# The PCell's origin is the lower left of its body, and its heads are
# 0.43 um of Metal1 beyond each end. The head nearer the tracks is tapped on
# Metal1, and the other on Metal3 over the body.
proc resistor {cell name x y width length side near far} {
    place $cell $name $x $y
    set low_y [expr {$y - 0.2}]
    set high_y [expr {$y + $length + 0.2}]
    if {$side eq "below"} {
        lassign [list $high_y $low_y] near_y far_y
    } else {
        lassign [list $low_y $high_y] near_y far_y
    }
    set near_x [expr {$x + 0.2 * $width}]
    set far_x [expr {$x + 0.5 * $width}]
    tap 1 $near $side $near_x $near_y
    via 1 $far_x $far_y
    via 2 $far_x $far_y
    tap 3 $far $side $far_x $far_y
}

# Place a cap_cmim centred on a point and take both plates to the tracks of one side
# The bottom plate (Metal5) drops at the centre on Metal4. The top plate runs
# out on TopMetal1 to a TopVia1 clear of the bottom plate, and drops there.
proc capacitor {name width x y side top bottom} {
    global track reach
    set corner [expr {$width / 2.0 + 0.6}]
    set top_x [expr {$x + $corner + 2.5}]
    box values -1000um -1000um -1000um -1000um
    magic::gencell sg13g2::cap_cmim $name w $width l $width
    select cell $name
    move to [expr {$x - $corner}]um [expr {$y - $corner}]um
    select clear
    rect metal6 $x [expr {$y - 0.82}] [expr {$top_x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$top_x - 0.31}] [expr {$y - 0.31}] [expr {$top_x + 0.31}] [expr {$y + 0.31}]
    rect metal5 [expr {$top_x - 0.5}] [expr {$y - 0.5}] [expr {$top_x + 0.5}] [expr {$y + 0.5}]
    foreach {net plate_x} [list $bottom $x $top $top_x] {
        set to $track($side,$net)
        via 4 $plate_x $y
        rect metal4 [expr {$plate_x - 0.2}] [expr {min($y, $to) - 0.2}] [expr {$plate_x + 0.2}] [expr {max($y, $to) + 0.2}]
        via 3 $plate_x $to
        via 2 $plate_x $to
        lappend reach($side,$net) $plate_x
    }
}

# Draw the tracks over the reach of their taps
proc draw_tracks {above below} {
    global track reach
    foreach side {above below} {
        foreach net [set $side] {
            set xs [lsort -real $reach($side,$net)]
            set y $track($side,$net)
            rect metal2 [expr {[lindex $xs 0] - 0.6}] [expr {$y - 0.12}] [expr {[lindex $xs end] + 0.6}] [expr {$y + 0.12}]
        }
    }
}

# Label the ports left of the cell: vdd on the rail, vss on the first tie,
# the others at the left end of their tracks
proc label_ports {rail_x rail_y ports} {
    global pitch rail_height track reach
    pin vdd metal1 [expr {$rail_x - 0.2}] [expr {$rail_y + $rail_height / 2.0}] 1
    pin vss metal1 [expr {-0.5 * $pitch}] 0 2
    set index 3
    foreach {name side} $ports {
        set x [expr {[lindex [lsort -real $reach($side,$name)] 0] - 0.45}]
        pin $name metal2 $x $track($side,$name) $index
        incr index
    }
}

# Draw the tracks, label the ports and write the cell
proc finish_cell {cell folder above below left rail_y ports} {
    draw_tracks $above $below
    label_ports $left $rail_y $ports
    select top cell
    gds write $folder/$cell.gds
}
