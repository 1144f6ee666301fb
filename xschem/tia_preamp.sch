v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_preamp: regulated current-mirror pre-amplifier (AIN -> V1, -N x R1)} -400 -400 0 0 0.3 0.3 {}
T {Drawn by xschem/draw/tia_preamp.py; rebuilt by running it (python3 xschem/draw/tia_preamp.py).} -400 -375 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB1 l=0.3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=IB1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {MPB1: PMOS diode for IB1 (50 uA), unit of M1} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RF1 w=0.5u l=200u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l5 lab=IB1}
C {devices/lab_pin.sym} 400 30 0 1 {name=l6 lab=PBF}
T {RF1/MCF1: 0.2 us gate filter (105 kOhm, 2 pF), to VDDA (R4)} 340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MCF1 l=0.5u w=40u ng=8 m=9 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l8 lab=PBF}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l8a lab=VDDA}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8b lab=VDDA}
T {MCF1: PMOS gate cap, 180 um2, holds PBF to VDDA (Vsg 0.5-0.6 V: inverted, 11-12 fF/um2);} 740 50 0 0 0.15 0.15 {}
T {2 pF as the cmim it replaces (2.7 pF here raised the chain's peaking 0.16 dB);} 740 64 0 0 0.15 0.15 {}
T {L 0.5 um: at L 2 um the channel's thermal noise added 1.1 pA/rtHz at AIN through M1} 740 78 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPB2 l=0.3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=IB2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=IB2}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDDA}
T {MPB2: PMOS diode for IB2 (50 uA)} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPN l=0.3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l13 lab=NB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=IB2}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 lab=VDDA}
T {MPN: 50 uA into the NMOS diode MNB} 1540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 lab=NB}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=VSSA}
T {MNB: NMOS diode, unit of M5} 1940 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RF2 w=0.5u l=200u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l21 lab=NB}
C {devices/lab_pin.sym} 0 330 0 1 {name=l22 lab=NBF}
T {RF2/MCF2: 0.2 us filter to VSSA} -60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MCF2 l=0.5u w=40u ng=8 m=9 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 380 300 0 0 {name=l24 lab=NBF}
C {devices/lab_pin.sym} 420 330 0 1 {name=l24a lab=VSSA}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24b lab=VSSA}
T {MCF2: NMOS gate cap, 180 um2, 2 pF (NBF 0.55-0.67 V)} 340 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MT1 l=0.25u w=1.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l25 lab=VR}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 lab=VBR}
C {devices/lab_pin.sym} 820 270 0 1 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 lab=VDDA}
T {MT1: triode, its Vsd is the headroom of M1 (Vdsat1 + margin)} 740 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M2R l=0.18u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l29 lab=VBR}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 lab=VBR}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l31 lab=VR}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 lab=VDDA}
T {M2R: replica of M2 at its density (2.1 uA/um), source at VR} 1140 350 0 0 0.15 0.15 {}
T {so VB2 = VR - Vsg(M2) and AIN rests at VR} 1140 364 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNS l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l33 lab=VBR}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l34 lab=NB}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l36 lab=VSSA}
T {MNS: 50 uA sink of the stack} 1540 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RF3 w=0.5u l=200u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l37 lab=VBR}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l38 lab=VB2}
T {RF3/CF3: 0.2 us filter, to VSSA (on VDDA it closed a supply loop)} 1940 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CF3 w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l39 lab=VB2}
C {devices/lab_pin.sym} 0 630 0 1 {name=l40 lab=VSSA}
T {CF3: stays cmim, 2 pF. VB2 is 0.23-0.53 V, near threshold: an NMOS cap there swings} -60 650 0 0 0.15 0.15 {}
T {4.5-11.5 fF/um2 over the corners; 480 um2 cost 4.3 Ohm of Zin at ss_cold_highrc,} -60 664 0 0 0.15 0.15 {}
T {800 um2 cost 9 Ohm of least Re(Zin) at ff_cold_lowrc (rin bench)} -60 678 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPC l=0.3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=l41 lab=VCR}
C {devices/lab_pin.sym} 380 600 0 0 {name=l42 lab=IB2}
C {devices/lab_pin.sym} 420 570 0 1 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 420 600 0 1 {name=l44 lab=VDDA}
T {MPC: 50 uA into the cascode-bias stack} 340 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNC l=0.13u w=11u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l45 lab=VCR}
C {devices/lab_pin.sym} 780 600 0 0 {name=l46 lab=VCR}
C {devices/lab_pin.sym} 820 630 0 1 {name=l47 lab=VCS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l48 lab=VSSA}
T {MNC: replica of MC at its density (4.5 uA/um)} 740 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MT4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l49 lab=VCS}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l50 lab=VCR}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l52 lab=VSSA}
T {MT4: triode; D4 at 0.38-0.51 V (run): nearer M3's Vds (AIN), so M4/M3 is 3.8-4.0, not 3.3-3.7} 1140 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=RF4 w=0.5u l=200u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l53 lab=VCR}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l54 lab=VCAS}
T {RF4/MCF4: 0.2 us filter to VSSA} 1540 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MCF4 l=0.5u w=40u ng=8 m=9 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l56 lab=VCAS}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l56a lab=VSSA}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l56b lab=VSSA}
T {MCF4: NMOS gate cap, 180 um2, 2 pF (VCAS 0.93-1.03 V)} 1940 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M4R l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l57 lab=D4R}
C {devices/lab_pin.sym} -20 900 0 0 {name=l58 lab=G}
C {devices/lab_pin.sym} 20 930 0 1 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 20 900 0 1 {name=l60 lab=VSSA}
T {M4R: 1.5/160 of M4 (about 10 uA): I6 follows I4 over corners and codes;} -60 950 0 0 0.15 0.15 {}
T {sized so the servo pair sits near balance (I_B about half of 48 uA)} -60 964 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MCR l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l61 lab=P6}
C {devices/lab_pin.sym} 380 900 0 0 {name=l62 lab=VCAS}
C {devices/lab_pin.sym} 420 930 0 1 {name=l63 lab=D4R}
C {devices/lab_pin.sym} 420 900 0 1 {name=l64 lab=VSSA}
T {MCR: at the density of MC, so D4R = D4} 340 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MP6R l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 1 {name=l65 lab=P6}
C {devices/lab_pin.sym} 780 900 0 0 {name=l66 lab=P6}
C {devices/lab_pin.sym} 820 870 0 1 {name=l67 lab=VDDA}
C {devices/lab_pin.sym} 820 900 0 1 {name=l68 lab=VDDA}
T {MP6R: PMOS diode, unit of M6; carries I4R + I_B} 740 950 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RF5 w=0.5u l=96u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l69 lab=P6}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l70 lab=P6F}
T {RF5/MCF5: 0.1 us filter to VDDA: the servo's one slow pole; M6 holds DC only} 1140 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MCF5 l=0.5u w=40u ng=8 m=9 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l71 lab=VDDA}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l72 lab=P6F}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l72a lab=VDDA}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l72b lab=VDDA}
T {MCF5: PMOS gate cap, 180 um2, 2 pF (Vsg 0.49-0.56 V), as the cmim it replaces} 1540 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MPT l=0.3u w=11.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l73 lab=NT}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l74 lab=IB2}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l75 lab=VDDA}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l76 lab=VDDA}
T {MPT: 0.96 PMOS unit, 48 uA from IB2} 1940 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNT l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l77 lab=NT}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l78 lab=NT}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l79 lab=VSSA}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l80 lab=VSSA}
T {MNT: NMOS diode at 2 uA/um: low Vdsat for the tail} -60 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MTT l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l81 lab=TL}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l82 lab=NT}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l84 lab=VSSA}
T {MTT: 48 uA tail of the servo pair (copy of MNT)} 340 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MSA l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l85 lab=PDA}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l86 lab=V1}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l87 lab=TL}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l88 lab=VSSA}
T {MSA: senses V1; small gate (1 um2) on V1, narrow so its Vgs} 740 1250 0 0 0.15 0.15 {}
T {leaves MSB 80 mV or more at ss_hot_lowrc} 740 1264 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MSB l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l89 lab=P6}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l90 lab=VR}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l91 lab=TL}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l92 lab=VSSA}
T {MSB: the VR side; its drain current I_B adds to MP6R: V1 up -> I_B down} 1140 1250 0 0 0.15 0.15 {}
T {-> I6 down -> more current in R1 -> V1 down} 1140 1264 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MDA l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l93 lab=PDA}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l94 lab=PDA}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l95 lab=VDDA}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l96 lab=VDDA}
T {MDA: diode load of MSA, a copy of MP6R so both pair drains sit alike} 1540 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M1 l=0.3u w=12u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l97 lab=AIN}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l98 lab=PBF}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l99 lab=VDDA}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l100 lab=VDDA}
T {M1: 9 units, 450 uA into AIN; one device, no cascode (R3)} 1940 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M3 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l101 lab=AIN}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l102 lab=G}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l103 lab=VSSA}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l104 lab=VSSA}
T {M3: input NMOS, 200 uA (450 - 250 of M2)} -60 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=M2 l=0.18u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l105 lab=G}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l106 lab=VB2}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l107 lab=AIN}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l108 lab=VDDA}
T {M2: booster, common gate AIN -> G, 250 uA; gm2 sized for Re{Zin} and zeta (R3)} 340 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M5 l=2u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l109 lab=G}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l110 lab=NBF}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l111 lab=VSSA}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l112 lab=VSSA}
T {M5: 5 long units, 250 uA load at G} 740 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M4 l=0.13u w=16u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l113 lab=D4}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l114 lab=G}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l115 lab=VSSA}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l116 lab=VSSA}
T {M4 = 5 x M3 (N = 5), 1 mA} 1140 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MC l=0.13u w=8u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l117 lab=V1}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l118 lab=VCAS}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l119 lab=D4}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l120 lab=VSSA}
T {MC: cascode of M4, keeps Cgd(M4) Miller off G (R1); carries I4 - I6 (120-190 uA)} 1540 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1500 0 0 {name=R1 w=1u l=7.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 1470 0 1 {name=l121 lab=VDDA}
C {devices/lab_pin.sym} 2000 1530 0 1 {name=l122 lab=V1}
T {R1: 7.5 squares of rppd; load of V1, gain -N x R1; its DC current is (VDDA - VR)/R1} 1940 1550 0 0 0.15 0.15 {}
T {by the servo. 8.5 squares gave +1.2 dB but 2.5 deg more chain lag and +4-6 Ohm at ELIN} 1940 1564 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M6 l=0.25u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l123 lab=D4}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l124 lab=P6F}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l125 lab=VDDA}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l126 lab=VDDA}
T {M6: 16 x MP6R into D4, about 0.78 of I4; V1 = VDDA - (I4 - I6) x R1} -60 1850 0 0 0.15 0.15 {}
T {Vsd6 = VDDA - D4 (0.55 V or more); ng=2 shares drains, less C at D4} -60 1864 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=AIN}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=V1}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=IB1}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=IB2}
C {devices/iopin.sym} -400 -20 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VSSA}
