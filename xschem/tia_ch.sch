v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MQB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=IB1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {PMOS diode for IB1 (50 uA): line of MP1, MP2} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MQB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 lab=IB2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=IB2}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDA}
T {PMOS diode for IB2 (50 uA)} 340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MQR l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 lab=VREP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=IB2}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VDDA}
T {copy into the replica} 740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MREP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VREP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=VREP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSSA}
T {MREP: replica diode, unit of MG1 and MG2;} 1140 50 0 0 0.15 0.15 {}
T {its Vgs is the DC level of A, X and V2} 1140 64 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1 w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l17 lab=V1}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l18 lab=A}
T {C1: input coupling} 1540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2 w=0.5u l=100u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l19 lab=VREP}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l20 lab=A}
T {R2: A biased by the replica; R2*C1 high-pass} 1940 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MG1 l=0.13u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=A}
C {devices/lab_pin.sym} 20 330 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 lab=VSSA}
T {MG1: gm sub-stage, mirror of MREP} -60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP1 l=0.5u w=4u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l25 lab=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=IB1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 420 300 0 1 {name=l28 lab=VDDA}
T {MP1: source of MG1, same current} 340 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MG2 l=0.13u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l29 lab=V2}
C {devices/lab_pin.sym} 780 300 0 0 {name=l30 lab=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 820 300 0 1 {name=l32 lab=VSSA}
T {MG2: shunt-feedback sub-stage} 740 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP2 l=0.5u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l33 lab=V2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 lab=IB1}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l36 lab=VDDA}
T {MP2: its source; X = V2 = Vgs(MG2) at DC} 1140 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=RF1 w=0.5u l=9u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l37 lab=X}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l38 lab=T}
T {RF1: tee, X side} 1540 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RF2 w=0.5u l=9u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l39 lab=T}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l40 lab=V2}
T {RF2: tee, V2 side} 1940 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CF w=12.3u l=12.3u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l41 lab=T}
C {devices/lab_pin.sym} 0 630 0 1 {name=l42 lab=VSSA}
T {CF: tee middle to AC ground;} -60 650 0 0 0.15 0.15 {}
T {tau_z = RF1*RF2*CF/(RF1+RF2)} -60 664 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=V1}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=V2}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=IB1}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=IB2}
C {devices/iopin.sym} -400 -20 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VSSA}
