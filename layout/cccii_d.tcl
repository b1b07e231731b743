# Damping and output conveyor

source layout/procs.tcl

set cell cccii_d

# Device sizes as in the schematic: kind, width and length in um, fingers
# Mirror units, all one size so that the copies of I2 and IB track
foreach name {MPB MPC MPB2 MPY MP2 MP2A MP2Z MZC MP6} {
    mos_size $name pmos 10 0.5 2
}
mos_size MP2F pmos 5 0.5 1   ;# half of MP2A, to load g2 less

# Power-down switches wide enough that the gates follow the collectors at release
mos_size MSB pmos 4 0.5 1
mos_size MSY pmos 4 0.5 1
mos_size MS2 pmos 10 0.5 1   ;# carries the class-AB x port's drive
mos_size MS6 pmos 4 0.5 1
foreach name {MUB MUY MU2 MU6} {
    mos_size $name pmos 1 0.5 1
}
foreach name {MNB MNY MN2 MN6} {
    mos_size $name nmos 1 0.5 1
}

# Base resistor, and the feed-forward lead and capacitor that cancel MP2Z's lag
set size(RB) {rppd 10 1}
set size(RZ) {rppd 1 19}
set size(CZ) {cmim 14.6}

# Copies of the sink units Q4 and Q4Z, and of Q7, which repeats as often
set units 16

# Nets that differ from the other conveyors
# MPC stacks the z cascode's bias on the pb branch, and QS3 sinks it.
set own_npn {
    QS3 {vcn v1 vss}
    QF  {df df vss}
}
set own_mos {
    MPC  {vcn vcn pb}
    MNB  {vcn enb vss}
    MP2Z {zc g2 vdd}
    MZC  {z vcn zc}
    MP2F {df g2 vdd}
}

# Transistor row, left to right
# QD1/QD2 sit about Q2 and QS1/QS2 about Q8, each pair on one centroid. The
# sink units Q4 and Q4Z are interleaved A B B A on one centroid, and the bias
# diodes Q7 sit at the right end, where their nets carry no signal.
set order [concat {Q9 Q5 QD1 Q2 QD2 QY QLY QS1 Q8 QS2 QS3 Q6 QF} \
    [interleave Q4 Q4Z $units] [copies Q7 $units]]

# MOS columns, "-" for a blank one
# The c2 mirror and its copies sit over Q2 next to the NMOS row, with MP2
# between MP2Z and MP2A, and the z cascode MZC beside MP2Z.
set mos_columns {MU2 MZC MP2Z MP2 MP2A MP2F MS2 - MN2 MNY MNB MN6 - MPY MSY MUY MPB2 MPB MPC MSB MUB MS6 MP6 MU6}

# Horizontal Metal2 tracks, nearest the transistor row first
set above {u x a v1 d b vcn cq ib d5 z pb cy y c6 gb gy g6 en enb zc df c2 g2}
set below {v1 ib d b y cy d5 u ub df z dz}

# Nets on both sides, linked in the gap right of a column, the gap where the
# NMOS strap comes down to the substrate ties, and the places of RB, RZ and
# the middle of CZ, clear of the links
set links {d5 0 d 2 b 3 y 5 cy 6 v1 8 u 10 ib 11 df 12 z 13}
set strap_gap 10
set resistor_x 84.0
set rz_x 100.5
set cz_x 115.0

source layout/cccii.tcl

# Place the feed-forward resistor and capacitor beside RB
lassign $size(RZ) kind rz_width rz_length
set rz_y [expr {$resistor_y + [lindex $size(RB) 2] - $rz_length}]
resistor [pcell_name $cell rppd $rz_width $rz_length] RZ $rz_x $rz_y $rz_width $rz_length below z dz
set cz_width [lindex $size(CZ) 1]
capacitor CZ $cz_width $cz_x [expr {$track(below,[lindex $below end]) - 3.0 - $cz_width / 2.0 - 0.6}] below df dz

finish_cell $cell $folder $above $below $left $rail_y $ports
quit -noprompt
