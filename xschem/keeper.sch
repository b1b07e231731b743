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
C {devices/iopin.sym} -400 160 0 0 {name=pn1 lab=n1}
C {devices/iopin.sym} -400 200 0 0 {name=pn2 lab=n2}
T {Hold level} -60 -100 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MK1 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=s1}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MK2 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=s1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=s2}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MK3 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 lab=s2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 lab=k}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=vdd}
T {three long devices in series give about 50 nA at the fast corner; always on} -60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MD1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l13 lab=k}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 lab=k}
C {devices/lab_pin.sym} 220 230 0 0 {name=l15 lab=k1}
C {devices/lab_pin.sym} 220 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MD2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l17 lab=k1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l18 lab=k1}
C {devices/lab_pin.sym} 220 430 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 400 0 0 {name=l20 lab=vss}
T {two NMOS diodes near threshold track vref within about 0.1 V over the corners; npn13G2 diodes gave NaN in an operating point at their near-zero power-up current} 140 450 0 0 0.2 0.2 {}
T {Switches to the integrator nodes} 540 -100 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 lab=n1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 lab=k}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l25 lab=n1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} 620 230 0 0 {name=l27 lab=k}
C {devices/lab_pin.sym} 620 200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l29 lab=n2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 lab=enb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l31 lab=k}
C {devices/lab_pin.sym} 820 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l33 lab=n2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 820 230 0 0 {name=l35 lab=k}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 lab=vdd}
