# Conveyor layout, common part

source layout/procs.tcl

set folder build/layout

# Transistors of the conveyors: collector, base and emitter nets
array set npn {
    Q7   {ib ib v1}
    Q8   {v1 v1 vss}
    QS1  {a v1 vss}
    QS2  {a v1 vss}
    QS3  {pq v1 vss}
    QY   {cq y a}
    QD1  {d d a}
    QD2  {b b d}
    Q2   {c2 b x}
    Q4   {x ub vss}
    Q5   {d5 d5 vss}
    Q9   {u d5 vss}
    Q6   {c6 ib u}
    Q4Z  {z u vss}
    Q9Z  {z d5 vss}
    Q4C  {p4q u vss}
    QLB  {pb pb pq}
    QLY  {cy cy cq}
    QL4  {p4 p4 p4q}
}

# MOS devices of every conveyor: drain, gate and source nets
array set mos {
    MPB  {pb gb vdd}
    MPB2 {b gb vdd}
    MPY  {cy gy vdd}
    MP2  {c2 g2 vdd}
    MP2A {d5 g2 vdd}
    MP2Z {z g2 vdd}
    MP6  {c6 g6 vdd}
    MP4  {p4 g4 vdd}
    MP4Z {z g4 vdd}
    MSB  {pb enb gb}
    MUB  {gb en vdd}
    MSY  {cy enb gy}
    MUY  {gy en vdd}
    MS2  {c2 enb g2}
    MU2  {g2 en vdd}
    MS6  {c6 enb g6}
    MU6  {g6 en vdd}
    MS4  {p4 enb g4}
    MU4  {g4 en vdd}
    MNB  {pb enb vss}
    MNY  {cy enb y}
    MN2  {c2 enb x}
    MN6  {c6 enb vss}
    MN4  {p4 enb vss}
}

# Take the cell's own nets where its devices differ
if {[info exists own_npn]} {
    array set npn $own_npn
}
if {[info exists own_mos]} {
    array set mos $own_mos
}

# List one kit PCell for each MOS and resistor size
set pcells {}
foreach name [lsort [array names size]] {
    lassign $size($name) kind width length fingers
    if {$kind eq "rppd"} {
        set pcell [pcell_name $cell $kind $width $length]
        set parameters [list w=${width}u l=${length}u b=0]
    } elseif {$kind in {pmos nmos}} {
        set pcell [pcell_name $cell $kind $width $length $fingers]
        set parameters [list w=${width}u l=${length}u ng=$fingers]
        set kind ${kind}HV
    } else {
        continue
    }
    if {[lsearch -exact $pcells $pcell] < 0} {
        lappend pcells $pcell $kind $parameters
    }
}

# Split the MOS columns into the NMOS row and the PMOS wells
# A blank column or an NMOS device ends a well.
set nmos_row {}
set wells {}
set well {}
set column 0
foreach name [concat $mos_columns -] {
    if {$name ne "-"} {
        lassign $size($name) kind width length fingers
        lassign $mos($name) drain gate source
        set pcell [pcell_name $cell $kind $width $length $fingers]
        set finger [expr {$width / double($fingers)}]
        set device [list $name $column $pcell $fingers $finger $length $drain $gate $source]
    }
    if {$name ne "-" && [string match pmos* $kind]} {
        lappend well {*}$device
    } else {
        if {$well ne ""} {
            lappend wells $well
        }
        set well {}
        if {$name ne "-"} {
            lappend nmos_row {*}$device
        }
    }
    incr column
}

# Set the track heights and read the kit's cells
set_tracks $above $below
read_cells $folder $pcells

cellname create $cell
load $cell
edit
units microns

# Place the transistor row and tie the substrate beside it
set row {}
foreach name $order {
    lappend row $name $npn([device_name $name])
}
set columns [npn_row $row]
npn_ties $columns
link_tracks $links

# Place the PMOS wells under one vdd rail, 3 um over the tallest finger
set tallest 5.0
foreach name $mos_columns {
    if {$name ne "-"} {
        lassign $size($name) kind width length fingers
        set tallest [expr {max($tallest, $width / double($fingers))}]
    }
}
set rail_y [expr {$mos_y + $tallest + 3.0}]
set edges {}
foreach well $wells {
    lappend edges {*}[pmos_block $well $rail_y]
}
set left [lindex $edges 0]
rect metal1 [expr {$left - 0.5}] $rail_y [expr {[lindex $edges end] + 0.5}] [expr {$rail_y + $rail_height}]

# Place the NMOS row between the wells, its strap below the vdd rail
nmos_block $nmos_row [expr {$mos_y + 3.5}] $strap_gap

# Place the base resistor under the lowest track, u next to the tracks
set resistor_y [expr {$track(below,[lindex $below end]) - 4.0}]
lassign $size(RB) kind rb_width rb_length
resistor [pcell_name $cell rppd $rb_width $rb_length] RB $resistor_x $resistor_y $rb_width $rb_length below u ub
set ports {en above enb above ib below y below x above z above}
