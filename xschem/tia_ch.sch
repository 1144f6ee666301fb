v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_ch: inverting Cherry-Hooper stage (V1 -> V2, two inverting sub-stages, positive gain)} -300 -640 0 0 0.45 0.45 {}
T {Signal path top left, the DC servo of V2 top right, the gate lines and replicas below. Labels carry the ports and the lines between stages.} -300 -585 0 0 0.22 0.22 {}
T {Signal path: C1-R2 high-pass into the gm sub-stage MG1/MP1, then the shunt-feedback sub-stage MG2/MP2 with the RF1-CF-RF2 tee} -300 -480 0 0 0.25 0.25 {}
T {DC servo of V2: V2 low-passed (RS1, RS, CS) against VXR, the difference steered into VREP} 1600 -480 0 0 0.25 0.25 {}
T {Gate lines and replica levels, built locally from IB1 and IB2} -300 620 0 0 0.25 0.25 {}
C {devices/ipin.sym} -250 100 0 0 {name=p1 lab=V1}
C {devices/opin.sym} 1500 0 0 0 {name=p2 lab=V2}
C {devices/ipin.sym} -250 1000 0 0 {name=p3 lab=IB1}
C {devices/ipin.sym} 1450 1000 0 0 {name=p4 lab=IB2}
C {devices/iopin.sym} -300 -400 0 1 {name=p5 lab=VDDA}
C {devices/iopin.sym} -300 400 0 1 {name=p6 lab=VSSA}
N -300 -400 1400 -400 {}
N -300 400 1400 400 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 3 0 {name=C1 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
N -250 100 -30 100 {}
N 30 100 250 100 {}
N 250 100 250 200 {}
N 250 200 330 200 {}
C {devices/lab_wire.sym} 200 100 0 0 {name=l1 lab=A}
T {C1: about 0.6 pF coupling, large against
C_A (gate and Miller of MG1)} -200 150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 150 -50 0 0 {name=R2 w=0.5u l=300u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 150 -20 150 100 {}
N 150 -80 150 -130 {}
C {devices/lab_pin.sym} 150 -130 0 1 {name=l2 lab=VREP}
T {R2: 600 squares (about 157 kOhm); with C1
a high-pass at about 1.6 MHz; also the servo
path VREP -> A (a pole at the same 1.6 MHz)} -250 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -200 0 0 {name=MP1 l=0.2u w=4u ng=2 m=24 model=sg13_lv_pmos spiceprefix=X}
N 370 -400 370 -230 {}
N 370 -200 370 -230 {}
N 330 -200 290 -200 {}
C {devices/lab_pin.sym} 290 -200 0 0 {name=l3 lab=PB1}
N 370 -170 370 170 {}
C {devices/lab_wire.sym} 370 -40 0 0 {name=l4 lab=X}
T {MP1: 24 units, 1.44 mA, the current MG1
sinks; margin >= 110 mV at ss_hot_lowrc,
56 mV at code 1111} 470 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 200 0 0 {name=MG1 l=0.13u w=2u ng=2 m=24 model=sg13_lv_nmos spiceprefix=X}
N 370 230 370 400 {}
N 370 200 370 230 {}
T {MG1: 24 units, 1.44 mA; gm1 (11.2-14.1 mS) sets the stage gain.
No cascode: Vds = X level, so >= 400 mV margin;
two fingers: less drain C on X} 480 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 100 0 0 {name=RX w=0.5u l=6u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 370 40 520 40 {}
N 520 40 520 70 {}
N 520 130 520 160 {}
C {devices/lab_pin.sym} 520 160 0 1 {name=l5 lab=VXR}
T {RX: 12 squares (3.1 kOhm); shunt
at X to the replica level, gm2 x RX
near 35; at RF 13+13 squares, 9 squares
gave 0.2 dB less gain and 0.6 deg more
lag (ss_hot_lowrc)} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 -100 3 0 {name=RF1 w=0.5u l=6.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 370 -100 670 -100 {}
N 730 -100 1020 -100 {}
C {devices/lab_wire.sym} 910 -100 0 0 {name=l6 lab=T}
T {RF1: tee, X side, 13 squares (about 3.4 kOhm)} 560 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1050 -100 3 0 {name=RF2 w=0.5u l=6.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 1080 -100 1270 -100 {}
T {RF2: tee, V2 side, 13 squares;
RF1 + RF2 sets the low-frequency gain} 920 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 850 -40 0 0 {name=RZ w=0.5u l=0.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 850 -100 850 -70 {}
N 850 -10 850 20 {}
C {devices/lab_wire.sym} 850 5 0 0 {name=l7 lab=TZ}
T {RZ: 1 square in series with CF: the tee lag
CF x RZ (same rppd and cmim as its zero, R6)
bounds the rise of the feedback impedance} 940 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 850 50 0 0 {name=CF w=24u l=12u m=1 model=cap_cmim spiceprefix=X}
N 850 80 850 110 {}
C {devices/lab_pin.sym} 850 110 0 1 {name=l8 lab=VSSA}
T {CF: tee middle, about 0.44 pF (24 x 12 um);
at 24 x 24 um its lag moved 3.7 deg with
the passives at ss, 85 C (bcs to wcs),
here 2.1 deg with IB1 at 60 uA} 940 10 0 0 0.15 0.15 {}
N 370 0 800 0 {}
N 800 0 800 200 {}
N 800 200 1230 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -200 0 0 {name=MP2 l=0.2u w=4u ng=2 m=24 model=sg13_lv_pmos spiceprefix=X}
N 1270 -400 1270 -230 {}
N 1270 -200 1270 -230 {}
N 1230 -200 1190 -200 {}
C {devices/lab_pin.sym} 1190 -200 0 0 {name=l9 lab=PB2}
N 1270 -170 1270 170 {}
T {MP2: 24 units, 1.44 mA source of MG2,
on its own gate line PB2} 1360 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 200 0 0 {name=MG2 l=0.13u w=2u ng=2 m=24 model=sg13_lv_nmos spiceprefix=X}
N 1270 230 1270 400 {}
N 1270 200 1270 230 {}
N 1270 0 1500 0 {}
T {MG2: 24 units, 1.44 mA (gm2 11.5-14.2 mS);
X = V2 = Vgs(MG2) at DC} 1360 190 0 0 0.15 0.15 {}
N 1600 -400 3200 -400 {}
N 1600 400 3200 400 {}
C {devices/lab_pin.sym} 1600 -400 0 0 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 1600 400 0 0 {name=l11 lab=VSSA}
C {sg13g2_pr/rppd.sym} 1700 -200 0 0 {name=RS1 w=0.5u l=200u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 1700 -300 1700 -230 {}
C {devices/lab_pin.sym} 1700 -300 0 1 {name=l12 lab=V2}
N 1700 -170 1700 -80 {}
C {devices/lab_wire.sym} 1700 -125 0 0 {name=l13 lab=VS1}
T {RS1: 400 squares (about 105 kOhm) at V2:
isolates V2 from the lumped substrate C of RS
(r3_cmc puts half the C of a bar at each end;
a 1000 um bar right at V2 cost 2 deg at 149.3 MHz)} 1790 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 -50 0 0 {name=RS w=0.5u l=600u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 1700 -20 1700 170 {}
C {devices/lab_wire.sym} 1700 40 0 0 {name=l14 lab=VS}
T {RS: 1200 squares (about 320 kOhm); with CS and RSH
the servo pole near 50 kHz, unity gain at 0.56-0.89 MHz,
phase margin 70-80 deg (the C1-R2 pole at 1.6 MHz is next)} 1790 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 200 0 0 {name=CS w=80u l=80u m=1 model=cap_cmim spiceprefix=X}
N 1700 230 1700 400 {}
T {CS: about 9.6 pF (80 x 80 um cmim)} 1720 300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1900 200 0 0 {name=RSH w=0.5u l=2500u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 1700 100 1900 100 {}
N 1900 100 1900 170 {}
N 1900 230 1900 260 {}
C {devices/lab_pin.sym} 1900 260 0 1 {name=l15 lab=VXR}
T {RSH: 5000 squares (about 1.3 MOhm) from VS to VXR:
VS = VXR when V2 = VXR, so the target stays; it gives VS
a DC path of its own (without it one ss_cold_highrc
sample in 50 failed its operating point), at 0.76
of the servo gain} 1990 150 0 0 0.15 0.15 {}
N 1900 100 2300 100 {}
N 2300 100 2300 0 {}
N 2300 0 2380 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MS1 l=0.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 0 2520 0 {}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l16 lab=VSSA}
N 2420 30 2420 80 {}
C {devices/lab_wire.sym} 2420 55 0 0 {name=l17 lab=TL1}
T {MS1: servo input at VS, sinks from VREP; 12 um2
(about 1.1 mV sigma); L 0.5 um: near weak inversion at
the VXR level (2u/2u runs at gm/Id about 5 there)} 2200 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 1 {name=MS2 l=0.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 0 2860 0 {}
C {devices/lab_pin.sym} 2860 0 0 1 {name=l18 lab=VXR}
N 2780 0 2680 0 {}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l19 lab=VSSA}
N 2780 30 2780 80 {}
C {devices/lab_wire.sym} 2780 55 0 0 {name=l20 lab=TL2}
T {MS2: servo reference input at VXR,
matched to MS1} 2920 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2420 110 0 0 {name=RD1 w=0.5u l=5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2780 110 0 0 {name=RD2 w=0.5u l=5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 2420 140 2420 180 {}
N 2420 180 2780 180 {}
N 2780 180 2780 140 {}
C {devices/lab_wire.sym} 2500 180 0 0 {name=l21 lab=TL}
T {RD1: 10 squares (about 2.6 kOhm) degeneration of MS1:
a softer servo; without it one ss_cold_highrc sample
failed its operating point. RD2: degeneration of MS2,
equal to RD1} 2900 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 280 0 0 {name=MT l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2600 250 2600 180 {}
N 2600 310 2600 400 {}
N 2600 280 2600 310 {}
N 2560 280 2520 280 {}
C {devices/lab_pin.sym} 2520 280 0 0 {name=l22 lab=VXR}
T {MT: servo tail, one MXR unit
(34-43 uA at Vds 0.25-0.3 V)} 2690 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -250 0 1 {name=MPS1 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -400 2420 -280 {}
N 2420 -250 2420 -280 {}
N 2420 -220 2420 -30 {}
N 2420 -120 2320 -120 {}
C {devices/lab_pin.sym} 2320 -120 0 0 {name=l23 lab=VREP}
T {MPS1: returns MS2 current to VREP:
VREP gets I(MS2) - I(MS1)} 2100 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -250 0 0 {name=MPS2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2780 -400 2780 -280 {}
N 2780 -250 2780 -280 {}
N 2780 -220 2780 -30 {}
N 2460 -250 2740 -250 {}
N 2700 -250 2700 -150 {}
N 2700 -150 2780 -150 {}
C {devices/lab_wire.sym} 2780 -90 0 0 {name=l24 lab=SD}
T {MPS2: PMOS diode of the servo mirror; wide:
SD >= 0.54 V keeps MS2 in saturation} 2870 -300 0 0 0.15 0.15 {}
N -300 700 3100 700 {}
N -300 1500 3100 1500 {}
C {devices/lab_pin.sym} -300 700 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} -300 1500 0 0 {name=l26 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=MQB1 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 700 20 820 {}
N 20 850 20 820 {}
N 20 880 20 1000 {}
N -20 850 -60 850 {}
N -60 850 -60 940 {}
N -60 940 20 940 {}
N -250 1000 20 1000 {}
T {MQB1: PMOS diode for IB1 (60 uA, 1.2 x I_M),
lines PB1 (MP1) and PB2 (MP2)} -250 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 250 1100 0 0 {name=RB1 w=0.5u l=100u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 20 1000 250 1000 {}
N 250 1000 250 1070 {}
N 250 1130 250 1200 {}
N 250 1200 480 1200 {}
N 250 1200 250 1260 {}
C {devices/lab_pin.sym} 250 1260 0 1 {name=l27 lab=PB1}
T {RB1: 200 squares (about 52 kOhm), no DC
current; isolates the MP1/MP2 gate line
PB1 from the diode} 270 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MCB1 l=0.5u w=40u ng=8 m=8 model=sg13_lv_pmos spiceprefix=X}
N 520 1170 520 1200 {}
N 520 1200 520 1230 {}
N 520 1170 520 1140 {}
C {devices/lab_pin.sym} 520 1140 0 1 {name=l28 lab=VDDA}
T {MCB1: PMOS gate cap, 160 um2, about 1.85 pF
to VDDA (Vsg 0.61-0.70 V): PB1 is an AC short at
149.3 MHz (RC 0.1 us); not larger: Cgd of MP1/MP2
to a softer line damps the stage (2.7 pF on PB2
raised the chain's peaking 0.4 dB)} 540 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 850 1100 0 0 {name=RB2 w=0.5u l=100u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 250 1000 850 1000 {}
N 850 1000 850 1070 {}
N 850 1130 850 1200 {}
N 850 1200 1080 1200 {}
N 850 1200 850 1260 {}
C {devices/lab_pin.sym} 850 1260 0 1 {name=l29 lab=PB2}
T {RB2: as RB1, the gate
line PB2 of MP2 alone} 870 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=MCB2 l=0.5u w=40u ng=8 m=8 model=sg13_lv_pmos spiceprefix=X}
N 1120 1170 1120 1200 {}
N 1120 1200 1120 1230 {}
N 1120 1170 1120 1140 {}
C {devices/lab_pin.sym} 1120 1140 0 1 {name=l30 lab=VDDA}
T {MCB2: as MCB1; with one shared line
(even 7 pF) V2 and X still coupled
through it} 1140 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 850 0 0 {name=MQB2 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 700 1620 820 {}
N 1620 850 1620 820 {}
N 1620 880 1620 1000 {}
N 1580 850 1550 850 {}
N 1550 850 1550 1000 {}
N 1450 1000 1620 1000 {}
T {MQB2: PMOS diode for IB2 (50 uA),
line of the replicas} 1450 1040 0 0 0.15 0.15 {}
N 1620 1000 1800 1000 {}
N 1800 1000 1800 850 {}
N 1800 850 1880 850 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 850 0 0 {name=MQR l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1920 700 1920 820 {}
N 1920 850 1920 820 {}
N 1920 880 1920 1070 {}
N 1920 980 2020 980 {}
C {devices/lab_pin.sym} 2020 980 0 1 {name=l31 lab=VREP}
T {MQR: half unit, 25 uA
into the input replica} 2010 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1100 0 0 {name=MREP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1920 1130 1920 1500 {}
N 1920 1100 1920 1130 {}
N 1880 1100 1850 1100 {}
N 1850 1100 1850 1030 {}
N 1850 1030 1920 1030 {}
T {MREP: one 1 um finger of MG1 at 25 uA,
VREP biases A through R2; half current
halves gm at VREP: the servo corrects
its error current} 1940 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 850 0 0 {name=MQX l=0.2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 2420 700 2420 820 {}
N 2420 850 2420 820 {}
N 2380 850 2340 850 {}
C {devices/lab_pin.sym} 2340 850 0 0 {name=l32 lab=IB2}
N 2420 880 2420 1070 {}
T {MQX: 100 uA into the X replica} 2510 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MXR l=0.13u w=2u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
N 2420 1130 2420 1500 {}
N 2420 1100 2420 1130 {}
N 2380 1100 2350 1100 {}
N 2350 1100 2350 1030 {}
N 2350 1030 2420 1030 {}
T {MXR: diode at MG2 density (two-finger units),
VXR = DC level of X and V2; the servo target
and the reference of RX} 2100 1260 0 0 0.15 0.15 {}
N 2420 980 2600 980 {}
N 2600 980 2600 1350 {}
N 2600 1350 2680 1350 {}
N 2600 980 2600 930 {}
C {devices/lab_pin.sym} 2600 930 0 1 {name=l33 lab=VXR}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1350 0 0 {name=MCX l=0.5u w=40u ng=8 m=3 model=sg13_lv_nmos spiceprefix=X}
N 2720 1380 2720 1500 {}
N 2720 1380 2720 1350 {}
N 2720 1350 2720 1320 {}
T {MCX: NMOS gate cap, 60 um2, about 0.7 pF:
AC ground of VXR (0.61-0.70 V)} 2800 1330 0 0 0.15 0.15 {}
