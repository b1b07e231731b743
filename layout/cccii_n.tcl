# Conveyor with a z- output

set cell cccii_n

# Transistor row, left to right
# QS1/QS2 sit about Q8, QD1/QD2 about Q2 and the copies Q9/Q9Z about their
# diode Q5. The copies Q4/Q4C are single devices side by side.
set order {QLB QLY QY Q7 QS1 Q8 QS2 QS3 QD1 Q2 QD2 Q4 Q4C QL4 Q6 Q9 Q5 Q9Z}

# MOS columns, NMOS left, then PMOS in their well, "-" for a blank column
# MP2 lies beside its copy MP2A, and MP4 beside MP4Z.
set mos_columns {MNB MNY MN2 MN6 MN4 - MUB MSB MPB MPB2 MUY MSY MPY MU2 MS2 MP2A MP2 MP6 MS6 MU6 MU4 MS4 MP4 MP4Z -}

# Horizontal Metal2 tracks, nearest the transistor row first
set above {x a v1 pq cq d b z u ub c2 d5 p4q p4 c6 ib pb cy y g2 g4 g6 gb gy en enb}
set below {pb cy y ib v1 d b ub u p4 d5}

# Nets on both sides, linked in the gap right of a column, and the gap where
# the NMOS strap comes down to the substrate ties
set links {pb 0 cy 1 y 2 ib 3 v1 5 d 8 b 9 ub 10 u 11 p4 13 d5 15}
set strap_gap 2

source layout/cccii.tcl
