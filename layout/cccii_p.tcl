# Conveyor with a z+ output

set cell cccii_p

# Transistor row, left to right
# QS1/QS2 sit about Q8 and QD1/QD2 about Q2, each pair on one centroid.
# The copies Q4/Q4Z and Q9/Q5 are single devices side by side.
set order {QLB QLY QY Q7 QS1 Q8 QS2 QS3 QD1 Q2 QD2 Q4 Q4Z Q6 Q9 Q5}

# MOS columns, NMOS left, then PMOS in their well, "-" for a blank column
# MP2 lies between its copies MP2A and MP2Z.
set mos_columns {MNB MNY MN2 MN6 - MUB MSB MPB MPB2 MUY MSY MPY MU2 MS2 MP2A MP2 MP2Z MP6 MS6 MU6 -}

# Horizontal Metal2 tracks, nearest the transistor row first
set above {x a v1 pq cq d b z u ub c2 d5 c6 ib pb cy y g2 g6 gb gy en enb}
set below {pb cy y ib v1 d b ub u d5}

# Nets on both sides, linked in the gap right of a column, and the gap where
# the NMOS strap comes down to the substrate ties
set links {pb 0 cy 1 y 2 ib 3 v1 5 d 8 b 9 ub 10 u 12 d5 14}
set strap_gap 2

source layout/cccii.tcl
