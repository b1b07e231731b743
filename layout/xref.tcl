# X-port reference layout

source layout/procs.tcl

set folder build/layout

# Transistor row, left to right: collector, base and emitter nets
# The six sinks, QS1/QS2 and Q8/QS3 share one centroid at Q1B, and so do
# Q1/Q1B/Q1C and QD1/QD2.
set row {
    Q7  {ib ib v1}
    QLB {pb pb pq}
    QLY {cy cy cq}
    QY  {cq vref a}
    QO1 {out v1 vss}
    QS1 {a v1 vss}
    QO2 {out v1 vss}
    Q8  {v1 v1 vss}
    QO3 {out v1 vss}
    Q1  {n g out}
    QD1 {d d a}
    Q1B {n g out}
    QD2 {g g d}
    Q1C {n g out}
    QO4 {out v1 vss}
    QS3 {pq v1 vss}
    QO5 {out v1 vss}
    QS2 {a v1 vss}
    QO6 {out v1 vss}
}

# Kit PCells to write and read, with their parameters
set pcells {
    xref_pmos_unit   pmosHV {w=10u l=0.5u ng=2}
    xref_pmos_shunt  pmosHV {w=36u l=0.4u ng=6}
    xref_pmos_switch pmosHV {w=1u l=0.5u ng=1}
    xref_nmos_switch nmosHV {w=1u l=0.5u ng=1}
    xref_nmos_pull   nmosHV {w=0.5u l=0.5u ng=1}
    xref_nmos_drain  nmosHV {w=8u l=0.5u ng=1}
    xref_rppd        rppd   {w=10u l=1u b=0}
}

# MOS rows: column, cell, fingers, finger width, length, then drain, gate
# and source nets
set pmos_row {
    MUB  0 xref_pmos_switch 1 1 0.5 gb en vdd
    MSB  1 xref_pmos_switch 1 1 0.5 pb enb gb
    MPB  2 xref_pmos_unit 2 5 0.5 pb gb vdd
    MPY  3 xref_pmos_unit 2 5 0.5 cy gy vdd
    MSY  4 xref_pmos_switch 1 1 0.5 cy enb gy
    MUY  5 xref_pmos_switch 1 1 0.5 gy en vdd
    MPB2 6 xref_pmos_unit 2 5 0.5 g gb vdd
    MPN  7 xref_pmos_unit 2 5 0.5 n gb vdd
    MPN2 8 xref_pmos_unit 2 5 0.5 n gb vdd
    MPN3 9 xref_pmos_unit 2 5 0.5 n gb vdd
    M2  10 xref_pmos_shunt 6 6 0.4 dm n vdd
}
set nmos_row {
    MSD 12 xref_nmos_drain 1 8 0.5 dm en outm
    MNN 13 xref_nmos_pull 1 0.5 0.5 n enb vss
    MNO 14 xref_nmos_switch 1 1 0.5 out enb vss
    MNB 15 xref_nmos_switch 1 1 0.5 pb enb vss
    MNY 16 xref_nmos_switch 1 1 0.5 cy enb vref
}
set rd_column 17

# Gap of the npn row where the NMOS strap comes down to the substrate ties
set strap_gap 16

# Horizontal Metal2 tracks, nearest the transistor row first
# n, dm and outm keep away from the out track. n lies between the static
# enb and gb, whose coupling to n works with CN.
set above {out v1 a d g ib pq cq vref en enb n gb pb cy gy dm outm}
set below {ib v1 vref g d pb cy}

# Nets that have tracks on both sides, linked over the row in the gap right of a column
set links {ib 0 pb 1 cy 2 vref 3 v1 6 d 10 g 11}

# Set the track heights and read the kit's cells
set_tracks $above $below
read_cells $folder $pcells

cellname create xref
load xref
edit
units microns

# Place the transistor row and tie the substrate beside it
set columns [npn_row $row]
npn_ties $columns
link_tracks $links

# Place the MOS rows under their rails
set rail_y [expr {$mos_y + 8.0}]
lassign [pmos_block $pmos_row $rail_y] left

# MSD's 8 um finger sets the strap 2 um higher than the vdd rail.
nmos_block $nmos_row [expr {$mos_y + 10.0}] $strap_gap

# Place the shunt resistor right of the NMOS row, outm below and out above
resistor xref_rppd RD [expr {$rd_column * $pitch + 0.9}] $mos_y 10 1.0 above outm out

# Place CN over the n and gb tracks, between the gate taps of MPN and MPN2
# The bottom plate drops straight onto the n track. The top plate runs
# right on TopMetal1 to a TopVia1 beside the bottom plate, and from there
# down onto the gb track.
set cn_w 2.2
set cn_x [expr {7.5 * $pitch + 1.9}]
set cn_y [expr {($track(above,n) + $track(above,gb)) / 2.0}]
set gb_x [expr {$cn_x + $pitch}]
set corner [expr {$cn_w / 2.0 + 0.6}]
box values -1000um -1000um -1000um -1000um
magic::gencell sg13g2::cap_cmim CN w $cn_w l $cn_w
select cell CN
move to [expr {$cn_x - $corner}]um [expr {$cn_y - $corner}]um
select clear
via 4 $cn_x $cn_y
rect metal4 [expr {$cn_x - 0.2}] [expr {$track(above,n) - 0.2}] [expr {$cn_x + 0.2}] [expr {$cn_y + 0.2}]
via 3 $cn_x $track(above,n)
via 2 $cn_x $track(above,n)
lappend reach(above,n) $cn_x
rect metal6 $cn_x [expr {$cn_y - 0.82}] [expr {$gb_x + 0.82}] [expr {$cn_y + 0.82}]
rect via5 [expr {$gb_x - 0.31}] [expr {$cn_y - 0.31}] [expr {$gb_x + 0.31}] [expr {$cn_y + 0.31}]
rect metal5 [expr {$gb_x - 0.5}] [expr {$cn_y - 0.5}] [expr {$gb_x + 0.5}] [expr {$cn_y + 0.5}]
via 4 $gb_x $cn_y
rect metal4 [expr {$gb_x - 0.2}] [expr {$cn_y - 0.2}] [expr {$gb_x + 0.2}] [expr {$track(above,gb) + 0.2}]
via 3 $gb_x $track(above,gb)
via 2 $gb_x $track(above,gb)
lappend reach(above,gb) $gb_x

# Draw the tracks and label the ports
draw_tracks $above $below
label_ports $left $rail_y {en above enb above ib below vref below out above}

# Write the layout
select top cell
gds write $folder/xref.gds
quit -noprompt
