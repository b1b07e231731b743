v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=pn1 lab=n1}
C {devices/iopin.sym} -400 40 0 0 {name=pn2 lab=n2}
C {devices/iopin.sym} -400 80 0 0 {name=pvss lab=vss}
T {C1 with its lead resistor} -60 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RS1 w=5e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=c1}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1A model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C1B model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l5 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 360 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C1C model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 520 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 0 0 0 {name=C1D model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l9 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 680 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {C2 with its lead resistor} -60 180 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RS2 w=5e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l11 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 0 330 0 0 {name=l12 sig_type=std_logic lab=c2}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C2A model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 270 0 0 {name=l13 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 200 330 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 300 0 0 {name=C2B model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 270 0 0 {name=l15 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 360 330 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 300 0 0 {name=C2C model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l17 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 520 330 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 300 0 0 {name=C2D model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 270 0 0 {name=l19 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 680 330 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Rs cancels the conveyors' and references' excess phase at f0} -60 560 0 0 0.2 0.2 {}
T {rppd like the PTAT resistor, so it keeps its ratio to R over corners and trim} -60 590 0 0 0.2 0.2 {}
T {four 2.5 pF units for each 10 pF capacitor, drawn common-centroid} -60 620 0 0 0.2 0.2 {}
