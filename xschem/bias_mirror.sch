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
C {devices/iopin.sym} -400 160 0 0 {name=pt0 lab=t0}
C {devices/iopin.sym} -400 200 0 0 {name=pt1 lab=t1}
C {devices/iopin.sym} -400 240 0 0 {name=pt2 lab=t2}
C {devices/iopin.sym} -400 280 0 0 {name=pt3 lab=t3}
C {devices/iopin.sym} -400 320 0 0 {name=pt4 lab=t4}
C {devices/iopin.sym} -400 360 0 0 {name=pt5 lab=t5}
C {devices/iopin.sym} -400 400 0 0 {name=pt0b lab=t0b}
C {devices/iopin.sym} -400 440 0 0 {name=pt1b lab=t1b}
C {devices/iopin.sym} -400 480 0 0 {name=pt2b lab=t2b}
C {devices/iopin.sym} -400 520 0 0 {name=pt3b lab=t3b}
C {devices/iopin.sym} -400 560 0 0 {name=pt4b lab=t4b}
C {devices/iopin.sym} -400 600 0 0 {name=pt5b lab=t5b}
C {devices/iopin.sym} -400 640 0 0 {name=pq0 lab=q0}
C {devices/iopin.sym} -400 680 0 0 {name=pq1 lab=q1}
C {devices/iopin.sym} -400 720 0 0 {name=pq2 lab=q2}
C {devices/iopin.sym} -400 760 0 0 {name=pq0b lab=q0b}
C {devices/iopin.sym} -400 800 0 0 {name=pq1b lab=q1b}
C {devices/iopin.sym} -400 840 0 0 {name=pq2b lab=q2b}
C {devices/iopin.sym} -400 880 0 0 {name=piptat lab=iptat}
C {devices/iopin.sym} -400 920 0 0 {name=pib1 lab=ib1}
C {devices/iopin.sym} -400 960 0 0 {name=pib2 lab=ib2}
C {devices/iopin.sym} -400 1000 0 0 {name=pib3 lab=ib3}
C {devices/iopin.sym} -400 1040 0 0 {name=pibx1 lab=ibx1}
C {devices/iopin.sym} -400 1080 0 0 {name=pibx2 lab=ibx2}
C {devices/iopin.sym} -400 1120 0 0 {name=pidc lab=idc}
C {devices/iopin.sym} -400 1160 0 0 {name=pvref lab=vref}
T {Input and NMOS copies} -60 -80 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MNI l=8u w=8u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 0 {name=l1 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} -20 40 0 0 {name=l2 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} 20 70 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 40 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input diode} -60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 40 0 0 {name=MNM l=8u w=8u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 10 0 0 {name=l5 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 260 40 0 0 {name=l6 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} 300 70 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 40 0 0 {name=l8 sig_type=std_logic lab=vss}
T {feeds the master} 220 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 40 0 0 {name=MNL1 l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 10 0 0 {name=l9 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 540 40 0 0 {name=l10 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 580 70 0 0 {name=l11 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 580 40 0 0 {name=l12 sig_type=std_logic lab=vss}
T {level shift, brings VDS near the input} 500 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 40 0 0 {name=MNB l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 10 0 0 {name=l13 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 820 40 0 0 {name=l14 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} 860 70 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 40 0 0 {name=l16 sig_type=std_logic lab=vss}
T {cascode bias current} 780 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 40 0 0 {name=MPB l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 70 0 0 {name=l17 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 1100 40 0 0 {name=l18 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 1140 10 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 40 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {unit VSD near 0.25 V} 1060 90 0 0 0.2 0.2 {}
T {Master, 110 units} -60 180 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MMD l=2u w=10u ng=10 m=11 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l21 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 20 270 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {ten-finger decades of the unit} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 300 0 0 {name=MMC l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 330 0 0 {name=l25 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 260 300 0 0 {name=l26 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 300 270 0 0 {name=l27 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 300 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {Trim switches} -60 440 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=MT0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 0 {name=l29 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} -20 560 0 0 {name=l30 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 20 530 0 0 {name=l31 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 20 560 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 560 0 0 {name=MTU0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 590 0 0 {name=l33 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 260 560 0 0 {name=l34 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 300 530 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 560 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 560 0 0 {name=MT1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 590 0 0 {name=l37 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 540 560 0 0 {name=l38 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 580 530 0 0 {name=l39 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 580 560 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 560 0 0 {name=MTU1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 590 0 0 {name=l41 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 820 560 0 0 {name=l42 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 860 530 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 560 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 560 0 0 {name=MT2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 590 0 0 {name=l45 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1100 560 0 0 {name=l46 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1140 530 0 0 {name=l47 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 1140 560 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 560 0 0 {name=MTU2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 590 0 0 {name=l49 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l50 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 560 0 0 {name=MT3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 590 0 0 {name=l53 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1660 560 0 0 {name=l54 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l55 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 1700 560 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 560 0 0 {name=MTU3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 590 0 0 {name=l57 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1940 560 0 0 {name=l58 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1980 530 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 560 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 560 0 0 {name=MT4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 590 0 0 {name=l61 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 2220 560 0 0 {name=l62 sig_type=std_logic lab=t4b}
C {devices/lab_pin.sym} 2260 530 0 0 {name=l63 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 2260 560 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 560 0 0 {name=MTU4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 590 0 0 {name=l65 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 2500 560 0 0 {name=l66 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 2540 530 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 560 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 560 0 0 {name=MT5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 590 0 0 {name=l69 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 2780 560 0 0 {name=l70 sig_type=std_logic lab=t5b}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l71 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 2820 560 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 560 0 0 {name=MTU5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3100 590 0 0 {name=l73 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 3060 560 0 0 {name=l74 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 3100 530 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3100 560 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {Trim DAC ib1} -60 700 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 820 0 0 {name=MAD l=2u w=10u ng=10 m=8 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l77 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -20 820 0 0 {name=l78 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 20 790 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 820 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {86 fixed units} -60 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 820 0 0 {name=MAU l=2u w=1u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 850 0 0 {name=l81 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 260 820 0 0 {name=l82 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 300 790 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 820 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 820 0 0 {name=MAB0 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 850 0 0 {name=l85 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 540 820 0 0 {name=l86 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 580 790 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 820 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {bit 0} 500 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 820 0 0 {name=MAB1 l=2u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 850 0 0 {name=l89 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 820 820 0 0 {name=l90 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 860 790 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 820 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {bit 1} 780 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 820 0 0 {name=MAB2 l=2u w=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 850 0 0 {name=l93 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1100 820 0 0 {name=l94 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1140 790 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 820 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {bit 2} 1060 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 820 0 0 {name=MAB3 l=2u w=1u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l97 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1380 820 0 0 {name=l98 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1420 790 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 820 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {bit 3} 1340 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 820 0 0 {name=MAB4 l=2u w=1u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 850 0 0 {name=l101 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1660 820 0 0 {name=l102 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1700 790 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 820 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {bit 4} 1620 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 820 0 0 {name=MAB5 l=2u w=1u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 850 0 0 {name=l105 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1940 820 0 0 {name=l106 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 1980 790 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 820 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {bit 5} 1900 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 820 0 0 {name=MAC l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 850 0 0 {name=l109 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 2220 820 0 0 {name=l110 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 2260 790 0 0 {name=l111 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 2260 820 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {Trim DAC ib2} -60 960 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1080 0 0 {name=MBD l=2u w=10u ng=10 m=8 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l113 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l114 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {86 fixed units} -60 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1080 0 0 {name=MBU l=2u w=1u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 1110 0 0 {name=l117 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 260 1080 0 0 {name=l118 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 300 1050 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1080 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1080 0 0 {name=MBB0 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1110 0 0 {name=l121 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 540 1080 0 0 {name=l122 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1080 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {bit 0} 500 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1080 0 0 {name=MBB1 l=2u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1110 0 0 {name=l125 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l126 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 860 1050 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1080 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {bit 1} 780 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1080 0 0 {name=MBB2 l=2u w=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1110 0 0 {name=l129 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1100 1080 0 0 {name=l130 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1140 1050 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 1080 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {bit 2} 1060 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1080 0 0 {name=MBB3 l=2u w=1u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1110 0 0 {name=l133 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1380 1080 0 0 {name=l134 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1420 1050 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1080 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {bit 3} 1340 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1080 0 0 {name=MBB4 l=2u w=1u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1110 0 0 {name=l137 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1660 1080 0 0 {name=l138 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1700 1050 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 1080 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {bit 4} 1620 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 1080 0 0 {name=MBB5 l=2u w=1u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1110 0 0 {name=l141 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1940 1080 0 0 {name=l142 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 1980 1050 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1080 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {bit 5} 1900 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1080 0 0 {name=MBC l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1110 0 0 {name=l145 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 2220 1080 0 0 {name=l146 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 2260 1050 0 0 {name=l147 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2260 1080 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {Trim DAC nq} -60 1220 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1340 0 0 {name=MCD l=2u w=10u ng=10 m=8 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l149 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l150 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1340 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {86 fixed units} -60 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1340 0 0 {name=MCU l=2u w=1u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l153 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 260 1340 0 0 {name=l154 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 300 1310 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1340 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1340 0 0 {name=MCB0 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1370 0 0 {name=l157 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 540 1340 0 0 {name=l158 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 580 1310 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1340 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {bit 0} 500 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1340 0 0 {name=MCB1 l=2u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1370 0 0 {name=l161 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 820 1340 0 0 {name=l162 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 860 1310 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1340 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {bit 1} 780 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1340 0 0 {name=MCB2 l=2u w=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1370 0 0 {name=l165 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 1100 1340 0 0 {name=l166 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1140 1310 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 1340 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {bit 2} 1060 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1340 0 0 {name=MCB3 l=2u w=1u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l169 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 1380 1340 0 0 {name=l170 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1420 1310 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1340 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {bit 3} 1340 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1340 0 0 {name=MCB4 l=2u w=1u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1370 0 0 {name=l173 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 1660 1340 0 0 {name=l174 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1700 1310 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 1340 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {bit 4} 1620 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 1340 0 0 {name=MCB5 l=2u w=1u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1370 0 0 {name=l177 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 1940 1340 0 0 {name=l178 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 1980 1310 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1340 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {bit 5} 1900 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1340 0 0 {name=MCC l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1370 0 0 {name=l181 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 2220 1340 0 0 {name=l182 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 2260 1310 0 0 {name=l183 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 2260 1340 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {Q mirror} -60 1480 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MNQ l=8u w=8u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l185 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l186 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l188 sig_type=std_logic lab=vss}
T {carries IB} -60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1600 0 0 {name=MNS l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l189 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 260 1600 0 0 {name=l190 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l192 sig_type=std_logic lab=vss}
T {IB/4 into the Q units} 220 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1600 0 0 {name=MNL2 l=4u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1570 0 0 {name=l193 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 540 1600 0 0 {name=l194 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 580 1630 0 0 {name=l195 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1600 0 0 {name=MQ0_0 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1630 0 0 {name=l197 sig_type=std_logic lab=y0}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l198 sig_type=std_logic lab=h0}
C {devices/lab_pin.sym} 860 1570 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1600 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {Q bit 0} 780 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1600 0 0 {name=MQC0_0 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1630 0 0 {name=l201 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=l202 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 1140 1570 0 0 {name=l203 sig_type=std_logic lab=y0}
C {devices/lab_pin.sym} 1140 1600 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1600 0 0 {name=MH0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l205 sig_type=std_logic lab=h0}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l206 sig_type=std_logic lab=q0b}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l207 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1600 0 0 {name=MHU0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1630 0 0 {name=l209 sig_type=std_logic lab=h0}
C {devices/lab_pin.sym} 1660 1600 0 0 {name=l210 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 1700 1570 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 1600 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 1600 0 0 {name=MQ1_0 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1630 0 0 {name=l213 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1940 1600 0 0 {name=l214 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 1980 1570 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {Q bit 1} 1900 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1600 0 0 {name=MQC1_0 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1630 0 0 {name=l217 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l218 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 2260 1570 0 0 {name=l219 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 2260 1600 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1600 0 0 {name=MQ1_1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1630 0 0 {name=l221 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 2500 1600 0 0 {name=l222 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 2540 1570 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 1600 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1600 0 0 {name=MQC1_1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1630 0 0 {name=l225 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l226 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 2820 1570 0 0 {name=l227 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 2820 1600 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 1600 0 0 {name=MH1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3100 1630 0 0 {name=l229 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 3060 1600 0 0 {name=l230 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 3100 1570 0 0 {name=l231 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 3100 1600 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 1600 0 0 {name=MHU1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 1630 0 0 {name=l233 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 3340 1600 0 0 {name=l234 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 3380 1570 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 1600 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 1600 0 0 {name=MQ2_0 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3660 1630 0 0 {name=l237 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 3620 1600 0 0 {name=l238 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 3660 1570 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3660 1600 0 0 {name=l240 sig_type=std_logic lab=vdd}
T {Q bit 2} 3580 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 1600 0 0 {name=MQC2_0 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3940 1630 0 0 {name=l241 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 3900 1600 0 0 {name=l242 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 3940 1570 0 0 {name=l243 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 3940 1600 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1600 0 0 {name=MQ2_1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 1630 0 0 {name=l245 sig_type=std_logic lab=y4}
C {devices/lab_pin.sym} 4180 1600 0 0 {name=l246 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 4220 1570 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 1600 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1860 0 0 {name=MQC2_1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l249 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} -20 1860 0 0 {name=l250 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l251 sig_type=std_logic lab=y4}
C {devices/lab_pin.sym} 20 1860 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1860 0 0 {name=MQ2_2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 1890 0 0 {name=l253 sig_type=std_logic lab=y5}
C {devices/lab_pin.sym} 260 1860 0 0 {name=l254 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1860 0 0 {name=l256 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1860 0 0 {name=MQC2_2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1890 0 0 {name=l257 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 540 1860 0 0 {name=l258 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 580 1830 0 0 {name=l259 sig_type=std_logic lab=y5}
C {devices/lab_pin.sym} 580 1860 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1860 0 0 {name=MQ2_3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1890 0 0 {name=l261 sig_type=std_logic lab=y6}
C {devices/lab_pin.sym} 820 1860 0 0 {name=l262 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 860 1830 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1860 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1860 0 0 {name=MQC2_3 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1890 0 0 {name=l265 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 1100 1860 0 0 {name=l266 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 1140 1830 0 0 {name=l267 sig_type=std_logic lab=y6}
C {devices/lab_pin.sym} 1140 1860 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1860 0 0 {name=MH2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1890 0 0 {name=l269 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1380 1860 0 0 {name=l270 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 1420 1830 0 0 {name=l271 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 1420 1860 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1860 0 0 {name=MHU2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1890 0 0 {name=l273 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1660 1860 0 0 {name=l274 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1700 1830 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 1860 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 1860 0 0 {name=MQO l=2u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1890 0 0 {name=l277 sig_type=std_logic lab=yo}
C {devices/lab_pin.sym} 1940 1860 0 0 {name=l278 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 1980 1830 0 0 {name=l279 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1860 0 0 {name=l280 sig_type=std_logic lab=vdd}
T {four units out, IB/Q} 1900 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1860 0 0 {name=MQOC l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1890 0 0 {name=l281 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 2220 1860 0 0 {name=l282 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 2260 1830 0 0 {name=l283 sig_type=std_logic lab=yo}
C {devices/lab_pin.sym} 2260 1860 0 0 {name=l284 sig_type=std_logic lab=vdd}
T {Copy ibx1} -60 2000 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2120 0 0 {name=MX1D l=2u w=10u ng=10 m=11 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2150 0 0 {name=l285 sig_type=std_logic lab=xx1}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l286 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 20 2090 0 0 {name=l287 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2120 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 2120 0 0 {name=MX1C l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 2150 0 0 {name=l289 sig_type=std_logic lab=ibx1}
C {devices/lab_pin.sym} 260 2120 0 0 {name=l290 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 300 2090 0 0 {name=l291 sig_type=std_logic lab=xx1}
C {devices/lab_pin.sym} 300 2120 0 0 {name=l292 sig_type=std_logic lab=vdd}
T {Copy ibx2} -60 2260 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2380 0 0 {name=MX2D l=2u w=10u ng=10 m=11 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2410 0 0 {name=l293 sig_type=std_logic lab=xx2}
C {devices/lab_pin.sym} -20 2380 0 0 {name=l294 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 20 2350 0 0 {name=l295 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2380 0 0 {name=l296 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 2380 0 0 {name=MX2C l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 2410 0 0 {name=l297 sig_type=std_logic lab=ibx2}
C {devices/lab_pin.sym} 260 2380 0 0 {name=l298 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 300 2350 0 0 {name=l299 sig_type=std_logic lab=xx2}
C {devices/lab_pin.sym} 300 2380 0 0 {name=l300 sig_type=std_logic lab=vdd}
T {Copy idc} -60 2520 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2640 0 0 {name=MDCD l=2u w=10u ng=10 m=22 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l301 sig_type=std_logic lab=xdc}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l302 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 20 2610 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2640 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 2640 0 0 {name=MDCC l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 2670 0 0 {name=l305 sig_type=std_logic lab=idc}
C {devices/lab_pin.sym} 260 2640 0 0 {name=l306 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 300 2610 0 0 {name=l307 sig_type=std_logic lab=xdc}
C {devices/lab_pin.sym} 300 2640 0 0 {name=l308 sig_type=std_logic lab=vdd}
T {Copy vr} -60 2780 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2900 0 0 {name=MVD l=2u w=10u ng=10 m=11 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l309 sig_type=std_logic lab=xv}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l310 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 20 2870 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2900 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 2900 0 0 {name=MVC l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 2930 0 0 {name=l313 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 260 2900 0 0 {name=l314 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 300 2870 0 0 {name=l315 sig_type=std_logic lab=xv}
C {devices/lab_pin.sym} 300 2900 0 0 {name=l316 sig_type=std_logic lab=vdd}
T {Reference voltage} -60 3040 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 3160 0 0 {name=RV0 w=1e-6 l=23.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 3130 0 0 {name=l317 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 3190 0 0 {name=l318 sig_type=std_logic lab=r1}
T {units of the core resistor} -60 3210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 3160 0 0 {name=RV1 w=1e-6 l=23.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 3130 0 0 {name=l319 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 280 3190 0 0 {name=l320 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 560 3160 0 0 {name=RV2 w=1e-6 l=23.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 3130 0 0 {name=l321 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 560 3190 0 0 {name=l322 sig_type=std_logic lab=r3}
C {sg13g2_pr/rppd.sym} 840 3160 0 0 {name=RV3 w=1e-6 l=23.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 3130 0 0 {name=l323 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 840 3190 0 0 {name=l324 sig_type=std_logic lab=r4}
C {sg13g2_pr/rppd.sym} 1120 3160 0 0 {name=RV4 w=1e-6 l=23.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 3130 0 0 {name=l325 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1120 3190 0 0 {name=l326 sig_type=std_logic lab=r5}
C {sg13g2_pr/rppd.sym} 1400 3160 0 0 {name=RV5 w=1e-6 l=23.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 3130 0 0 {name=l327 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1400 3190 0 0 {name=l328 sig_type=std_logic lab=r6}
C {sg13g2_pr/rppd.sym} 1680 3160 0 0 {name=RV6 w=1e-6 l=23.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 3130 0 0 {name=l329 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 1680 3190 0 0 {name=l330 sig_type=std_logic lab=r7}
C {sg13g2_pr/rppd.sym} 1960 3160 0 0 {name=RV7 w=1e-6 l=23.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1960 3130 0 0 {name=l331 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 1960 3190 0 0 {name=l332 sig_type=std_logic lab=nbe}
C {sg13g2_pr/npn13G2.sym} 2240 3160 0 0 {name=QV model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2260 3130 0 0 {name=l333 sig_type=std_logic lab=nbe}
C {devices/lab_pin.sym} 2220 3160 0 0 {name=l334 sig_type=std_logic lab=nbe}
C {devices/lab_pin.sym} 2260 3190 0 0 {name=l335 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 3160 0 0 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 3160 0 0 {name=CV model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 3130 0 0 {name=l337 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2520 3190 0 0 {name=l338 sig_type=std_logic lab=vss}
T {about 2 pF} 2460 3210 0 0 0.2 0.2 {}
T {Power-down} -60 3300 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3420 0 0 {name=MD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3450 0 0 {name=l339 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} -20 3420 0 0 {name=l340 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 3390 0 0 {name=l341 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3420 0 0 {name=l342 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 3420 0 0 {name=MD2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 3450 0 0 {name=l343 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 260 3420 0 0 {name=l344 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 300 3390 0 0 {name=l345 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 3420 0 0 {name=l346 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 3420 0 0 {name=MD3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 3450 0 0 {name=l347 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 540 3420 0 0 {name=l348 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 580 3390 0 0 {name=l349 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 3420 0 0 {name=l350 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3420 0 0 {name=MD4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 3390 0 0 {name=l351 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} 820 3420 0 0 {name=l352 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 860 3450 0 0 {name=l353 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 3420 0 0 {name=l354 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 3420 0 0 {name=MD5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 3390 0 0 {name=l355 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 1100 3420 0 0 {name=l356 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1140 3450 0 0 {name=l357 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 3420 0 0 {name=l358 sig_type=std_logic lab=vss}
T {Estimated wire loads} -60 3560 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 3680 0 0 {name=CWIB1 m=1 value=20f}
C {devices/lab_pin.sym} 0 3650 0 0 {name=l359 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 0 3710 0 0 {name=l360 sig_type=std_logic lab=vss}
C {devices/capa.sym} 280 3680 0 0 {name=CWIB2 m=1 value=20f}
C {devices/lab_pin.sym} 280 3650 0 0 {name=l361 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 280 3710 0 0 {name=l362 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 3680 0 0 {name=CWIB3 m=1 value=20f}
C {devices/lab_pin.sym} 560 3650 0 0 {name=l363 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 560 3710 0 0 {name=l364 sig_type=std_logic lab=vss}
C {devices/capa.sym} 840 3680 0 0 {name=CWIBX1 m=1 value=20f}
C {devices/lab_pin.sym} 840 3650 0 0 {name=l365 sig_type=std_logic lab=ibx1}
C {devices/lab_pin.sym} 840 3710 0 0 {name=l366 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1120 3680 0 0 {name=CWIBX2 m=1 value=20f}
C {devices/lab_pin.sym} 1120 3650 0 0 {name=l367 sig_type=std_logic lab=ibx2}
C {devices/lab_pin.sym} 1120 3710 0 0 {name=l368 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 3680 0 0 {name=CWIDC m=1 value=20f}
C {devices/lab_pin.sym} 1400 3650 0 0 {name=l369 sig_type=std_logic lab=idc}
C {devices/lab_pin.sym} 1400 3710 0 0 {name=l370 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1680 3680 0 0 {name=CWVREF m=1 value=20f}
C {devices/lab_pin.sym} 1680 3650 0 0 {name=l371 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1680 3710 0 0 {name=l372 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1960 3680 0 0 {name=CWGM m=1 value=10f}
C {devices/lab_pin.sym} 1960 3650 0 0 {name=l373 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 1960 3710 0 0 {name=l374 sig_type=std_logic lab=vss}
