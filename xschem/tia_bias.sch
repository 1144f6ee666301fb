v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_bias: trimmed master current and seven cascoded current sinks} -760 0 0 0 0.4 0.4 {}
T {Bias: IREF 50 uA into the NMOS cascode diode MRC over MR0. I_M = 50 uA x (0.64 + 0.04 C + 0.005 F) from
a fixed leg and 15 + 15 thermometer unit legs, each leg with its own switch, summed through MCS
into MPM; MPC turns I_M into the output reference MO0/MOC; seven cascoded sinks IPA1..IBF2 and IAL copy it 1:1, ICH1 1.2:1.
Trim legs are built of one 0.5 x 2 um unit; the output mirror is wide-swing, its cascodes biased by VCN from MB.
MC[14:0], MSC[14:0], MF[14:0], MSF[14:0] are bus instances of 15 legs each (netlisted XMC[14] .. XMC[0]).} -760 50 0 0 0.2 0.2 {}
T {cascode bias} -460 240 0 0 0.3 0.3 {}
T {reference} 60 240 0 0 0.3 0.3 {}
T {trim DAC: fixed, coarse and fine legs} 380 240 0 0 0.3 0.3 {}
T {sum and output reference} 1300 240 0 0 0.3 0.3 {}
T {cascoded sinks, copies of I_M (1:1, ICH1 1.2:1; IAL: the amplitude loop)} 1760 240 0 0 0.3 0.3 {}
T {trim code from tia_ctrl
(thermometer; CTH coarse,
FTH fine)} -760 330 0 0 0.2 0.2 {}
C {devices/ipin.sym} 60 520 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -720 400 0 0 {name=p2 lab=CTH[14]}
C {devices/ipin.sym} -720 420 0 0 {name=p3 lab=CTH[13]}
C {devices/ipin.sym} -720 440 0 0 {name=p4 lab=CTH[12]}
C {devices/ipin.sym} -720 460 0 0 {name=p5 lab=CTH[11]}
C {devices/ipin.sym} -720 480 0 0 {name=p6 lab=CTH[10]}
C {devices/ipin.sym} -720 500 0 0 {name=p7 lab=CTH[9]}
C {devices/ipin.sym} -720 520 0 0 {name=p8 lab=CTH[8]}
C {devices/ipin.sym} -720 540 0 0 {name=p9 lab=CTH[7]}
C {devices/ipin.sym} -720 560 0 0 {name=p10 lab=CTH[6]}
C {devices/ipin.sym} -720 580 0 0 {name=p11 lab=CTH[5]}
C {devices/ipin.sym} -720 600 0 0 {name=p12 lab=CTH[4]}
C {devices/ipin.sym} -720 620 0 0 {name=p13 lab=CTH[3]}
C {devices/ipin.sym} -720 640 0 0 {name=p14 lab=CTH[2]}
C {devices/ipin.sym} -720 660 0 0 {name=p15 lab=CTH[1]}
C {devices/ipin.sym} -720 680 0 0 {name=p16 lab=CTH[0]}
C {devices/ipin.sym} -560 400 0 0 {name=p17 lab=FTH[14]}
C {devices/ipin.sym} -560 420 0 0 {name=p18 lab=FTH[13]}
C {devices/ipin.sym} -560 440 0 0 {name=p19 lab=FTH[12]}
C {devices/ipin.sym} -560 460 0 0 {name=p20 lab=FTH[11]}
C {devices/ipin.sym} -560 480 0 0 {name=p21 lab=FTH[10]}
C {devices/ipin.sym} -560 500 0 0 {name=p22 lab=FTH[9]}
C {devices/ipin.sym} -560 520 0 0 {name=p23 lab=FTH[8]}
C {devices/ipin.sym} -560 540 0 0 {name=p24 lab=FTH[7]}
C {devices/ipin.sym} -560 560 0 0 {name=p25 lab=FTH[6]}
C {devices/ipin.sym} -560 580 0 0 {name=p26 lab=FTH[5]}
C {devices/ipin.sym} -560 600 0 0 {name=p27 lab=FTH[4]}
C {devices/ipin.sym} -560 620 0 0 {name=p28 lab=FTH[3]}
C {devices/ipin.sym} -560 640 0 0 {name=p29 lab=FTH[2]}
C {devices/ipin.sym} -560 660 0 0 {name=p30 lab=FTH[1]}
C {devices/ipin.sym} -560 680 0 0 {name=p31 lab=FTH[0]}
C {devices/opin.sym} 1820 420 3 0 {name=p32 lab=IPA1}
C {devices/opin.sym} 2120 420 3 0 {name=p33 lab=IPA2}
C {devices/opin.sym} 2420 420 3 0 {name=p34 lab=ICH1}
C {devices/opin.sym} 2720 420 3 0 {name=p35 lab=ICH2}
C {devices/opin.sym} 3020 420 3 0 {name=p36 lab=IBF1}
C {devices/opin.sym} 3320 420 3 0 {name=p37 lab=IBF2}
C {devices/opin.sym} 3620 420 3 0 {name=p40 lab=IAL}
C {devices/iopin.sym} -480 300 0 1 {name=p38 lab=VDDA}
C {devices/iopin.sym} -480 700 0 1 {name=p39 lab=VSSA}
N -480 300 3420 300 {}
N -480 700 3420 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 670 0 0 {name=MLB l=2u w=10u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -420 670 0 0 {name=l1 lab=VGN}
N -380 670 -360 670 {}
N -360 670 -360 700 {}
T {MLB 20 units = 5 uA
for the cascode bias} -470 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 330 0 1 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -380 330 -400 330 {}
N -400 330 -400 300 {}
T {MPB diode} -460 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 330 0 0 {name=MPB2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -240 330 -220 330 {}
N -220 330 -220 300 {}
T {MPB2 5 uA into MB} -230 380 0 0 0.15 0.15 {}
N -340 330 -310 330 {}
N -310 330 -280 330 {}
N -380 360 -380 400 {}
N -380 400 -310 400 {}
N -310 400 -310 330 {}
N -380 400 -380 640 {}
C {devices/lab_wire.sym} -380 520 0 0 {name=l2 lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 670 0 1 {name=MB l=3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -240 670 -260 670 {}
N -260 670 -260 700 {}
N -240 360 -240 600 {}
N -240 600 -240 640 {}
N -240 600 -180 600 {}
N -180 600 -180 670 {}
N -180 670 -200 670 {}
N -180 600 -120 600 {}
C {devices/lab_pin.sym} -120 600 0 1 {name=l3 lab=VCN}
T {MB narrow long diode:
VCN = Vgs(MOC) + Vds of
the output mirror devices} -170 620 0 0 0.15 0.15 {}
N 60 520 160 520 {}
N 160 520 220 520 {}
N 220 520 220 550 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 580 0 0 {name=MRC l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 580 160 580 {}
N 160 580 160 520 {}
N 220 580 240 580 {}
N 240 580 240 640 {}
T {MRC top of the cascode diode:
IREF node = Vgs(MR0) + Vgs(MRC)
biases MCS} 60 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MR0 l=2u w=100u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 640 160 640 {}
N 160 640 160 610 {}
N 160 610 220 610 {}
N 220 670 220 700 {}
N 220 640 240 640 {}
N 240 640 240 700 {}
T {MR0 reference diode, 200 unit
fingers 0.5/2 um = 50 uA,
0.25 uA per unit} 60 720 0 0 0.15 0.15 {}
N 220 610 400 610 {}
N 400 610 720 610 {}
N 720 610 1040 610 {}
C {devices/lab_wire.sym} 330 610 0 0 {name=l4 lab=VGN}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 530 0 0 {name=MSFX l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 530 0 0 {name=l5 lab=VDDA}
N 440 530 460 530 {}
N 460 530 460 670 {}
N 440 500 440 460 {}
N 440 560 440 640 {}
C {devices/lab_wire.sym} 440 590 0 0 {name=l6 lab=DFX}
T {MSFX always-on switch,
W in proportion to the
leg: equal drops} 500 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 670 0 0 {name=MFX l=2u w=64u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 610 400 670 {}
N 440 670 460 670 {}
N 460 670 460 700 {}
T {MFX fixed leg,
128 units = 64 %} 500 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 530 0 0 {name=MSC[14:0] l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 530 0 0 {name=l7 lab=CTH[14:0]}
N 760 530 780 530 {}
N 780 530 780 670 {}
N 760 500 760 460 {}
N 760 560 760 640 {}
C {devices/lab_wire.sym} 760 590 0 0 {name=l8 lab=DC[14:0]}
T {MSC switches,
on when CTH high} 820 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 670 0 0 {name=MC[14:0] l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 610 720 670 {}
N 760 670 780 670 {}
N 780 670 780 700 {}
T {MC coarse legs,
8 units = 4 % each} 820 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 530 0 0 {name=MSF[14:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 530 0 0 {name=l9 lab=FTH[14:0]}
N 1080 530 1100 530 {}
N 1100 530 1100 670 {}
N 1080 500 1080 460 {}
N 1080 560 1080 640 {}
C {devices/lab_wire.sym} 1080 590 0 0 {name=l10 lab=DF[14:0]}
T {MSF switches,
on when FTH high} 1140 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 670 0 0 {name=MF[14:0] l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1040 610 1040 670 {}
N 1080 670 1100 670 {}
N 1100 670 1100 700 {}
T {MF fine legs,
1 unit = 0.5 % each} 1140 640 0 0 0.15 0.15 {}
N 440 460 760 460 {}
N 760 460 1080 460 {}
N 1080 460 1420 460 {}
C {devices/lab_wire.sym} 1250 460 0 0 {name=l11 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 430 0 0 {name=MCS l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 430 0 0 {name=l12 lab=IREF}
N 1420 430 1440 430 {}
N 1440 430 1440 700 {}
T {MCS common cascode, as MRC:
X = Vgs(MR0), every leg
at the Vds of MR0} 1240 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 330 0 1 {name=MPM l=2u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 330 1400 330 {}
N 1400 330 1400 300 {}
N 1420 360 1420 380 {}
N 1420 380 1490 380 {}
N 1490 380 1490 330 {}
N 1420 380 1420 400 {}
C {devices/lab_wire.sym} 1420 390 0 0 {name=l13 lab=SUM}
T {MPM diode carries I_M;
wide so SUM stays high
enough for MCS at ss} 1240 320 0 0 0.15 0.15 {}
N 1460 330 1490 330 {}
N 1490 330 1520 330 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 330 0 0 {name=MPC l=2u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1560 330 1580 330 {}
N 1580 330 1580 300 {}
T {MPC copy of I_M into
the output reference} 1620 380 0 0 0.15 0.15 {}
N 1560 360 1560 440 {}
N 1560 440 1560 500 {}
C {devices/lab_wire.sym} 1560 420 0 0 {name=l14 lab=VGO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 530 0 1 {name=MOC l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1600 530 1620 530 {}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l15 lab=VCN}
N 1560 530 1540 530 {}
N 1540 530 1540 670 {}
N 1560 560 1560 640 {}
C {devices/lab_wire.sym} 1560 590 0 0 {name=l16 lab=YO}
T {MOC cascode of the
output reference diode} 1470 730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 670 0 1 {name=MO0 l=2u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1560 670 1540 670 {}
N 1540 670 1540 700 {}
N 1560 440 1680 440 {}
N 1680 440 1680 610 {}
N 1680 610 1680 670 {}
N 1680 670 1600 670 {}
T {MO0 output reference 60/2 um,
1.7x the unit density: Vgs above
Vds + Vdsat(MOC)} 1470 760 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l17 lab=VCN}
N 1720 470 1780 470 {}
N 1780 470 2080 470 {}
N 2080 470 2380 470 {}
N 2380 470 2680 470 {}
N 2680 470 2980 470 {}
N 2980 470 3280 470 {}
N 1680 610 1780 610 {}
N 1780 610 2080 610 {}
N 2080 610 2380 610 {}
N 2380 610 2680 610 {}
N 2680 610 2980 610 {}
N 2980 610 3280 610 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 530 0 0 {name=MOC_IPA1 l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 670 0 0 {name=MO_IPA1 l=2u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 420 1820 500 {}
N 1820 560 1820 640 {}
C {devices/lab_wire.sym} 1820 590 0 0 {name=l18 lab=Y_IPA1}
N 1780 470 1780 530 {}
N 1780 610 1780 670 {}
N 1820 530 1840 530 {}
N 1840 530 1840 670 {}
N 1820 670 1840 670 {}
N 1840 670 1840 700 {}
T {MOC_IPA1 cascode: sink
holds from 0.35 V to VDDA} 1890 575 0 0 0.15 0.15 {}
T {MO_IPA1 1:1 copy of I_M} 1880 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 530 0 0 {name=MOC_IPA2 l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 670 0 0 {name=MO_IPA2 l=2u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 420 2120 500 {}
N 2120 560 2120 640 {}
C {devices/lab_wire.sym} 2120 590 0 0 {name=l19 lab=Y_IPA2}
N 2080 470 2080 530 {}
N 2080 610 2080 670 {}
N 2120 530 2140 530 {}
N 2140 530 2140 670 {}
N 2120 670 2140 670 {}
N 2140 670 2140 700 {}
T {MOC_IPA2 cascode: sink
holds from 0.35 V to VDDA} 2190 575 0 0 0.15 0.15 {}
T {MO_IPA2 1:1 copy of I_M} 2180 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 530 0 0 {name=MOC_ICH1 l=1u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 670 0 0 {name=MO_ICH1 l=2u w=72u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 420 2420 500 {}
N 2420 560 2420 640 {}
C {devices/lab_wire.sym} 2420 590 0 0 {name=l20 lab=Y_ICH1}
N 2380 470 2380 530 {}
N 2380 610 2380 670 {}
N 2420 530 2440 530 {}
N 2440 530 2440 670 {}
N 2420 670 2440 670 {}
N 2440 670 2440 700 {}
T {MOC_ICH1 cascode: sink
holds from 0.35 V to VDDA} 2490 575 0 0 0.15 0.15 {}
T {MO_ICH1 1.2:1 copy of I_M
(36 fingers against 30):
a faster Cherry-Hooper} 2480 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 530 0 0 {name=MOC_ICH2 l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 670 0 0 {name=MO_ICH2 l=2u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 420 2720 500 {}
N 2720 560 2720 640 {}
C {devices/lab_wire.sym} 2720 590 0 0 {name=l21 lab=Y_ICH2}
N 2680 470 2680 530 {}
N 2680 610 2680 670 {}
N 2720 530 2740 530 {}
N 2740 530 2740 670 {}
N 2720 670 2740 670 {}
N 2740 670 2740 700 {}
T {MOC_ICH2 cascode: sink
holds from 0.35 V to VDDA} 2790 575 0 0 0.15 0.15 {}
T {MO_ICH2 1:1 copy of I_M} 2780 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 530 0 0 {name=MOC_IBF1 l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 670 0 0 {name=MO_IBF1 l=2u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 420 3020 500 {}
N 3020 560 3020 640 {}
C {devices/lab_wire.sym} 3020 590 0 0 {name=l22 lab=Y_IBF1}
N 2980 470 2980 530 {}
N 2980 610 2980 670 {}
N 3020 530 3040 530 {}
N 3040 530 3040 670 {}
N 3020 670 3040 670 {}
N 3040 670 3040 700 {}
T {MOC_IBF1 cascode: sink
holds from 0.35 V to VDDA} 3090 575 0 0 0.15 0.15 {}
T {MO_IBF1 1:1 copy of I_M} 3080 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 530 0 0 {name=MOC_IBF2 l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 670 0 0 {name=MO_IBF2 l=2u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3320 420 3320 500 {}
N 3320 560 3320 640 {}
C {devices/lab_wire.sym} 3320 590 0 0 {name=l23 lab=Y_IBF2}
N 3280 470 3280 530 {}
N 3280 610 3280 670 {}
N 3320 530 3340 530 {}
N 3340 530 3340 670 {}
N 3320 670 3340 670 {}
N 3340 670 3340 700 {}
T {MOC_IBF2 cascode: sink
holds from 0.35 V to VDDA} 3390 575 0 0 0.15 0.15 {}
T {MO_IBF2 1:1 copy of I_M} 3380 640 0 0 0.15 0.15 {}
N 3280 470 3580 470 {}
N 3280 610 3580 610 {}
N 3420 700 3720 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 530 0 0 {name=MOC_IAL l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 670 0 0 {name=MO_IAL l=2u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 420 3620 500 {}
N 3620 560 3620 640 {}
C {devices/lab_wire.sym} 3620 590 0 0 {name=l40 lab=Y_IAL}
N 3580 470 3580 530 {}
N 3580 610 3580 670 {}
N 3620 530 3640 530 {}
N 3640 530 3640 670 {}
N 3620 670 3640 670 {}
N 3640 670 3640 700 {}
T {MOC_IAL cascode: sink
holds from 0.35 V to VDDO} 3690 575 0 0 0.15 0.15 {}
T {MO_IAL 1:1 copy of I_M:
the amplitude loop's bias
(tia_alc, VDDO domain)} 3680 640 0 0 0.15 0.15 {}
T {wire loads (estimated until the block is drawn)} -460 770 0 0 0.3 0.3 {}
T {cap_cpara to VSSA on every net: C = 0.1 fF per um of planned route, the route being the half-perimeter of the box around the devices
the net joins, 2 fF at least; a port gets its in-block part here (tia_top adds the routes between blocks). VSSA itself gets none.
Planned floor plan (um, x right, y up, about 175 x 60): output columns MO0/MOC and the six MO/MOC copies, 25 wide each (ICH1's 30), y 0-15;
NMOS unit array (MR0, MFX interleaved low; MLB at the right edge; MC legs as 4 x 2 groups and MF units in the top rows under
their switches; unit 0.5/2 um = 2.5 x 1.5) x 0-60, y 15-47; switch row y 47-51; MRC, MCS, MB y 51-54; MPM, MPC, MPB, MPB2 y 54-60.} -460 805 0 0 0.2 0.2 {}
N -480 700 -480 1000 {}
N -480 1000 2300 1000 {}
N -480 1000 -480 1250 {}
N -480 1250 2800 1250 {}
C {sg13g2_pr/cap_cpara.sym} -400 970 0 0 {name=CW_IREF model=cparasitic C=2.6f spiceprefix=X}
N -400 940 -400 920 {}
C {devices/lab_pin.sym} -400 920 0 0 {name=lw1 lab=IREF}
T {25.5 um} -430 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -180 970 0 0 {name=CW_VGN model=cparasitic C=9.9f spiceprefix=X}
N -180 940 -180 920 {}
C {devices/lab_pin.sym} -180 920 0 0 {name=lw2 lab=VGN}
T {99 um} -210 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 40 970 0 0 {name=CW_PB model=cparasitic C=7.2f spiceprefix=X}
N 40 940 40 920 {}
C {devices/lab_pin.sym} 40 920 0 0 {name=lw3 lab=PB}
T {72 um} 10 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 970 0 0 {name=CW_VCN model=cparasitic C=22.6f spiceprefix=X}
N 260 940 260 920 {}
C {devices/lab_pin.sym} 260 920 0 0 {name=lw4 lab=VCN}
T {226 um} 230 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 480 970 0 0 {name=CW_CTH[14:0] model=cparasitic C=2f spiceprefix=X}
N 480 940 480 920 {}
C {devices/lab_pin.sym} 480 920 0 0 {name=lw5 lab=CTH[14:0]}
T {5 um each (one gate): 2 fF floor} 450 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 970 0 0 {name=CW_FTH[14:0] model=cparasitic C=2f spiceprefix=X}
N 700 940 700 920 {}
C {devices/lab_pin.sym} 700 920 0 0 {name=lw6 lab=FTH[14:0]}
T {3 um each (one gate): 2 fF floor} 670 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 920 970 0 0 {name=CW_DFX model=cparasitic C=9.6f spiceprefix=X}
N 920 940 920 920 {}
C {devices/lab_pin.sym} 920 920 0 0 {name=lw7 lab=DFX}
T {96 um} 890 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1140 970 0 0 {name=CW_DC[14:0] model=cparasitic C=2f spiceprefix=X}
N 1140 940 1140 920 {}
C {devices/lab_pin.sym} 1140 920 0 0 {name=lw8 lab=DC[14:0]}
T {17 um each: 2 fF floor} 1110 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 970 0 0 {name=CW_DF[14:0] model=cparasitic C=2f spiceprefix=X}
N 1360 940 1360 920 {}
C {devices/lab_pin.sym} 1360 920 0 0 {name=lw9 lab=DF[14:0]}
T {7 um each: 2 fF floor} 1330 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1580 970 0 0 {name=CW_X model=cparasitic C=7.1f spiceprefix=X}
N 1580 940 1580 920 {}
C {devices/lab_pin.sym} 1580 920 0 0 {name=lw10 lab=X}
T {71 um} 1550 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 970 0 0 {name=CW_SUM model=cparasitic C=8.5f spiceprefix=X}
N 1800 940 1800 920 {}
C {devices/lab_pin.sym} 1800 920 0 0 {name=lw11 lab=SUM}
T {85 um} 1770 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2020 970 0 0 {name=CW_VGO model=cparasitic C=23.5f spiceprefix=X}
N 2020 940 2020 920 {}
C {devices/lab_pin.sym} 2020 920 0 0 {name=lw12 lab=VGO}
T {235 um} 1990 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2240 970 0 0 {name=CW_YO model=cparasitic C=4f spiceprefix=X}
N 2240 940 2240 920 {}
C {devices/lab_pin.sym} 2240 920 0 0 {name=lw13 lab=YO}
T {40 um} 2210 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -400 1220 0 0 {name=CW_Y_IPA1 model=cparasitic C=4f spiceprefix=X}
N -400 1190 -400 1170 {}
C {devices/lab_pin.sym} -400 1170 0 0 {name=lw14 lab=Y_IPA1}
T {40 um} -430 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -180 1220 0 0 {name=CW_Y_IPA2 model=cparasitic C=4f spiceprefix=X}
N -180 1190 -180 1170 {}
C {devices/lab_pin.sym} -180 1170 0 0 {name=lw15 lab=Y_IPA2}
T {40 um} -210 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 40 1220 0 0 {name=CW_Y_ICH1 model=cparasitic C=4f spiceprefix=X}
N 40 1190 40 1170 {}
C {devices/lab_pin.sym} 40 1170 0 0 {name=lw16 lab=Y_ICH1}
T {40 um} 10 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 1220 0 0 {name=CW_Y_ICH2 model=cparasitic C=4f spiceprefix=X}
N 260 1190 260 1170 {}
C {devices/lab_pin.sym} 260 1170 0 0 {name=lw17 lab=Y_ICH2}
T {40 um} 230 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 480 1220 0 0 {name=CW_Y_IBF1 model=cparasitic C=4f spiceprefix=X}
N 480 1190 480 1170 {}
C {devices/lab_pin.sym} 480 1170 0 0 {name=lw18 lab=Y_IBF1}
T {40 um} 450 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 1220 0 0 {name=CW_Y_IBF2 model=cparasitic C=4f spiceprefix=X}
N 700 1190 700 1170 {}
C {devices/lab_pin.sym} 700 1170 0 0 {name=lw19 lab=Y_IBF2}
T {40 um} 670 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 920 1220 0 0 {name=CW_IPA1 model=cparasitic C=2.2f spiceprefix=X}
N 920 1190 920 1170 {}
C {devices/lab_pin.sym} 920 1170 0 0 {name=lw20 lab=IPA1}
T {22 um in block} 890 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1140 1220 0 0 {name=CW_IPA2 model=cparasitic C=2.2f spiceprefix=X}
N 1140 1190 1140 1170 {}
C {devices/lab_pin.sym} 1140 1170 0 0 {name=lw21 lab=IPA2}
T {22 um in block} 1110 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 1220 0 0 {name=CW_ICH1 model=cparasitic C=2.2f spiceprefix=X}
N 1360 1190 1360 1170 {}
C {devices/lab_pin.sym} 1360 1170 0 0 {name=lw22 lab=ICH1}
T {22 um in block} 1330 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1580 1220 0 0 {name=CW_ICH2 model=cparasitic C=2.2f spiceprefix=X}
N 1580 1190 1580 1170 {}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=lw23 lab=ICH2}
T {22 um in block} 1550 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1220 0 0 {name=CW_IBF1 model=cparasitic C=2.2f spiceprefix=X}
N 1800 1190 1800 1170 {}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=lw24 lab=IBF1}
T {22 um in block} 1770 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2020 1220 0 0 {name=CW_IBF2 model=cparasitic C=2.2f spiceprefix=X}
N 2020 1190 2020 1170 {}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=lw25 lab=IBF2}
T {22 um in block} 1990 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2240 1220 0 0 {name=CW_VDDA model=cparasitic C=23.5f spiceprefix=X}
N 2240 1190 2240 1170 {}
C {devices/lab_pin.sym} 2240 1170 0 0 {name=lw26 lab=VDDA}
T {235 um} 2210 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2460 1220 0 0 {name=CW_Y_IAL model=cparasitic C=4f spiceprefix=X}
N 2460 1190 2460 1170 {}
C {devices/lab_pin.sym} 2460 1170 0 0 {name=lw40 lab=Y_IAL}
T {40 um} 2430 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2680 1220 0 0 {name=CW_IAL model=cparasitic C=2.2f spiceprefix=X}
N 2680 1190 2680 1170 {}
C {devices/lab_pin.sym} 2680 1170 0 0 {name=lw41 lab=IAL}
T {22 um in block} 2650 1270 0 0 0.15 0.15 {}
