# X-port reference layout

source layout/procs.tcl

set folder build/layout
set kit_cells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# Row pitches and tracks, in um
set pitch 5.8
set track_pitch 1.0
set half_width 0.1
set rail_height 1.0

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

# Track heights
foreach net $above {
    set track(above,$net) [expr {4.8 + [lsearch $above $net] * $track_pitch}]
}
foreach net $below {
    set track(below,$net) [expr {-4.4 - [lsearch $below $net] * $track_pitch}]
}
set mos_y [expr {$track(above,[lindex $above end]) + 2.2}]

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

# Read the kit's cells unchanged
# Magic's own npn generator writes GDS that the kit's deck refuses, so the
# npn13G2 comes from the kit's library, and the MOS devices and the resistor
# are the kit's KLayout PCells.
if {![info exists env(PYTHON_EXE)]} {
    set env(PYTHON_EXE) python3
}
file mkdir $folder
gds readonly true
gds read $kit_cells
foreach {cell pcell parameters} $pcells {
    exec $env(PYTHON_EXE) layout/pcell.py $folder/$cell.gds $cell $pcell {*}$parameters >@ stdout
    gds read $folder/$cell.gds
}

cellname create xref
load xref
edit
units microns

# Place the transistor row
# The npn13G2 origin is the middle of its emitter. The collector's Metal1
# strip is above it, the base's below, and the emitter is reached on Metal2.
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
set columns $column

# Tie the substrate on the sides of the npn rings
# The kit's npn13G2 carries a p+ ring without contacts. Neighbours overlap
# their rings by one side, and each shared side is contacted here. Extra p+
# between two rings would need its own pSD 0.2 um beyond it (npnG2.c), which
# Magic does not draw around a cell that it only reads.
for {set gap 0} {$gap <= $columns} {incr gap} {
    set x [expr {($gap - 0.5) * $pitch}]
    rect psd [expr {$x - 0.25}] -3.13 [expr {$x + 0.25}] 3.58
    rect metal1 [expr {$x - 0.25}] -3.13 [expr {$x + 0.25}] 3.58
    rect psc [expr {$x - 0.08}] -2.9 [expr {$x + 0.08}] 3.35
}

# Link the nets that have tracks on both sides
foreach {net column} $links {
    set x [expr {($column + 0.5) * $pitch}]
    via 2 $x $track(below,$net)
    tap 3 $net above $x $track(below,$net)
    lappend reach(below,$net) $x
}

# Place the PMOS row under its vdd rail
# The rail's thick oxide must clear the PCells' own by 0.86 um (TGO.e).
set rail_y [expr {$mos_y + 8.0}]
lassign [mos_row $pmos_row vdd $rail_y] left right

# Draw the NWell and its tie, which is the vdd rail
set well_left [expr {$left - 1.5}]
set well_right [expr {$right + 1.5}]
rect nwell $well_left [expr {$mos_y - 1.2}] $well_right [expr {$rail_y + $rail_height + 0.8}]
rect hvnsd [expr {$left - 0.5}] $rail_y [expr {$right + 0.5}] [expr {$rail_y + $rail_height}]
rect metal1 [expr {$left - 0.5}] $rail_y [expr {$right + 0.5}] [expr {$rail_y + $rail_height}]
rect hvnsc [expr {$left - 0.2}] [expr {$rail_y + 0.3}] [expr {$right + 0.2}] [expr {$rail_y + $rail_height - 0.3}]

# Place the NMOS row under its vss strap, a substrate tie
# MSD's 8 um finger sets the strap 2 um higher than the vdd rail.
set strap_y [expr {$mos_y + 10.0}]
lassign [mos_row $nmos_row vss $strap_y] nmos_left nmos_right
rect hvpsd [expr {$nmos_left - 0.5}] $strap_y [expr {$nmos_right + 0.5}] [expr {$strap_y + $rail_height}]
rect metal1 [expr {$nmos_left - 0.5}] $strap_y [expr {$nmos_right + 0.5}] [expr {$strap_y + $rail_height}]
rect hvpsc [expr {$nmos_left - 0.2}] [expr {$strap_y + 0.3}] [expr {$nmos_right + 0.2}] [expr {$strap_y + $rail_height - 0.3}]

# Join the strap to the npn row's ties on Metal1, under the tracks
set x [expr {($strap_gap - 0.5) * $pitch}]
rect metal1 [expr {$x - 0.2}] 3.0 [expr {$x + 0.2}] [expr {$strap_y + 0.5}]

# Place the shunt resistor right of the NMOS row, outm below and out above
# The PCell's origin is the lower left of its body, and its heads are
# 0.43 um of Metal1 beyond each end.
set rd_x [expr {$rd_column * $pitch + 0.9}]
set rd_y $mos_y
place xref_rppd RD $rd_x $rd_y
tap 1 outm above [expr {$rd_x + 2.0}] [expr {$rd_y - 0.2}]
via 1 [expr {$rd_x + 5.0}] [expr {$rd_y + 1.2}]
via 2 [expr {$rd_x + 5.0}] [expr {$rd_y + 1.2}]
tap 3 out above [expr {$rd_x + 5.0}] [expr {$rd_y + 1.2}]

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

# Draw the tracks over the reach of their taps
foreach side {above below} {
    foreach net [set $side] {
        set xs [lsort -real $reach($side,$net)]
        set y $track($side,$net)
        rect metal2 [expr {[lindex $xs 0] - 0.6}] [expr {$y - 0.12}] [expr {[lindex $xs end] + 0.6}] [expr {$y + 0.12}]
    }
}

# Label the ports
set vss_x [expr {-0.5 * $pitch}]
pin vdd metal1 [expr {$left - 0.2}] [expr {$rail_y + 0.5}] 1
pin vss metal1 $vss_x 0 2
foreach {name side index} {en above 3 enb above 4 ib below 5 vref below 6 out above 7} {
    set x [expr {[lindex [lsort -real $reach($side,$name)] 0] - 0.45}]
    pin $name metal2 $x $track($side,$name) $index
}

# Write the layout
select top cell
gds write $folder/xref.gds
quit -noprompt
