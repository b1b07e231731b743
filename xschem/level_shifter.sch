v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=pvdd lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=pvdd_logic lab=vdd_logic}
C {devices/iopin.sym} -400 80 0 0 {name=pvss lab=vss}
C {devices/iopin.sym} -400 120 0 0 {name=pin lab=in}
C {devices/iopin.sym} -400 160 0 0 {name=pout lab=out}
C {devices/iopin.sym} -400 200 0 0 {name=poutb lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd_logic}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd_logic}
T {Input complement} -60 -110 0 0 0.4 0.4 {}
T {minimum size, a longer channel leaks more at 85 C} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l9 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {Cross-coupled latch} 240 -110 0 0 0.4 0.4 {}
T {weak load, so the pull-down wins from 1.08 V at -20 C} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 1 {name=l13 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 480 0 0 0 {name=l14 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 160 0 0 {name=MN1 l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l17 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 280 160 0 0 {name=l18 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 190 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {strong pull-down, VGS is the 1.2 V level} 240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 160 0 0 {name=MN2 l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=l21 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 480 160 0 0 {name=l22 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 520 190 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 160 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPO l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {Output buffers} 740 -110 0 0 0.4 0.4 {}
T {sized for a 50 fF gate load} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 160 0 0 {name=MNO l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 160 0 0 {name=l30 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 820 190 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 160 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MPOB l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l33 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l34 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 160 0 0 {name=MNOB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l37 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 980 160 0 0 {name=l38 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MPD l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l41 sig_type=std_logic lab=drop}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l42 sig_type=std_logic lab=drop}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {Default with vdd_logic absent} 1240 -110 0 0 0.4 0.4 {}
T {diode drop keeps the sense device in weak inversion while vdd_logic is up} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 160 0 0 {name=MPS l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l45 sig_type=std_logic lab=absent}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l46 sig_type=std_logic lab=vdd_logic}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l47 sig_type=std_logic lab=drop}
C {devices/lab_pin.sym} 1320 160 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {long channels hold the chain current near 1 nA at 85 C} 1240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 320 0 0 {name=MNS l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l49 sig_type=std_logic lab=absent}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l50 sig_type=std_logic lab=vdd_logic}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 160 0 0 {name=MNF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l53 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l54 sig_type=std_logic lab=absent}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l56 sig_type=std_logic lab=vss}
T {forces xb low, so out is 0 and outb is vdd} 1540 210 0 0 0.2 0.2 {}
T {Estimated wire loads} -400 700 0 0 0.5 0.5 {}
C {devices/capa.sym} -400 800 0 0 {name=CWOUT m=1 value=10f}
C {devices/lab_pin.sym} -400 770 0 0 {name=lw1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -400 830 0 0 {name=lw2 sig_type=std_logic lab=vss}
C {devices/capa.sym} -200 800 0 0 {name=CWOUTB m=1 value=10f}
C {devices/lab_pin.sym} -200 770 0 0 {name=lw3 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} -200 830 0 0 {name=lw4 sig_type=std_logic lab=vss}
