# Conveyor layout, common part

source layout/procs.tcl

set folder build/layout

# Transistors of both conveyors: collector, base and emitter nets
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

# Kit PCells to write and read, with their parameters
set pcells [list \
    ${cell}_pmos_unit   pmosHV {w=10u l=0.5u ng=2} \
    ${cell}_pmos_switch pmosHV {w=1u l=0.5u ng=1} \
    ${cell}_pmos_wide   pmosHV {w=4u l=0.5u ng=1} \
    ${cell}_nmos_switch nmosHV {w=1u l=0.5u ng=1} \
    ${cell}_rppd        rppd   {w=10u l=1u b=0}]

# MOS devices of both conveyors: PCell, fingers, finger width, length, then
# drain, gate and source nets
array set mos {
    MPB  {pmos_unit 2 5 0.5 pb gb vdd}
    MPB2 {pmos_unit 2 5 0.5 b gb vdd}
    MPY  {pmos_unit 2 5 0.5 cy gy vdd}
    MP2  {pmos_unit 2 5 0.5 c2 g2 vdd}
    MP2A {pmos_unit 2 5 0.5 d5 g2 vdd}
    MP2Z {pmos_unit 2 5 0.5 z g2 vdd}
    MP6  {pmos_unit 2 5 0.5 c6 g6 vdd}
    MP4  {pmos_unit 2 5 0.5 p4 g4 vdd}
    MP4Z {pmos_unit 2 5 0.5 z g4 vdd}
    MSB  {pmos_switch 1 1 0.5 pb enb gb}
    MUB  {pmos_switch 1 1 0.5 gb en vdd}
    MSY  {pmos_switch 1 1 0.5 cy enb gy}
    MUY  {pmos_switch 1 1 0.5 gy en vdd}
    MS2  {pmos_wide 1 4 0.5 c2 enb g2}
    MU2  {pmos_switch 1 1 0.5 g2 en vdd}
    MS6  {pmos_switch 1 1 0.5 c6 enb g6}
    MU6  {pmos_switch 1 1 0.5 g6 en vdd}
    MS4  {pmos_wide 1 4 0.5 p4 enb g4}
    MU4  {pmos_switch 1 1 0.5 g4 en vdd}
    MNB  {nmos_switch 1 1 0.5 pb enb vss}
    MNY  {nmos_switch 1 1 0.5 cy enb y}
    MN2  {nmos_switch 1 1 0.5 c2 enb x}
    MN6  {nmos_switch 1 1 0.5 c6 enb vss}
    MN4  {nmos_switch 1 1 0.5 p4 enb vss}
}

# Split the MOS columns into the NMOS row and the PMOS wells
# A blank column or an NMOS device ends a well.
set nmos_row {}
set wells {}
set well {}
set column 0
foreach name [concat $mos_columns -] {
    if {$name ne "-"} {
        lassign $mos($name) kind fingers width length drain gate source
        set device [list $name $column ${cell}_$kind $fingers $width $length $drain $gate $source]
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
    lappend row $name $npn($name)
}
set columns [npn_row $row]
npn_ties $columns
link_tracks $links

# Place the PMOS wells under one vdd rail
set rail_y [expr {$mos_y + 8.0}]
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
resistor ${cell}_rppd RB $resistor_x $resistor_y 1.0 below u ub

# Draw the tracks and label the ports
draw_tracks $above $below
label_ports $left $rail_y {en above enb above ib below y below x above z above}

# Write the layout
select top cell
gds write $folder/$cell.gds
quit -noprompt
