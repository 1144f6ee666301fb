v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_preamp: regulated current-mirror pre-amplifier (AIN -> V1, gain -N x R1)} -300 -640 0 0 0.45 0.45 {}
T {Signal path top left, the V1 servo top right, the gate bias below. Labels carry the ports and the lines between stages.} -300 -585 0 0 0.22 0.22 {}
T {Signal path: M1 feeds AIN, the booster M2 regulates it, the mirror M3:M4 (1:5) with cascode MC drives R1} -300 -480 0 0 0.25 0.25 {}
T {V1 servo: MSA/MSB compare V1 with VR and steer I_B into M6's mirror (MP6R)} 2000 -480 0 0 0.25 0.25 {}
T {Gate bias, built locally from IB1 and IB2 and filtered (R4)} -300 620 0 0 0.25 0.25 {}
C {devices/ipin.sym} -250 -160 0 0 {name=p1 lab=AIN}
C {devices/opin.sym} 1700 -120 0 0 {name=p2 lab=V1}
C {devices/ipin.sym} -250 1000 0 0 {name=p3 lab=IB1}
C {devices/ipin.sym} 1100 1000 0 0 {name=p4 lab=IB2}
C {devices/iopin.sym} -300 -400 0 1 {name=p5 lab=VDDA}
C {devices/iopin.sym} -300 400 0 1 {name=p6 lab=VSSA}
N -300 -400 1550 -400 {}
N -300 400 1550 400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M1 l=0.3u w=12u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
N 20 -400 20 -280 {}
N 20 -250 20 -280 {}
N -20 -250 -80 -250 {}
C {devices/lab_pin.sym} -80 -250 0 0 {name=l1 lab=PBF}
N 20 -220 20 -160 {}
N -250 -160 20 -160 {}
N 20 -160 20 120 {}
N 20 -160 450 -160 {}
N 450 -160 450 -130 {}
T {M1: 9 units, 450 uA into AIN;
one device, no cascode (R3)} 110 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 -100 0 0 {name=M2 l=0.18u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 410 -100 370 -100 {}
C {devices/lab_pin.sym} 370 -100 0 0 {name=l2 lab=VB2}
N 450 -100 540 -100 {}
N 540 -100 540 -400 {}
N 450 -70 450 40 {}
T {M2: booster, common gate AIN -> G,
250 uA; gm2 sized for Re(Zin)
and zeta (R3)} 580 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 150 0 1 {name=M3 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 180 20 400 {}
N 20 150 20 180 {}
N 60 150 200 150 {}
N 200 150 200 40 {}
N 200 40 450 40 {}
C {devices/lab_wire.sym} 330 40 0 0 {name=l3 lab=G}
T {M3: input NMOS, 200 uA
(450 - 250 of M2)} 70 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 250 0 0 {name=M5 l=2u w=6u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
N 450 40 450 220 {}
N 450 280 450 400 {}
N 450 250 450 280 {}
N 410 250 370 250 {}
C {devices/lab_pin.sym} 370 250 0 0 {name=l4 lab=NBF}
T {M5: 5 long units, 250 uA load at G;
6 um wide: Vdsat about 0.35 V, not 0.43, at ff, 85 C,
code 1111, where G (Vgs of M3) is lowest} 540 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 250 0 0 {name=M4 l=0.13u w=16u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
N 450 40 780 40 {}
N 780 40 780 250 {}
N 780 250 860 250 {}
N 900 280 900 400 {}
N 900 250 900 280 {}
T {M4 = 5 x M3 (N = 5), 1 mA} 1010 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -20 0 0 {name=MC l=0.13u w=8u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
N 860 -20 840 -20 {}
C {devices/lab_pin.sym} 840 -20 0 0 {name=l5 lab=VCAS}
N 900 10 900 220 {}
N 900 -20 1000 -20 {}
C {devices/lab_pin.sym} 1000 -20 0 1 {name=l6 lab=VSSA}
C {devices/lab_wire.sym} 1150 130 0 0 {name=l7 lab=D4}
T {MC: cascode of M4, keeps Cgd(M4) Miller off G (R1);
carries I4 - I6 (120-190 uA)} 1010 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 -250 0 0 {name=R1 w=1u l=7.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 900 -400 900 -280 {}
N 900 -220 900 -120 {}
N 900 -120 900 -50 {}
N 900 -120 1700 -120 {}
T {R1: 7.5 squares of rppd; load of V1, gain -N x R1;
its DC current is (VDDA - VR)/R1 by the servo.
8.5 squares gave +1.2 dB but 2.5 deg more chain lag
and +4-6 Ohm at ELIN} 1010 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -250 0 0 {name=M6 l=0.25u w=8u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
N 1400 -400 1400 -280 {}
N 1400 -250 1400 -280 {}
N 1360 -250 1320 -250 {}
C {devices/lab_pin.sym} 1320 -250 0 0 {name=l8 lab=P6F}
N 1400 -220 1400 130 {}
N 1400 130 900 130 {}
T {M6: 16 x MP6R into D4, about 0.78 of I4;
V1 = VDDA - (I4 - I6) x R1; Vsd6 = VDDA - D4
(0.55 V or more); ng=2 shares drains, less C at D4} 1490 -340 0 0 0.15 0.15 {}
N 2000 -400 4000 -400 {}
N 2000 400 4000 400 {}
C {devices/lab_pin.sym} 2000 -400 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l10 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -250 0 0 {name=MPT l=0.3u w=11.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 -400 2120 -280 {}
N 2120 -250 2120 -280 {}
N 2080 -250 2040 -250 {}
C {devices/lab_pin.sym} 2040 -250 0 0 {name=l11 lab=IB2}
N 2120 -220 2120 220 {}
C {devices/lab_wire.sym} 2120 0 0 0 {name=l12 lab=NT}
T {MPT: 0.96 PMOS unit,
48 uA from IB2} 2230 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 250 0 1 {name=MNT l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 280 2120 400 {}
N 2120 250 2120 280 {}
N 2160 250 2200 250 {}
N 2200 250 2200 160 {}
N 2200 160 2120 160 {}
N 2200 250 2200 300 {}
N 2200 300 2680 300 {}
T {MNT: NMOS diode at 2 uA/um:
low Vdsat for the tail} 2230 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -250 0 0 {name=MDA l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2520 -400 2520 -280 {}
N 2520 -250 2520 -280 {}
N 2520 -220 2520 70 {}
N 2480 -250 2440 -250 {}
N 2440 -250 2440 -150 {}
N 2440 -150 2520 -150 {}
C {devices/lab_wire.sym} 2520 -50 0 0 {name=l13 lab=PDA}
T {MDA: diode load of MSA, a copy
of MP6R so both pair drains sit alike} 2560 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=MSA l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2480 100 2440 100 {}
C {devices/lab_pin.sym} 2440 100 0 0 {name=l14 lab=V1}
N 2520 100 2620 100 {}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l15 lab=VSSA}
N 2520 130 2520 180 {}
N 2520 180 2880 180 {}
C {devices/lab_wire.sym} 2600 180 0 0 {name=l16 lab=TL}
T {MSA: senses V1; small gate (1 um2)
on V1, narrow so its Vgs leaves
MSB 80 mV or more at ss_hot_lowrc} 2230 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 100 0 1 {name=MSB l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 100 2960 100 {}
C {devices/lab_pin.sym} 2960 100 0 1 {name=l17 lab=VR}
N 2880 100 2780 100 {}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l18 lab=VSSA}
N 2880 180 2880 130 {}
T {MSB: the VR side; its drain current I_B
adds to MP6R: V1 up -> I_B down -> I6 down
-> more current in R1 -> V1 down} 2960 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=MTT l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 330 2720 400 {}
N 2720 300 2720 330 {}
N 2720 270 2720 180 {}
T {MTT: 48 uA tail of the
servo pair (copy of MNT)} 2830 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -250 0 1 {name=MP6R l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2880 -400 2880 -280 {}
N 2880 -250 2880 -280 {}
N 2880 -220 2880 70 {}
N 2920 -250 2960 -250 {}
N 2960 -250 2960 -150 {}
N 2960 -150 2880 -150 {}
N 2880 -50 3270 -50 {}
T {MP6R: PMOS diode, unit of M6;
carries I4R + I_B} 2990 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 100 0 0 {name=MCR l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3270 -50 3270 70 {}
N 3230 100 3190 100 {}
C {devices/lab_pin.sym} 3190 100 0 0 {name=l19 lab=VCAS}
N 3270 100 3370 100 {}
C {devices/lab_pin.sym} 3370 100 0 1 {name=l20 lab=VSSA}
N 3270 130 3270 270 {}
C {devices/lab_wire.sym} 3270 200 0 0 {name=l21 lab=D4R}
T {MCR: at the density of MC,
so D4R = D4} 3300 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 300 0 0 {name=M4R l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3270 330 3270 400 {}
N 3270 300 3270 330 {}
N 3230 300 3190 300 {}
C {devices/lab_pin.sym} 3190 300 0 0 {name=l22 lab=G}
T {M4R: 1.5/160 of M4 (about 10 uA): I6 follows I4
over corners and codes; sized so the servo pair
sits near balance (I_B about half of 48 uA)} 3380 270 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3550 -20 0 0 {name=RF5 w=0.5u l=96u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 3270 -50 3550 -50 {}
C {devices/lab_wire.sym} 3420 -50 0 0 {name=l23 lab=P6}
N 3550 10 3550 100 {}
N 3550 100 3550 150 {}
C {devices/lab_pin.sym} 3550 150 0 1 {name=l24 lab=P6F}
T {RF5/MCF5: 0.1 us filter to VDDA: the servo's
one slow pole; M6 holds DC only} 3580 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 -250 0 0 {name=MCF5 l=0.5u w=40u ng=8 m=9 model=sg13_lv_pmos spiceprefix=X}
N 3770 -400 3770 -280 {}
N 3770 -280 3770 -250 {}
N 3770 -250 3770 -220 {}
N 3730 -250 3660 -250 {}
N 3660 -250 3660 100 {}
N 3660 100 3550 100 {}
T {MCF5: PMOS gate cap, 180 um2, 2 pF
(Vsg 0.49-0.56 V), as the cmim it replaces} 3860 -330 0 0 0.15 0.15 {}
N -300 700 4600 700 {}
N -300 1500 4600 1500 {}
C {devices/lab_pin.sym} -300 700 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} -300 1500 0 0 {name=l26 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=MPB1 l=0.3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 700 20 820 {}
N 20 850 20 820 {}
N 20 880 20 1000 {}
N -20 850 -60 850 {}
N -60 850 -60 940 {}
N -60 940 20 940 {}
N -250 1000 20 1000 {}
T {MPB1: PMOS diode for IB1 (50 uA), unit of M1} -250 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 250 1100 0 0 {name=RF1 w=0.5u l=200u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 20 1000 250 1000 {}
N 250 1000 250 1070 {}
N 250 1130 250 1200 {}
N 250 1200 460 1200 {}
N 460 1200 460 850 {}
N 460 850 480 850 {}
N 250 1200 250 1260 {}
C {devices/lab_pin.sym} 250 1260 0 1 {name=l27 lab=PBF}
T {RF1/MCF1: 0.2 us gate filter
(105 kOhm, 2 pF), to VDDA (R4)} 270 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 850 0 0 {name=MCF1 l=0.5u w=40u ng=8 m=9 model=sg13_lv_pmos spiceprefix=X}
N 520 700 520 820 {}
N 520 820 520 850 {}
N 520 850 520 880 {}
T {MCF1: PMOS gate cap, 180 um2, holds PBF to VDDA
(Vsg 0.5-0.6 V: inverted, 11-12 fF/um2); 2 pF as
the cmim it replaces (2.7 pF here raised the chain's
peaking 0.16 dB); L 0.5 um: at L 2 um the channel's
thermal noise added 1.1 pA/rtHz at AIN through M1} 540 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 850 0 0 {name=MPB2 l=0.3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1270 700 1270 820 {}
N 1270 850 1270 820 {}
N 1270 880 1270 1000 {}
N 1230 850 1200 850 {}
N 1200 850 1200 1000 {}
N 1100 1000 1270 1000 {}
T {MPB2: PMOS diode for IB2 (50 uA)} 1100 1040 0 0 0.15 0.15 {}
N 1270 1000 1450 1000 {}
N 1450 1000 1450 850 {}
N 1450 850 1530 850 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 850 0 0 {name=MPN l=0.3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1570 700 1570 820 {}
N 1570 850 1570 820 {}
N 1570 880 1570 1070 {}
T {MPN: 50 uA into the
NMOS diode MNB} 1660 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1100 0 0 {name=MNB l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1570 1130 1570 1500 {}
N 1570 1100 1570 1130 {}
N 1530 1100 1500 1100 {}
N 1500 1100 1500 1030 {}
N 1500 1030 1570 1030 {}
C {devices/lab_wire.sym} 1690 960 0 0 {name=l28 lab=NB}
T {MNB: NMOS diode, unit of M5 (M5's line only)} 1590 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1100 0 0 {name=RF2 w=0.5u l=200u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 1570 960 1800 960 {}
N 1800 960 1800 1070 {}
N 1800 1130 1800 1250 {}
N 1800 1250 1950 1250 {}
N 1950 1250 1950 1350 {}
N 1950 1350 2030 1350 {}
N 1950 1250 1950 1200 {}
C {devices/lab_pin.sym} 1950 1200 0 1 {name=l29 lab=NBF}
T {RF2/MCF2: 0.2 us
filter to VSSA} 1810 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 1350 0 0 {name=MCF2 l=0.5u w=40u ng=8 m=9 model=sg13_lv_nmos spiceprefix=X}
N 2070 1380 2070 1500 {}
N 2070 1380 2070 1350 {}
N 2070 1350 2070 1320 {}
T {MCF2: NMOS gate cap,
180 um2, 2 pF
(NBF 0.55-0.67 V)} 2160 1330 0 0 0.15 0.15 {}
N 2600 960 2600 1350 {}
N 2600 1350 2730 1350 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 850 0 0 {name=MT1 l=0.25u w=1.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2770 700 2770 820 {}
N 2770 850 2770 820 {}
N 2770 880 2770 975 {}
N 2770 975 2770 1070 {}
N 2770 975 2870 975 {}
C {devices/lab_pin.sym} 2870 975 0 1 {name=l30 lab=VR}
T {MT1: triode, its Vsd is the headroom
of M1 (Vdsat1 + margin)} 2890 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 1100 0 0 {name=M2R l=0.18u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2770 1100 2880 1100 {}
C {devices/lab_pin.sym} 2880 1100 0 1 {name=l31 lab=VDDA}
N 2770 1130 2770 1320 {}
N 2730 850 2700 850 {}
N 2700 850 2700 1220 {}
N 2730 1100 2700 1100 {}
N 2700 1220 2770 1220 {}
C {devices/lab_wire.sym} 2770 1290 0 0 {name=l32 lab=VBR}
T {M2R: replica of M2 at its density (2.1 uA/um),
source at VR, so VB2 = VR - Vsg(M2)
and AIN rests at VR} 2940 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 1350 0 0 {name=MNS l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2770 1380 2770 1500 {}
N 2770 1350 2770 1380 {}
T {MNS: 50 uA sink of the stack, on its own
diode MNBS: at ss, 85 C it runs near triode
(VBR 0.22-0.30 V), which holds AIN 8-30 mV
above VR and gives M2 its headroom} 2790 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3050 1300 0 0 {name=RF3 w=0.5u l=200u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 2770 1250 3050 1250 {}
N 3050 1250 3050 1270 {}
N 3050 1330 3050 1400 {}
N 3050 1400 3300 1400 {}
N 3050 1400 2990 1400 {}
C {devices/lab_pin.sym} 2990 1400 0 0 {name=l33 lab=VB2}
T {RF3/CF3: 0.2 us filter, to VSSA
(on VDDA it closed a supply loop)} 3150 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3300 1430 0 0 {name=CF3 w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
N 3300 1460 3300 1500 {}
T {CF3: stays cmim, 2 pF. VB2 is 0.23-0.53 V,
near threshold: an NMOS cap there swings
4.5-11.5 fF/um2 over the corners; 480 um2
cost 4.3 Ohm of Zin at ss_cold_highrc,
800 um2 cost 9 Ohm of least Re(Zin)
at ff_cold_lowrc (rin bench)} 3400 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 850 0 0 {name=MPC l=0.3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3770 700 3770 820 {}
N 3770 850 3770 820 {}
N 3730 850 3690 850 {}
C {devices/lab_pin.sym} 3690 850 0 0 {name=l34 lab=IB2}
N 3770 880 3770 1070 {}
C {devices/lab_wire.sym} 3770 930 0 0 {name=l35 lab=VCR}
T {MPC: 50 uA into the
cascode-bias stack} 3890 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 1100 0 0 {name=MNC l=0.13u w=11u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3770 1100 3870 1100 {}
C {devices/lab_pin.sym} 3870 1100 0 1 {name=l36 lab=VSSA}
N 3730 1100 3700 1100 {}
N 3700 1100 3700 980 {}
N 3700 980 3770 980 {}
N 3770 1130 3770 1320 {}
C {devices/lab_wire.sym} 3770 1230 0 0 {name=l37 lab=VCS}
T {MNC: replica of MC at
its density (4.5 uA/um)} 3900 1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 1350 0 0 {name=MT4 l=1u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3770 1380 3770 1500 {}
N 3770 1350 3770 1380 {}
N 3730 1350 3700 1350 {}
N 3700 1350 3700 1100 {}
T {MT4: triode; sets D4 (VCAS - Vgs of MC):
near M3's Vds (AIN) for M4/M3, but low
enough for MC at ff, 85 C, 1.08 V, code 1111:
0.72 um wide (0.5 um left MC 22 mV there;
at 0.7 um the startup bench's operating
point at ss_cold_highrc, code 1111, failed)} 3800 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4050 1100 0 0 {name=RF4 w=0.5u l=200u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 3770 980 4050 980 {}
N 4050 980 4050 1070 {}
N 4050 1130 4050 1250 {}
N 4050 1250 4200 1250 {}
N 4200 1250 4200 1350 {}
N 4200 1350 4280 1350 {}
N 4200 1250 4200 1200 {}
C {devices/lab_pin.sym} 4200 1200 0 1 {name=l38 lab=VCAS}
T {RF4/MCF4: 0.2 us
filter to VSSA} 4070 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 1350 0 0 {name=MCF4 l=0.5u w=40u ng=8 m=9 model=sg13_lv_nmos spiceprefix=X}
N 4320 1380 4320 1500 {}
N 4320 1380 4320 1350 {}
N 4320 1350 4320 1320 {}
T {MCF4: NMOS gate cap,
180 um2, 2 pF
(VCAS 0.93-1.03 V)} 4420 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 850 0 0 {name=MPNS l=0.3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 850 0 0 {name=l39 lab=IB2}
N 2300 850 2330 850 {}
N 2370 700 2370 820 {}
N 2370 850 2370 820 {}
N 2370 880 2370 1070 {}
T {MPNS: 50 uA into
the diode MNBS} 2400 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 1100 0 0 {name=MNBS l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2370 1130 2370 1500 {}
N 2370 1100 2370 1130 {}
N 2330 1100 2300 1100 {}
N 2300 1100 2300 1030 {}
N 2300 1030 2370 1030 {}
T {MNBS: NMOS diode,
unit of MNS} 2390 1170 0 0 0.15 0.15 {}
N 2370 960 2600 960 {}
C {devices/lab_wire.sym} 2490 960 0 0 {name=l40 lab=NBS}
