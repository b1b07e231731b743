v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=pvdd lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=pvss lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=pidc lab=idc}
C {devices/iopin.sym} -400 120 0 0 {name=piin lab=iin}
C {devices/iopin.sym} -400 160 0 0 {name=pw1a lab=w1a}
C {devices/iopin.sym} -400 200 0 0 {name=pw1b lab=w1b}
C {devices/iopin.sym} -400 240 0 0 {name=pw2a lab=w2a}
C {devices/iopin.sym} -400 280 0 0 {name=pw2b lab=w2b}
C {devices/iopin.sym} -400 320 0 0 {name=pw3 lab=w3}
C {devices/iopin.sym} -400 360 0 0 {name=pw2ab lab=w2ab}
C {devices/iopin.sym} -400 400 0 0 {name=pw2bb lab=w2bb}
C {devices/iopin.sym} -400 440 0 0 {name=po1 lab=o1}
C {devices/iopin.sym} -400 480 0 0 {name=po2 lab=o2}
C {devices/iopin.sym} -400 520 0 0 {name=po3 lab=o3}
T {DC reference} -60 -340 0 0 0.5 0.5 {}
T {every mirror device is the 10u/1u unit, so each copy has gain 1} -60 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MRC l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=idc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=idc}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=rm}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {stacked diodes: idc sits at 2 VGS and biases every cascode} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MR l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=rm}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=rm}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 150 0 0 {name=MRF l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 0 {name=l9 lab=f1}
C {devices/lab_pin.sym} 180 150 0 0 {name=l10 lab=rm}
C {devices/lab_pin.sym} 220 180 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 150 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MRFC l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l13 lab=pd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=idc}
C {devices/lab_pin.sym} 220 30 0 0 {name=l15 lab=f1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPD l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l17 lab=pd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l18 lab=pd}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MPF l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l21 lab=iin}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l22 lab=pd}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l24 lab=vdd}
T {feeds I_DC into the input diode} 340 -150 0 0 0.2 0.2 {}
T {Input diode} 360 80 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MI l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l25 lab=iin}
C {devices/lab_pin.sym} 380 150 0 0 {name=l26 lab=iin}
C {devices/lab_pin.sym} 420 180 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 150 0 0 {name=l28 lab=vss}
T {w1 unit a, positive copy into o1} 560 -340 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN1A l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l29 lab=n1a}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 lab=iin}
C {devices/lab_pin.sym} 620 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=MC1A l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l33 lab=m1a}
C {devices/lab_pin.sym} 580 150 0 0 {name=l34 lab=idc}
C {devices/lab_pin.sym} 620 180 0 0 {name=l35 lab=n1a}
C {devices/lab_pin.sym} 620 150 0 0 {name=l36 lab=vss}
T {cascode holds n1a at the input diode's VDS, for sub-uA DC error} 540 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MS1A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l37 lab=p1a}
C {devices/lab_pin.sym} 580 0 0 0 {name=l38 lab=w1a}
C {devices/lab_pin.sym} 620 30 0 0 {name=l39 lab=m1a}
C {devices/lab_pin.sym} 620 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP1A l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l41 lab=p1a}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l42 lab=p1a}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MO1A l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l45 lab=o1}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l46 lab=p1a}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MR1A l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l49 lab=r1a}
C {devices/lab_pin.sym} 780 300 0 0 {name=l50 lab=rm}
C {devices/lab_pin.sym} 820 330 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l52 lab=vss}
T {DC replica removes I_DC from o1} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MK1A l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 0 {name=l53 lab=k1a}
C {devices/lab_pin.sym} 780 150 0 0 {name=l54 lab=idc}
C {devices/lab_pin.sym} 820 180 0 0 {name=l55 lab=r1a}
C {devices/lab_pin.sym} 820 150 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MT1A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l57 lab=o1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l58 lab=w1a}
C {devices/lab_pin.sym} 820 30 0 0 {name=l59 lab=k1a}
C {devices/lab_pin.sym} 820 0 0 0 {name=l60 lab=vss}
T {w1 unit b} 960 -340 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MN1B l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l61 lab=n1b}
C {devices/lab_pin.sym} 980 300 0 0 {name=l62 lab=iin}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=MC1B l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l65 lab=m1b}
C {devices/lab_pin.sym} 980 150 0 0 {name=l66 lab=idc}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l67 lab=n1b}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MS1B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l69 lab=p1b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l70 lab=w1b}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l71 lab=m1b}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP1B l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l73 lab=p1b}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l74 lab=p1b}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MO1B l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l77 lab=o1}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l78 lab=p1b}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MR1B l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l81 lab=r1b}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l82 lab=rm}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=MK1B l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l85 lab=k1b}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l86 lab=idc}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l87 lab=r1b}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MT1B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l89 lab=o1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l90 lab=w1b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l91 lab=k1b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l92 lab=vss}
T {w3 unit, positive copy into o3} 1360 -340 0 0 0.5 0.5 {}
T {same path as the w1 units, so the notch sees no phase difference} 1360 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MN3 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l93 lab=n3}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l94 lab=iin}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 150 0 0 {name=MC3 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l97 lab=m3}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l98 lab=idc}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l99 lab=n3}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MS3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l101 lab=p3}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l102 lab=w3}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l103 lab=m3}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MP3 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l105 lab=p3}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l106 lab=p3}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MO3 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l109 lab=o3}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l110 lab=p3}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MR3 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l113 lab=r3}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l114 lab=rm}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 150 0 0 {name=MK3 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l117 lab=k3}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l118 lab=idc}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l119 lab=r3}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MT3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l121 lab=o3}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l122 lab=w3}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l123 lab=k3}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l124 lab=vss}
T {w2 units, negative copies into o2} 1760 -340 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=MN2A l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l125 lab=n2a}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l126 lab=iin}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 150 0 0 {name=MC2A l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l129 lab=m2a}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l130 lab=idc}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l131 lab=n2a}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MS2A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l133 lab=o2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l134 lab=w2a}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l135 lab=m2a}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=MQ2A l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l137 lab=q2a}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l138 lab=pd}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l140 lab=vdd}
T {DC replica feeds I_DC back into o2} 1940 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -80 0 0 {name=MU2A l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -50 0 0 {name=l141 lab=o2}
C {devices/lab_pin.sym} 1980 -80 0 0 {name=l142 lab=w2ab}
C {devices/lab_pin.sym} 2020 -110 0 0 {name=l143 lab=q2a}
C {devices/lab_pin.sym} 2020 -80 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=MN2B l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l145 lab=n2b}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l146 lab=iin}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 150 0 0 {name=MC2B l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 120 0 0 {name=l149 lab=m2b}
C {devices/lab_pin.sym} 2180 150 0 0 {name=l150 lab=idc}
C {devices/lab_pin.sym} 2220 180 0 0 {name=l151 lab=n2b}
C {devices/lab_pin.sym} 2220 150 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MS2B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l153 lab=o2}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l154 lab=w2b}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l155 lab=m2b}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=MQ2B l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l157 lab=q2b}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l158 lab=pd}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -80 0 0 {name=MU2B l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -50 0 0 {name=l161 lab=o2}
C {devices/lab_pin.sym} 2380 -80 0 0 {name=l162 lab=w2bb}
C {devices/lab_pin.sym} 2420 -110 0 0 {name=l163 lab=q2b}
C {devices/lab_pin.sym} 2420 -80 0 0 {name=l164 lab=vdd}
T {Estimated wire loads} 0 450 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 550 0 0 {name=CWI m=1 value=20f}
C {devices/lab_pin.sym} 0 520 0 0 {name=l165 lab=iin}
C {devices/lab_pin.sym} 0 580 0 0 {name=l166 lab=vss}
C {devices/capa.sym} 200 550 0 0 {name=CWO1 m=1 value=10f}
C {devices/lab_pin.sym} 200 520 0 0 {name=l167 lab=o1}
C {devices/lab_pin.sym} 200 580 0 0 {name=l168 lab=vss}
C {devices/capa.sym} 400 550 0 0 {name=CWO2 m=1 value=10f}
C {devices/lab_pin.sym} 400 520 0 0 {name=l169 lab=o2}
C {devices/lab_pin.sym} 400 580 0 0 {name=l170 lab=vss}
C {devices/capa.sym} 600 550 0 0 {name=CWO3 m=1 value=10f}
C {devices/lab_pin.sym} 600 520 0 0 {name=l171 lab=o3}
C {devices/lab_pin.sym} 600 580 0 0 {name=l172 lab=vss}
