# Conveyor with a z- output

set cell cccii_n

# MOS sizes as in the schematic: kind, width and length in um, fingers
array set size {
    MPB  {pmos 10 0.5 2}
    MPB2 {pmos 10 0.5 2}
    MPY  {pmos 10 0.5 2}
    MP2  {pmos 10 0.5 2}
    MP2A {pmos 10 0.5 2}
    MP4  {pmos 10 0.5 2}
    MP4Z {pmos 10 0.5 2}
    MP6  {pmos 10 0.5 2}
    MSB  {pmos 1 0.5 1}
    MUB  {pmos 1 0.5 1}
    MSY  {pmos 1 0.5 1}
    MUY  {pmos 1 0.5 1}
    MS2  {pmos 4 0.5 1}
    MU2  {pmos 1 0.5 1}
    MS6  {pmos 1 0.5 1}
    MU6  {pmos 1 0.5 1}
    MNB  {nmos 1 0.5 1}
    MNY  {nmos 1 0.5 1}
    MN2  {nmos 1 0.5 1}
    MN6  {nmos 1 0.5 1}
    MS4  {pmos 4 0.5 1}
    MU4  {pmos 1 0.5 1}
    MN4  {nmos 1 0.5 1}
    RB   {rppd 10 1}
}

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
