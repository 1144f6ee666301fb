v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_ch: inverting Cherry-Hooper stage (V1 -> V2, two inverting sub-stages, positive gain)} -400 -400 0 0 0.3 0.3 {}
T {Drawn by xschem/draw/tia_ch.py; rebuilt by running it (python3 xschem/draw/tia_ch.py).} -400 -375 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MQB1 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=IB1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {MQB1: PMOS diode for IB1 (50 uA), line of MP1 and MP2} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB1 w=0.5u l=100u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l5 lab=IB1}
C {devices/lab_pin.sym} 400 30 0 1 {name=l6 lab=PB1}
T {RB1: 200 squares (about 52 kOhm), no DC current;} 340 50 0 0 0.15 0.15 {}
T {isolates the MP1/MP2 gate line PB1 from the diode} 340 64 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CB1 w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l7 lab=PB1}
C {devices/lab_pin.sym} 800 30 0 1 {name=l8 lab=VDDA}
T {CB1: about 2 pF to VDDA: PB1 is an AC short at 149.3 MHz,} 740 50 0 0 0.15 0.15 {}
T {so Cgd of MP1/MP2 cannot couple X and V2 (RC 0.1 us)} 740 64 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MQB2 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=IB2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=IB2}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDDA}
T {MQB2: PMOS diode for IB2 (50 uA), line of the replicas} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MQR l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l13 lab=VREP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=IB2}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 lab=VDDA}
T {MQR: 50 uA into the input replica} 1540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MREP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 lab=VREP}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=VREP}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=VSSA}
T {MREP: diode replica of one MG1 unit; VREP biases A through R2;} 1940 50 0 0 0.15 0.15 {}
T {its Vds (= Vgs) equals that of MG1 (X rests at the same Vgs)} 1940 64 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MQX l=0.3u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l21 lab=VXR}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=IB2}
C {devices/lab_pin.sym} 20 270 0 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 lab=VDDA}
T {MQX: 100 uA into the X replica} -60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MXR l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l25 lab=VXR}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=VXR}
C {devices/lab_pin.sym} 420 330 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 420 300 0 1 {name=l28 lab=VSSA}
T {MXR: diode at MG2 density, VXR = DC level of X and V2;} 340 350 0 0 0.15 0.15 {}
T {its own node: RX must not feed X back into A through VREP} 340 364 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CX w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l29 lab=VXR}
C {devices/lab_pin.sym} 800 330 0 1 {name=l30 lab=VSSA}
T {CX: AC ground of VXR} 740 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C1 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l31 lab=V1}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l32 lab=A}
T {C1: about 0.6 pF coupling, large against C_A (gate and Miller of MG1)} 1140 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=R2 w=0.5u l=300u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l33 lab=VREP}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l34 lab=A}
T {R2: 600 squares (about 157 kOhm); with C1 a high-pass at about 1.6 MHz} 1540 350 0 0 0.15 0.15 {}
T {(<= 2 MHz at lowrc); its noise reaches A divided by w x R2 x C1} 1540 364 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MG1 l=0.13u w=2u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l35 lab=X}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l36 lab=A}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l37 lab=VSSA}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l38 lab=VSSA}
T {MG1: 14 units, 700 uA; gm1 (6.0-7.3 mS) sets the stage gain. No cascode:} 1940 350 0 0 0.15 0.15 {}
T {Vds = X level, so >= 394 mV margin; its Miller C on V1 damps the pre-amp} 1940 364 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP1 l=0.3u w=6u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l39 lab=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l40 lab=PB1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 20 600 0 1 {name=l42 lab=VDDA}
T {MP1: 14 units, 700 uA, the current MG1 sinks} -60 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MG2 l=0.13u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l43 lab=V2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l44 lab=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=l45 lab=VSSA}
C {devices/lab_pin.sym} 420 600 0 1 {name=l46 lab=VSSA}
T {MG2: 16 units, 800 uA (gm2 7-8 mS); X = V2 = Vgs(MG2) at DC} 340 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP2 l=0.3u w=6u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=l47 lab=V2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l48 lab=PB1}
C {devices/lab_pin.sym} 820 570 0 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 820 600 0 1 {name=l50 lab=VDDA}
T {MP2: 16 units, 800 uA source of MG2} 740 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RF1 w=0.5u l=3.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l51 lab=X}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l52 lab=T}
T {RF1: tee, X side, 7 squares (about 1.8 kOhm)} 1140 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=RF2 w=0.5u l=3.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l53 lab=T}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l54 lab=V2}
T {RF2: tee, V2 side, 7 squares; RF1 + RF2 sets the low-frequency gain} 1540 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CF w=24u l=24u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l55 lab=TZ}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l56 lab=VSSA}
T {CF: tee middle, about 0.87 pF; tau_z = CF x (RZ + RF1 x RF2 / (RF1 + RF2)), about 1.1 ns} 1940 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RZ w=0.5u l=0.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l57 lab=T}
C {devices/lab_pin.sym} 0 930 0 1 {name=l58 lab=TZ}
T {RZ: 1 square in series with CF: the tee lag CF x RZ (same rppd and cmim} -60 950 0 0 0.15 0.15 {}
T {as its zero, R6) bounds the rise of the feedback impedance at 2-2.6 dB} -60 964 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RX w=0.5u l=1u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 870 0 1 {name=l59 lab=X}
C {devices/lab_pin.sym} 400 930 0 1 {name=l60 lab=VXR}
T {RX: 2 squares; shunt at X to the replica level, loop gain gm2 x RX of a few:} 340 950 0 0 0.15 0.15 {}
T {damps the X-V2 pole pair (5.7 kOhm x 3 left 0.5-1.2 dB of peaking)} 340 964 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=V1}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=V2}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=IB1}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=IB2}
C {devices/iopin.sym} -400 -20 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VSSA}
