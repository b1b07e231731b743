# Conveyor with a z- output

set cell cccii_n

source layout/procs.tcl

# Device sizes as in the schematic: kind, width and length in um, fingers
# Mirror units, all one size so that the copies of I2 and IB track
foreach name {MPB MPB2 MPY MP2 MP2A MP6 MP4 MP4Z} {
    mos_size $name pmos 10 0.5 2
}

# Power-down switches
mos_size MS2 pmos 4 0.5 1   ;# carries the class-AB x port's drive
mos_size MS4 pmos 4 0.5 1   ;# carries the p4 mirror's drive
foreach name {MUB MSB MSY MUY MU2 MS6 MU6 MU4} {
    mos_size $name pmos 1 0.5 1
}
foreach name {MNB MNY MN2 MN6 MN4} {
    mos_size $name nmos 1 0.5 1
}
set size(RB) {rppd 10 1}

# Transistor row, left to right
# Q9/Q9Z sit about their diode Q5, QD1/QD2 about Q2 and QS1/QS2 about Q8,
# each pair on one centroid. The copies Q4/Q4C are single devices side by side.
set order {Q9Z Q5 Q9 QD1 Q2 QD2 Q6 Q4 Q4C QL4 QS1 Q8 QS2 QS3 Q7 QY QLY QLB}

# MOS columns, "-" for a blank one
# The c2 mirror and the p4 mirror sit in two wells on either side of the
# NMOS row, so that c2 and p4 stay short. MP2 lies beside its copy MP2A, and
# MP4 beside MP4Z.
set mos_columns {MU2 MP2 MP2A MS2 - MN2 MNY MNB MN6 MN4 - MS4 MP4 MP4Z MU4 MU6 MS6 MP6 MPB2 MPB MSB MUB MUY MSY MPY}

# Horizontal Metal2 tracks, nearest the transistor row first
set above {u x a p4q v1 d b pq cq ib d5 z pb cy y c6 gb gy g6 en enb g4 p4 c2 g2}
set below {v1 ib d b y cy pb p4 d5 u ub}

# Nets on both sides, linked in the gap right of a column, the gap where the
# NMOS strap comes down to the substrate ties, and the base resistor's place
set links {d5 0 d 3 b 4 u 7 p4 9 v1 11 ib 14 y 15 cy 16 pb 17}
set strap_gap 7
set resistor_x 36.8

source layout/cccii.tcl
finish_cell $cell $folder $above $below $left $rail_y $ports
quit -noprompt
