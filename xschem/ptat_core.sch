v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by typeout_bias.py from typeout_bias.json, edit those} -400 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=pvdd lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=pvss lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=pen lab=en}
C {devices/iopin.sym} -400 120 0 0 {name=penb lab=enb}
C {devices/iopin.sym} -400 160 0 0 {name=piptat lab=iptat}
T {Delta-Vbe pair} -60 -80 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 0 40 0 0 {name=Q1_0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 10 0 0 {name=l1 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} -20 40 0 0 {name=l2 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 70 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 40 0 0 {name=l4 sig_type=std_logic lab=vss}
T {unit side, diode: repeated units average the per-instance area draw} -60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 40 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 10 0 0 {name=l5 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 260 40 0 0 {name=l6 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 300 70 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 40 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 40 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 10 0 0 {name=l9 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 540 40 0 0 {name=l10 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 580 70 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 40 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 40 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 10 0 0 {name=l13 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 820 40 0 0 {name=l14 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 860 70 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 40 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 40 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 10 0 0 {name=l17 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1100 40 0 0 {name=l18 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1140 70 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 40 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 40 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 10 0 0 {name=l21 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l22 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 40 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 10 0 0 {name=l25 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1660 40 0 0 {name=l26 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 40 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 40 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1980 10 0 0 {name=l29 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1940 40 0 0 {name=l30 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1980 70 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 40 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2240 40 0 0 {name=Q2_0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2260 10 0 0 {name=l33 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2220 40 0 0 {name=l34 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2260 70 0 0 {name=l35 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2260 40 0 0 {name=l36 sig_type=std_logic lab=vss}
T {ratio side, for a common centroid with Q1} 2180 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2520 40 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2540 10 0 0 {name=l37 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2500 40 0 0 {name=l38 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2540 70 0 0 {name=l39 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2540 40 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 40 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2820 10 0 0 {name=l41 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2780 40 0 0 {name=l42 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2820 70 0 0 {name=l43 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2820 40 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3080 40 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3100 10 0 0 {name=l45 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3060 40 0 0 {name=l46 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3100 70 0 0 {name=l47 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3100 40 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3360 40 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3380 10 0 0 {name=l49 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3340 40 0 0 {name=l50 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3380 70 0 0 {name=l51 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3380 40 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3640 40 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3660 10 0 0 {name=l53 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3620 40 0 0 {name=l54 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3660 70 0 0 {name=l55 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3660 40 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3920 40 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3940 10 0 0 {name=l57 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3900 40 0 0 {name=l58 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3940 70 0 0 {name=l59 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3940 40 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 40 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4220 10 0 0 {name=l61 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 4180 40 0 0 {name=l62 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 4220 70 0 0 {name=l63 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 4220 40 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l65 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l66 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l67 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 20 300 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 300 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l69 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 260 300 0 0 {name=l70 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 300 330 0 0 {name=l71 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 300 300 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 300 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 270 0 0 {name=l73 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 540 300 0 0 {name=l74 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 580 330 0 0 {name=l75 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 300 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 270 0 0 {name=l77 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 820 300 0 0 {name=l78 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 860 330 0 0 {name=l79 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 860 300 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 300 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 270 0 0 {name=l81 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l82 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1140 330 0 0 {name=l83 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 300 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l85 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l86 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l87 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 300 0 0 {name=Q2_14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l89 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l90 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l91 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 300 0 0 {name=Q2_15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1980 270 0 0 {name=l93 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1940 300 0 0 {name=l94 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1980 330 0 0 {name=l95 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2240 300 0 0 {name=Q2_16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2260 270 0 0 {name=l97 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l98 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2260 330 0 0 {name=l99 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2260 300 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2520 300 0 0 {name=Q2_17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2540 270 0 0 {name=l101 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2500 300 0 0 {name=l102 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2540 330 0 0 {name=l103 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2540 300 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 300 0 0 {name=Q2_18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l105 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l106 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l107 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3080 300 0 0 {name=Q2_19 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3100 270 0 0 {name=l109 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3060 300 0 0 {name=l110 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3100 330 0 0 {name=l111 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3100 300 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3360 300 0 0 {name=Q2_20 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3380 270 0 0 {name=l113 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3340 300 0 0 {name=l114 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3380 330 0 0 {name=l115 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3380 300 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3640 300 0 0 {name=Q2_21 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3660 270 0 0 {name=l117 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3620 300 0 0 {name=l118 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3660 330 0 0 {name=l119 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3660 300 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3920 300 0 0 {name=Q2_22 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3940 270 0 0 {name=l121 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3900 300 0 0 {name=l122 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3940 330 0 0 {name=l123 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3940 300 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 300 0 0 {name=Q2_23 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4220 270 0 0 {name=l125 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 4180 300 0 0 {name=l126 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 4220 330 0 0 {name=l127 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 4220 300 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 560 0 0 {name=Q2_24 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 530 0 0 {name=l129 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} -20 560 0 0 {name=l130 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 590 0 0 {name=l131 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 20 560 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 560 0 0 {name=Q2_25 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 530 0 0 {name=l133 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 260 560 0 0 {name=l134 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 300 590 0 0 {name=l135 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 300 560 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 560 0 0 {name=Q2_26 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 530 0 0 {name=l137 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 540 560 0 0 {name=l138 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 580 590 0 0 {name=l139 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 580 560 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 560 0 0 {name=Q2_27 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 530 0 0 {name=l141 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 820 560 0 0 {name=l142 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 860 590 0 0 {name=l143 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 860 560 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 560 0 0 {name=Q2_28 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 530 0 0 {name=l145 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1100 560 0 0 {name=l146 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1140 590 0 0 {name=l147 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1140 560 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 560 0 0 {name=Q2_29 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l149 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l150 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1420 590 0 0 {name=l151 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 560 0 0 {name=Q2_30 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l153 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1660 560 0 0 {name=l154 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1700 590 0 0 {name=l155 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1700 560 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 560 0 0 {name=Q2_31 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1980 530 0 0 {name=l157 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1940 560 0 0 {name=l158 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1980 590 0 0 {name=l159 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1980 560 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2240 560 0 0 {name=Q2_32 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2260 530 0 0 {name=l161 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2220 560 0 0 {name=l162 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2260 590 0 0 {name=l163 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2260 560 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2520 560 0 0 {name=Q2_33 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2540 530 0 0 {name=l165 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2500 560 0 0 {name=l166 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2540 590 0 0 {name=l167 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2540 560 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 560 0 0 {name=Q2_34 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l169 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2780 560 0 0 {name=l170 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2820 590 0 0 {name=l171 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2820 560 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3080 560 0 0 {name=Q2_35 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3100 530 0 0 {name=l173 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3060 560 0 0 {name=l174 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3100 590 0 0 {name=l175 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3100 560 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3360 560 0 0 {name=Q2_36 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3380 530 0 0 {name=l177 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3340 560 0 0 {name=l178 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3380 590 0 0 {name=l179 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3380 560 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3640 560 0 0 {name=Q2_37 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3660 530 0 0 {name=l181 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3620 560 0 0 {name=l182 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3660 590 0 0 {name=l183 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3660 560 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3920 560 0 0 {name=Q2_38 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3940 530 0 0 {name=l185 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3900 560 0 0 {name=l186 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3940 590 0 0 {name=l187 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3940 560 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 560 0 0 {name=Q2_39 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4220 530 0 0 {name=l189 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 4180 560 0 0 {name=l190 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 4220 590 0 0 {name=l191 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 4220 560 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 820 0 0 {name=Q2_40 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 790 0 0 {name=l193 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} -20 820 0 0 {name=l194 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 850 0 0 {name=l195 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 20 820 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 820 0 0 {name=Q2_41 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 790 0 0 {name=l197 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 260 820 0 0 {name=l198 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 300 850 0 0 {name=l199 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 300 820 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 820 0 0 {name=Q2_42 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 790 0 0 {name=l201 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 540 820 0 0 {name=l202 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 580 850 0 0 {name=l203 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 580 820 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 820 0 0 {name=Q2_43 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 790 0 0 {name=l205 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 820 820 0 0 {name=l206 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 860 850 0 0 {name=l207 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 860 820 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 820 0 0 {name=Q2_44 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 790 0 0 {name=l209 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1100 820 0 0 {name=l210 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1140 850 0 0 {name=l211 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1140 820 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 820 0 0 {name=Q2_45 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 790 0 0 {name=l213 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1380 820 0 0 {name=l214 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l215 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1420 820 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 820 0 0 {name=Q2_46 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 790 0 0 {name=l217 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1660 820 0 0 {name=l218 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1700 850 0 0 {name=l219 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1700 820 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 820 0 0 {name=Q2_47 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1980 790 0 0 {name=l221 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1940 820 0 0 {name=l222 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1980 850 0 0 {name=l223 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1980 820 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2240 820 0 0 {name=Q2_48 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2260 790 0 0 {name=l225 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2220 820 0 0 {name=l226 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2260 850 0 0 {name=l227 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2260 820 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2520 820 0 0 {name=Q2_49 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2540 790 0 0 {name=l229 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2500 820 0 0 {name=l230 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2540 850 0 0 {name=l231 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2540 820 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 820 0 0 {name=Q2_50 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2820 790 0 0 {name=l233 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2780 820 0 0 {name=l234 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2820 850 0 0 {name=l235 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2820 820 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3080 820 0 0 {name=Q2_51 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3100 790 0 0 {name=l237 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3060 820 0 0 {name=l238 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3100 850 0 0 {name=l239 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3100 820 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3360 820 0 0 {name=Q2_52 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3380 790 0 0 {name=l241 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3340 820 0 0 {name=l242 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3380 850 0 0 {name=l243 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3380 820 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3640 820 0 0 {name=Q2_53 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3660 790 0 0 {name=l245 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3620 820 0 0 {name=l246 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3660 850 0 0 {name=l247 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3660 820 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3920 820 0 0 {name=Q2_54 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3940 790 0 0 {name=l249 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3900 820 0 0 {name=l250 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3940 850 0 0 {name=l251 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3940 820 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 820 0 0 {name=Q2_55 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4220 790 0 0 {name=l253 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 4180 820 0 0 {name=l254 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 4220 850 0 0 {name=l255 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 4220 820 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1080 0 0 {name=Q2_56 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l257 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l258 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l259 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 1080 0 0 {name=Q2_57 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 1050 0 0 {name=l261 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 260 1080 0 0 {name=l262 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 300 1110 0 0 {name=l263 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 300 1080 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 1080 0 0 {name=Q2_58 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l265 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 540 1080 0 0 {name=l266 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 580 1110 0 0 {name=l267 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 580 1080 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 1080 0 0 {name=Q2_59 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 1050 0 0 {name=l269 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l270 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 860 1110 0 0 {name=l271 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 860 1080 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 1080 0 0 {name=Q2_60 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 1050 0 0 {name=l273 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1100 1080 0 0 {name=l274 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1140 1110 0 0 {name=l275 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1140 1080 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 1080 0 0 {name=Q2_61 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 1050 0 0 {name=l277 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1380 1080 0 0 {name=l278 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1420 1110 0 0 {name=l279 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1420 1080 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 1080 0 0 {name=Q2_62 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 1050 0 0 {name=l281 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1660 1080 0 0 {name=l282 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1700 1110 0 0 {name=l283 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1700 1080 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 1080 0 0 {name=Q2_63 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1980 1050 0 0 {name=l285 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1940 1080 0 0 {name=l286 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1980 1110 0 0 {name=l287 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1980 1080 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2240 1080 0 0 {name=Q3_0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2260 1050 0 0 {name=l289 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 2220 1080 0 0 {name=l290 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2260 1110 0 0 {name=l291 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 1080 0 0 {name=l292 sig_type=std_logic lab=vss}
T {copy of one Q1 unit for the cascode bias, I_PTAT/8} 2180 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 1080 0 0 {name=R1 w=1e-6 l=23.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2520 1050 0 0 {name=l293 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2520 1110 0 0 {name=l294 sig_type=std_logic lab=vss}
T {6.19 kohm with heads} 2460 1130 0 0 0.2 0.2 {}
T {Collector cascodes} -60 1220 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1340 0 0 {name=MN1 l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l295 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l296 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l297 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 1340 0 0 {name=l298 sig_type=std_logic lab=vss}
T {equal VGS holds c2 at vb} -60 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1340 0 0 {name=MN2 l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 1310 0 0 {name=l299 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 260 1340 0 0 {name=l300 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l301 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 300 1340 0 0 {name=l302 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1340 0 0 {name=MN3 l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1310 0 0 {name=l303 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 540 1340 0 0 {name=l304 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 580 1370 0 0 {name=l305 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 580 1340 0 0 {name=l306 sig_type=std_logic lab=vss}
T {PMOS mirror and output} -60 1480 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MP1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l307 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l308 sig_type=std_logic lab=gab}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l310 sig_type=std_logic lab=vdd}
T {low Vov for output headroom} -60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1600 0 0 {name=MP2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l311 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 260 1600 0 0 {name=l312 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l313 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l314 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1600 0 0 {name=MP3 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1630 0 0 {name=l315 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 540 1600 0 0 {name=l316 sig_type=std_logic lab=gab}
C {devices/lab_pin.sym} 580 1570 0 0 {name=l317 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l318 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 840 1600 0 0 {name=CC model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1570 0 0 {name=l319 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 1630 0 0 {name=l320 sig_type=std_logic lab=ga}
T {keeps the loop slow where R1 is bypassed} 780 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 1600 0 0 {name=RG w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l321 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1120 1630 0 0 {name=l322 sig_type=std_logic lab=gab}
T {gate line, the loop is opened across it} 1060 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1600 0 0 {name=MPC1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l323 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l324 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l325 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l326 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1600 0 0 {name=MPC2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1630 0 0 {name=l327 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1660 1600 0 0 {name=l328 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 1700 1570 0 0 {name=l329 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1700 1600 0 0 {name=l330 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 1600 0 0 {name=MPC3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1630 0 0 {name=l331 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} 1940 1600 0 0 {name=l332 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 1980 1570 0 0 {name=l333 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l334 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1600 0 0 {name=MPB l=4u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1630 0 0 {name=l335 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l336 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 2260 1570 0 0 {name=l337 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 1600 0 0 {name=l338 sig_type=std_logic lab=vdd}
T {sets VSD of the mirror near 0.25 V, sized for I_PTAT/8} 2180 1650 0 0 0.2 0.2 {}
T {Start-up} -60 1740 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1860 0 0 {name=MS1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l339 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} -20 1860 0 0 {name=l340 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l341 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1860 0 0 {name=l342 sig_type=std_logic lab=vss}
T {pulls the mirror on} -60 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1860 0 0 {name=MS5 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l343 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 260 1860 0 0 {name=l344 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 300 1890 0 0 {name=l345 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 1860 0 0 {name=l346 sig_type=std_logic lab=vss}
T {and its cascodes} 220 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1860 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1890 0 0 {name=l347 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 540 1860 0 0 {name=l348 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 580 1830 0 0 {name=l349 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 580 1860 0 0 {name=l350 sig_type=std_logic lab=vdd}
T {source at gc, so it is off while the core runs} 500 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1860 0 0 {name=MS3 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1830 0 0 {name=l351 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 820 1860 0 0 {name=l352 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 860 1890 0 0 {name=l353 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1860 0 0 {name=l354 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1860 0 0 {name=MS4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1890 0 0 {name=l355 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1100 1860 0 0 {name=l356 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1140 1830 0 0 {name=l357 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 1140 1860 0 0 {name=l358 sig_type=std_logic lab=vdd}
T {Power-down} -60 2000 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2120 0 0 {name=MD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2150 0 0 {name=l359 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l360 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 2090 0 0 {name=l361 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2120 0 0 {name=l362 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 2120 0 0 {name=MD2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 2150 0 0 {name=l363 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 260 2120 0 0 {name=l364 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 300 2090 0 0 {name=l365 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 2120 0 0 {name=l366 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2120 0 0 {name=MD3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 2090 0 0 {name=l367 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 540 2120 0 0 {name=l368 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 580 2150 0 0 {name=l369 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 2120 0 0 {name=l370 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2120 0 0 {name=MD4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2090 0 0 {name=l371 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 820 2120 0 0 {name=l372 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 860 2150 0 0 {name=l373 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2120 0 0 {name=l374 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 2120 0 0 {name=MD5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 2090 0 0 {name=l375 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1100 2120 0 0 {name=l376 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1140 2150 0 0 {name=l377 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 2120 0 0 {name=l378 sig_type=std_logic lab=vss}
T {Estimated wire loads} -60 2260 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 2380 0 0 {name=CWIPTAT m=1 value=20f}
C {devices/lab_pin.sym} 0 2350 0 0 {name=l379 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} 0 2410 0 0 {name=l380 sig_type=std_logic lab=vss}
C {devices/capa.sym} 280 2380 0 0 {name=CWGA m=1 value=5f}
C {devices/lab_pin.sym} 280 2350 0 0 {name=l381 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 280 2410 0 0 {name=l382 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 2380 0 0 {name=CWC2 m=1 value=5f}
C {devices/lab_pin.sym} 560 2350 0 0 {name=l383 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 560 2410 0 0 {name=l384 sig_type=std_logic lab=vss}
