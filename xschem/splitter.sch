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
T {Cascode bias} -60 -420 0 0 0 0.5 0.5 {}
T {cp and cn sit about 0.3 V beyond one VGS, so every mirror device works at 0.3 V} -60 -380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MB1 l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 lab=cp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l3 lab=idc}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {I_DC/4 from the reference gate} 60 200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MBP l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l5 lab=cp}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l7 lab=cp}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 lab=vdd}
T {long, so cp is VSG + 0.3 V below vdd} 60 -200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MBQ l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l9 lab=cn}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l11 lab=cp}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MBN l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l13 lab=cn}
C {devices/lab_pin.sym} 320 230 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l15 lab=cn}
C {devices/lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
T {long, so cn is VGS + 0.4 V} 360 200 0 0 0 0.2 0.2 {}
T {DC reference and feed} 640 -420 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 50 0 0 {name=MRC l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 20 0 0 {name=l17 lab=idc}
C {devices/lab_pin.sym} 720 80 0 0 {name=l18 lab=rm}
C {devices/lab_pin.sym} 680 50 0 0 {name=l19 lab=cn}
C {devices/lab_pin.sym} 720 50 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MR l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l21 lab=rm}
C {devices/lab_pin.sym} 720 230 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 680 200 0 0 {name=l23 lab=idc}
C {devices/lab_pin.sym} 720 200 0 0 {name=l24 lab=vss}
T {DC copies are long: they load no signal node} 640 260 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 50 0 0 {name=MRFC l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 20 0 0 {name=l25 lab=fd}
C {devices/lab_pin.sym} 920 80 0 0 {name=l26 lab=f1}
C {devices/lab_pin.sym} 880 50 0 0 {name=l27 lab=cn}
C {devices/lab_pin.sym} 920 50 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MRF l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l29 lab=f1}
C {devices/lab_pin.sym} 920 230 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 880 200 0 0 {name=l31 lab=idc}
C {devices/lab_pin.sym} 920 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MPD l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l33 lab=pd1}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l35 lab=fd}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -150 0 0 {name=MPDC l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l37 lab=fd}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l38 lab=pd1}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l39 lab=cp}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MPF l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l41 lab=pf1}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l43 lab=fd}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l44 lab=vdd}
T {feeds I_DC into the input} 1160 -300 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -150 0 0 {name=MPFC l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l45 lab=iin}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l46 lab=pf1}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l47 lab=cp}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l48 lab=vdd}
T {Input diode} 1240 -420 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 50 0 0 {name=MIC l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 20 0 0 {name=l49 lab=iin}
C {devices/lab_pin.sym} 1320 80 0 0 {name=l50 lab=ni}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l51 lab=cn}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MI l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l53 lab=ni}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l55 lab=iin}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l56 lab=vss}
T {signal devices are short and narrow to keep the iin pole high} 1240 260 0 0 0 0.2 0.2 {}
T {w1 unit a and the w3 copy} 1740 -420 0 0 0 0.5 0.5 {}
T {MO1A and MO3 share one NMOS copy and one diode, so only their own pair sets the notch} 1740 -380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MN1A l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l57 lab=n1a}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l59 lab=iin}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 50 0 0 {name=MC1A l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 20 0 0 {name=l61 lab=m1a}
C {devices/lab_pin.sym} 1820 80 0 0 {name=l62 lab=n1a}
C {devices/lab_pin.sym} 1780 50 0 0 {name=l63 lab=cn}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -50 0 0 {name=MS1A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -80 0 0 {name=l65 lab=p1a}
C {devices/lab_pin.sym} 1820 -20 0 0 {name=l66 lab=m1a}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l67 lab=w1a}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MP1A l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l69 lab=pp1a}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l71 lab=p1a}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -150 0 0 {name=MPC1A l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l73 lab=p1a}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l74 lab=pp1a}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l75 lab=cp}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=MO1A l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l77 lab=po1a}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l79 lab=p1a}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -150 0 0 {name=MOC1A l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -120 0 0 {name=l81 lab=o1}
C {devices/lab_pin.sym} 2020 -180 0 0 {name=l82 lab=po1a}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l83 lab=cp}
C {devices/lab_pin.sym} 2020 -150 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -300 0 0 {name=MO3 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -270 0 0 {name=l85 lab=po3}
C {devices/lab_pin.sym} 2220 -330 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l87 lab=p1a}
C {devices/lab_pin.sym} 2220 -300 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -150 0 0 {name=MOC3 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -120 0 0 {name=l89 lab=s3}
C {devices/lab_pin.sym} 2220 -180 0 0 {name=l90 lab=po3}
C {devices/lab_pin.sym} 2180 -150 0 0 {name=l91 lab=cp}
C {devices/lab_pin.sym} 2220 -150 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -50 0 0 {name=MS3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -80 0 0 {name=l93 lab=o3}
C {devices/lab_pin.sym} 2220 -20 0 0 {name=l94 lab=s3}
C {devices/lab_pin.sym} 2180 -50 0 0 {name=l95 lab=w3}
C {devices/lab_pin.sym} 2220 -50 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -50 0 0 {name=MT1A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -80 0 0 {name=l97 lab=o1}
C {devices/lab_pin.sym} 2420 -20 0 0 {name=l98 lab=k1a}
C {devices/lab_pin.sym} 2380 -50 0 0 {name=l99 lab=w1a}
C {devices/lab_pin.sym} 2420 -50 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 50 0 0 {name=MK1A l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 20 0 0 {name=l101 lab=k1a}
C {devices/lab_pin.sym} 2420 80 0 0 {name=l102 lab=r1a}
C {devices/lab_pin.sym} 2380 50 0 0 {name=l103 lab=cn}
C {devices/lab_pin.sym} 2420 50 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MR1A l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l105 lab=r1a}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l107 lab=idc}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -50 0 0 {name=MT3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -80 0 0 {name=l109 lab=o3}
C {devices/lab_pin.sym} 2620 -20 0 0 {name=l110 lab=k3}
C {devices/lab_pin.sym} 2580 -50 0 0 {name=l111 lab=w3}
C {devices/lab_pin.sym} 2620 -50 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 50 0 0 {name=MK3 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 20 0 0 {name=l113 lab=k3}
C {devices/lab_pin.sym} 2620 80 0 0 {name=l114 lab=r3}
C {devices/lab_pin.sym} 2580 50 0 0 {name=l115 lab=cn}
C {devices/lab_pin.sym} 2620 50 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 200 0 0 {name=MR3 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l117 lab=r3}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l119 lab=idc}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l120 lab=vss}
T {DC replicas take I_DC back out of o1 and o3} 2340 260 0 0 0 0.2 0.2 {}
T {w1 unit b} 2840 -420 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 200 0 0 {name=MN1B l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 170 0 0 {name=l121 lab=n1b}
C {devices/lab_pin.sym} 2920 230 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l123 lab=iin}
C {devices/lab_pin.sym} 2920 200 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 50 0 0 {name=MC1B l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 20 0 0 {name=l125 lab=m1b}
C {devices/lab_pin.sym} 2920 80 0 0 {name=l126 lab=n1b}
C {devices/lab_pin.sym} 2880 50 0 0 {name=l127 lab=cn}
C {devices/lab_pin.sym} 2920 50 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -50 0 0 {name=MS1B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -80 0 0 {name=l129 lab=p1b}
C {devices/lab_pin.sym} 2920 -20 0 0 {name=l130 lab=m1b}
C {devices/lab_pin.sym} 2880 -50 0 0 {name=l131 lab=w1b}
C {devices/lab_pin.sym} 2920 -50 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -300 0 0 {name=MP1B l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -270 0 0 {name=l133 lab=pp1b}
C {devices/lab_pin.sym} 2920 -330 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l135 lab=p1b}
C {devices/lab_pin.sym} 2920 -300 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -150 0 0 {name=MPC1B l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -120 0 0 {name=l137 lab=p1b}
C {devices/lab_pin.sym} 2920 -180 0 0 {name=l138 lab=pp1b}
C {devices/lab_pin.sym} 2880 -150 0 0 {name=l139 lab=cp}
C {devices/lab_pin.sym} 2920 -150 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -300 0 0 {name=MO1B l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 -270 0 0 {name=l141 lab=po1b}
C {devices/lab_pin.sym} 3120 -330 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 3080 -300 0 0 {name=l143 lab=p1b}
C {devices/lab_pin.sym} 3120 -300 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -150 0 0 {name=MOC1B l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 -120 0 0 {name=l145 lab=o1}
C {devices/lab_pin.sym} 3120 -180 0 0 {name=l146 lab=po1b}
C {devices/lab_pin.sym} 3080 -150 0 0 {name=l147 lab=cp}
C {devices/lab_pin.sym} 3120 -150 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -50 0 0 {name=MT1B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 -80 0 0 {name=l149 lab=o1}
C {devices/lab_pin.sym} 3320 -20 0 0 {name=l150 lab=k1b}
C {devices/lab_pin.sym} 3280 -50 0 0 {name=l151 lab=w1b}
C {devices/lab_pin.sym} 3320 -50 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 50 0 0 {name=MK1B l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 20 0 0 {name=l153 lab=k1b}
C {devices/lab_pin.sym} 3320 80 0 0 {name=l154 lab=r1b}
C {devices/lab_pin.sym} 3280 50 0 0 {name=l155 lab=cn}
C {devices/lab_pin.sym} 3320 50 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 200 0 0 {name=MR1B l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 170 0 0 {name=l157 lab=r1b}
C {devices/lab_pin.sym} 3320 230 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l159 lab=idc}
C {devices/lab_pin.sym} 3320 200 0 0 {name=l160 lab=vss}
T {w2 units, negative copies into o2} 3540 -420 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 200 0 0 {name=MN2A l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 170 0 0 {name=l161 lab=n2a}
C {devices/lab_pin.sym} 3620 230 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l163 lab=iin}
C {devices/lab_pin.sym} 3620 200 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 50 0 0 {name=MC2A l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 20 0 0 {name=l165 lab=m2a}
C {devices/lab_pin.sym} 3620 80 0 0 {name=l166 lab=n2a}
C {devices/lab_pin.sym} 3580 50 0 0 {name=l167 lab=cn}
C {devices/lab_pin.sym} 3620 50 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -50 0 0 {name=MS2A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -80 0 0 {name=l169 lab=o2}
C {devices/lab_pin.sym} 3620 -20 0 0 {name=l170 lab=m2a}
C {devices/lab_pin.sym} 3580 -50 0 0 {name=l171 lab=w2a}
C {devices/lab_pin.sym} 3620 -50 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -300 0 0 {name=MQ2A l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -270 0 0 {name=l173 lab=q2a}
C {devices/lab_pin.sym} 3820 -330 0 0 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 3780 -300 0 0 {name=l175 lab=fd}
C {devices/lab_pin.sym} 3820 -300 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -150 0 0 {name=MQC2A l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -120 0 0 {name=l177 lab=qc2a}
C {devices/lab_pin.sym} 3820 -180 0 0 {name=l178 lab=q2a}
C {devices/lab_pin.sym} 3780 -150 0 0 {name=l179 lab=cp}
C {devices/lab_pin.sym} 3820 -150 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -50 0 0 {name=MU2A l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -20 0 0 {name=l181 lab=o2}
C {devices/lab_pin.sym} 3820 -80 0 0 {name=l182 lab=qc2a}
C {devices/lab_pin.sym} 3780 -50 0 0 {name=l183 lab=w2ab}
C {devices/lab_pin.sym} 3820 -50 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 200 0 0 {name=MN2B l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 170 0 0 {name=l185 lab=n2b}
C {devices/lab_pin.sym} 4020 230 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l187 lab=iin}
C {devices/lab_pin.sym} 4020 200 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 50 0 0 {name=MC2B l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 20 0 0 {name=l189 lab=m2b}
C {devices/lab_pin.sym} 4020 80 0 0 {name=l190 lab=n2b}
C {devices/lab_pin.sym} 3980 50 0 0 {name=l191 lab=cn}
C {devices/lab_pin.sym} 4020 50 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -50 0 0 {name=MS2B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 -80 0 0 {name=l193 lab=o2}
C {devices/lab_pin.sym} 4020 -20 0 0 {name=l194 lab=m2b}
C {devices/lab_pin.sym} 3980 -50 0 0 {name=l195 lab=w2b}
C {devices/lab_pin.sym} 4020 -50 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -300 0 0 {name=MQ2B l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -270 0 0 {name=l197 lab=q2b}
C {devices/lab_pin.sym} 4220 -330 0 0 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 4180 -300 0 0 {name=l199 lab=fd}
C {devices/lab_pin.sym} 4220 -300 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -150 0 0 {name=MQC2B l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -120 0 0 {name=l201 lab=qc2b}
C {devices/lab_pin.sym} 4220 -180 0 0 {name=l202 lab=q2b}
C {devices/lab_pin.sym} 4180 -150 0 0 {name=l203 lab=cp}
C {devices/lab_pin.sym} 4220 -150 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -50 0 0 {name=MU2B l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -20 0 0 {name=l205 lab=o2}
C {devices/lab_pin.sym} 4220 -80 0 0 {name=l206 lab=qc2b}
C {devices/lab_pin.sym} 4180 -50 0 0 {name=l207 lab=w2bb}
C {devices/lab_pin.sym} 4220 -50 0 0 {name=l208 lab=vdd}
T {MQ feeds I_DC back into o2} 3740 -380 0 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 450 0 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 550 0 0 {name=CWI m=1 value=20f}
C {devices/lab_pin.sym} 0 520 0 0 {name=l209 lab=iin}
C {devices/lab_pin.sym} 0 580 0 0 {name=l210 lab=vss}
C {devices/capa.sym} 200 550 0 0 {name=CWO1 m=1 value=10f}
C {devices/lab_pin.sym} 200 520 0 0 {name=l211 lab=o1}
C {devices/lab_pin.sym} 200 580 0 0 {name=l212 lab=vss}
C {devices/capa.sym} 400 550 0 0 {name=CWO2 m=1 value=10f}
C {devices/lab_pin.sym} 400 520 0 0 {name=l213 lab=o2}
C {devices/lab_pin.sym} 400 580 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 600 550 0 0 {name=CWO3 m=1 value=10f}
C {devices/lab_pin.sym} 600 520 0 0 {name=l215 lab=o3}
C {devices/lab_pin.sym} 600 580 0 0 {name=l216 lab=vss}
