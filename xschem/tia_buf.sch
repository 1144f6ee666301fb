v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_buf: CS output buffer, 1.57 mA from VDDO at tt (IB1, IB2 included)} -200 -320 0 0 0.4 0.4 {}
T {Common-source output buffer, inverting: V2 -> C2 -> M1 -> AOUT. VDDO/VSSO domain.} -200 -280 0 0 0.2 0.2 {}
T {Currents are copies of I_M: IB1 -> MP0A -> MP1 (24x); IB2 -> MP0B -> replica branches.} -200 -260 0 0 0.2 0.2 {}
T {M1 gate from replica MR1 (one M1 finger) at the same Vds; AOUT DC = VR2 + RL x (I_MP1 - I_M1), mismatch only.} -200 -240 0 0 0.2 0.2 {}
T {Lead: RS||CS degeneration cancels most of the lag of the AOUT pole (RL||ro with 350 fF + 100 ohm load).} -200 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 60 0 0 {name=p1 lab=V2}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=AOUT}
C {devices/iopin.sym} -200 100 0 0 {name=p3 lab=IB1}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=IB2}
C {devices/iopin.sym} -200 140 0 0 {name=p5 lab=VDDO}
C {devices/iopin.sym} -200 160 0 0 {name=p6 lab=VSSO}
C {sg13g2_pr/cap_cmim.sym} 200 260 0 0 {name=C2 w=36e-6 l=36e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 200 230 0 1 {name=l1 lab=G}
C {devices/lab_pin.sym} 200 290 0 1 {name=l2 lab=V2}
T {C2 ~1.9 pF: coupling; with RB 77k the high-pass sits near 1 MHz} 140 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l3 lab=AOUT}
C {devices/lab_pin.sym} 500 260 0 0 {name=l4 lab=G}
C {devices/lab_pin.sym} 540 290 0 1 {name=l5 lab=S}
C {devices/lab_pin.sym} 540 260 0 1 {name=l6 lab=VSSO}
T {M1 12 x 2 um, 1.2 mA: gm ~8.5 mS; W held down by Cgd Miller, Cin < 100 fF} 460 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 260 0 0 {name=RS w=4e-6 l=2.1e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 230 0 1 {name=l7 lab=S}
C {devices/lab_pin.sym} 840 290 0 1 {name=l8 lab=VSSO}
T {RS ~150 ohm: 1 + gm RS ~2.3, source degeneration for the lead} 780 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 260 0 0 {name=CS w=96e-6 l=96e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1160 230 0 1 {name=l9 lab=S}
C {devices/lab_pin.sym} 1160 290 0 1 {name=l10 lab=VSSO}
T {CS ~14 pF: zero ~75 MHz, pole ~170 MHz; lead ~20 deg at 149.3 MHz by hand} 1100 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 260 0 0 {name=RL w=1e-6 l=9e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l11 lab=AOUT}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l12 lab=VR2}
T {RL ~2.4k to the replica level VR2: sets AOUT DC and, with ro, the gain} 1420 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MP1 l=0.3u w=96u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l13 lab=AOUT}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l14 lab=IB1}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l15 lab=VDDO}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l16 lab=VDDO}
T {MP1 96 x 1 um: 24 x IB1 = 1.2 mA load current} 1740 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=MP0A l=0.3u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 510 0 1 {name=l17 lab=IB1}
C {devices/lab_pin.sym} 180 480 0 0 {name=l18 lab=IB1}
C {devices/lab_pin.sym} 220 450 0 1 {name=l19 lab=VDDO}
C {devices/lab_pin.sym} 220 480 0 1 {name=l20 lab=VDDO}
T {MP0A diode for IB1, 4 x 1 um: keeps IB1 above 0.35 V at ss} 140 530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 480 0 0 {name=CIB1 w=45e-6 l=45e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 1 {name=l21 lab=VDDO}
C {devices/lab_pin.sym} 520 510 0 1 {name=l22 lab=IB1}
T {CIB1 ~3 pF: holds MP1 gate, kills Cgd feedback from AOUT} 460 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 480 0 0 {name=MPR1 l=0.3u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 510 0 1 {name=l23 lab=N1}
C {devices/lab_pin.sym} 820 480 0 0 {name=l24 lab=IB1}
C {devices/lab_pin.sym} 860 450 0 1 {name=l25 lab=VDDO}
C {devices/lab_pin.sym} 860 480 0 1 {name=l26 lab=VDDO}
T {MPR1 75 uA: replica load, drain at N1 ~ AOUT so ratio to MP1 holds} 780 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 480 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 450 0 1 {name=l27 lab=N1}
C {devices/lab_pin.sym} 1140 480 0 0 {name=l28 lab=VG}
C {devices/lab_pin.sym} 1180 510 0 1 {name=l29 lab=SR}
C {devices/lab_pin.sym} 1180 480 0 1 {name=l30 lab=VSSO}
T {MR1 one M1 finger, 100 uA = I_M1/12} 1100 530 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 480 0 0 {name=RSR w=0.5e-6 l=3.42e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1480 450 0 1 {name=l31 lab=SR}
C {devices/lab_pin.sym} 1480 510 0 1 {name=l32 lab=VSSO}
T {RSR = 12 x RS, ends included} 1420 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MR1C l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l33 lab=VG}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l34 lab=VCC}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l35 lab=N1}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l36 lab=VSSO}
T {MR1C cascode: holds N1 at VCC - Vgs = VR2 level; closes the diode to VG} 1740 530 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=RB w=0.5e-6 l=150e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 670 0 1 {name=l37 lab=VG}
C {devices/lab_pin.sym} 200 730 0 1 {name=l38 lab=G}
T {RB ~77k: gate bias from replica VG} 140 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 700 0 0 {name=MP0B l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 730 0 1 {name=l39 lab=IB2}
C {devices/lab_pin.sym} 500 700 0 0 {name=l40 lab=IB2}
C {devices/lab_pin.sym} 540 670 0 1 {name=l41 lab=VDDO}
C {devices/lab_pin.sym} 540 700 0 1 {name=l42 lab=VDDO}
T {MP0B diode for IB2, low density for headroom} 460 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 700 0 0 {name=MPX l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 730 0 1 {name=l43 lab=VG}
C {devices/lab_pin.sym} 820 700 0 0 {name=l44 lab=IB2}
C {devices/lab_pin.sym} 860 670 0 1 {name=l45 lab=VDDO}
C {devices/lab_pin.sym} 860 700 0 1 {name=l46 lab=VDDO}
T {MPX 25 uA into VG through MR1C; MR1 = 75 + 25 uA} 780 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 700 0 0 {name=MPR2 l=0.5u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 730 0 1 {name=l47 lab=VR2}
C {devices/lab_pin.sym} 1140 700 0 0 {name=l48 lab=IB2}
C {devices/lab_pin.sym} 1180 670 0 1 {name=l49 lab=VDDO}
C {devices/lab_pin.sym} 1180 700 0 1 {name=l50 lab=VDDO}
T {MPR2 150 uA into the VR2 diode} 1100 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 700 0 0 {name=MPR3 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 730 0 1 {name=l51 lab=VCC}
C {devices/lab_pin.sym} 1460 700 0 0 {name=l52 lab=IB2}
C {devices/lab_pin.sym} 1500 670 0 1 {name=l53 lab=VDDO}
C {devices/lab_pin.sym} 1500 700 0 1 {name=l54 lab=VDDO}
T {MPR3 25 uA into the VCC stack} 1420 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MR2 l=1.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l55 lab=VR2}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l56 lab=VR2}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l57 lab=VSSO}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l58 lab=VSSO}
T {MR2 diode: VR2 ~0.57 V, AOUT rests here} 1740 750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 920 0 0 {name=CVR2 w=58e-6 l=58e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 200 890 0 1 {name=l59 lab=VR2}
C {devices/lab_pin.sym} 200 950 0 1 {name=l60 lab=VSSO}
T {CVR2 ~5 pF: VR2 quiet at 149 MHz} 140 970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 920 0 0 {name=MR3B l=1.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 890 0 1 {name=l61 lab=N3}
C {devices/lab_pin.sym} 500 920 0 0 {name=l62 lab=N3}
C {devices/lab_pin.sym} 540 950 0 1 {name=l63 lab=VSSO}
C {devices/lab_pin.sym} 540 920 0 1 {name=l64 lab=VSSO}
T {MR3B same density as MR2: N3 = VR2} 460 970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 920 0 0 {name=MR3A l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 890 0 1 {name=l65 lab=VCC}
C {devices/lab_pin.sym} 820 920 0 0 {name=l66 lab=VCC}
C {devices/lab_pin.sym} 860 950 0 1 {name=l67 lab=N3}
C {devices/lab_pin.sym} 860 920 0 1 {name=l68 lab=VSSO}
T {MR3A same density as MR1C: VCC = VR2 + Vgs(MR1C)} 780 970 0 0 0.15 0.15 {}
