v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_buf: CS output buffer, 2.29 mA from VDDO at tt (IB1, IB2 included)} -200 -320 0 0 0.4 0.4 {}
T {Common-source output buffer, inverting: V2 -> C2 -> M1 -> AOUT. VDDO/VSSO domain. All currents are copies of IB1, IB2 (I_M).} -200 -280 0 0 0.2 0.2 {}
T {MP1 = 24 x (IB1 copy). AOUT DC = VR2 + RL x (I_MP1 - I_M1). M1 is set by a 1/3 replica (MPR1, MR1, RSR) whose drain N1} -200 -260 0 0 0.2 0.2 {}
T {a loop (MA1/MA2 pair, MDD/MD, RX) holds at VREF, a copy of VR2: MP1 and M1 then carry the same current and RL no DC.} -200 -240 0 0 0.2 0.2 {}
T {VR2 = 0.7 x (MR2 diode + I x RD) + 0.3 x VDDO: 0.73-0.79 V over the five corners (AOUT 0.72-0.76 V), so TG_out PMOS conducts at ss.} -200 -220 0 0 0.2 0.2 {}
T {VG needs up to 1.07 V at ss_cold, code 1111: only a resistor (RX) fits above it. VREF is separate from VR2: RL loading VR2 closed a latch.} -200 -200 0 0 0.2 0.2 {}
T {Lead: RS||CS degeneration cancels most of the lag of the AOUT pole (RL||ro with 350 fF + 100 ohm load).} -200 -180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 60 0 0 {name=p1 lab=V2}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=AOUT}
C {devices/iopin.sym} -200 100 0 0 {name=p3 lab=IB1}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=IB2}
C {devices/iopin.sym} -200 140 0 0 {name=p5 lab=VDDO}
C {devices/iopin.sym} -200 160 0 0 {name=p6 lab=VSSO}
C {sg13g2_pr/cap_cmim.sym} 200 340 0 0 {name=C2 w=14e-6 l=14e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 200 310 0 1 {name=l1 lab=G}
C {devices/lab_pin.sym} 200 370 0 1 {name=l2 lab=V2}
T {C2 about 0.3 pF: coupling; with RH to GF (an AC ground) the high-pass near 100 MHz is the chain's phase lead} 140 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 340 0 0 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 310 0 1 {name=l3 lab=AOUT}
C {devices/lab_pin.sym} 500 340 0 0 {name=l4 lab=G}
C {devices/lab_pin.sym} 540 370 0 1 {name=l5 lab=S}
C {devices/lab_pin.sym} 540 340 0 1 {name=l6 lab=VSSO}
T {M1 12 x 2 um at 1.2 mA: gm ~8.5 mS; W held down by Cgd Miller, Cin < 100 fF} 460 390 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 340 0 0 {name=RS w=4e-6 l=2.1e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 310 0 1 {name=l7 lab=S}
C {devices/lab_pin.sym} 840 370 0 1 {name=l8 lab=VSSO}
T {RS 154 ohm: degeneration for the lead (1 + gm RS ~2.3)} 780 390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 340 0 0 {name=CS w=96e-6 l=96e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1160 310 0 1 {name=l9 lab=S}
C {devices/lab_pin.sym} 1160 370 0 1 {name=l10 lab=VSSO}
T {CS 13.8 pF: zero ~75 MHz, pole ~170 MHz, lead at 149.3 MHz} 1100 390 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 340 0 0 {name=RL w=1e-6 l=12e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1480 310 0 1 {name=l11 lab=AOUT}
C {devices/lab_pin.sym} 1480 370 0 1 {name=l12 lab=VR2}
T {RL 3.15k to VR2: carries no DC at balance; with ro sets gain (10.9 dB ss_hot)} 1420 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 340 0 0 {name=MP1 l=0.3u w=192u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l13 lab=AOUT}
C {devices/lab_pin.sym} 1780 340 0 0 {name=l14 lab=VP}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l15 lab=VDDO}
C {devices/lab_pin.sym} 1820 340 0 1 {name=l16 lab=VDDO}
T {MP1 96 x 2 um = 24 x MPB, 1.2 mA; wide for Vdsat: 0.33 V left at 1.08 V} 1740 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 560 0 0 {name=MPB l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 590 0 1 {name=l17 lab=VP}
C {devices/lab_pin.sym} 180 560 0 0 {name=l18 lab=VP}
C {devices/lab_pin.sym} 220 530 0 1 {name=l19 lab=VDDO}
C {devices/lab_pin.sym} 220 560 0 1 {name=l20 lab=VDDO}
T {MPB diode at MP1 density, 50 uA from MN1} 140 610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 560 0 0 {name=CVP w=45e-6 l=45e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 520 530 0 1 {name=l21 lab=VDDO}
C {devices/lab_pin.sym} 520 590 0 1 {name=l22 lab=VP}
T {CVP 3 pF: holds VP against MP1 Cgd} 460 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 560 0 0 {name=MP0A l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 590 0 1 {name=l23 lab=IB1}
C {devices/lab_pin.sym} 820 560 0 0 {name=l24 lab=IB1}
C {devices/lab_pin.sym} 860 530 0 1 {name=l25 lab=VDDO}
C {devices/lab_pin.sym} 860 560 0 1 {name=l26 lab=VDDO}
T {MP0A 2.5 uA/um: IB1 >= 0.468 V at ss_cold, code 1111} 780 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 560 0 0 {name=MPA1 l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 590 0 1 {name=l27 lab=NB}
C {devices/lab_pin.sym} 1140 560 0 0 {name=l28 lab=IB1}
C {devices/lab_pin.sym} 1180 530 0 1 {name=l29 lab=VDDO}
C {devices/lab_pin.sym} 1180 560 0 1 {name=l30 lab=VDDO}
T {MPA1 1:1, 50 uA into MN0} 1100 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 560 0 0 {name=MN0 l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l31 lab=NB}
C {devices/lab_pin.sym} 1460 560 0 0 {name=l32 lab=NB}
C {devices/lab_pin.sym} 1500 590 0 1 {name=l33 lab=VSSO}
C {devices/lab_pin.sym} 1500 560 0 1 {name=l34 lab=VSSO}
T {MN0 NMOS diode, low density: small Vdsat for MN1, MT} 1420 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 560 0 0 {name=MN1 l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l35 lab=VP}
C {devices/lab_pin.sym} 1780 560 0 0 {name=l36 lab=NB}
C {devices/lab_pin.sym} 1820 590 0 1 {name=l37 lab=VSSO}
C {devices/lab_pin.sym} 1820 560 0 1 {name=l38 lab=VSSO}
T {MN1 50 uA into MPB (VP down to 0.41 V at ss_cold)} 1740 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=MPR1 l=0.3u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 810 0 1 {name=l39 lab=N1}
C {devices/lab_pin.sym} 180 780 0 0 {name=l40 lab=VP}
C {devices/lab_pin.sym} 220 750 0 1 {name=l41 lab=VDDO}
C {devices/lab_pin.sym} 220 780 0 1 {name=l42 lab=VDDO}
T {MPR1 MP1/3 = 400 uA; drain at N1 ~ AOUT so the ratio holds; large for matching} 140 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=MR1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 1 {name=l43 lab=N1}
C {devices/lab_pin.sym} 500 780 0 0 {name=l44 lab=VG}
C {devices/lab_pin.sym} 540 810 0 1 {name=l45 lab=SR}
C {devices/lab_pin.sym} 540 780 0 1 {name=l46 lab=VSSO}
T {MR1 4 M1 fingers (M1/3), same gate VG: 1 finger gave sigma(AOUT) 44 mV} 460 830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 780 0 0 {name=RSR w=2e-6 l=3.42e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 750 0 1 {name=l47 lab=SR}
C {devices/lab_pin.sym} 840 810 0 1 {name=l48 lab=VSSO}
T {RSR ~3 x RS (SR within 4 mV of S at tt)} 780 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 780 0 0 {name=CN1 w=73e-6 l=73e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1160 750 0 1 {name=l49 lab=N1}
C {devices/lab_pin.sym} 1160 810 0 1 {name=l50 lab=VSSO}
T {CN1 8 pF: dominant pole of the replica loop (a Miller cap to VG oscillated)} 1100 830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 780 0 0 {name=RB w=0.5e-6 l=150e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1480 750 0 1 {name=l51 lab=VG}
C {devices/lab_pin.sym} 1480 810 0 1 {name=l52 lab=GF}
T {RB 76k: M1's gate bias from VG, through GF (DC path only)} 1420 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=MT l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l53 lab=T}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l54 lab=NB}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l55 lab=VSSO}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l56 lab=VSSO}
T {MT tail 40 uA, 0.17 V Vds or more} 1740 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MA1 l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l57 lab=Y}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l58 lab=N1}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l59 lab=T}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l60 lab=VSSO}
T {MA1 senses N1; near weak inversion} 140 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MA2 l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 970 0 1 {name=l61 lab=Z}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l62 lab=VREF}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l63 lab=T}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l64 lab=VSSO}
T {MA2 senses VREF (unloaded copy of VR2)} 460 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1000 0 0 {name=MPL1 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1030 0 1 {name=l65 lab=Z}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l66 lab=Z}
C {devices/lab_pin.sym} 860 970 0 1 {name=l67 lab=VDDO}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l68 lab=VDDO}
T {MPL1 pair load diode} 780 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1000 0 0 {name=MPL2 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1030 0 1 {name=l69 lab=Y}
C {devices/lab_pin.sym} 1140 1000 0 0 {name=l70 lab=Z}
C {devices/lab_pin.sym} 1180 970 0 1 {name=l71 lab=VDDO}
C {devices/lab_pin.sym} 1180 1000 0 1 {name=l72 lab=VDDO}
T {MPL2 mirror: Y gets I(MA2) - I(MA1)} 1100 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1000 0 0 {name=MPY l=0.5u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l73 lab=Y}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l74 lab=IB2}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l75 lab=VDDO}
C {devices/lab_pin.sym} 1500 1000 0 1 {name=l76 lab=VDDO}
T {MPY 12.5 uA standing current into MDD} 1420 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MDD l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l77 lab=Y}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l78 lab=Y}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l79 lab=VSSO}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l80 lab=VSSO}
T {MDD narrow diode: Y high enough for MA1; small gate C (Y pole > 100 MHz)} 1740 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1220 0 0 {name=MD l=2u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1190 0 1 {name=l81 lab=VG}
C {devices/lab_pin.sym} 180 1220 0 0 {name=l82 lab=Y}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l83 lab=VSSO}
C {devices/lab_pin.sym} 220 1220 0 1 {name=l84 lab=VSSO}
T {MD 4 x MDD: pulls VG down against RX} 140 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 1220 0 0 {name=RX w=0.5e-6 l=11.5e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 1190 0 1 {name=l85 lab=VDDO}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l86 lab=VG}
T {RX 6k pull-up: VG sits 0.01-0.5 V below VDDO, no room for a PMOS source} 460 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1220 0 0 {name=MP0B l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1250 0 1 {name=l87 lab=IB2}
C {devices/lab_pin.sym} 820 1220 0 0 {name=l88 lab=IB2}
C {devices/lab_pin.sym} 860 1190 0 1 {name=l89 lab=VDDO}
C {devices/lab_pin.sym} 860 1220 0 1 {name=l90 lab=VDDO}
T {MP0B 2.5 uA/um: IB2 >= 0.468 V at ss_cold, code 1111} 780 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1220 0 0 {name=MPR2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1250 0 1 {name=l91 lab=D}
C {devices/lab_pin.sym} 1140 1220 0 0 {name=l92 lab=IB2}
C {devices/lab_pin.sym} 1180 1190 0 1 {name=l93 lab=VDDO}
C {devices/lab_pin.sym} 1180 1220 0 1 {name=l94 lab=VDDO}
T {MPR2 20 uA into MR2} 1100 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1220 0 0 {name=MR2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 1190 0 1 {name=l95 lab=D}
C {devices/lab_pin.sym} 1460 1220 0 0 {name=l96 lab=D}
C {devices/lab_pin.sym} 1500 1250 0 1 {name=l97 lab=VSSO}
C {devices/lab_pin.sym} 1500 1220 0 1 {name=l98 lab=VSSO}
T {MR2 diode near its zero-TC density} 1420 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1220 0 0 {name=RD w=2e-6 l=8.5e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 1190 0 1 {name=l99 lab=VR2}
C {devices/lab_pin.sym} 1800 1250 0 1 {name=l100 lab=D}
T {RD 1.12k: lifts VR2 above the diode; 8.5 um (not 9.5) keeps MP1 50 mV in saturation at ss_hot_lowrc, code 1111} 1740 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 1440 0 0 {name=RV w=2e-6 l=23e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 1410 0 1 {name=l101 lab=VDDO}
C {devices/lab_pin.sym} 200 1470 0 1 {name=l102 lab=VR2}
T {RV 3.0k: adds ~0.3 x VDDO, cancels the ss/ff shift of MR2} 140 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 1440 0 0 {name=CVR2 w=58e-6 l=58e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 520 1410 0 1 {name=l103 lab=VR2}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l104 lab=VSSO}
T {CVR2 5 pF: VR2 quiet at 149 MHz} 460 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1440 0 0 {name=MPR3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l105 lab=DR}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l106 lab=IB2}
C {devices/lab_pin.sym} 860 1410 0 1 {name=l107 lab=VDDO}
C {devices/lab_pin.sym} 860 1440 0 1 {name=l108 lab=VDDO}
T {MPR3 5 uA = MPR2/4} 780 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1440 0 0 {name=MR3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1410 0 1 {name=l109 lab=DR}
C {devices/lab_pin.sym} 1140 1440 0 0 {name=l110 lab=DR}
C {devices/lab_pin.sym} 1180 1470 0 1 {name=l111 lab=VSSO}
C {devices/lab_pin.sym} 1180 1440 0 1 {name=l112 lab=VSSO}
T {MR3 = MR2/4} 1100 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 1440 0 0 {name=RD3 w=0.5e-6 l=8.5e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1480 1410 0 1 {name=l113 lab=VREF}
C {devices/lab_pin.sym} 1480 1470 0 1 {name=l114 lab=DR}
T {RD3 = 4 x RD} 1420 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1440 0 0 {name=RV3 w=0.5e-6 l=23e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 1410 0 1 {name=l115 lab=VDDO}
C {devices/lab_pin.sym} 1800 1470 0 1 {name=l116 lab=VREF}
T {RV3 = 4 x RV} 1740 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1660 0 0 {name=CVREF w=26e-6 l=26e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 200 1630 0 1 {name=l117 lab=VREF}
C {devices/lab_pin.sym} 200 1690 0 1 {name=l118 lab=VSSO}
T {CVREF 1 pF: filters VREF} 140 1710 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1900 0 0 {name=CGF w=57e-6 l=57e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 200 1870 0 1 {name=l119 lab=GF}
C {devices/lab_pin.sym} 200 1930 0 1 {name=l120 lab=VSSO}
T {CGF about 5 pF: holds GF at AC ground from about 0.4 MHz up; GF = VG at DC (no gate current)} 140 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1900 0 0 {name=RH w=0.5e-6 l=7e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1870 0 1 {name=l121 lab=GF}
C {devices/lab_pin.sym} 600 1930 0 1 {name=l122 lab=G}
T {RH about 3.7k: with C2 and M1 input (about 0.38 pF) the high-pass corner near 110 MHz: its lead, about +35 deg at 149.3 MHz,} 540 1950 0 0 0.15 0.15 {}
T {cancels the pre-amp's and the stages' lags (review R2); rppd x cmim, so it rises at lowrc where ss_hot lags most (review R6)} 540 1964 0 0 0.15 0.15 {}
