v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_preamp: regulated current-mirror pre-amplifier (AIN -> V1, -N x R1)} -400 -400 0 0 0.3 0.3 {}
T {Drawn by xschem/draw/tia_preamp.py; rebuilt by running it (python3 xschem/draw/tia_preamp.py).} -400 -375 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB1 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=IB1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {MPB1: PMOS diode for IB1 (50 uA), unit of M1 and M6} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RF1 w=0.5u l=480u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l5 lab=IB1}
C {devices/lab_pin.sym} 400 30 0 1 {name=l6 lab=PBF}
T {RF1/CF1: 0.5 us gate filter, to VDDA (R4)} 340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CF1 w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l7 lab=PBF}
C {devices/lab_pin.sym} 800 30 0 1 {name=l8 lab=VDDA}
T {CF1: holds PBF to VDDA} 740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPB2 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=IB2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=IB2}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDDA}
T {MPB2: PMOS diode for IB2 (50 uA)} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPN l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l13 lab=NB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=IB2}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 lab=VDDA}
T {MPN: 50 uA into the NMOS diode MNB} 1540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 lab=NB}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=VSSA}
T {MNB: NMOS diode, unit of M5} 1940 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RF2 w=0.5u l=480u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l21 lab=NB}
C {devices/lab_pin.sym} 0 330 0 1 {name=l22 lab=NBF}
T {RF2/CF2: 0.5 us filter to VSSA} -60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CF2 w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 1 {name=l23 lab=NBF}
C {devices/lab_pin.sym} 400 330 0 1 {name=l24 lab=VSSA}
T {CF2} 340 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPV l=0.5u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l25 lab=VR}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 lab=IB2}
C {devices/lab_pin.sym} 820 270 0 1 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 lab=VDDA}
T {MPV: 2 units (100 uA) into RB} 740 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RB w=0.5u l=22u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l29 lab=VR}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l30 lab=VSSA}
T {RB: VR = 100 uA x RB, the DC level AIN is servoed to} 1140 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M2R l=0.25u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l31 lab=VBR}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l32 lab=VBR}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l33 lab=VR}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l34 lab=VDDA}
T {M2R: replica of M2 at its current density (2.1 uA/um)} 1540 350 0 0 0.15 0.15 {}
T {so VB2 = VR - Vsg(M2) and AIN rests at VR} 1540 364 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l35 lab=VBR}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l36 lab=NB}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l37 lab=VSSA}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l38 lab=VSSA}
T {MNS: 50 uA sink of M2R} 1940 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RF3 w=0.5u l=480u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l39 lab=VBR}
C {devices/lab_pin.sym} 0 630 0 1 {name=l40 lab=VB2}
T {RF3/CF3: 0.5 us filter to VSSA} -60 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CF3 w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 1 {name=l41 lab=VB2}
C {devices/lab_pin.sym} 400 630 0 1 {name=l42 lab=VSSA}
T {CF3} 340 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPC l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=l43 lab=VCR}
C {devices/lab_pin.sym} 780 600 0 0 {name=l44 lab=IB2}
C {devices/lab_pin.sym} 820 570 0 1 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 820 600 0 1 {name=l46 lab=VDDA}
T {MPC: 50 uA into the cascode-bias diode} 740 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l47 lab=VCR}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l48 lab=VCR}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l49 lab=VCS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l50 lab=VSSA}
T {MNC: replica of MC at its density (12.5 uA/um)} 1140 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=RCS w=0.5u l=17u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l51 lab=VCS}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l52 lab=VSSA}
T {RCS: 50 uA x RCS sets Vds of M4; VCAS = Vgs(MC) + I x RCS} 1540 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=RF4 w=0.5u l=480u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l53 lab=VCR}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l54 lab=VCAS}
T {RF4/CF4: 0.5 us filter to VSSA} 1940 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CF4 w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l55 lab=VCAS}
C {devices/lab_pin.sym} 0 930 0 1 {name=l56 lab=VSSA}
T {CF4} -60 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M1 l=0.5u w=6u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 1 {name=l57 lab=AIN}
C {devices/lab_pin.sym} 380 900 0 0 {name=l58 lab=PBF}
C {devices/lab_pin.sym} 420 870 0 1 {name=l59 lab=VDDA}
C {devices/lab_pin.sym} 420 900 0 1 {name=l60 lab=VDDA}
T {M1: 9 units, 450 uA into AIN; one long device, no cascode (R3)} 340 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M3 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l61 lab=AIN}
C {devices/lab_pin.sym} 780 900 0 0 {name=l62 lab=G}
C {devices/lab_pin.sym} 820 930 0 1 {name=l63 lab=VSSA}
C {devices/lab_pin.sym} 820 900 0 1 {name=l64 lab=VSSA}
T {M3: input NMOS, 200 uA (450 - 250 of M2)} 740 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M2 l=0.25u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l65 lab=G}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l66 lab=VB2}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l67 lab=AIN}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l68 lab=VDDA}
T {M2: booster, common gate AIN -> G, 250 uA; gm2 sized for Re{Zin} and zeta (R3)} 1140 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M5 l=2u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l69 lab=G}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l70 lab=NBF}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l72 lab=VSSA}
T {M5: 5 long units, 250 uA load at G} 1540 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M4 l=0.13u w=16u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l73 lab=D4}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l74 lab=G}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l75 lab=VSSA}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l76 lab=VSSA}
T {M4 = 5 x M3 (N = 5), 1 mA} 1940 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MC l=0.13u w=16u ng=4 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l77 lab=V1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l78 lab=VCAS}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l79 lab=D4}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l80 lab=VSSA}
T {MC: cascode of M4, keeps Cgd(M4) Miller off G (R1)} -60 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R1 w=1u l=7u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l81 lab=VDDA}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l82 lab=V1}
T {R1: 7 squares, about 1.9 kOhm; load of V1, gain -N x R1} 340 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M6 l=0.5u w=6u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l83 lab=V1}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l84 lab=PBF}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l85 lab=VDDA}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l86 lab=VDDA}
T {M6: 500 uA of M4 current; V1 = VDDA - 500 uA x R1 (mirror balance)} 740 1250 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=AIN}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=V1}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=IB1}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=IB2}
C {devices/iopin.sym} -400 -20 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VSSA}
