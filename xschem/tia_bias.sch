v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_bias: trimmed master current and six cascoded current sinks} -200 -320 0 0 0.4 0.4 {}
T {Bias: IREF 50 uA into the NMOS cascode diode MRC over MR0. I_M = 50 uA x (0.64 + 0.04 C + 0.005 F) from} -200 -280 0 0 0.2 0.2 {}
T {a fixed leg and 15 + 15 thermometer unit legs, each its own instance with its own switch, summed through MCS} -200 -260 0 0 0.2 0.2 {}
T {into MPM; MPC turns I_M into the output reference MO0/MOC; six cascoded sinks IPA1..IBF2 copy it 1:1.} -200 -240 0 0 0.2 0.2 {}
T {Trim legs are built of one 0.5 x 2 um unit; the output mirror is wide-swing, its cascodes biased by VCN from MB.} -200 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 60 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=CTH14}
C {devices/iopin.sym} -200 100 0 0 {name=p3 lab=CTH13}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=CTH12}
C {devices/iopin.sym} -200 140 0 0 {name=p5 lab=CTH11}
C {devices/iopin.sym} -200 160 0 0 {name=p6 lab=CTH10}
C {devices/iopin.sym} -200 180 0 0 {name=p7 lab=CTH9}
C {devices/iopin.sym} -200 200 0 0 {name=p8 lab=CTH8}
C {devices/iopin.sym} -200 220 0 0 {name=p9 lab=CTH7}
C {devices/iopin.sym} -200 240 0 0 {name=p10 lab=CTH6}
C {devices/iopin.sym} -200 260 0 0 {name=p11 lab=CTH5}
C {devices/iopin.sym} -200 280 0 0 {name=p12 lab=CTH4}
C {devices/iopin.sym} -200 300 0 0 {name=p13 lab=CTH3}
C {devices/iopin.sym} -200 320 0 0 {name=p14 lab=CTH2}
C {devices/iopin.sym} -200 340 0 0 {name=p15 lab=CTH1}
C {devices/iopin.sym} -200 360 0 0 {name=p16 lab=CTH0}
C {devices/iopin.sym} -200 380 0 0 {name=p17 lab=FTH14}
C {devices/iopin.sym} -200 400 0 0 {name=p18 lab=FTH13}
C {devices/iopin.sym} -200 420 0 0 {name=p19 lab=FTH12}
C {devices/iopin.sym} -200 440 0 0 {name=p20 lab=FTH11}
C {devices/iopin.sym} -200 460 0 0 {name=p21 lab=FTH10}
C {devices/iopin.sym} -200 480 0 0 {name=p22 lab=FTH9}
C {devices/iopin.sym} -200 500 0 0 {name=p23 lab=FTH8}
C {devices/iopin.sym} -200 520 0 0 {name=p24 lab=FTH7}
C {devices/iopin.sym} -200 540 0 0 {name=p25 lab=FTH6}
C {devices/iopin.sym} -200 560 0 0 {name=p26 lab=FTH5}
C {devices/iopin.sym} -200 580 0 0 {name=p27 lab=FTH4}
C {devices/iopin.sym} -200 600 0 0 {name=p28 lab=FTH3}
C {devices/iopin.sym} -200 620 0 0 {name=p29 lab=FTH2}
C {devices/iopin.sym} -200 640 0 0 {name=p30 lab=FTH1}
C {devices/iopin.sym} -200 660 0 0 {name=p31 lab=FTH0}
C {devices/iopin.sym} -200 680 0 0 {name=p32 lab=IPA1}
C {devices/iopin.sym} -200 700 0 0 {name=p33 lab=IPA2}
C {devices/iopin.sym} -200 720 0 0 {name=p34 lab=ICH1}
C {devices/iopin.sym} -200 740 0 0 {name=p35 lab=ICH2}
C {devices/iopin.sym} -200 760 0 0 {name=p36 lab=IBF1}
C {devices/iopin.sym} -200 780 0 0 {name=p37 lab=IBF2}
C {devices/iopin.sym} -200 800 0 0 {name=p38 lab=VDDA}
C {devices/iopin.sym} -200 820 0 0 {name=p39 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MRC l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 180 260 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 220 290 0 1 {name=l3 lab=VGN}
C {devices/lab_pin.sym} 220 260 0 1 {name=l4 lab=VSSA}
T {MRC top of the cascode diode: IREF node = Vgs(MR0) + Vgs(MRC) biases MCS} 140 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MR0 l=2u w=100u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l5 lab=VGN}
C {devices/lab_pin.sym} 500 260 0 0 {name=l6 lab=VGN}
C {devices/lab_pin.sym} 540 290 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 540 260 0 1 {name=l8 lab=VSSA}
T {MR0 reference diode, 200 unit fingers 0.5/2 um = 50 uA, 0.25 uA per unit} 460 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=MLB l=2u w=10u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l9 lab=PB}
C {devices/lab_pin.sym} 820 260 0 0 {name=l10 lab=VGN}
C {devices/lab_pin.sym} 860 290 0 1 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 860 260 0 1 {name=l12 lab=VSSA}
T {MLB 20 units = 5 uA for the cascode bias} 780 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 260 0 0 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 290 0 1 {name=l13 lab=PB}
C {devices/lab_pin.sym} 1140 260 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} 1180 230 0 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l16 lab=VDDA}
T {MPB diode} 1100 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 260 0 0 {name=MPB2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l17 lab=VCN}
C {devices/lab_pin.sym} 1460 260 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 1500 260 0 1 {name=l20 lab=VDDA}
T {MPB2 5 uA into MB} 1420 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MB l=3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l21 lab=VCN}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l22 lab=VCN}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l24 lab=VSSA}
T {MB narrow long diode: VCN = Vgs(MOC) + Vds of the output mirror devices} 1740 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 260 0 0 {name=MFX l=2u w=64u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 230 0 1 {name=l25 lab=DFX}
C {devices/lab_pin.sym} 2100 260 0 0 {name=l26 lab=VGN}
C {devices/lab_pin.sym} 2140 290 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 2140 260 0 1 {name=l28 lab=VSSA}
T {MFX fixed leg, 128 units = 64 %} 2060 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 260 0 0 {name=MSFX l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 230 0 1 {name=l29 lab=X}
C {devices/lab_pin.sym} 2420 260 0 0 {name=l30 lab=VDDA}
C {devices/lab_pin.sym} 2460 290 0 1 {name=l31 lab=DFX}
C {devices/lab_pin.sym} 2460 260 0 1 {name=l32 lab=VSSA}
T {MSFX always-on switch, W in proportion to the leg: equal drops} 2380 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=MC0 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l33 lab=DC0}
C {devices/lab_pin.sym} 180 480 0 0 {name=l34 lab=VGN}
C {devices/lab_pin.sym} 220 510 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 220 480 0 1 {name=l36 lab=VSSA}
T {MC0 coarse leg 0, 8 units = 4 %} 140 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=MSC0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 1 {name=l37 lab=X}
C {devices/lab_pin.sym} 500 480 0 0 {name=l38 lab=CTH0}
C {devices/lab_pin.sym} 540 510 0 1 {name=l39 lab=DC0}
C {devices/lab_pin.sym} 540 480 0 1 {name=l40 lab=VSSA}
T {MSC0 switch, on when CTH0 high} 460 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 480 0 0 {name=MC1 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 450 0 1 {name=l41 lab=DC1}
C {devices/lab_pin.sym} 820 480 0 0 {name=l42 lab=VGN}
C {devices/lab_pin.sym} 860 510 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 860 480 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 480 0 0 {name=MSC1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 450 0 1 {name=l45 lab=X}
C {devices/lab_pin.sym} 1140 480 0 0 {name=l46 lab=CTH1}
C {devices/lab_pin.sym} 1180 510 0 1 {name=l47 lab=DC1}
C {devices/lab_pin.sym} 1180 480 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 480 0 0 {name=MC2 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 450 0 1 {name=l49 lab=DC2}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l50 lab=VGN}
C {devices/lab_pin.sym} 1500 510 0 1 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 1500 480 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MSC2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l53 lab=X}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l54 lab=CTH2}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l55 lab=DC2}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 480 0 0 {name=MC3 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 450 0 1 {name=l57 lab=DC3}
C {devices/lab_pin.sym} 2100 480 0 0 {name=l58 lab=VGN}
C {devices/lab_pin.sym} 2140 510 0 1 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 2140 480 0 1 {name=l60 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 480 0 0 {name=MSC3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 450 0 1 {name=l61 lab=X}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l62 lab=CTH3}
C {devices/lab_pin.sym} 2460 510 0 1 {name=l63 lab=DC3}
C {devices/lab_pin.sym} 2460 480 0 1 {name=l64 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MC4 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l65 lab=DC4}
C {devices/lab_pin.sym} 180 700 0 0 {name=l66 lab=VGN}
C {devices/lab_pin.sym} 220 730 0 1 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 220 700 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 700 0 0 {name=MSC4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 670 0 1 {name=l69 lab=X}
C {devices/lab_pin.sym} 500 700 0 0 {name=l70 lab=CTH4}
C {devices/lab_pin.sym} 540 730 0 1 {name=l71 lab=DC4}
C {devices/lab_pin.sym} 540 700 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 700 0 0 {name=MC5 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 670 0 1 {name=l73 lab=DC5}
C {devices/lab_pin.sym} 820 700 0 0 {name=l74 lab=VGN}
C {devices/lab_pin.sym} 860 730 0 1 {name=l75 lab=VSSA}
C {devices/lab_pin.sym} 860 700 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 700 0 0 {name=MSC5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 670 0 1 {name=l77 lab=X}
C {devices/lab_pin.sym} 1140 700 0 0 {name=l78 lab=CTH5}
C {devices/lab_pin.sym} 1180 730 0 1 {name=l79 lab=DC5}
C {devices/lab_pin.sym} 1180 700 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 700 0 0 {name=MC6 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 670 0 1 {name=l81 lab=DC6}
C {devices/lab_pin.sym} 1460 700 0 0 {name=l82 lab=VGN}
C {devices/lab_pin.sym} 1500 730 0 1 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 1500 700 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MSC6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l85 lab=X}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l86 lab=CTH6}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l87 lab=DC6}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 700 0 0 {name=MC7 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 670 0 1 {name=l89 lab=DC7}
C {devices/lab_pin.sym} 2100 700 0 0 {name=l90 lab=VGN}
C {devices/lab_pin.sym} 2140 730 0 1 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 2140 700 0 1 {name=l92 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 700 0 0 {name=MSC7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 670 0 1 {name=l93 lab=X}
C {devices/lab_pin.sym} 2420 700 0 0 {name=l94 lab=CTH7}
C {devices/lab_pin.sym} 2460 730 0 1 {name=l95 lab=DC7}
C {devices/lab_pin.sym} 2460 700 0 1 {name=l96 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 920 0 0 {name=MC8 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 890 0 1 {name=l97 lab=DC8}
C {devices/lab_pin.sym} 180 920 0 0 {name=l98 lab=VGN}
C {devices/lab_pin.sym} 220 950 0 1 {name=l99 lab=VSSA}
C {devices/lab_pin.sym} 220 920 0 1 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 920 0 0 {name=MSC8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 890 0 1 {name=l101 lab=X}
C {devices/lab_pin.sym} 500 920 0 0 {name=l102 lab=CTH8}
C {devices/lab_pin.sym} 540 950 0 1 {name=l103 lab=DC8}
C {devices/lab_pin.sym} 540 920 0 1 {name=l104 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 920 0 0 {name=MC9 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 890 0 1 {name=l105 lab=DC9}
C {devices/lab_pin.sym} 820 920 0 0 {name=l106 lab=VGN}
C {devices/lab_pin.sym} 860 950 0 1 {name=l107 lab=VSSA}
C {devices/lab_pin.sym} 860 920 0 1 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 920 0 0 {name=MSC9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 890 0 1 {name=l109 lab=X}
C {devices/lab_pin.sym} 1140 920 0 0 {name=l110 lab=CTH9}
C {devices/lab_pin.sym} 1180 950 0 1 {name=l111 lab=DC9}
C {devices/lab_pin.sym} 1180 920 0 1 {name=l112 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 920 0 0 {name=MC10 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 890 0 1 {name=l113 lab=DC10}
C {devices/lab_pin.sym} 1460 920 0 0 {name=l114 lab=VGN}
C {devices/lab_pin.sym} 1500 950 0 1 {name=l115 lab=VSSA}
C {devices/lab_pin.sym} 1500 920 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 920 0 0 {name=MSC10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 890 0 1 {name=l117 lab=X}
C {devices/lab_pin.sym} 1780 920 0 0 {name=l118 lab=CTH10}
C {devices/lab_pin.sym} 1820 950 0 1 {name=l119 lab=DC10}
C {devices/lab_pin.sym} 1820 920 0 1 {name=l120 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 920 0 0 {name=MC11 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 890 0 1 {name=l121 lab=DC11}
C {devices/lab_pin.sym} 2100 920 0 0 {name=l122 lab=VGN}
C {devices/lab_pin.sym} 2140 950 0 1 {name=l123 lab=VSSA}
C {devices/lab_pin.sym} 2140 920 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 920 0 0 {name=MSC11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 890 0 1 {name=l125 lab=X}
C {devices/lab_pin.sym} 2420 920 0 0 {name=l126 lab=CTH11}
C {devices/lab_pin.sym} 2460 950 0 1 {name=l127 lab=DC11}
C {devices/lab_pin.sym} 2460 920 0 1 {name=l128 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1140 0 0 {name=MC12 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1110 0 1 {name=l129 lab=DC12}
C {devices/lab_pin.sym} 180 1140 0 0 {name=l130 lab=VGN}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l131 lab=VSSA}
C {devices/lab_pin.sym} 220 1140 0 1 {name=l132 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1140 0 0 {name=MSC12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1110 0 1 {name=l133 lab=X}
C {devices/lab_pin.sym} 500 1140 0 0 {name=l134 lab=CTH12}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l135 lab=DC12}
C {devices/lab_pin.sym} 540 1140 0 1 {name=l136 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1140 0 0 {name=MC13 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1110 0 1 {name=l137 lab=DC13}
C {devices/lab_pin.sym} 820 1140 0 0 {name=l138 lab=VGN}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l139 lab=VSSA}
C {devices/lab_pin.sym} 860 1140 0 1 {name=l140 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1140 0 0 {name=MSC13 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1110 0 1 {name=l141 lab=X}
C {devices/lab_pin.sym} 1140 1140 0 0 {name=l142 lab=CTH13}
C {devices/lab_pin.sym} 1180 1170 0 1 {name=l143 lab=DC13}
C {devices/lab_pin.sym} 1180 1140 0 1 {name=l144 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1140 0 0 {name=MC14 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 1110 0 1 {name=l145 lab=DC14}
C {devices/lab_pin.sym} 1460 1140 0 0 {name=l146 lab=VGN}
C {devices/lab_pin.sym} 1500 1170 0 1 {name=l147 lab=VSSA}
C {devices/lab_pin.sym} 1500 1140 0 1 {name=l148 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1140 0 0 {name=MSC14 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1110 0 1 {name=l149 lab=X}
C {devices/lab_pin.sym} 1780 1140 0 0 {name=l150 lab=CTH14}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l151 lab=DC14}
C {devices/lab_pin.sym} 1820 1140 0 1 {name=l152 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1140 0 0 {name=MF0 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 1110 0 1 {name=l153 lab=DF0}
C {devices/lab_pin.sym} 2100 1140 0 0 {name=l154 lab=VGN}
C {devices/lab_pin.sym} 2140 1170 0 1 {name=l155 lab=VSSA}
C {devices/lab_pin.sym} 2140 1140 0 1 {name=l156 lab=VSSA}
T {MF0 fine leg 0, 1 unit = 0.5 %} 2060 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1140 0 0 {name=MSF0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 1110 0 1 {name=l157 lab=X}
C {devices/lab_pin.sym} 2420 1140 0 0 {name=l158 lab=FTH0}
C {devices/lab_pin.sym} 2460 1170 0 1 {name=l159 lab=DF0}
C {devices/lab_pin.sym} 2460 1140 0 1 {name=l160 lab=VSSA}
T {MSF0 switch, on when FTH0 high} 2380 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1360 0 0 {name=MF1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l161 lab=DF1}
C {devices/lab_pin.sym} 180 1360 0 0 {name=l162 lab=VGN}
C {devices/lab_pin.sym} 220 1390 0 1 {name=l163 lab=VSSA}
C {devices/lab_pin.sym} 220 1360 0 1 {name=l164 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1360 0 0 {name=MSF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l165 lab=X}
C {devices/lab_pin.sym} 500 1360 0 0 {name=l166 lab=FTH1}
C {devices/lab_pin.sym} 540 1390 0 1 {name=l167 lab=DF1}
C {devices/lab_pin.sym} 540 1360 0 1 {name=l168 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1360 0 0 {name=MF2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1330 0 1 {name=l169 lab=DF2}
C {devices/lab_pin.sym} 820 1360 0 0 {name=l170 lab=VGN}
C {devices/lab_pin.sym} 860 1390 0 1 {name=l171 lab=VSSA}
C {devices/lab_pin.sym} 860 1360 0 1 {name=l172 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1360 0 0 {name=MSF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1330 0 1 {name=l173 lab=X}
C {devices/lab_pin.sym} 1140 1360 0 0 {name=l174 lab=FTH2}
C {devices/lab_pin.sym} 1180 1390 0 1 {name=l175 lab=DF2}
C {devices/lab_pin.sym} 1180 1360 0 1 {name=l176 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1360 0 0 {name=MF3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 1330 0 1 {name=l177 lab=DF3}
C {devices/lab_pin.sym} 1460 1360 0 0 {name=l178 lab=VGN}
C {devices/lab_pin.sym} 1500 1390 0 1 {name=l179 lab=VSSA}
C {devices/lab_pin.sym} 1500 1360 0 1 {name=l180 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1360 0 0 {name=MSF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l181 lab=X}
C {devices/lab_pin.sym} 1780 1360 0 0 {name=l182 lab=FTH3}
C {devices/lab_pin.sym} 1820 1390 0 1 {name=l183 lab=DF3}
C {devices/lab_pin.sym} 1820 1360 0 1 {name=l184 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1360 0 0 {name=MF4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 1330 0 1 {name=l185 lab=DF4}
C {devices/lab_pin.sym} 2100 1360 0 0 {name=l186 lab=VGN}
C {devices/lab_pin.sym} 2140 1390 0 1 {name=l187 lab=VSSA}
C {devices/lab_pin.sym} 2140 1360 0 1 {name=l188 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1360 0 0 {name=MSF4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 1330 0 1 {name=l189 lab=X}
C {devices/lab_pin.sym} 2420 1360 0 0 {name=l190 lab=FTH4}
C {devices/lab_pin.sym} 2460 1390 0 1 {name=l191 lab=DF4}
C {devices/lab_pin.sym} 2460 1360 0 1 {name=l192 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1580 0 0 {name=MF5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1550 0 1 {name=l193 lab=DF5}
C {devices/lab_pin.sym} 180 1580 0 0 {name=l194 lab=VGN}
C {devices/lab_pin.sym} 220 1610 0 1 {name=l195 lab=VSSA}
C {devices/lab_pin.sym} 220 1580 0 1 {name=l196 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1580 0 0 {name=MSF5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1550 0 1 {name=l197 lab=X}
C {devices/lab_pin.sym} 500 1580 0 0 {name=l198 lab=FTH5}
C {devices/lab_pin.sym} 540 1610 0 1 {name=l199 lab=DF5}
C {devices/lab_pin.sym} 540 1580 0 1 {name=l200 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1580 0 0 {name=MF6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1550 0 1 {name=l201 lab=DF6}
C {devices/lab_pin.sym} 820 1580 0 0 {name=l202 lab=VGN}
C {devices/lab_pin.sym} 860 1610 0 1 {name=l203 lab=VSSA}
C {devices/lab_pin.sym} 860 1580 0 1 {name=l204 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1580 0 0 {name=MSF6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1550 0 1 {name=l205 lab=X}
C {devices/lab_pin.sym} 1140 1580 0 0 {name=l206 lab=FTH6}
C {devices/lab_pin.sym} 1180 1610 0 1 {name=l207 lab=DF6}
C {devices/lab_pin.sym} 1180 1580 0 1 {name=l208 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1580 0 0 {name=MF7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 1550 0 1 {name=l209 lab=DF7}
C {devices/lab_pin.sym} 1460 1580 0 0 {name=l210 lab=VGN}
C {devices/lab_pin.sym} 1500 1610 0 1 {name=l211 lab=VSSA}
C {devices/lab_pin.sym} 1500 1580 0 1 {name=l212 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1580 0 0 {name=MSF7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1550 0 1 {name=l213 lab=X}
C {devices/lab_pin.sym} 1780 1580 0 0 {name=l214 lab=FTH7}
C {devices/lab_pin.sym} 1820 1610 0 1 {name=l215 lab=DF7}
C {devices/lab_pin.sym} 1820 1580 0 1 {name=l216 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1580 0 0 {name=MF8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 1550 0 1 {name=l217 lab=DF8}
C {devices/lab_pin.sym} 2100 1580 0 0 {name=l218 lab=VGN}
C {devices/lab_pin.sym} 2140 1610 0 1 {name=l219 lab=VSSA}
C {devices/lab_pin.sym} 2140 1580 0 1 {name=l220 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1580 0 0 {name=MSF8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 1550 0 1 {name=l221 lab=X}
C {devices/lab_pin.sym} 2420 1580 0 0 {name=l222 lab=FTH8}
C {devices/lab_pin.sym} 2460 1610 0 1 {name=l223 lab=DF8}
C {devices/lab_pin.sym} 2460 1580 0 1 {name=l224 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MF9 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l225 lab=DF9}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l226 lab=VGN}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l227 lab=VSSA}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l228 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=MSF9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l229 lab=X}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l230 lab=FTH9}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l231 lab=DF9}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l232 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1800 0 0 {name=MF10 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1770 0 1 {name=l233 lab=DF10}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l234 lab=VGN}
C {devices/lab_pin.sym} 860 1830 0 1 {name=l235 lab=VSSA}
C {devices/lab_pin.sym} 860 1800 0 1 {name=l236 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1800 0 0 {name=MSF10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1770 0 1 {name=l237 lab=X}
C {devices/lab_pin.sym} 1140 1800 0 0 {name=l238 lab=FTH10}
C {devices/lab_pin.sym} 1180 1830 0 1 {name=l239 lab=DF10}
C {devices/lab_pin.sym} 1180 1800 0 1 {name=l240 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1800 0 0 {name=MF11 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 1770 0 1 {name=l241 lab=DF11}
C {devices/lab_pin.sym} 1460 1800 0 0 {name=l242 lab=VGN}
C {devices/lab_pin.sym} 1500 1830 0 1 {name=l243 lab=VSSA}
C {devices/lab_pin.sym} 1500 1800 0 1 {name=l244 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MSF11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l245 lab=X}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l246 lab=FTH11}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l247 lab=DF11}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l248 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1800 0 0 {name=MF12 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 1770 0 1 {name=l249 lab=DF12}
C {devices/lab_pin.sym} 2100 1800 0 0 {name=l250 lab=VGN}
C {devices/lab_pin.sym} 2140 1830 0 1 {name=l251 lab=VSSA}
C {devices/lab_pin.sym} 2140 1800 0 1 {name=l252 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1800 0 0 {name=MSF12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 1770 0 1 {name=l253 lab=X}
C {devices/lab_pin.sym} 2420 1800 0 0 {name=l254 lab=FTH12}
C {devices/lab_pin.sym} 2460 1830 0 1 {name=l255 lab=DF12}
C {devices/lab_pin.sym} 2460 1800 0 1 {name=l256 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2020 0 0 {name=MF13 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1990 0 1 {name=l257 lab=DF13}
C {devices/lab_pin.sym} 180 2020 0 0 {name=l258 lab=VGN}
C {devices/lab_pin.sym} 220 2050 0 1 {name=l259 lab=VSSA}
C {devices/lab_pin.sym} 220 2020 0 1 {name=l260 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2020 0 0 {name=MSF13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1990 0 1 {name=l261 lab=X}
C {devices/lab_pin.sym} 500 2020 0 0 {name=l262 lab=FTH13}
C {devices/lab_pin.sym} 540 2050 0 1 {name=l263 lab=DF13}
C {devices/lab_pin.sym} 540 2020 0 1 {name=l264 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2020 0 0 {name=MF14 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1990 0 1 {name=l265 lab=DF14}
C {devices/lab_pin.sym} 820 2020 0 0 {name=l266 lab=VGN}
C {devices/lab_pin.sym} 860 2050 0 1 {name=l267 lab=VSSA}
C {devices/lab_pin.sym} 860 2020 0 1 {name=l268 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2020 0 0 {name=MSF14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1990 0 1 {name=l269 lab=X}
C {devices/lab_pin.sym} 1140 2020 0 0 {name=l270 lab=FTH14}
C {devices/lab_pin.sym} 1180 2050 0 1 {name=l271 lab=DF14}
C {devices/lab_pin.sym} 1180 2020 0 1 {name=l272 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2020 0 0 {name=MCS l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 1990 0 1 {name=l273 lab=SUM}
C {devices/lab_pin.sym} 1460 2020 0 0 {name=l274 lab=IREF}
C {devices/lab_pin.sym} 1500 2050 0 1 {name=l275 lab=X}
C {devices/lab_pin.sym} 1500 2020 0 1 {name=l276 lab=VSSA}
T {MCS common cascode, as MRC: X = Vgs(MR0), every leg at the Vds of MR0} 1420 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2020 0 0 {name=MPM l=2u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2050 0 1 {name=l277 lab=SUM}
C {devices/lab_pin.sym} 1780 2020 0 0 {name=l278 lab=SUM}
C {devices/lab_pin.sym} 1820 1990 0 1 {name=l279 lab=VDDA}
C {devices/lab_pin.sym} 1820 2020 0 1 {name=l280 lab=VDDA}
T {MPM diode carries I_M; wide so SUM stays high enough for MCS at ss} 1740 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 2020 0 0 {name=MPC l=2u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 2050 0 1 {name=l281 lab=VGO}
C {devices/lab_pin.sym} 2100 2020 0 0 {name=l282 lab=SUM}
C {devices/lab_pin.sym} 2140 1990 0 1 {name=l283 lab=VDDA}
C {devices/lab_pin.sym} 2140 2020 0 1 {name=l284 lab=VDDA}
T {MPC copy of I_M into the output reference} 2060 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 2020 0 0 {name=MOC l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 1990 0 1 {name=l285 lab=VGO}
C {devices/lab_pin.sym} 2420 2020 0 0 {name=l286 lab=VCN}
C {devices/lab_pin.sym} 2460 2050 0 1 {name=l287 lab=YO}
C {devices/lab_pin.sym} 2460 2020 0 1 {name=l288 lab=VSSA}
T {MOC cascode of the output reference diode} 2380 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2240 0 0 {name=MO0 l=2u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2210 0 1 {name=l289 lab=YO}
C {devices/lab_pin.sym} 180 2240 0 0 {name=l290 lab=VGO}
C {devices/lab_pin.sym} 220 2270 0 1 {name=l291 lab=VSSA}
C {devices/lab_pin.sym} 220 2240 0 1 {name=l292 lab=VSSA}
T {MO0 output reference 60/2 um, 1.7x the unit density: Vgs above Vds + Vdsat(MOC)} 140 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2240 0 0 {name=MO_IPA1 l=2u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2210 0 1 {name=l293 lab=Y_IPA1}
C {devices/lab_pin.sym} 500 2240 0 0 {name=l294 lab=VGO}
C {devices/lab_pin.sym} 540 2270 0 1 {name=l295 lab=VSSA}
C {devices/lab_pin.sym} 540 2240 0 1 {name=l296 lab=VSSA}
T {MO_IPA1 1:1 copy of I_M} 460 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2240 0 0 {name=MOC_IPA1 l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2210 0 1 {name=l297 lab=IPA1}
C {devices/lab_pin.sym} 820 2240 0 0 {name=l298 lab=VCN}
C {devices/lab_pin.sym} 860 2270 0 1 {name=l299 lab=Y_IPA1}
C {devices/lab_pin.sym} 860 2240 0 1 {name=l300 lab=VSSA}
T {MOC_IPA1 cascode: sink holds from 0.35 V to VDDA} 780 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2240 0 0 {name=MO_IPA2 l=2u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 2210 0 1 {name=l301 lab=Y_IPA2}
C {devices/lab_pin.sym} 1140 2240 0 0 {name=l302 lab=VGO}
C {devices/lab_pin.sym} 1180 2270 0 1 {name=l303 lab=VSSA}
C {devices/lab_pin.sym} 1180 2240 0 1 {name=l304 lab=VSSA}
T {MO_IPA2 1:1 copy of I_M} 1100 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2240 0 0 {name=MOC_IPA2 l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 2210 0 1 {name=l305 lab=IPA2}
C {devices/lab_pin.sym} 1460 2240 0 0 {name=l306 lab=VCN}
C {devices/lab_pin.sym} 1500 2270 0 1 {name=l307 lab=Y_IPA2}
C {devices/lab_pin.sym} 1500 2240 0 1 {name=l308 lab=VSSA}
T {MOC_IPA2 cascode: sink holds from 0.35 V to VDDA} 1420 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2240 0 0 {name=MO_ICH1 l=2u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2210 0 1 {name=l309 lab=Y_ICH1}
C {devices/lab_pin.sym} 1780 2240 0 0 {name=l310 lab=VGO}
C {devices/lab_pin.sym} 1820 2270 0 1 {name=l311 lab=VSSA}
C {devices/lab_pin.sym} 1820 2240 0 1 {name=l312 lab=VSSA}
T {MO_ICH1 1:1 copy of I_M} 1740 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 2240 0 0 {name=MOC_ICH1 l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 2210 0 1 {name=l313 lab=ICH1}
C {devices/lab_pin.sym} 2100 2240 0 0 {name=l314 lab=VCN}
C {devices/lab_pin.sym} 2140 2270 0 1 {name=l315 lab=Y_ICH1}
C {devices/lab_pin.sym} 2140 2240 0 1 {name=l316 lab=VSSA}
T {MOC_ICH1 cascode: sink holds from 0.35 V to VDDA} 2060 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 2240 0 0 {name=MO_ICH2 l=2u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 2210 0 1 {name=l317 lab=Y_ICH2}
C {devices/lab_pin.sym} 2420 2240 0 0 {name=l318 lab=VGO}
C {devices/lab_pin.sym} 2460 2270 0 1 {name=l319 lab=VSSA}
C {devices/lab_pin.sym} 2460 2240 0 1 {name=l320 lab=VSSA}
T {MO_ICH2 1:1 copy of I_M} 2380 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2460 0 0 {name=MOC_ICH2 l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2430 0 1 {name=l321 lab=ICH2}
C {devices/lab_pin.sym} 180 2460 0 0 {name=l322 lab=VCN}
C {devices/lab_pin.sym} 220 2490 0 1 {name=l323 lab=Y_ICH2}
C {devices/lab_pin.sym} 220 2460 0 1 {name=l324 lab=VSSA}
T {MOC_ICH2 cascode: sink holds from 0.35 V to VDDA} 140 2510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2460 0 0 {name=MO_IBF1 l=2u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2430 0 1 {name=l325 lab=Y_IBF1}
C {devices/lab_pin.sym} 500 2460 0 0 {name=l326 lab=VGO}
C {devices/lab_pin.sym} 540 2490 0 1 {name=l327 lab=VSSA}
C {devices/lab_pin.sym} 540 2460 0 1 {name=l328 lab=VSSA}
T {MO_IBF1 1:1 copy of I_M} 460 2510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2460 0 0 {name=MOC_IBF1 l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2430 0 1 {name=l329 lab=IBF1}
C {devices/lab_pin.sym} 820 2460 0 0 {name=l330 lab=VCN}
C {devices/lab_pin.sym} 860 2490 0 1 {name=l331 lab=Y_IBF1}
C {devices/lab_pin.sym} 860 2460 0 1 {name=l332 lab=VSSA}
T {MOC_IBF1 cascode: sink holds from 0.35 V to VDDA} 780 2510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2460 0 0 {name=MO_IBF2 l=2u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 2430 0 1 {name=l333 lab=Y_IBF2}
C {devices/lab_pin.sym} 1140 2460 0 0 {name=l334 lab=VGO}
C {devices/lab_pin.sym} 1180 2490 0 1 {name=l335 lab=VSSA}
C {devices/lab_pin.sym} 1180 2460 0 1 {name=l336 lab=VSSA}
T {MO_IBF2 1:1 copy of I_M} 1100 2510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2460 0 0 {name=MOC_IBF2 l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 2430 0 1 {name=l337 lab=IBF2}
C {devices/lab_pin.sym} 1460 2460 0 0 {name=l338 lab=VCN}
C {devices/lab_pin.sym} 1500 2490 0 1 {name=l339 lab=Y_IBF2}
C {devices/lab_pin.sym} 1500 2460 0 1 {name=l340 lab=VSSA}
T {MOC_IBF2 cascode: sink holds from 0.35 V to VDDA} 1420 2510 0 0 0.15 0.15 {}
