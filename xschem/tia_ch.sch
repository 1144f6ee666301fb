v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_ch: inverting Cherry-Hooper stage (V1 -> V2, two inverting sub-stages, positive gain)} -400 -400 0 0 0.3 0.3 {}
T {Drawn by xschem/draw/tia_ch.py; rebuilt by running it (python3 xschem/draw/tia_ch.py).} -400 -375 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MQB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=IB1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {MQB1: PMOS diode for IB1 (50 uA), line of MP1 and MP2} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MQB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 lab=IB2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=IB2}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDA}
T {MQB2: PMOS diode for IB2 (50 uA), line of the replicas} 340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MQR l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 lab=VREP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=IB2}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VDDA}
T {MQR: 50 uA into the input replica} 740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MREP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=YR}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=VREP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSSA}
T {MREP: replica of one MG1 unit; its gate VREP biases A through R2} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MCR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VREP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=VC1}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=YR}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSSA}
T {MCR: replica of the cascode MC1, so MREP sees the Vds of MG1} 1540 50 0 0 0.15 0.15 {}
T {(MG1 then sinks exactly what MP1 sources)} 1540 64 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MQC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l21 lab=VC1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=IB2}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDDA}
T {MQC: 50 uA into the cascode-bias diode} 1940 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNCD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=VC1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=VC1}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=VCS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=VSSA}
T {MNCD: diode at MC1 density} -60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RCS w=0.5u l=14u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 270 0 1 {name=l29 lab=VCS}
C {devices/lab_pin.sym} 400 330 0 1 {name=l30 lab=VSSA}
T {RCS: 28 squares; 50 uA x RCS is the Vds of MG1 (VC1 = Vgs + I x RCS);} 340 350 0 0 0.15 0.15 {}
T {16 squares left MG1 below Vdsat} 340 364 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CV w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l31 lab=VC1}
C {devices/lab_pin.sym} 800 330 0 1 {name=l32 lab=VSSA}
T {CV: AC ground of VC1} 740 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MQX l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l33 lab=VXR}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 lab=IB2}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l36 lab=VDDA}
T {MQX: 100 uA into the X replica} 1140 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MXR l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l37 lab=VXR}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l38 lab=VXR}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l40 lab=VSSA}
T {MXR: diode at MG2 density, VXR = DC level of X;} 1540 350 0 0 0.15 0.15 {}
T {its own node: RX must not feed X back into A through VREP} 1540 364 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CX w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l41 lab=VXR}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l42 lab=VSSA}
T {CX: AC ground of VXR} 1940 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l43 lab=V1}
C {devices/lab_pin.sym} 0 630 0 1 {name=l44 lab=A}
T {C1: about 0.29 pF coupling; large against C_A (MG1 cascoded)} -60 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R2 w=0.5u l=2u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 570 0 1 {name=l45 lab=VREP}
C {devices/lab_pin.sym} 400 630 0 1 {name=l46 lab=A}
T {R2: 4 squares; with C1 a high-pass whose lead at 149.3 MHz cancels the chain lags;} 340 650 0 0 0.15 0.15 {}
T {rppd x cmim, so it grows at lowrc where ss_hot_lowrc lags most (R6)} 340 664 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MG1 l=0.13u w=2u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l47 lab=Y}
C {devices/lab_pin.sym} 780 600 0 0 {name=l48 lab=A}
C {devices/lab_pin.sym} 820 630 0 1 {name=l49 lab=VSSA}
C {devices/lab_pin.sym} 820 600 0 1 {name=l50 lab=VSSA}
T {MG1: 14 units, 700 uA; gm1 sets the stage gain} 740 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MC1 l=0.13u w=2u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l51 lab=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l52 lab=VC1}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l53 lab=Y}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l54 lab=VSSA}
T {MC1: cascode of MG1 (removes the Miller load on A and V1)} 1140 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MP1 l=0.5u w=4u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l55 lab=X}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l56 lab=IB1}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l58 lab=VDDA}
T {MP1: 14 units, 700 uA, the current MG1 sinks} 1540 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MG2 l=0.13u w=2u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l59 lab=V2}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l60 lab=X}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l61 lab=VSSA}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l62 lab=VSSA}
T {MG2: 12 units, 600 uA; X = V2 = Vgs(MG2) at DC} 1940 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP2 l=0.5u w=4u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l63 lab=V2}
C {devices/lab_pin.sym} -20 900 0 0 {name=l64 lab=IB1}
C {devices/lab_pin.sym} 20 870 0 1 {name=l65 lab=VDDA}
C {devices/lab_pin.sym} 20 900 0 1 {name=l66 lab=VDDA}
T {MP2: 12 units, 600 uA source of MG2} -60 950 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RF1 w=0.5u l=7u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 870 0 1 {name=l67 lab=X}
C {devices/lab_pin.sym} 400 930 0 1 {name=l68 lab=T}
T {RF1: tee, X side, 14 squares} 340 950 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RF2 w=0.5u l=7u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 870 0 1 {name=l69 lab=T}
C {devices/lab_pin.sym} 800 930 0 1 {name=l70 lab=V2}
T {RF2: tee, V2 side, 14 squares} 740 950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CF w=2u l=2u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l71 lab=T}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l72 lab=VSSA}
T {CF: tee middle, about 6 fF; tau_z = RF1 x RF2 x CF / (RF1 + RF2), about 11 ps:} 1140 950 0 0 0.15 0.15 {}
T {kept minimal, a 24-54 fF zero peaked 2.3-4 dB at ff_cold_highrc (R6)} 1140 964 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=RX w=0.5u l=3u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 870 0 1 {name=l73 lab=X}
C {devices/lab_pin.sym} 1600 930 0 1 {name=l74 lab=VXR}
T {RX: 6 squares; shunt at X that damps the X-V2 pole pair} 1540 950 0 0 0.15 0.15 {}
T {(adds RF x C_L x G_X to the damping term)} 1540 964 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=V1}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=V2}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=IB1}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=IB2}
C {devices/iopin.sym} -400 -20 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VSSA}
