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
C {devices/iopin.sym} -400 200 0 0 {name=pvref lab=vref}
C {devices/iopin.sym} -400 240 0 0 {name=pout lab=out}
T {Bias stack and sinks} -60 -100 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=v1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 120 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=v1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=v1}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {same stack as the conveyor, so out tracks vref} -60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=v1}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MPB2 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l25 lab=g}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l26 lab=gb}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l28 lab=vdd}
T {Level shift} 560 -100 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 600 120 0 0 {name=QY model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 90 0 0 {name=l29 lab=cq}
C {devices/lab_pin.sym} 580 120 0 0 {name=l30 lab=vref}
C {devices/lab_pin.sym} 620 150 0 0 {name=l31 lab=a}
C {devices/lab_pin.sym} 620 120 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MPY l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l33 lab=cy}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l34 lab=gy}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l37 lab=g}
C {devices/lab_pin.sym} 780 0 0 0 {name=l38 lab=g}
C {devices/lab_pin.sym} 820 30 0 0 {name=l39 lab=d}
C {devices/lab_pin.sym} 820 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 120 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 90 0 0 {name=l41 lab=d}
C {devices/lab_pin.sym} 780 120 0 0 {name=l42 lab=d}
C {devices/lab_pin.sym} 820 150 0 0 {name=l43 lab=a}
C {devices/lab_pin.sym} 820 120 0 0 {name=l44 lab=vss}
T {Flipped follower} 1000 -100 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MPN l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l45 lab=n}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l46 lab=gb}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MPN2 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l49 lab=n}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l50 lab=gb}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l53 lab=n}
C {devices/lab_pin.sym} 980 0 0 0 {name=l54 lab=g}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l55 lab=out}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l57 lab=n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l58 lab=g}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l60 lab=vss}
T {three units at 3 I keep the diodes' current density, so out sits at vref} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=M2 l=0.4u w=36u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l61 lab=dm}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l62 lab=n}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l64 lab=vdd}
T {shunt device at the shortest hv length and wide, so its VSG leaves Q1 its VCE at the slow corner} 1340 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 120 0 0 {name=QO1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l65 lab=out}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l66 lab=v1}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 120 0 0 {name=QO2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l69 lab=out}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l70 lab=v1}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 120 0 0 {name=QO3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l73 lab=out}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l74 lab=v1}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 120 0 0 {name=QO4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 90 0 0 {name=l77 lab=out}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l78 lab=v1}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 120 0 0 {name=QO5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 90 0 0 {name=l81 lab=out}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l82 lab=v1}
C {devices/lab_pin.sym} 2220 150 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2220 120 0 0 {name=l84 lab=vss}
T {6 I sink: 3 I from Q1 and 3 I through M2, which covers the x port's 2 IB peak} 1360 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -200 0 0 {name=RD w=10e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l89 lab=outm}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=l90 lab=out}
T {drain line of M2, the loop-break point of the stability bench} 1540 -140 0 0 0.2 0.2 {}
T {Collector level shifts} -60 480 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 0 580 0 0 {name=QLB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 550 0 0 {name=l91 lab=pb}
C {devices/lab_pin.sym} -20 580 0 0 {name=l92 lab=pb}
C {devices/lab_pin.sym} 20 610 0 0 {name=l93 lab=pq}
C {devices/lab_pin.sym} 20 580 0 0 {name=l94 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 580 0 0 {name=QLY model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 550 0 0 {name=l95 lab=cy}
C {devices/lab_pin.sym} 180 580 0 0 {name=l96 lab=cy}
C {devices/lab_pin.sym} 220 610 0 0 {name=l97 lab=cq}
C {devices/lab_pin.sym} 220 580 0 0 {name=l98 lab=vss}
T {Power-down} -60 660 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MSB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l99 lab=gb}
C {devices/lab_pin.sym} -20 700 0 0 {name=l100 lab=enb}
C {devices/lab_pin.sym} 20 730 0 0 {name=l101 lab=pb}
C {devices/lab_pin.sym} 20 700 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MUB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l104 lab=en}
C {devices/lab_pin.sym} 20 930 0 0 {name=l105 lab=gb}
C {devices/lab_pin.sym} 20 900 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MNB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l107 lab=pb}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l108 lab=enb}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 700 0 0 {name=MSY l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l111 lab=gy}
C {devices/lab_pin.sym} 180 700 0 0 {name=l112 lab=enb}
C {devices/lab_pin.sym} 220 730 0 0 {name=l113 lab=cy}
C {devices/lab_pin.sym} 220 700 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=MUY l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 180 900 0 0 {name=l116 lab=en}
C {devices/lab_pin.sym} 220 930 0 0 {name=l117 lab=gy}
C {devices/lab_pin.sym} 220 900 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1100 0 0 {name=MNY l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l119 lab=cy}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l120 lab=enb}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l121 lab=vref}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1100 0 0 {name=MNN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l131 lab=n}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l132 lab=enb}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=MNO l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l135 lab=out}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l136 lab=enb}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=MSD l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l139 lab=dm}
C {devices/lab_pin.sym} 380 700 0 0 {name=l140 lab=en}
C {devices/lab_pin.sym} 420 730 0 0 {name=l141 lab=outm}
C {devices/lab_pin.sym} 420 700 0 0 {name=l142 lab=vss}
T {MSD parts the shunt drain from the output in power-down, so n and out can both be pulled to vss} -60 1160 0 0 0.2 0.2 {}
T {a switch on the shunt gate instead would load n and raise the output impedance} -60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MPN3 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l144 lab=gb}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l145 lab=n}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l146 lab=vdd}
C {sg13g2_pr/npn13G2.sym} 1200 250 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l147 lab=n}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l148 lab=g}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l149 lab=out}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l150 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 120 0 0 {name=QO6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 90 0 0 {name=l151 lab=out}
C {devices/lab_pin.sym} 2380 120 0 0 {name=l152 lab=v1}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 -400 0 0 {name=CN model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l155 lab=gb}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l156 lab=n}
T {CN couples n into gb, so MPB2 takes back from g the charge that the followers' base-collector capacitance puts there} 1540 -500 0 0 0.2 0.2 {}
