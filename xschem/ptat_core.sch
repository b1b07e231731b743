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
C {sg13g2_pr/npn13G2.sym} 0 40 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 10 0 0 {name=l1 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} -20 40 0 0 {name=l2 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 70 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 40 0 0 {name=l4 sig_type=std_logic lab=vss}
T {unit side, diode} -60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 40 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 10 0 0 {name=l5 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 260 40 0 0 {name=l6 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 300 70 0 0 {name=l7 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 300 40 0 0 {name=l8 sig_type=std_logic lab=vss}
T {eight units for a common centroid} 220 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 40 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 10 0 0 {name=l9 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 540 40 0 0 {name=l10 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 580 70 0 0 {name=l11 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 580 40 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 40 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 10 0 0 {name=l13 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 820 40 0 0 {name=l14 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 860 70 0 0 {name=l15 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 860 40 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 40 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1140 10 0 0 {name=l17 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1100 40 0 0 {name=l18 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1140 70 0 0 {name=l19 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1140 40 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 40 0 0 {name=Q2e model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 10 0 0 {name=l21 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l22 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l23 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 40 0 0 {name=Q2f model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 10 0 0 {name=l25 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1660 40 0 0 {name=l26 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l27 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1700 40 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 40 0 0 {name=Q2g model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1980 10 0 0 {name=l29 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1940 40 0 0 {name=l30 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1980 70 0 0 {name=l31 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1980 40 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2240 40 0 0 {name=Q2h model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2260 10 0 0 {name=l33 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2220 40 0 0 {name=l34 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2260 70 0 0 {name=l35 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2260 40 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2520 40 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2540 10 0 0 {name=l37 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 2500 40 0 0 {name=l38 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2540 70 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 40 0 0 {name=l40 sig_type=std_logic lab=vss}
T {copy of Q1 for the cascode bias} 2460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 40 0 0 {name=R1 w=1e-6 l=23.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 10 0 0 {name=l41 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2800 70 0 0 {name=l42 sig_type=std_logic lab=vss}
T {6.19 kohm with heads} 2740 90 0 0 0.2 0.2 {}
T {Collector cascodes} -60 180 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN1 l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l43 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -20 300 0 0 {name=l44 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 330 0 0 {name=l45 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 300 0 0 {name=l46 sig_type=std_logic lab=vss}
T {equal VGS holds c2 at vb} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 300 0 0 {name=MN2 l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l47 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 260 300 0 0 {name=l48 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 300 330 0 0 {name=l49 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 300 300 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 300 0 0 {name=MN3 l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 270 0 0 {name=l51 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 540 300 0 0 {name=l52 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 580 330 0 0 {name=l53 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 580 300 0 0 {name=l54 sig_type=std_logic lab=vss}
T {PMOS mirror and output} -60 440 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=MP1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 0 {name=l55 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -20 560 0 0 {name=l56 sig_type=std_logic lab=gab}
C {devices/lab_pin.sym} 20 530 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 560 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {low Vov for output headroom} -60 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 560 0 0 {name=MP2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 590 0 0 {name=l59 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 260 560 0 0 {name=l60 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 300 530 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 560 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 560 0 0 {name=MP3 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 590 0 0 {name=l63 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 540 560 0 0 {name=l64 sig_type=std_logic lab=gab}
C {devices/lab_pin.sym} 580 530 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 560 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 840 560 0 0 {name=CC model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 530 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 590 0 0 {name=l68 sig_type=std_logic lab=ga}
T {keeps the loop slow where R1 is bypassed} 780 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 560 0 0 {name=RG w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l69 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1120 590 0 0 {name=l70 sig_type=std_logic lab=gab}
T {gate line, the loop is opened across it} 1060 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 560 0 0 {name=MPC1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 590 0 0 {name=l71 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l72 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l73 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 560 0 0 {name=MPC2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 590 0 0 {name=l75 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1660 560 0 0 {name=l76 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l77 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1700 560 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 560 0 0 {name=MPC3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 590 0 0 {name=l79 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} 1940 560 0 0 {name=l80 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 1980 530 0 0 {name=l81 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1980 560 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 560 0 0 {name=MPB l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 590 0 0 {name=l83 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 2220 560 0 0 {name=l84 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 2260 530 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 560 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {sets VSD of the mirror near 0.25 V} 2180 610 0 0 0.2 0.2 {}
T {Start-up} -60 700 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 820 0 0 {name=MS1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 0 {name=l87 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} -20 820 0 0 {name=l88 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 20 850 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 820 0 0 {name=l90 sig_type=std_logic lab=vss}
T {pulls the mirror on} -60 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 820 0 0 {name=MS5 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 790 0 0 {name=l91 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 260 820 0 0 {name=l92 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 300 850 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 820 0 0 {name=l94 sig_type=std_logic lab=vss}
T {and its cascodes} 220 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 820 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 850 0 0 {name=l95 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 540 820 0 0 {name=l96 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 580 790 0 0 {name=l97 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 580 820 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {source at gc, so it is off while the core runs} 500 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 820 0 0 {name=MS3 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 790 0 0 {name=l99 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 820 820 0 0 {name=l100 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 860 850 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 820 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 820 0 0 {name=MS4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 850 0 0 {name=l103 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1100 820 0 0 {name=l104 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1140 790 0 0 {name=l105 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 1140 820 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {Power-down} -60 960 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1080 0 0 {name=MD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l107 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l108 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1080 0 0 {name=MD2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 1110 0 0 {name=l111 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 260 1080 0 0 {name=l112 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 300 1050 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1080 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1080 0 0 {name=MD3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l115 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 540 1080 0 0 {name=l116 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 580 1110 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1080 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1080 0 0 {name=MD4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1050 0 0 {name=l119 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l120 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 860 1110 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1080 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1080 0 0 {name=MD5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1050 0 0 {name=l123 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1100 1080 0 0 {name=l124 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1140 1110 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 1080 0 0 {name=l126 sig_type=std_logic lab=vss}
T {Estimated wire loads} -60 1220 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 1340 0 0 {name=CWIPTAT m=1 value=20f}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l127 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l128 sig_type=std_logic lab=vss}
C {devices/capa.sym} 280 1340 0 0 {name=CWGA m=1 value=5f}
C {devices/lab_pin.sym} 280 1310 0 0 {name=l129 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 280 1370 0 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 1340 0 0 {name=CWC2 m=1 value=5f}
C {devices/lab_pin.sym} 560 1310 0 0 {name=l131 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 560 1370 0 0 {name=l132 sig_type=std_logic lab=vss}
