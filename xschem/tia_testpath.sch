v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_testpath: production test path of the limber-disc TIA (architecture row tia_testpath, review R7)} -200 -300 0 0 0.3 0.3 {}
T {Normal (NRM=1): TG_in ELIN-AIN and TG_out AOUT-ELOUT closed. Test (TST=1): TG_t TN-AIN, TG_s TN-Rs-TSNS, TG_tap AOUT-TAP closed.
All TG gates are held by weak (long) inverters, so at 149.3 MHz each gate follows its channel: gate-channel C leaves the signal node.
Each TG PMOS sits in its own n-well, biased at the signal DC by a weak pseudo-resistor and floating at 149.3 MHz (no body effect, small C).} -200 -250 0 0 0.2 0.2 {}
T {gate drivers, VDDA domain} 0 -60 0 0 0.3 0.3 {}
T {gate drivers, VDDO domain} 2900 -60 0 0 0.3 0.3 {}
T {input side: TG_in, ELIN holder, TG_t, TG_s, Rt, Rs, TN load} 0 250 0 0 0.3 0.3 {}
T {output side: TG_out, ELOUT holder, TG_tap} 3100 250 0 0 0.3 0.3 {}
C {devices/iopin.sym} 100 500 0 1 {name=p1 lab=ELIN}
C {devices/iopin.sym} 4300 500 0 0 {name=p2 lab=ELOUT}
C {devices/opin.sym} 1100 500 0 0 {name=p3 lab=AIN}
C {devices/ipin.sym} 3200 600 0 0 {name=p4 lab=AOUT}
C {devices/ipin.sym} 150 950 0 0 {name=p5 lab=TIN}
C {devices/opin.sym} 1100 1200 0 0 {name=p6 lab=TSNS}
C {devices/opin.sym} 4300 950 0 0 {name=p7 lab=TAP}
C {devices/ipin.sym} -100 40 0 0 {name=p8 lab=NRM}
C {devices/ipin.sym} -100 60 0 0 {name=p9 lab=NRMB}
C {devices/ipin.sym} -100 80 0 0 {name=p10 lab=TST}
C {devices/ipin.sym} -100 100 0 0 {name=p11 lab=TSTB}
C {devices/iopin.sym} 0 0 0 1 {name=p12 lab=VDDA}
C {devices/iopin.sym} 100 1450 0 1 {name=p13 lab=VSSA}
C {devices/iopin.sym} 2900 0 0 1 {name=p14 lab=VDDO}
C {devices/iopin.sym} 2900 160 0 1 {name=p15 lab=VSSO}
T {mode inputs from tia_ctrl} -200 120 0 0 0.15 0.15 {}
N 0 0 2300 0 {}
N 0 160 2300 160 {}
C {devices/lab_pin.sym} 0 160 0 0 {name=l1 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 30 0 0 {name=MDA1P l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 130 0 0 {name=MDA1N l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 60 220 80 {}
N 220 80 220 100 {}
N 220 80 280 80 {}
C {devices/lab_pin.sym} 280 80 0 1 {name=l2 lab=GIN_N}
N 180 30 160 30 {}
N 160 30 160 80 {}
N 160 80 160 130 {}
N 160 130 180 130 {}
N 120 80 160 80 {}
C {devices/lab_pin.sym} 120 80 0 0 {name=l3 lab=NRMB}
N 220 30 240 30 {}
N 240 30 240 0 {}
N 220 130 240 130 {}
N 240 130 240 160 {}
T {MDA1P weak driver on VDDA (TG_in NMOS gate, 1 in normal):
long and narrow, so the TG gate follows its channel
at 149.3 MHz (GIN_P 0.98 of AIN, tt)} 340 10 0 0 0.15 0.15 {}
T {MDA1N weak pull-down, long and narrow as MDA1P} 340 115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 30 0 0 {name=MDA2P l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 130 0 0 {name=MDA2N l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 60 820 80 {}
N 820 80 820 100 {}
N 820 80 880 80 {}
C {devices/lab_pin.sym} 880 80 0 1 {name=l4 lab=GIN_P}
N 780 30 760 30 {}
N 760 30 760 80 {}
N 760 80 760 130 {}
N 760 130 780 130 {}
N 720 80 760 80 {}
C {devices/lab_pin.sym} 720 80 0 0 {name=l5 lab=NRM}
N 820 30 840 30 {}
N 840 30 840 0 {}
N 820 130 840 130 {}
N 840 130 840 160 {}
T {MDA2P weak driver on VDDA (TG_in PMOS gate, 0 in normal):
long and narrow, so the TG gate follows its channel
at 149.3 MHz (GIN_P 0.98 of AIN, tt)} 940 10 0 0 0.15 0.15 {}
T {MDA2N weak pull-down, long and narrow as MDA1P} 940 115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 30 0 0 {name=MDA3P l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 130 0 0 {name=MDA3N l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 60 1420 80 {}
N 1420 80 1420 100 {}
N 1420 80 1480 80 {}
C {devices/lab_pin.sym} 1480 80 0 1 {name=l6 lab=GT_N}
N 1380 30 1360 30 {}
N 1360 30 1360 80 {}
N 1360 80 1360 130 {}
N 1360 130 1380 130 {}
N 1320 80 1360 80 {}
C {devices/lab_pin.sym} 1320 80 0 0 {name=l7 lab=TSTB}
N 1420 30 1440 30 {}
N 1440 30 1440 0 {}
N 1420 130 1440 130 {}
N 1440 130 1440 160 {}
T {MDA3P weak driver on VDDA (TG_t, TG_s, ELIN holder NMOS
gates, 1 in test): long and narrow, so the TG gate follows
its channel at 149.3 MHz (GIN_P 0.98 of AIN, tt)} 1540 10 0 0 0.15 0.15 {}
T {MDA3N weak pull-down, long and narrow as MDA1P} 1540 115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 30 0 0 {name=MDA4P l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 130 0 0 {name=MDA4N l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 60 2020 80 {}
N 2020 80 2020 100 {}
N 2020 80 2080 80 {}
C {devices/lab_pin.sym} 2080 80 0 1 {name=l8 lab=GT_P}
N 1980 30 1960 30 {}
N 1960 30 1960 80 {}
N 1960 80 1960 130 {}
N 1960 130 1980 130 {}
N 1920 80 1960 80 {}
C {devices/lab_pin.sym} 1920 80 0 0 {name=l9 lab=TST}
N 2020 30 2040 30 {}
N 2040 30 2040 0 {}
N 2020 130 2040 130 {}
N 2040 130 2040 160 {}
T {MDA4P weak driver on VDDA (TG_t, TG_s, ELIN holder PMOS
gates, 0 in test): long and narrow, so the TG gate follows
its channel at 149.3 MHz (GIN_P 0.98 of AIN, tt)} 2140 10 0 0 0.15 0.15 {}
T {MDA4N weak pull-down, long and narrow as MDA1P} 2140 115 0 0 0.15 0.15 {}
N 100 500 250 500 {}
N 250 500 370 500 {}
N 250 500 250 720 {}
N 250 720 370 720 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 3 1 {name=MINP l=0.13u w=240u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 1 1 {name=MINN l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N 370 470 370 500 {}
N 370 500 370 530 {}
N 430 470 430 500 {}
N 430 500 430 530 {}
N 400 430 400 410 {}
N 400 410 440 410 {}
C {devices/lab_pin.sym} 440 410 0 1 {name=l10 lab=GIN_P}
N 400 570 400 590 {}
N 400 590 440 590 {}
C {devices/lab_pin.sym} 440 590 0 1 {name=l11 lab=GIN_N}
N 400 470 400 485 {}
N 400 485 790 485 {}
N 400 530 400 515 {}
N 400 515 340 515 {}
C {devices/lab_pin.sym} 340 515 0 0 {name=l12 lab=VSSA}
C {devices/lab_wire.sym} 790 420 1 0 {name=l13 lab=WIN}
T {MINP TG_in PMOS: carries the gate where AIN sits high;
240u/0.13u, 120 fingers: Re\{Z\} 27 Ohm tt, 39 ss_hot,
54 ss_cold at AIN 0.65 V (bench tp)} 60 330 0 0 0.15 0.15 {}
T {MINN TG_in NMOS: barely on at AIN 0.65 V
and 1.08 V; kept small for C, helps at tt/ff} 460 535 0 0 0.15 0.15 {}
N 430 500 670 500 {}
N 670 500 1000 500 {}
N 1000 500 1100 500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 280 3 1 {name=MWINP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 380 1 1 {name=MWINN l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 670 300 670 330 {}
N 670 330 670 360 {}
N 730 300 730 330 {}
N 730 330 730 360 {}
N 670 360 670 500 {}
N 730 330 790 330 {}
N 790 315 790 330 {}
N 790 330 790 485 {}
N 700 300 700 315 {}
N 700 315 790 315 {}
N 700 360 700 345 {}
N 700 345 640 345 {}
C {devices/lab_pin.sym} 640 345 0 0 {name=l14 lab=VSSA}
N 700 260 700 240 {}
N 700 240 740 240 {}
C {devices/lab_pin.sym} 740 240 0 1 {name=l15 lab=VSSA}
N 700 400 700 420 {}
N 700 420 740 420 {}
C {devices/lab_pin.sym} 740 420 0 1 {name=l16 lab=VDDA}
T {MWINP TG_in well bias: AIN's DC onto the well
through a long device, so the well floats at 149.3 MHz} 830 300 0 0 0.15 0.15 {}
T {MWINN pairs with MWINP so the well
follows any AIN DC} 830 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 670 1 0 {name=MHEP l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 770 3 0 {name=MHEN l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 370 690 370 720 {}
N 370 720 370 750 {}
N 430 690 430 720 {}
N 430 720 430 750 {}
N 430 720 1000 720 {}
N 400 650 400 630 {}
N 400 630 440 630 {}
C {devices/lab_pin.sym} 440 630 0 1 {name=l17 lab=GT_P}
N 400 790 400 810 {}
N 400 810 440 810 {}
C {devices/lab_pin.sym} 440 810 0 1 {name=l18 lab=GT_N}
N 400 690 400 705 {}
N 400 705 460 705 {}
C {devices/lab_pin.sym} 460 705 0 1 {name=l19 lab=VDDA}
N 400 750 400 735 {}
N 400 735 340 735 {}
C {devices/lab_pin.sym} 340 735 0 0 {name=l20 lab=VSSA}
T {MHEN test mode: holds the open ELIN at AIN's DC; 0.33 MOhm tt,
0.79 MOhm ss_cold (bench hold), 0.15u/5u so its C is well under 1 fF} 470 760 0 0 0.15 0.15 {}
T {MHEP PMOS half of the ELIN holder} 520 640 0 0 0.15 0.15 {}
N 1000 500 1000 720 {}
N 1000 720 1000 780 {}
N 1000 780 1000 950 {}
C {sg13g2_pr/rppd.sym} 300 950 3 0 {name=RT w=1e-6 l=77e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 150 950 270 950 {}
N 330 950 600 950 {}
N 600 950 770 950 {}
C {devices/lab_wire.sym} 500 950 0 0 {name=l21 lab=TN}
T {RT Rt: 19.9 kOhm tt (18.1 bcs, 21.6 wcs); the test current
is V(TIN)/Rt,DC, Rt,DC read as (TIN - TSNS)/I} 120 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 3 1 {name=MTP l=0.13u w=240u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 1 1 {name=MTN l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N 770 920 770 950 {}
N 770 950 770 980 {}
N 830 920 830 950 {}
N 830 950 830 980 {}
N 830 950 1000 950 {}
N 800 880 800 860 {}
N 800 860 840 860 {}
C {devices/lab_pin.sym} 840 860 0 1 {name=l22 lab=GT_P}
N 800 1020 800 1040 {}
N 800 1040 840 1040 {}
C {devices/lab_pin.sym} 840 1040 0 1 {name=l23 lab=GT_N}
N 800 920 800 935 {}
N 800 935 1240 935 {}
N 800 980 800 965 {}
N 800 965 740 965 {}
C {devices/lab_pin.sym} 740 965 0 0 {name=l24 lab=VSSA}
T {MTP TG_t PMOS: a copy of TG_in (R7),
so test mode loads AIN as normal mode does} 620 840 0 0 0.15 0.15 {}
T {MTN TG_t NMOS: copy of MINN} 880 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 730 3 1 {name=MWTP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 830 1 1 {name=MWTN l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 750 1120 780 {}
N 1120 780 1120 810 {}
N 1180 750 1180 780 {}
N 1180 780 1180 810 {}
N 1000 780 1120 780 {}
N 1180 780 1240 780 {}
N 1240 765 1240 780 {}
N 1240 780 1240 935 {}
N 1150 750 1150 765 {}
N 1150 765 1240 765 {}
N 1150 810 1150 795 {}
N 1150 795 1090 795 {}
C {devices/lab_pin.sym} 1090 795 0 0 {name=l25 lab=VSSA}
N 1150 710 1150 690 {}
N 1150 690 1190 690 {}
C {devices/lab_pin.sym} 1190 690 0 1 {name=l26 lab=VSSA}
N 1150 850 1150 870 {}
N 1150 870 1190 870 {}
C {devices/lab_pin.sym} 1190 870 0 1 {name=l27 lab=VDDA}
C {devices/lab_wire.sym} 1240 880 1 0 {name=l28 lab=WT}
T {MWTP TG_t well bias from AIN (keeps TN's junctions
reverse biased while TN rests low)} 1280 730 0 0 0.15 0.15 {}
T {MWTN pairs with MWTP} 1280 820 0 0 0.15 0.15 {}
N 600 950 600 1200 {}
N 600 1200 600 1350 {}
N 600 1200 770 1200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1150 3 1 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 1 1 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 770 1170 770 1200 {}
N 770 1200 770 1230 {}
N 830 1170 830 1200 {}
N 830 1200 830 1230 {}
N 830 1200 930 1200 {}
C {devices/lab_wire.sym} 900 1200 0 0 {name=l29 lab=SN}
N 800 1130 800 1110 {}
N 800 1110 840 1110 {}
C {devices/lab_pin.sym} 840 1110 0 1 {name=l30 lab=GT_P}
N 800 1270 800 1290 {}
N 800 1290 840 1290 {}
C {devices/lab_pin.sym} 840 1290 0 1 {name=l31 lab=GT_N}
N 800 1170 800 1185 {}
N 800 1185 860 1185 {}
C {devices/lab_pin.sym} 860 1185 0 1 {name=l32 lab=VDDA}
N 800 1230 800 1215 {}
N 800 1215 740 1215 {}
C {devices/lab_pin.sym} 740 1215 0 0 {name=l33 lab=VSSA}
T {MSP TG_s PMOS: DC sense only, no current;
its R is lost in Rs} 620 1080 0 0 0.15 0.15 {}
T {MSN TG_s NMOS} 880 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 1200 1 0 {name=RS w=0.5e-6 l=116.5e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 990 1200 1100 1200 {}
T {RS Rs about 60 kOhm (>= 50 kOhm, R7; 260 Ohm/sq + heads):
a 50 pF meter on TSNS does not load TN} 940 1260 0 0 0.15 0.15 {}
N 200 1350 600 1350 {}
C {sg13g2_pr/cap_cmim.sym} 200 1380 0 0 {name=CTN w=11.5e-6 l=11.5e-6 m=1 model=cap_cmim spiceprefix=X}
N 200 1410 200 1450 {}
T {CTN 200 fF on TN: stands in for the
electrode's C0 (TN loaded like ELIN, R7)} -230 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/diodevdd_2kv.sym} 300 1320 0 0 {name=DTNP model=diodevdd_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1290 0 1 {name=l34 lab=VDDA}
C {devices/lab_pin.sym} 270 1320 0 0 {name=l35 lab=VSSA}
C {sg13g2_pr/diodevss_2kv.sym} 400 1380 0 0 {name=DTNN model=diodevss_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 370 1380 0 0 {name=l36 lab=VDDA}
N 400 1410 400 1450 {}
T {DTNP, DTNN: ESD pair on TN as on the ELIN pad (R7);
the pair is 52 fF at 0.725 V, tt} 260 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MTNH l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 1350 520 1370 {}
N 520 1430 520 1450 {}
N 520 1400 540 1400 {}
N 540 1400 540 1450 {}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l37 lab=NRM}
T {MTNH normal mode: holds the otherwise open TN low;
gate on NRM itself so GIN_N stays lightly loaded; off in test} 620 1400 0 0 0.15 0.15 {}
N 100 1450 700 1450 {}
N 2900 0 5300 0 {}
N 2900 160 5300 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 30 0 0 {name=MDO1P l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 130 0 0 {name=MDO1N l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3120 60 3120 80 {}
N 3120 80 3120 100 {}
N 3120 80 3180 80 {}
C {devices/lab_pin.sym} 3180 80 0 1 {name=l38 lab=GOUT_N}
N 3080 30 3060 30 {}
N 3060 30 3060 80 {}
N 3060 80 3060 130 {}
N 3060 130 3080 130 {}
N 3020 80 3060 80 {}
C {devices/lab_pin.sym} 3020 80 0 0 {name=l39 lab=NRMB}
N 3120 30 3140 30 {}
N 3140 30 3140 0 {}
N 3120 130 3140 130 {}
N 3140 130 3140 160 {}
T {MDO1P weak driver on VDDO (TG_out NMOS gate, 1 in normal), as MDA} 3240 10 0 0 0.15 0.15 {}
T {MDO1N weak pull-down} 3240 115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 30 0 0 {name=MDO2P l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 130 0 0 {name=MDO2N l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3720 60 3720 80 {}
N 3720 80 3720 100 {}
N 3720 80 3780 80 {}
C {devices/lab_pin.sym} 3780 80 0 1 {name=l40 lab=GOUT_P}
N 3680 30 3660 30 {}
N 3660 30 3660 80 {}
N 3660 80 3660 130 {}
N 3660 130 3680 130 {}
N 3620 80 3660 80 {}
C {devices/lab_pin.sym} 3620 80 0 0 {name=l41 lab=NRM}
N 3720 30 3740 30 {}
N 3740 30 3740 0 {}
N 3720 130 3740 130 {}
N 3740 130 3740 160 {}
T {MDO2P weak driver on VDDO (TG_out PMOS gate, 0 in normal), as MDA} 3840 10 0 0 0.15 0.15 {}
T {MDO2N weak pull-down} 3840 115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 30 0 0 {name=MDO3P l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 130 0 0 {name=MDO3N l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4320 60 4320 80 {}
N 4320 80 4320 100 {}
N 4320 80 4380 80 {}
C {devices/lab_pin.sym} 4380 80 0 1 {name=l42 lab=GTAP_N}
N 4280 30 4260 30 {}
N 4260 30 4260 80 {}
N 4260 80 4260 130 {}
N 4260 130 4280 130 {}
N 4220 80 4260 80 {}
C {devices/lab_pin.sym} 4220 80 0 0 {name=l43 lab=TSTB}
N 4320 30 4340 30 {}
N 4340 30 4340 0 {}
N 4320 130 4340 130 {}
N 4340 130 4340 160 {}
T {MDO3P weak driver on VDDO (TG_tap and ELOUT holder
NMOS gates, 1 in test), as MDA} 4440 10 0 0 0.15 0.15 {}
T {MDO3N weak pull-down} 4440 115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 30 0 0 {name=MDO4P l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 130 0 0 {name=MDO4N l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4920 60 4920 80 {}
N 4920 80 4920 100 {}
N 4920 80 4980 80 {}
C {devices/lab_pin.sym} 4980 80 0 1 {name=l44 lab=GTAP_P}
N 4880 30 4860 30 {}
N 4860 30 4860 80 {}
N 4860 80 4860 130 {}
N 4860 130 4880 130 {}
N 4820 80 4860 80 {}
C {devices/lab_pin.sym} 4820 80 0 0 {name=l45 lab=TST}
N 4920 30 4940 30 {}
N 4940 30 4940 0 {}
N 4920 130 4940 130 {}
N 4940 130 4940 160 {}
T {MDO4P weak driver on VDDO (TG_tap and ELOUT holder
PMOS gates, 0 in test), as MDA} 5040 10 0 0 0.15 0.15 {}
T {MDO4N weak pull-down} 5040 115 0 0 0.15 0.15 {}
N 3200 600 3300 600 {}
N 3300 330 3300 500 {}
N 3300 500 3300 600 {}
N 3300 600 3300 720 {}
N 3300 720 3300 950 {}
N 3300 950 3300 1150 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 280 3 1 {name=MWOUTP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 380 1 1 {name=MWOUTN l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3420 300 3420 330 {}
N 3420 330 3420 360 {}
N 3480 300 3480 330 {}
N 3480 330 3480 360 {}
N 3300 330 3420 330 {}
N 3480 330 3540 330 {}
N 3540 315 3540 330 {}
N 3540 330 3540 485 {}
N 3540 485 3600 485 {}
N 3450 300 3450 315 {}
N 3450 315 3540 315 {}
N 3450 360 3450 345 {}
N 3450 345 3390 345 {}
C {devices/lab_pin.sym} 3390 345 0 0 {name=l46 lab=VSSO}
N 3450 260 3450 240 {}
N 3450 240 3490 240 {}
C {devices/lab_pin.sym} 3490 240 0 1 {name=l47 lab=VSSO}
N 3450 400 3450 420 {}
N 3450 420 3490 420 {}
C {devices/lab_pin.sym} 3490 420 0 1 {name=l48 lab=VDDO}
C {devices/lab_wire.sym} 3540 420 1 0 {name=l49 lab=WOUT}
T {MWOUTP TG_out well bias from AOUT, MOhm} 3600 300 0 0 0.15 0.15 {}
T {MWOUTN NMOS half: conducts where AOUT sits low} 3600 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 450 1 0 {name=MOUTP l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 550 3 0 {name=MOUTN l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3570 470 3570 500 {}
N 3570 500 3570 530 {}
N 3630 470 3630 500 {}
N 3630 500 3630 530 {}
N 3300 500 3570 500 {}
N 3630 500 3800 500 {}
N 3800 500 4300 500 {}
N 3600 430 3600 410 {}
N 3600 410 3640 410 {}
C {devices/lab_pin.sym} 3640 410 0 1 {name=l50 lab=GOUT_P}
N 3600 570 3600 590 {}
N 3600 590 3640 590 {}
C {devices/lab_pin.sym} 3640 590 0 1 {name=l51 lab=GOUT_N}
N 3600 470 3600 485 {}
N 3600 530 3600 515 {}
N 3600 515 3660 515 {}
C {devices/lab_pin.sym} 3660 515 0 1 {name=l52 lab=VSSO}
T {MOUTP TG_out PMOS: carries AOUT near 0.7 V;
80u/0.13u: 63 Ohm tt, 109 ss_cold at 0.70 V} 3850 420 0 0 0.15 0.15 {}
T {MOUTN TG_out NMOS: carries AOUT near 0.35 V; 60u/0.13u: 26 Ohm tt,
70 ss_cold at 0.35 V; both weak at 0.45-0.6 V at 1.08 V} 3850 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 670 3 1 {name=MHOP l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 770 1 1 {name=MHON l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3570 690 3570 720 {}
N 3570 720 3570 750 {}
N 3630 690 3630 720 {}
N 3630 720 3630 750 {}
N 3300 720 3570 720 {}
N 3630 720 3800 720 {}
N 3800 720 3800 500 {}
N 3600 650 3600 630 {}
N 3600 630 3640 630 {}
C {devices/lab_pin.sym} 3640 630 0 1 {name=l53 lab=GTAP_P}
N 3600 790 3600 810 {}
N 3600 810 3640 810 {}
C {devices/lab_pin.sym} 3640 810 0 1 {name=l54 lab=GTAP_N}
N 3600 690 3600 705 {}
N 3600 705 3660 705 {}
C {devices/lab_pin.sym} 3660 705 0 1 {name=l55 lab=VDDO}
N 3600 750 3600 735 {}
N 3600 735 3540 735 {}
C {devices/lab_pin.sym} 3540 735 0 0 {name=l56 lab=VSSO}
T {MHON test mode: holds the open ELOUT at AOUT's DC;
0.22 MOhm tt, 0.43 MOhm ss_cold (bench hold)} 3850 750 0 0 0.15 0.15 {}
T {MHOP PMOS half of the ELOUT holder} 3850 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 900 1 0 {name=MTAPP l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1000 3 0 {name=MTAPN l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3570 920 3570 950 {}
N 3570 950 3570 980 {}
N 3630 920 3630 950 {}
N 3630 950 3630 980 {}
N 3300 950 3570 950 {}
N 3630 950 4300 950 {}
N 3600 880 3600 860 {}
N 3600 860 3640 860 {}
C {devices/lab_pin.sym} 3640 860 0 1 {name=l57 lab=GTAP_P}
N 3600 1020 3600 1040 {}
N 3600 1040 3640 1040 {}
C {devices/lab_pin.sym} 3640 1040 0 1 {name=l58 lab=GTAP_N}
N 3600 920 3600 935 {}
N 3600 935 3540 935 {}
N 3600 980 3600 965 {}
N 3600 965 3660 965 {}
C {devices/lab_pin.sym} 3660 965 0 1 {name=l59 lab=VSSO}
T {MTAPP TG_tap PMOS: a copy of TG_out (TAP loaded like ELOUT)} 3850 880 0 0 0.15 0.15 {}
T {MTAPN TG_tap NMOS} 3850 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 1100 3 1 {name=MWTAPP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 1200 1 1 {name=MWTAPN l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3420 1120 3420 1150 {}
N 3420 1150 3420 1180 {}
N 3480 1120 3480 1150 {}
N 3480 1150 3480 1180 {}
N 3300 1150 3420 1150 {}
N 3480 1150 3540 1150 {}
N 3540 935 3540 1135 {}
N 3540 1135 3540 1150 {}
N 3450 1120 3450 1135 {}
N 3450 1135 3540 1135 {}
N 3450 1180 3450 1165 {}
N 3450 1165 3390 1165 {}
C {devices/lab_pin.sym} 3390 1165 0 0 {name=l60 lab=VSSO}
N 3450 1080 3450 1060 {}
N 3450 1060 3490 1060 {}
C {devices/lab_pin.sym} 3490 1060 0 1 {name=l61 lab=VSSO}
N 3450 1220 3450 1240 {}
N 3450 1240 3490 1240 {}
C {devices/lab_pin.sym} 3490 1240 0 1 {name=l62 lab=VDDO}
C {devices/lab_wire.sym} 3540 1040 1 0 {name=l63 lab=WTAP}
T {MWTAPP TG_tap well bias from AOUT} 3600 1120 0 0 0.15 0.15 {}
T {MWTAPN pairs with MWTAPP} 3600 1190 0 0 0.15 0.15 {}
T {wire loads (estimated until the block is drawn)} 750 1470 0 0 0.3 0.3 {}
T {cap_cpara on every net, to VSSA on the input side and to VSSO on the output side: C = 0.1 fF per um of planned route, the half-perimeter of
the box around the devices the net joins, 2 fF at least; ports get their in-block part. Planned floor plan (um, x right, y up), input side x 0-88:
TG_in with its well bias x 0-20, y 0-18 (MINP folded 19 x 12); ELIN holder x 20-26; TG_t x 26-46; TG_s x 46-48; RS x 48-60, y 0-10; RT x 46-57, y 10-24;
CTN x 26-39, y 18-31; DTNP, DTNN x 60-88, y 0-24; MTNH y 24-25; drivers MDA1..4 y 31-34, x 0-44. Output side x 100-154: TG_out with well bias
x 100-124, y 0-14; ELOUT holder x 124-130; TG_tap x 130-154; drivers MDO1..4 y 14-17, x 100-144. NRM, NRMB, TST, TSTB run to both sides.} 750 1510 0 0 0.2 0.2 {}
N 100 1450 100 1700 {}
N 100 1700 3500 1700 {}
C {sg13g2_pr/cap_cpara.sym} 200 1670 0 0 {name=CW_ELIN model=cparasitic C=4.4f spiceprefix=X}
N 200 1640 200 1620 {}
C {devices/lab_pin.sym} 200 1620 0 0 {name=lw1 lab=ELIN}
T {44 um} 170 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 1670 0 0 {name=CW_AIN model=cparasitic C=6.4f spiceprefix=X}
N 400 1640 400 1620 {}
C {devices/lab_pin.sym} 400 1620 0 0 {name=lw2 lab=AIN}
T {64 um} 370 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1670 0 0 {name=CW_WIN model=cparasitic C=3.3f spiceprefix=X}
N 600 1640 600 1620 {}
C {devices/lab_pin.sym} 600 1620 0 0 {name=lw3 lab=WIN}
T {33 um} 570 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 1670 0 0 {name=CW_WT model=cparasitic C=3.3f spiceprefix=X}
N 800 1640 800 1620 {}
C {devices/lab_pin.sym} 800 1620 0 0 {name=lw4 lab=WT}
T {33 um} 770 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1670 0 0 {name=CW_GIN_P model=cparasitic C=5.6f spiceprefix=X}
N 1000 1640 1000 1620 {}
C {devices/lab_pin.sym} 1000 1620 0 0 {name=lw5 lab=GIN_P}
T {56 um} 970 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1670 0 0 {name=CW_GIN_N model=cparasitic C=3.3f spiceprefix=X}
N 1200 1640 1200 1620 {}
C {devices/lab_pin.sym} 1200 1620 0 0 {name=lw6 lab=GIN_N}
T {33 um} 1170 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1670 0 0 {name=CW_GT_P model=cparasitic C=6.2f spiceprefix=X}
N 1400 1640 1400 1620 {}
C {devices/lab_pin.sym} 1400 1620 0 0 {name=lw7 lab=GT_P}
T {62 um} 1370 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1670 0 0 {name=CW_GT_N model=cparasitic C=6.2f spiceprefix=X}
N 1600 1640 1600 1620 {}
C {devices/lab_pin.sym} 1600 1620 0 0 {name=lw8 lab=GT_N}
T {62 um} 1570 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1670 0 0 {name=CW_NRM model=cparasitic C=13.1f spiceprefix=X}
N 1800 1640 1800 1620 {}
C {devices/lab_pin.sym} 1800 1620 0 0 {name=lw9 lab=NRM}
T {131 um, both sides} 1770 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1670 0 0 {name=CW_NRMB model=cparasitic C=13.1f spiceprefix=X}
N 2000 1640 2000 1620 {}
C {devices/lab_pin.sym} 2000 1620 0 0 {name=lw10 lab=NRMB}
T {131 um, both sides} 1970 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2200 1670 0 0 {name=CW_TST model=cparasitic C=13.1f spiceprefix=X}
N 2200 1640 2200 1620 {}
C {devices/lab_pin.sym} 2200 1620 0 0 {name=lw11 lab=TST}
T {131 um, both sides} 2170 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1670 0 0 {name=CW_TSTB model=cparasitic C=13.1f spiceprefix=X}
N 2400 1640 2400 1620 {}
C {devices/lab_pin.sym} 2400 1620 0 0 {name=lw12 lab=TSTB}
T {131 um, both sides} 2370 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1670 0 0 {name=CW_TIN model=cparasitic C=2.5f spiceprefix=X}
N 2600 1640 2600 1620 {}
C {devices/lab_pin.sym} 2600 1620 0 0 {name=lw13 lab=TIN}
T {25 um in block} 2570 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1670 0 0 {name=CW_TN model=cparasitic C=9.3f spiceprefix=X}
N 2800 1640 2800 1620 {}
C {devices/lab_pin.sym} 2800 1620 0 0 {name=lw14 lab=TN}
T {92.5 um} 2770 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1670 0 0 {name=CW_SN model=cparasitic C=2.4f spiceprefix=X}
N 3000 1640 3000 1620 {}
C {devices/lab_pin.sym} 3000 1620 0 0 {name=lw15 lab=SN}
T {24 um} 2970 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3200 1670 0 0 {name=CW_TSNS model=cparasitic C=2.2f spiceprefix=X}
N 3200 1640 3200 1620 {}
C {devices/lab_pin.sym} 3200 1620 0 0 {name=lw16 lab=TSNS}
T {22 um in block} 3170 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3400 1670 0 0 {name=CW_VDDA model=cparasitic C=12.2f spiceprefix=X}
N 3400 1640 3400 1620 {}
C {devices/lab_pin.sym} 3400 1620 0 0 {name=lw17 lab=VDDA}
T {122 um} 3370 1720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 100 1950 0 0 {name=lw18 lab=VSSO}
N 100 1950 2100 1950 {}
C {sg13g2_pr/cap_cpara.sym} 200 1920 0 0 {name=CW_AOUT model=cparasitic C=6.8f spiceprefix=X}
N 200 1890 200 1870 {}
C {devices/lab_pin.sym} 200 1870 0 0 {name=lw19 lab=AOUT}
T {68 um} 170 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 1920 0 0 {name=CW_ELOUT model=cparasitic C=4.2f spiceprefix=X}
N 400 1890 400 1870 {}
C {devices/lab_pin.sym} 400 1870 0 0 {name=lw20 lab=ELOUT}
T {42 um} 370 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1920 0 0 {name=CW_TAP model=cparasitic C=2.5f spiceprefix=X}
N 600 1890 600 1870 {}
C {devices/lab_pin.sym} 600 1870 0 0 {name=lw21 lab=TAP}
T {25 um in block} 570 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 1920 0 0 {name=CW_WOUT model=cparasitic C=2.2f spiceprefix=X}
N 800 1890 800 1870 {}
C {devices/lab_pin.sym} 800 1870 0 0 {name=lw22 lab=WOUT}
T {22 um} 770 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1920 0 0 {name=CW_WTAP model=cparasitic C=2.2f spiceprefix=X}
N 1000 1890 1000 1870 {}
C {devices/lab_pin.sym} 1000 1870 0 0 {name=lw23 lab=WTAP}
T {22 um} 970 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1920 0 0 {name=CW_GOUT_P model=cparasitic C=3.9f spiceprefix=X}
N 1200 1890 1200 1870 {}
C {devices/lab_pin.sym} 1200 1870 0 0 {name=lw24 lab=GOUT_P}
T {39 um} 1170 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1920 0 0 {name=CW_GOUT_N model=cparasitic C=2.2f spiceprefix=X}
N 1400 1890 1400 1870 {}
C {devices/lab_pin.sym} 1400 1870 0 0 {name=lw25 lab=GOUT_N}
T {22 um} 1370 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1920 0 0 {name=CW_GTAP_P model=cparasitic C=3.7f spiceprefix=X}
N 1600 1890 1600 1870 {}
C {devices/lab_pin.sym} 1600 1870 0 0 {name=lw26 lab=GTAP_P}
T {37 um} 1570 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1920 0 0 {name=CW_GTAP_N model=cparasitic C=3.5f spiceprefix=X}
N 1800 1890 1800 1870 {}
C {devices/lab_pin.sym} 1800 1870 0 0 {name=lw27 lab=GTAP_N}
T {35 um} 1770 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1920 0 0 {name=CW_VDDO model=cparasitic C=7.1f spiceprefix=X}
N 2000 1890 2000 1870 {}
C {devices/lab_pin.sym} 2000 1870 0 0 {name=lw28 lab=VDDO}
T {71 um} 1970 1970 0 0 0.15 0.15 {}
