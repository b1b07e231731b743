v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=pvdd lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=pvss lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=pen lab=en}
C {devices/iopin.sym} -400 120 0 0 {name=penb lab=enb}
C {devices/iopin.sym} -400 160 0 0 {name=pib lab=ib}
C {devices/iopin.sym} -400 200 0 0 {name=py lab=y}
C {devices/iopin.sym} -400 240 0 0 {name=px lab=x}
C {devices/iopin.sym} -400 280 0 0 {name=pz lab=z}
T {Bias stack and sinks} -60 -100 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=v1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {two diodes put ib at 2 Vbe for Q6} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 120 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=v1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=v1}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=v1}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
T {QS1 and QS2 sink 2 IB, so QY and the diodes each get IB} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 120 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 90 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 180 120 0 0 {name=l14 lab=v1}
C {devices/lab_pin.sym} 220 150 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 120 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=pq}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=v1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MPB l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l21 lab=pb}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l22 lab=gb}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l24 lab=vdd}
T {every PMOS is 10u/0.5u: low VSG for headroom, small gates for speed} 340 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MPB2 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l26 lab=gb}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l28 lab=vdd}
T {Input follower and level restore} 560 -100 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 600 120 0 0 {name=QY model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 90 0 0 {name=l29 lab=cq}
C {devices/lab_pin.sym} 580 120 0 0 {name=l30 lab=y}
C {devices/lab_pin.sym} 620 150 0 0 {name=l31 lab=a}
C {devices/lab_pin.sym} 620 120 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MPY l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l33 lab=cy}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l34 lab=gy}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l36 lab=vdd}
T {diode load keeps QY under 1.5 V VCE at the fast corner} 740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l37 lab=b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l38 lab=b}
C {devices/lab_pin.sym} 820 30 0 0 {name=l39 lab=d}
C {devices/lab_pin.sym} 820 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 120 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 90 0 0 {name=l41 lab=d}
C {devices/lab_pin.sym} 780 120 0 0 {name=l42 lab=d}
C {devices/lab_pin.sym} 820 150 0 0 {name=l43 lab=a}
C {devices/lab_pin.sym} 820 120 0 0 {name=l44 lab=vss}
T {two diodes up from the follower put b at y + Vbe} 740 170 0 0 0.2 0.2 {}
T {Class-AB x port} 1000 -100 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l45 lab=c2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l46 lab=b}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l47 lab=x}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l48 lab=vss}
T {sourcing half} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP2 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l49 lab=c2}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l50 lab=g2}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l52 lab=vdd}
T {senses I2} 960 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 120 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l53 lab=x}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l54 lab=ub}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l56 lab=vss}
T {sinking half, I4 = IB^2/I2} 1160 170 0 0 0.2 0.2 {}
T {Sink generation} 1400 -100 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MP2A l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l57 lab=d5}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l58 lab=g2}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l61 lab=d5}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l62 lab=d5}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 120 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l65 lab=u}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l66 lab=d5}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l68 lab=vss}
T {sinks a copy of I2 from Q6} 1560 170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l69 lab=c6}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l70 lab=ib}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l71 lab=u}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l72 lab=vss}
T {u = 2 Vbe(IB) - Vbe(I2)} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MP6 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l73 lab=c6}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l74 lab=g6}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l76 lab=vdd}
T {drops VCE of Q6 below 1.5 V} 1540 -150 0 0 0.2 0.2 {}
T {z+ output} 1800 -100 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MP2Z l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l77 lab=z}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l78 lab=g2}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/npn13G2.sym} 1800 120 0 0 {name=Q4Z model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l81 lab=z}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l82 lab=u}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l84 lab=vss}
C {sg13g2_pr/rppd.sym} 1100 260 0 0 {name=RB w=10e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l103 lab=u}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l104 lab=ub}
T {base line of Q4, the loop-break point of the stability bench} 1040 310 0 0 0.2 0.2 {}
T {Collector level shifts} -60 480 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 0 580 0 0 {name=QLB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 550 0 0 {name=l105 lab=pb}
C {devices/lab_pin.sym} -20 580 0 0 {name=l106 lab=pb}
C {devices/lab_pin.sym} 20 610 0 0 {name=l107 lab=pq}
C {devices/lab_pin.sym} 20 580 0 0 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 580 0 0 {name=QLY model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 550 0 0 {name=l109 lab=cy}
C {devices/lab_pin.sym} 180 580 0 0 {name=l110 lab=cy}
C {devices/lab_pin.sym} 220 610 0 0 {name=l111 lab=cq}
C {devices/lab_pin.sym} 220 580 0 0 {name=l112 lab=vss}
T {one Vbe between each PMOS diode and an npn with its emitter near vss holds VCE under 1.4 V at the fast corner} -60 630 0 0 0.2 0.2 {}
T {Power-down} -60 660 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MSB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l113 lab=gb}
C {devices/lab_pin.sym} -20 700 0 0 {name=l114 lab=enb}
C {devices/lab_pin.sym} 20 730 0 0 {name=l115 lab=pb}
C {devices/lab_pin.sym} 20 700 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MUB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l118 lab=en}
C {devices/lab_pin.sym} 20 930 0 0 {name=l119 lab=gb}
C {devices/lab_pin.sym} 20 900 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MNB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l121 lab=pb}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l122 lab=enb}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 700 0 0 {name=MSY l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l125 lab=gy}
C {devices/lab_pin.sym} 180 700 0 0 {name=l126 lab=enb}
C {devices/lab_pin.sym} 220 730 0 0 {name=l127 lab=cy}
C {devices/lab_pin.sym} 220 700 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=MUY l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 180 900 0 0 {name=l130 lab=en}
C {devices/lab_pin.sym} 220 930 0 0 {name=l131 lab=gy}
C {devices/lab_pin.sym} 220 900 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1100 0 0 {name=MNY l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l133 lab=cy}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l134 lab=enb}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l135 lab=y}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 700 0 0 {name=MS2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l137 lab=g2}
C {devices/lab_pin.sym} 380 700 0 0 {name=l138 lab=enb}
C {devices/lab_pin.sym} 420 730 0 0 {name=l139 lab=c2}
C {devices/lab_pin.sym} 420 700 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MU2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 380 900 0 0 {name=l142 lab=en}
C {devices/lab_pin.sym} 420 930 0 0 {name=l143 lab=g2}
C {devices/lab_pin.sym} 420 900 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1100 0 0 {name=MN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l145 lab=c2}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l146 lab=enb}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l147 lab=x}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 700 0 0 {name=MS6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l149 lab=g6}
C {devices/lab_pin.sym} 580 700 0 0 {name=l150 lab=enb}
C {devices/lab_pin.sym} 620 730 0 0 {name=l151 lab=c6}
C {devices/lab_pin.sym} 620 700 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=MU6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 580 900 0 0 {name=l154 lab=en}
C {devices/lab_pin.sym} 620 930 0 0 {name=l155 lab=g6}
C {devices/lab_pin.sym} 620 900 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=MN6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l157 lab=c6}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l158 lab=enb}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l160 lab=vss}
T {cy is pulled to y and c2 to x, not to vss, because the keeper holds y or x near vref in power-down} -60 1160 0 0 0.2 0.2 {}
T {and a collector at vss would forward bias QY's base-collector junction or reverse bias Q2's emitter beyond 0.8 V} -60 1190 0 0 0.2 0.2 {}
T {the wide switches of MP2 and MP4 keep the pole of the mirror gate line above 1 GHz} -60 1220 0 0 0.2 0.2 {}
