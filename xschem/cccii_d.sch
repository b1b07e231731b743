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
T {Bias stack and sinks} -60 -100 0 0 0 0.5 0.5 {}
T {Q7 repeats as often as Q4, so that I2 I4 = IB^2 holds with 16 sink units} -60 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -120 0 0 0 {name=Q7_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -140 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} -100 30 0 0 {name=l3 lab=v1}
C {devices/lab_pin.sym} -100 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} -240 0 0 0 {name=Q7_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -220 -30 0 0 {name=l5 lab=ib}
C {devices/lab_pin.sym} -260 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} -220 30 0 0 {name=l7 lab=v1}
C {devices/lab_pin.sym} -220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} -360 0 0 0 {name=Q7_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -340 -30 0 0 {name=l9 lab=ib}
C {devices/lab_pin.sym} -380 0 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} -340 30 0 0 {name=l11 lab=v1}
C {devices/lab_pin.sym} -340 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} -480 0 0 0 {name=Q7_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -460 -30 0 0 {name=l13 lab=ib}
C {devices/lab_pin.sym} -500 0 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} -460 30 0 0 {name=l15 lab=v1}
C {devices/lab_pin.sym} -460 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} -600 0 0 0 {name=Q7_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -580 -30 0 0 {name=l17 lab=ib}
C {devices/lab_pin.sym} -620 0 0 0 {name=l18 lab=ib}
C {devices/lab_pin.sym} -580 30 0 0 {name=l19 lab=v1}
C {devices/lab_pin.sym} -580 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} -720 0 0 0 {name=Q7_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -700 -30 0 0 {name=l21 lab=ib}
C {devices/lab_pin.sym} -740 0 0 0 {name=l22 lab=ib}
C {devices/lab_pin.sym} -700 30 0 0 {name=l23 lab=v1}
C {devices/lab_pin.sym} -700 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} -840 0 0 0 {name=Q7_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -820 -30 0 0 {name=l25 lab=ib}
C {devices/lab_pin.sym} -860 0 0 0 {name=l26 lab=ib}
C {devices/lab_pin.sym} -820 30 0 0 {name=l27 lab=v1}
C {devices/lab_pin.sym} -820 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} -960 0 0 0 {name=Q7_8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -940 -30 0 0 {name=l29 lab=ib}
C {devices/lab_pin.sym} -980 0 0 0 {name=l30 lab=ib}
C {devices/lab_pin.sym} -940 30 0 0 {name=l31 lab=v1}
C {devices/lab_pin.sym} -940 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} -1080 0 0 0 {name=Q7_9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -1060 -30 0 0 {name=l33 lab=ib}
C {devices/lab_pin.sym} -1100 0 0 0 {name=l34 lab=ib}
C {devices/lab_pin.sym} -1060 30 0 0 {name=l35 lab=v1}
C {devices/lab_pin.sym} -1060 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} -1200 0 0 0 {name=Q7_10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -1180 -30 0 0 {name=l37 lab=ib}
C {devices/lab_pin.sym} -1220 0 0 0 {name=l38 lab=ib}
C {devices/lab_pin.sym} -1180 30 0 0 {name=l39 lab=v1}
C {devices/lab_pin.sym} -1180 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} -1320 0 0 0 {name=Q7_11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -1300 -30 0 0 {name=l41 lab=ib}
C {devices/lab_pin.sym} -1340 0 0 0 {name=l42 lab=ib}
C {devices/lab_pin.sym} -1300 30 0 0 {name=l43 lab=v1}
C {devices/lab_pin.sym} -1300 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} -1440 0 0 0 {name=Q7_12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -1420 -30 0 0 {name=l45 lab=ib}
C {devices/lab_pin.sym} -1460 0 0 0 {name=l46 lab=ib}
C {devices/lab_pin.sym} -1420 30 0 0 {name=l47 lab=v1}
C {devices/lab_pin.sym} -1420 0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} -1560 0 0 0 {name=Q7_13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -1540 -30 0 0 {name=l49 lab=ib}
C {devices/lab_pin.sym} -1580 0 0 0 {name=l50 lab=ib}
C {devices/lab_pin.sym} -1540 30 0 0 {name=l51 lab=v1}
C {devices/lab_pin.sym} -1540 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} -1680 0 0 0 {name=Q7_14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -1660 -30 0 0 {name=l53 lab=ib}
C {devices/lab_pin.sym} -1700 0 0 0 {name=l54 lab=ib}
C {devices/lab_pin.sym} -1660 30 0 0 {name=l55 lab=v1}
C {devices/lab_pin.sym} -1660 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} -1800 0 0 0 {name=Q7_15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -1780 -30 0 0 {name=l57 lab=ib}
C {devices/lab_pin.sym} -1820 0 0 0 {name=l58 lab=ib}
C {devices/lab_pin.sym} -1780 30 0 0 {name=l59 lab=v1}
C {devices/lab_pin.sym} -1780 0 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} -1920 0 0 0 {name=Q7_16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -1900 -30 0 0 {name=l61 lab=ib}
C {devices/lab_pin.sym} -1940 0 0 0 {name=l62 lab=ib}
C {devices/lab_pin.sym} -1900 30 0 0 {name=l63 lab=v1}
C {devices/lab_pin.sym} -1900 0 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 120 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 90 0 0 {name=l65 lab=v1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l66 lab=v1}
C {devices/lab_pin.sym} 20 150 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l69 lab=a}
C {devices/lab_pin.sym} 180 0 0 0 {name=l70 lab=v1}
C {devices/lab_pin.sym} 220 30 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 120 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 90 0 0 {name=l73 lab=a}
C {devices/lab_pin.sym} 180 120 0 0 {name=l74 lab=v1}
C {devices/lab_pin.sym} 220 150 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 220 120 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l77 lab=vcn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l78 lab=v1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MPB l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l81 lab=pb}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l82 lab=gb}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MPC l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l85 lab=vcn}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l86 lab=vcn}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l87 lab=pb}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MPB2 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l89 lab=b}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l90 lab=gb}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l92 lab=vdd}
T {MPC stacks the z cascode's gate bias on the b bias branch, so that QS3 serves both} 340 -20 0 0 0 0.2 0.2 {}
T {Input follower and level restore} 560 -100 0 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 600 120 0 0 {name=QY model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 90 0 0 {name=l93 lab=cq}
C {devices/lab_pin.sym} 580 120 0 0 {name=l94 lab=y}
C {devices/lab_pin.sym} 620 150 0 0 {name=l95 lab=a}
C {devices/lab_pin.sym} 620 120 0 0 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QLY model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l97 lab=cy}
C {devices/lab_pin.sym} 580 0 0 0 {name=l98 lab=cy}
C {devices/lab_pin.sym} 620 30 0 0 {name=l99 lab=cq}
C {devices/lab_pin.sym} 620 0 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MPY l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l101 lab=cy}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l102 lab=gy}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l105 lab=b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l106 lab=b}
C {devices/lab_pin.sym} 820 30 0 0 {name=l107 lab=d}
C {devices/lab_pin.sym} 820 0 0 0 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 120 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 90 0 0 {name=l109 lab=d}
C {devices/lab_pin.sym} 780 120 0 0 {name=l110 lab=d}
C {devices/lab_pin.sym} 820 150 0 0 {name=l111 lab=a}
C {devices/lab_pin.sym} 820 120 0 0 {name=l112 lab=vss}
T {Class-AB x port} 1000 -100 0 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l113 lab=c2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l114 lab=b}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l115 lab=x}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP2 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l117 lab=c2}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l118 lab=g2}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l120 lab=vdd}
T {Sink units share one base line so that x and z copy the same drive} 960 200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 280 0 0 {name=Q4_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l121 lab=x}
C {devices/lab_pin.sym} 980 280 0 0 {name=l122 lab=ub}
C {devices/lab_pin.sym} 1020 310 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 280 0 0 {name=Q4_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 250 0 0 {name=l125 lab=x}
C {devices/lab_pin.sym} 1100 280 0 0 {name=l126 lab=ub}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1140 280 0 0 {name=l128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1240 280 0 0 {name=Q4_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l129 lab=x}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l130 lab=ub}
C {devices/lab_pin.sym} 1260 310 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1260 280 0 0 {name=l132 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1360 280 0 0 {name=Q4_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l133 lab=x}
C {devices/lab_pin.sym} 1340 280 0 0 {name=l134 lab=ub}
C {devices/lab_pin.sym} 1380 310 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1380 280 0 0 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1480 280 0 0 {name=Q4_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1500 250 0 0 {name=l137 lab=x}
C {devices/lab_pin.sym} 1460 280 0 0 {name=l138 lab=ub}
C {devices/lab_pin.sym} 1500 310 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1500 280 0 0 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 280 0 0 {name=Q4_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l141 lab=x}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l142 lab=ub}
C {devices/lab_pin.sym} 1620 310 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l144 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1720 280 0 0 {name=Q4_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1740 250 0 0 {name=l145 lab=x}
C {devices/lab_pin.sym} 1700 280 0 0 {name=l146 lab=ub}
C {devices/lab_pin.sym} 1740 310 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1740 280 0 0 {name=l148 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1840 280 0 0 {name=Q4_8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1860 250 0 0 {name=l149 lab=x}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l150 lab=ub}
C {devices/lab_pin.sym} 1860 310 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1860 280 0 0 {name=l152 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 280 0 0 {name=Q4_9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l153 lab=x}
C {devices/lab_pin.sym} 1940 280 0 0 {name=l154 lab=ub}
C {devices/lab_pin.sym} 1980 310 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1980 280 0 0 {name=l156 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2080 280 0 0 {name=Q4_10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2100 250 0 0 {name=l157 lab=x}
C {devices/lab_pin.sym} 2060 280 0 0 {name=l158 lab=ub}
C {devices/lab_pin.sym} 2100 310 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2100 280 0 0 {name=l160 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 280 0 0 {name=Q4_11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 250 0 0 {name=l161 lab=x}
C {devices/lab_pin.sym} 2180 280 0 0 {name=l162 lab=ub}
C {devices/lab_pin.sym} 2220 310 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l164 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2320 280 0 0 {name=Q4_12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2340 250 0 0 {name=l165 lab=x}
C {devices/lab_pin.sym} 2300 280 0 0 {name=l166 lab=ub}
C {devices/lab_pin.sym} 2340 310 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2340 280 0 0 {name=l168 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2440 280 0 0 {name=Q4_13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2460 250 0 0 {name=l169 lab=x}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l170 lab=ub}
C {devices/lab_pin.sym} 2460 310 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 2460 280 0 0 {name=l172 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2560 280 0 0 {name=Q4_14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2580 250 0 0 {name=l173 lab=x}
C {devices/lab_pin.sym} 2540 280 0 0 {name=l174 lab=ub}
C {devices/lab_pin.sym} 2580 310 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2580 280 0 0 {name=l176 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2680 280 0 0 {name=Q4_15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2700 250 0 0 {name=l177 lab=x}
C {devices/lab_pin.sym} 2660 280 0 0 {name=l178 lab=ub}
C {devices/lab_pin.sym} 2700 310 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2700 280 0 0 {name=l180 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 280 0 0 {name=Q4_16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2820 250 0 0 {name=l181 lab=x}
C {devices/lab_pin.sym} 2780 280 0 0 {name=l182 lab=ub}
C {devices/lab_pin.sym} 2820 310 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2820 280 0 0 {name=l184 lab=vss}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=RB w=10e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l185 lab=u}
C {devices/lab_pin.sym} 900 430 0 0 {name=l186 lab=ub}
T {Sink generation} 1400 -100 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MP2A l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l187 lab=d5}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l188 lab=g2}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l190 lab=vdd}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l191 lab=d5}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l192 lab=d5}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l194 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 120 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l195 lab=u}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l196 lab=d5}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l198 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l199 lab=c6}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l200 lab=ib}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l201 lab=u}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MP6 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l203 lab=c6}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l204 lab=g6}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l206 lab=vdd}
T {z output} 1800 -100 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MP2Z l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l207 lab=zc}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l208 lab=g2}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -60 0 0 {name=MZC l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l211 lab=z}
C {devices/lab_pin.sym} 1780 -60 0 0 {name=l212 lab=vcn}
C {devices/lab_pin.sym} 1820 -90 0 0 {name=l213 lab=zc}
C {devices/lab_pin.sym} 1820 -60 0 0 {name=l214 lab=vdd}
T {cascode holds MP2Z at the diode's VSD} 1740 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 480 0 0 {name=Q4Z_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l215 lab=z}
C {devices/lab_pin.sym} 980 480 0 0 {name=l216 lab=u}
C {devices/lab_pin.sym} 1020 510 0 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l218 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 480 0 0 {name=Q4Z_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 450 0 0 {name=l219 lab=z}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l220 lab=u}
C {devices/lab_pin.sym} 1140 510 0 0 {name=l221 lab=vss}
C {devices/lab_pin.sym} 1140 480 0 0 {name=l222 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1240 480 0 0 {name=Q4Z_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1260 450 0 0 {name=l223 lab=z}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l224 lab=u}
C {devices/lab_pin.sym} 1260 510 0 0 {name=l225 lab=vss}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l226 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1360 480 0 0 {name=Q4Z_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l227 lab=z}
C {devices/lab_pin.sym} 1340 480 0 0 {name=l228 lab=u}
C {devices/lab_pin.sym} 1380 510 0 0 {name=l229 lab=vss}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l230 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1480 480 0 0 {name=Q4Z_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1500 450 0 0 {name=l231 lab=z}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l232 lab=u}
C {devices/lab_pin.sym} 1500 510 0 0 {name=l233 lab=vss}
C {devices/lab_pin.sym} 1500 480 0 0 {name=l234 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 480 0 0 {name=Q4Z_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l235 lab=z}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l236 lab=u}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l237 lab=vss}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l238 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1720 480 0 0 {name=Q4Z_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1740 450 0 0 {name=l239 lab=z}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l240 lab=u}
C {devices/lab_pin.sym} 1740 510 0 0 {name=l241 lab=vss}
C {devices/lab_pin.sym} 1740 480 0 0 {name=l242 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1840 480 0 0 {name=Q4Z_8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1860 450 0 0 {name=l243 lab=z}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l244 lab=u}
C {devices/lab_pin.sym} 1860 510 0 0 {name=l245 lab=vss}
C {devices/lab_pin.sym} 1860 480 0 0 {name=l246 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 480 0 0 {name=Q4Z_9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l247 lab=z}
C {devices/lab_pin.sym} 1940 480 0 0 {name=l248 lab=u}
C {devices/lab_pin.sym} 1980 510 0 0 {name=l249 lab=vss}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l250 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2080 480 0 0 {name=Q4Z_10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2100 450 0 0 {name=l251 lab=z}
C {devices/lab_pin.sym} 2060 480 0 0 {name=l252 lab=u}
C {devices/lab_pin.sym} 2100 510 0 0 {name=l253 lab=vss}
C {devices/lab_pin.sym} 2100 480 0 0 {name=l254 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 480 0 0 {name=Q4Z_11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 450 0 0 {name=l255 lab=z}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l256 lab=u}
C {devices/lab_pin.sym} 2220 510 0 0 {name=l257 lab=vss}
C {devices/lab_pin.sym} 2220 480 0 0 {name=l258 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2320 480 0 0 {name=Q4Z_12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2340 450 0 0 {name=l259 lab=z}
C {devices/lab_pin.sym} 2300 480 0 0 {name=l260 lab=u}
C {devices/lab_pin.sym} 2340 510 0 0 {name=l261 lab=vss}
C {devices/lab_pin.sym} 2340 480 0 0 {name=l262 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2440 480 0 0 {name=Q4Z_13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2460 450 0 0 {name=l263 lab=z}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l264 lab=u}
C {devices/lab_pin.sym} 2460 510 0 0 {name=l265 lab=vss}
C {devices/lab_pin.sym} 2460 480 0 0 {name=l266 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2560 480 0 0 {name=Q4Z_14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2580 450 0 0 {name=l267 lab=z}
C {devices/lab_pin.sym} 2540 480 0 0 {name=l268 lab=u}
C {devices/lab_pin.sym} 2580 510 0 0 {name=l269 lab=vss}
C {devices/lab_pin.sym} 2580 480 0 0 {name=l270 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2680 480 0 0 {name=Q4Z_15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2700 450 0 0 {name=l271 lab=z}
C {devices/lab_pin.sym} 2660 480 0 0 {name=l272 lab=u}
C {devices/lab_pin.sym} 2700 510 0 0 {name=l273 lab=vss}
C {devices/lab_pin.sym} 2700 480 0 0 {name=l274 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 480 0 0 {name=Q4Z_16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2820 450 0 0 {name=l275 lab=z}
C {devices/lab_pin.sym} 2780 480 0 0 {name=l276 lab=u}
C {devices/lab_pin.sym} 2820 510 0 0 {name=l277 lab=vss}
C {devices/lab_pin.sym} 2820 480 0 0 {name=l278 lab=vss}
T {Feed-forward copy} 2140 -300 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -200 0 0 {name=MP2F l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l279 lab=df}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l280 lab=g2}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l282 lab=vdd}
C {sg13g2_pr/npn13G2.sym} 2200 -100 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 -130 0 0 {name=l283 lab=df}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l284 lab=df}
C {devices/lab_pin.sym} 2220 -70 0 0 {name=l285 lab=vss}
C {devices/lab_pin.sym} 2220 -100 0 0 {name=l286 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 -60 0 0 {name=CZ model=cap_cmim w=14.6e-6 l=14.6e-6 spiceprefix=X m=1}
C {devices/lab_pin.sym} 2400 -90 0 0 {name=l287 lab=df}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l288 lab=dz}
C {sg13g2_pr/rppd.sym} 2400 60 0 0 {name=RZ w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l289 lab=dz}
C {devices/lab_pin.sym} 2400 90 0 0 {name=l290 lab=z}
T {CZ feeds the I2 copy forward into z to cancel the lag of MP2Z behind I2.} 2340 0 0 0 0 0.2 0.2 {}
T {Both scale with 1/I2, so it holds at every Q setting.} 2340 20 0 0 0 0.2 0.2 {}
T {The copy has its own diode QF because z reached the sinks' base line u through d5 and closed} 2340 40 0 0 0 0.2 0.2 {}
T {a loop that swung at 10 to 16 MHz after power-up in some mismatch samples.} 2340 60 0 0 0 0.2 0.2 {}
T {MP2F is half of MP2A, to load g2 less. QF's diode resistance then adds to RZ.} 2340 80 0 0 0 0.2 0.2 {}
T {Power-down} 0 -700 0 0 0 0.5 0.5 {}
T {Each PMOS diode's gate parts from its drain, the gate goes to vdd and the collector below is pulled down. MPC needs no switch, because MPB above it is off.} 0 -660 0 0 0 0.2 0.2 {}
T {Narrower switches let the collectors run to the rail while the gates lag at release, and the wake-up transient then stopped with a too small time step.} 0 -620 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -560 0 0 {name=MSB l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l291 lab=pb}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l292 lab=enb}
C {devices/lab_pin.sym} 20 -590 0 0 {name=l293 lab=gb}
C {devices/lab_pin.sym} 20 -560 0 0 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -460 0 0 {name=MUB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l295 lab=gb}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l296 lab=en}
C {devices/lab_pin.sym} 20 -490 0 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 20 -460 0 0 {name=l298 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -360 0 0 {name=MNB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l299 lab=vcn}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l300 lab=enb}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l301 lab=vss}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l302 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -560 0 0 {name=MSY l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -530 0 0 {name=l303 lab=cy}
C {devices/lab_pin.sym} 220 -560 0 0 {name=l304 lab=enb}
C {devices/lab_pin.sym} 260 -590 0 0 {name=l305 lab=gy}
C {devices/lab_pin.sym} 260 -560 0 0 {name=l306 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -460 0 0 {name=MUY l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -430 0 0 {name=l307 lab=gy}
C {devices/lab_pin.sym} 220 -460 0 0 {name=l308 lab=en}
C {devices/lab_pin.sym} 260 -490 0 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 260 -460 0 0 {name=l310 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -360 0 0 {name=MNY l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -390 0 0 {name=l311 lab=cy}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l312 lab=enb}
C {devices/lab_pin.sym} 260 -330 0 0 {name=l313 lab=y}
C {devices/lab_pin.sym} 260 -360 0 0 {name=l314 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -560 0 0 {name=MS2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -530 0 0 {name=l315 lab=c2}
C {devices/lab_pin.sym} 460 -560 0 0 {name=l316 lab=enb}
C {devices/lab_pin.sym} 500 -590 0 0 {name=l317 lab=g2}
C {devices/lab_pin.sym} 500 -560 0 0 {name=l318 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -460 0 0 {name=MU2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l319 lab=g2}
C {devices/lab_pin.sym} 460 -460 0 0 {name=l320 lab=en}
C {devices/lab_pin.sym} 500 -490 0 0 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 500 -460 0 0 {name=l322 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -360 0 0 {name=MN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -390 0 0 {name=l323 lab=c2}
C {devices/lab_pin.sym} 460 -360 0 0 {name=l324 lab=enb}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l325 lab=x}
C {devices/lab_pin.sym} 500 -360 0 0 {name=l326 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -560 0 0 {name=MS6 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -530 0 0 {name=l327 lab=c6}
C {devices/lab_pin.sym} 700 -560 0 0 {name=l328 lab=enb}
C {devices/lab_pin.sym} 740 -590 0 0 {name=l329 lab=g6}
C {devices/lab_pin.sym} 740 -560 0 0 {name=l330 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -460 0 0 {name=MU6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -430 0 0 {name=l331 lab=g6}
C {devices/lab_pin.sym} 700 -460 0 0 {name=l332 lab=en}
C {devices/lab_pin.sym} 740 -490 0 0 {name=l333 lab=vdd}
C {devices/lab_pin.sym} 740 -460 0 0 {name=l334 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -360 0 0 {name=MN6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -390 0 0 {name=l335 lab=c6}
C {devices/lab_pin.sym} 700 -360 0 0 {name=l336 lab=enb}
C {devices/lab_pin.sym} 740 -330 0 0 {name=l337 lab=vss}
C {devices/lab_pin.sym} 740 -360 0 0 {name=l338 lab=vss}
