# Conveyor with a z+ output

set cell cccii_p

source layout/procs.tcl

# Device sizes as in the schematic: kind, width and length in um, fingers
# Mirror units, all one size so that the copies of I2 and IB track
foreach name {MPB MPB2 MPY MP2 MP2A MP2Z MP6} {
    mos_size $name pmos 10 0.5 2
}

# Power-down switches
mos_size MS2 pmos 4 0.5 1   ;# carries the class-AB x port's drive
foreach name {MUB MSB MSY MUY MU2 MS6 MU6} {
    mos_size $name pmos 1 0.5 1
}
foreach name {MNB MNY MN2 MN6} {
    mos_size $name nmos 1 0.5 1
}
set size(RB) {rppd 10 1}

# Transistor row, left to right
# QD1/QD2 sit about Q2 and QS1/QS2 about Q8, each pair on one centroid.
# The copies Q4/Q4Z and Q9/Q5 are single devices side by side.
set order {Q9 Q5 QD1 Q2 QD2 Q4 Q4Z Q6 QS1 Q8 QS2 QS3 Q7 QY QLY QLB}

# MOS columns, "-" for a blank one
# The c2 mirror sits next to the NMOS row so that c2 stays short, and MP2
# lies between its copies MP2Z and MP2A.
set mos_columns {MU2 MP2Z MP2 MP2A MS2 - MN2 MNY MNB MN6 - MS6 MP6 MU6 MPB2 MPB MSB MUB MUY MSY MPY}

# Horizontal Metal2 tracks, nearest the transistor row first
set above {u x a v1 d b pq cq ib d5 z pb cy y c6 gb gy g6 en enb c2 g2}
set below {v1 ib d b y cy pb d5 u ub}

# Nets on both sides, linked in the gap right of a column, the gap where the
# NMOS strap comes down to the substrate ties, and the base resistor's place
set links {d5 0 d 2 b 3 u 5 v1 9 ib 12 y 13 cy 14 pb 15}
set strap_gap 7
set resistor_x 25.2

source layout/cccii.tcl
finish_cell $cell $folder $above $below $left $rail_y $ports
quit -noprompt
