v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_ch: inverting Cherry-Hooper stage (V1 -> V2, two inverting sub-stages, positive gain)} -400 -400 0 0 0.3 0.3 {}
T {with a DC servo of V2 (MS1/MS2 into VREP).} -400 -375 0 0 0.3 0.3 {}
T {Drawn by xschem/draw/tia_ch.py; rebuilt by running it (python3 xschem/draw/tia_ch.py).} -400 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MQB1 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=IB1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {MQB1: PMOS diode for IB1 (50 uA), lines PB1 (MP1) and PB2 (MP2)} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB1 w=0.5u l=100u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l5 lab=IB1}
C {devices/lab_pin.sym} 400 30 0 1 {name=l6 lab=PB1}
T {RB1: 200 squares (about 52 kOhm), no DC current;} 340 50 0 0 0.15 0.15 {}
T {isolates the MP1/MP2 gate line PB1 from the diode} 340 64 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MCB1 l=0.5u w=40u ng=8 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l8 lab=PB1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l8a lab=VDDA}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8b lab=VDDA}
T {MCB1: PMOS gate cap, 160 um2, about 1.85 pF to VDDA (Vsg 0.61-0.70 V): PB1 is an AC short} 740 50 0 0 0.15 0.15 {}
T {at 149.3 MHz (RC 0.1 us); not larger: Cgd of MP1/MP2 to a softer line damps the stage} 740 64 0 0 0.15 0.15 {}
T {(2.7 pF on PB2 raised the chain's peaking 0.4 dB)} 740 78 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RB2 w=0.5u l=100u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l9 lab=IB1}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l10 lab=PB2}
T {RB2: as RB1, the gate line PB2 of MP2 alone} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MCB2 l=0.5u w=40u ng=8 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l12 lab=PB2}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l12a lab=VDDA}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l12b lab=VDDA}
T {MCB2: as MCB1; with one shared line (even 7 pF) V2 and X still coupled through it} 1540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MQB2 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l13 lab=IB2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l14 lab=IB2}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l16 lab=VDDA}
T {MQB2: PMOS diode for IB2 (50 uA), line of the replicas} 1940 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MQR l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l17 lab=VREP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=IB2}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=VDDA}
T {MQR: half unit, 25 uA into the input replica} -60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MREP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 lab=VREP}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 lab=VREP}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 lab=VSSA}
T {MREP: one 1 um finger of MG1 at 25 uA, VREP biases A through R2;} 340 350 0 0 0.15 0.15 {}
T {half current halves gm at VREP: the servo corrects its error current} 340 364 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MQX l=0.2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l25 lab=VXR}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 lab=IB2}
C {devices/lab_pin.sym} 820 270 0 1 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 lab=VDDA}
T {MQX: 100 uA into the X replica} 740 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MXR l=0.13u w=2u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l29 lab=VXR}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 lab=VXR}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 lab=VSSA}
T {MXR: diode at MG2 density (two-finger units), VXR = DC level of X and V2;} 1140 350 0 0 0.15 0.15 {}
T {the servo target and the reference of RX} 1140 364 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MCX l=0.5u w=40u ng=8 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l33 lab=VSSA}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l34 lab=VXR}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l34a lab=VSSA}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l34b lab=VSSA}
T {MCX: NMOS gate cap, 60 um2, about 0.7 pF: AC ground of VXR (0.61-0.70 V)} 1540 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=C1 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l35 lab=V1}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l36 lab=A}
T {C1: about 0.6 pF coupling, large against C_A (gate and Miller of MG1)} 1940 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R2 w=0.5u l=300u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l37 lab=VREP}
C {devices/lab_pin.sym} 0 630 0 1 {name=l38 lab=A}
T {R2: 600 squares (about 157 kOhm); with C1 a high-pass at about 1.6 MHz;} -60 650 0 0 0.15 0.15 {}
T {also the servo path VREP -> A (a pole at the same 1.6 MHz)} -60 664 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MG1 l=0.13u w=2u ng=2 m=24 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l39 lab=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l40 lab=A}
C {devices/lab_pin.sym} 420 630 0 1 {name=l41 lab=VSSA}
C {devices/lab_pin.sym} 420 600 0 1 {name=l42 lab=VSSA}
T {MG1: 24 units, 1.2 mA; gm1 (10-12.7 mS) sets the stage gain. No cascode:} 340 650 0 0 0.15 0.15 {}
T {Vds = X level, so >= 400 mV margin; two fingers: less drain C on X} 340 664 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP1 l=0.2u w=4u ng=2 m=24 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=l43 lab=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l44 lab=PB1}
C {devices/lab_pin.sym} 820 570 0 1 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 820 600 0 1 {name=l46 lab=VDDA}
T {MP1: 24 units, 1.2 mA, the current MG1 sinks; margin >= 100 mV at ss_hot_lowrc} 740 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MG2 l=0.13u w=2u ng=2 m=24 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l47 lab=V2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l48 lab=X}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l49 lab=VSSA}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l50 lab=VSSA}
T {MG2: 24 units, 1.2 mA (gm2 10-12.6 mS); X = V2 = Vgs(MG2) at DC} 1140 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MP2 l=0.2u w=4u ng=2 m=24 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l51 lab=V2}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l52 lab=PB2}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l54 lab=VDDA}
T {MP2: 24 units, 1.2 mA source of MG2, on its own gate line PB2} 1540 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=RF1 w=0.5u l=6.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l55 lab=X}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l56 lab=T}
T {RF1: tee, X side, 13 squares (about 3.4 kOhm)} 1940 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RF2 w=0.5u l=6.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l57 lab=T}
C {devices/lab_pin.sym} 0 930 0 1 {name=l58 lab=V2}
T {RF2: tee, V2 side, 13 squares; RF1 + RF2 sets the low-frequency gain} -60 950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CF w=24u l=24u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 1 {name=l59 lab=TZ}
C {devices/lab_pin.sym} 400 930 0 1 {name=l60 lab=VSSA}
T {CF: tee middle, about 0.87 pF; 20 um gave 1.0 deg less lag for 0.3 dB less gain} 340 950 0 0 0.15 0.15 {}
T {(RF 15+15, RX 10 squares, ss_hot_lowrc)} 340 964 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RZ w=0.5u l=0.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 870 0 1 {name=l61 lab=T}
C {devices/lab_pin.sym} 800 930 0 1 {name=l62 lab=TZ}
T {RZ: 1 square in series with CF: the tee lag CF x RZ (same rppd and cmim} 740 950 0 0 0.15 0.15 {}
T {as its zero, R6) bounds the rise of the feedback impedance} 740 964 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RX w=0.5u l=6u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l63 lab=X}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l64 lab=VXR}
T {RX: 12 squares (about 3.1 kOhm); shunt at X to the replica level, gm2 x RX near 35;} 1140 950 0 0 0.15 0.15 {}
T {at RF 13+13 squares 9 squares gave 0.2 dB less gain and 0.6 deg more lag (ss_hot_lowrc)} 1140 964 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=RS1 w=0.5u l=200u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 870 0 1 {name=l65 lab=V2}
C {devices/lab_pin.sym} 1600 930 0 1 {name=l66 lab=VS1}
T {RS1: 400 squares (about 105 kOhm) at V2: isolates V2 from the lumped} 1540 950 0 0 0.15 0.15 {}
T {substrate C of RS (r3_cmc puts half the C of a bar at each end;} 1540 964 0 0 0.15 0.15 {}
T {a 1000 um bar right at V2 cost 2 deg at 149.3 MHz)} 1540 978 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=RS w=0.5u l=600u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 870 0 1 {name=l67 lab=VS1}
C {devices/lab_pin.sym} 2000 930 0 1 {name=l68 lab=VS}
T {RS: 1200 squares (about 320 kOhm); with CS and RSH the servo pole near 50 kHz,} 1940 950 0 0 0.15 0.15 {}
T {unity gain at 0.56-0.89 MHz, phase margin 70-80 deg (the C1-R2 pole at 1.6 MHz is next)} 1940 964 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CS w=80u l=80u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l69 lab=VS}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l70 lab=VSSA}
T {CS: about 9.6 pF (80 x 80 um cmim)} -60 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RSH w=0.5u l=2500u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l71 lab=VS}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l72 lab=VXR}
T {RSH: 5000 squares (about 1.3 MOhm) from VS to VXR: VS = VXR when V2 = VXR,} 340 1250 0 0 0.15 0.15 {}
T {so the target stays; it gives VS a DC path of its own (without it one} 340 1264 0 0 0.15 0.15 {}
T {ss_cold_highrc sample in 50 failed its operating point), at 0.76 of the servo gain} 340 1278 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MS1 l=0.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l73 lab=VREP}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l74 lab=VS}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l75 lab=TL1}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l76 lab=VSSA}
T {MS1: servo input at VS, sinks from VREP; 12 um2 (about 1.1 mV sigma);} 740 1250 0 0 0.15 0.15 {}
T {L 0.5 um: near weak inversion at the VXR level (2u/2u runs at gm/Id about 5 there)} 740 1264 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MS2 l=0.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l77 lab=SD}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l78 lab=VXR}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l79 lab=TL2}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l80 lab=VSSA}
T {MS2: servo reference input at VXR, matched to MS1} 1140 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RD1 w=0.5u l=5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l81 lab=TL1}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l82 lab=TL}
T {RD1: 10 squares (about 2.6 kOhm) degeneration of MS1: a softer servo;} 1540 1250 0 0 0.15 0.15 {}
T {without it one ss_cold_highrc sample failed its operating point} 1540 1264 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=RD2 w=0.5u l=5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 1170 0 1 {name=l83 lab=TL2}
C {devices/lab_pin.sym} 2000 1230 0 1 {name=l84 lab=TL}
T {RD2: degeneration of MS2, equal to RD1} 1940 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MT l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l85 lab=TL}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l86 lab=VXR}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l88 lab=VSSA}
T {MT: servo tail, one MXR unit (34-43 uA at Vds 0.25-0.3 V)} -60 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MPS2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l89 lab=SD}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l90 lab=SD}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l91 lab=VDDA}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l92 lab=VDDA}
T {MPS2: PMOS diode of the servo mirror; wide: SD >= 0.54 V keeps MS2 in saturation} 340 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPS1 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l93 lab=VREP}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l94 lab=SD}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l95 lab=VDDA}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l96 lab=VDDA}
T {MPS1: returns MS2 current to VREP: VREP gets I(MS2) - I(MS1)} 740 1550 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=V1}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=V2}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=IB1}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=IB2}
C {devices/iopin.sym} -400 -20 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VSSA}
