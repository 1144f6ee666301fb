v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=ELIN}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=ELOUT}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=AIN}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=AOUT}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=TIN}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=TSNS}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=TAP}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=NRM}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=NRMB}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=TST}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=TSTB}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=VDDA}
C {devices/iopin.sym} -400 -160 0 0 {name=p13 lab=VSSA}
C {devices/iopin.sym} -400 -140 0 0 {name=p14 lab=VDDO}
C {devices/iopin.sym} -400 -120 0 0 {name=p15 lab=VSSO}
T {tia_testpath: production test path of the limber-disc TIA (architecture row tia_testpath, review R7)} -400 -520 0 0 0.2 0.2 {}
T {Normal (NRM=1): TG_in ELIN-AIN and TG_out AOUT-ELOUT closed. Test (TST=1): TG_t TN-AIN, TG_s TN-Rs-TSNS, TG_tap AOUT-TAP closed.} -400 -495 0 0 0.2 0.2 {}
T {All TG gates are held by weak (long) inverters, so at 149.3 MHz each gate follows its channel: gate-channel C leaves the signal node.} -400 -470 0 0 0.2 0.2 {}
T {Each TG PMOS sits in its own n-well, biased at the signal DC by a weak pseudo-resistor and floating at 149.3 MHz (no body effect, small C).} -400 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MDA1P l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=GIN_N}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=NRMB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {weak driver on VDDA (TG_in NMOS gate, 1 in normal): long and narrow, so the TG gate follows its channel at 149.3 MHz (GIN_P 0.98 of AIN, tt)} 80 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MDA1N l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 lab=GIN_N}
C {devices/lab_pin.sym} 20 150 0 1 {name=l6 lab=VSSA}
C {devices/lab_pin.sym} -20 120 0 0 {name=l7 lab=NRMB}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=VSSA}
T {weak pull-down, long and narrow as MDA1P} 80 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MDA2P l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l9 lab=GIN_P}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 680 0 0 0 {name=l11 lab=NRM}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=VDDA}
T {weak driver on VDDA (TG_in PMOS gate, 0 in normal): long and narrow, so the TG gate follows its channel at 149.3 MHz (GIN_P 0.98 of AIN, tt)} 780 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MDA2N l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 90 0 1 {name=l13 lab=GIN_P}
C {devices/lab_pin.sym} 720 150 0 1 {name=l14 lab=VSSA}
C {devices/lab_pin.sym} 680 120 0 0 {name=l15 lab=NRM}
C {devices/lab_pin.sym} 720 120 0 1 {name=l16 lab=VSSA}
T {weak pull-down, long and narrow as MDA1P} 780 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MDA3P l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l17 lab=GT_N}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l19 lab=TSTB}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l20 lab=VDDA}
T {weak driver on VDDA (TG_t, TG_s, ELIN holder NMOS gates, 1 in test): long and narrow, so the TG gate follows its channel at 149.3 MHz (GIN_P 0.98 of AIN, tt)} 1480 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MDA3N l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l21 lab=GT_N}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l22 lab=VSSA}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l23 lab=TSTB}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l24 lab=VSSA}
T {weak pull-down, long and narrow as MDA1P} 1480 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MDA4P l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l25 lab=GT_P}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l26 lab=VDDA}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l27 lab=TST}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l28 lab=VDDA}
T {weak driver on VDDA (TG_t, TG_s, ELIN holder PMOS gates, 0 in test): long and narrow, so the TG gate follows its channel at 149.3 MHz (GIN_P 0.98 of AIN, tt)} 2180 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 120 0 0 {name=MDA4N l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l29 lab=GT_P}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l30 lab=VSSA}
C {devices/lab_pin.sym} 2080 120 0 0 {name=l31 lab=TST}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l32 lab=VSSA}
T {weak pull-down, long and narrow as MDA1P} 2180 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MINP l=0.13u w=240u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l33 lab=AIN}
C {devices/lab_pin.sym} 20 370 0 1 {name=l34 lab=ELIN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l35 lab=GIN_P}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=WIN}
T {TG_in PMOS: carries the gate where AIN sits high; 240u/0.13u, 120 fingers: Re{Z} 27 Ohm tt, 39 ss_hot, 54 ss_cold at AIN 0.65 V (bench tp)} 80 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MINN l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l37 lab=AIN}
C {devices/lab_pin.sym} 20 550 0 1 {name=l38 lab=ELIN}
C {devices/lab_pin.sym} -20 520 0 0 {name=l39 lab=GIN_N}
C {devices/lab_pin.sym} 20 520 0 1 {name=l40 lab=VSSA}
T {TG_in NMOS: barely on at AIN 0.65 V and 1.08 V; kept small for C, helps at tt/ff} 80 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MWINP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 1 {name=l41 lab=WIN}
C {devices/lab_pin.sym} 720 370 0 1 {name=l42 lab=AIN}
C {devices/lab_pin.sym} 680 400 0 0 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 720 400 0 1 {name=l44 lab=WIN}
T {TG_in well bias: AIN's DC onto the well through a long device, so the well floats at 149.3 MHz} 780 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 520 0 0 {name=MWINN l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 490 0 1 {name=l45 lab=WIN}
C {devices/lab_pin.sym} 720 550 0 1 {name=l46 lab=AIN}
C {devices/lab_pin.sym} 680 520 0 0 {name=l47 lab=VDDA}
C {devices/lab_pin.sym} 720 520 0 1 {name=l48 lab=VSSA}
T {pairs with MWINP so the well follows any AIN DC} 780 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MTP l=0.13u w=240u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l49 lab=AIN}
C {devices/lab_pin.sym} 20 770 0 1 {name=l50 lab=TN}
C {devices/lab_pin.sym} -20 800 0 0 {name=l51 lab=GT_P}
C {devices/lab_pin.sym} 20 800 0 1 {name=l52 lab=WT}
T {TG_t PMOS: a copy of TG_in (R7), so test mode loads AIN as normal mode does} 80 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MTN l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 1 {name=l53 lab=AIN}
C {devices/lab_pin.sym} 20 950 0 1 {name=l54 lab=TN}
C {devices/lab_pin.sym} -20 920 0 0 {name=l55 lab=GT_N}
C {devices/lab_pin.sym} 20 920 0 1 {name=l56 lab=VSSA}
T {TG_t NMOS: copy of MINN} 80 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MWTP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 830 0 1 {name=l57 lab=WT}
C {devices/lab_pin.sym} 720 770 0 1 {name=l58 lab=AIN}
C {devices/lab_pin.sym} 680 800 0 0 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 720 800 0 1 {name=l60 lab=WT}
T {TG_t well bias from AIN (keeps TN's junctions reverse biased while TN rests low)} 780 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 920 0 0 {name=MWTN l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 890 0 1 {name=l61 lab=WT}
C {devices/lab_pin.sym} 720 950 0 1 {name=l62 lab=AIN}
C {devices/lab_pin.sym} 680 920 0 0 {name=l63 lab=VDDA}
C {devices/lab_pin.sym} 720 920 0 1 {name=l64 lab=VSSA}
T {pairs with MWTP} 780 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l65 lab=SN}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l66 lab=TN}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l67 lab=GT_P}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 lab=VDDA}
T {TG_s PMOS: DC sense only, no current; its R is lost in Rs} 80 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l69 lab=SN}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l70 lab=TN}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l71 lab=GT_N}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l72 lab=VSSA}
T {TG_s NMOS} 80 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1260 0 0 {name=RS w=0.5e-6 l=116.5e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 1230 0 1 {name=l73 lab=TSNS}
C {devices/lab_pin.sym} 700 1290 0 1 {name=l74 lab=SN}
T {Rs about 60 kOhm (>= 50 kOhm, R7; 260 Ohm/sq + heads): a 50 pF meter on TSNS does not load TN} 780 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1260 0 0 {name=RT w=1e-6 l=77e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l75 lab=TIN}
C {devices/lab_pin.sym} 1400 1290 0 1 {name=l76 lab=TN}
T {Rt: 19.9 kOhm tt (18.1 bcs, 21.6 wcs); the test current is V(TIN)/Rt,DC, Rt,DC read as (TIN - TSNS)/I} 1480 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CTN w=11.5e-6 l=11.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l77 lab=TN}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l78 lab=VSSA}
T {200 fF on TN: stands in for the electrode's C0 (TN loaded like ELIN, R7)} 80 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_2kv.sym} 700 1600 0 0 {name=DTNP model=diodevdd_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1570 0 1 {name=l79 lab=VDDA}
C {devices/lab_pin.sym} 700 1630 0 1 {name=l80 lab=TN}
C {devices/lab_pin.sym} 670 1600 0 0 {name=l81 lab=VSSA}
T {ESD pair on TN as on the ELIN pad (R7); the pair is 52 fF at 0.725 V, tt} 780 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 1400 1600 0 0 {name=DTNN model=diodevss_2kv m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1370 1600 0 0 {name=l82 lab=VDDA}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l83 lab=TN}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l84 lab=VSSA}
T {} 1480 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=MTNH l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l85 lab=TN}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l86 lab=VSSA}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l87 lab=NRM}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l88 lab=VSSA}
T {normal mode: holds the otherwise open TN low; gate on NRM itself so GIN_N stays lightly loaded; off in test} 2180 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MHEN l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l89 lab=ELIN}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l90 lab=AIN}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l91 lab=GT_N}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l92 lab=VSSA}
T {test mode: holds the open ELIN at AIN's DC; 0.33 MOhm tt, 0.79 MOhm ss_cold (bench hold), 0.15u/5u so its C is well under 1 fF} 80 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2120 0 0 {name=MHEP l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l93 lab=ELIN}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l94 lab=AIN}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l95 lab=GT_P}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l96 lab=VDDA}
T {PMOS half of the ELIN holder} 80 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MDO1P l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l97 lab=GOUT_N}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l98 lab=VDDO}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l99 lab=NRMB}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l100 lab=VDDO}
T {weak driver on VDDO (TG_out NMOS gate, 1 in normal), as MDA} 3680 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 120 0 0 {name=MDO1N l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 90 0 1 {name=l101 lab=GOUT_N}
C {devices/lab_pin.sym} 3620 150 0 1 {name=l102 lab=VSSO}
C {devices/lab_pin.sym} 3580 120 0 0 {name=l103 lab=NRMB}
C {devices/lab_pin.sym} 3620 120 0 1 {name=l104 lab=VSSO}
T {weak pull-down} 3680 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 0 0 0 {name=MDO2P l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 30 0 1 {name=l105 lab=GOUT_P}
C {devices/lab_pin.sym} 4320 -30 0 1 {name=l106 lab=VDDO}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l107 lab=NRM}
C {devices/lab_pin.sym} 4320 0 0 1 {name=l108 lab=VDDO}
T {weak driver on VDDO (TG_out PMOS gate, 0 in normal), as MDA} 4380 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 120 0 0 {name=MDO2N l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 90 0 1 {name=l109 lab=GOUT_P}
C {devices/lab_pin.sym} 4320 150 0 1 {name=l110 lab=VSSO}
C {devices/lab_pin.sym} 4280 120 0 0 {name=l111 lab=NRM}
C {devices/lab_pin.sym} 4320 120 0 1 {name=l112 lab=VSSO}
T {weak pull-down} 4380 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 0 0 0 {name=MDO3P l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5020 30 0 1 {name=l113 lab=GTAP_N}
C {devices/lab_pin.sym} 5020 -30 0 1 {name=l114 lab=VDDO}
C {devices/lab_pin.sym} 4980 0 0 0 {name=l115 lab=TSTB}
C {devices/lab_pin.sym} 5020 0 0 1 {name=l116 lab=VDDO}
T {weak driver on VDDO (TG_tap and ELOUT holder NMOS gates, 1 in test), as MDA} 5080 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 120 0 0 {name=MDO3N l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5020 90 0 1 {name=l117 lab=GTAP_N}
C {devices/lab_pin.sym} 5020 150 0 1 {name=l118 lab=VSSO}
C {devices/lab_pin.sym} 4980 120 0 0 {name=l119 lab=TSTB}
C {devices/lab_pin.sym} 5020 120 0 1 {name=l120 lab=VSSO}
T {weak pull-down} 5080 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 0 0 0 {name=MDO4P l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 30 0 1 {name=l121 lab=GTAP_P}
C {devices/lab_pin.sym} 5720 -30 0 1 {name=l122 lab=VDDO}
C {devices/lab_pin.sym} 5680 0 0 0 {name=l123 lab=TST}
C {devices/lab_pin.sym} 5720 0 0 1 {name=l124 lab=VDDO}
T {weak driver on VDDO (TG_tap and ELOUT holder PMOS gates, 0 in test), as MDA} 5780 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 120 0 0 {name=MDO4N l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 90 0 1 {name=l125 lab=GTAP_P}
C {devices/lab_pin.sym} 5720 150 0 1 {name=l126 lab=VSSO}
C {devices/lab_pin.sym} 5680 120 0 0 {name=l127 lab=TST}
C {devices/lab_pin.sym} 5720 120 0 1 {name=l128 lab=VSSO}
T {weak pull-down} 5780 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 400 0 0 {name=MOUTP l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 430 0 1 {name=l129 lab=AOUT}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l130 lab=ELOUT}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l131 lab=GOUT_P}
C {devices/lab_pin.sym} 3620 400 0 1 {name=l132 lab=WOUT}
T {TG_out PMOS: carries AOUT near 0.7 V; 80u/0.13u: 63 Ohm tt, 109 ss_cold at 0.70 V} 3680 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 520 0 0 {name=MOUTN l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 490 0 1 {name=l133 lab=AOUT}
C {devices/lab_pin.sym} 3620 550 0 1 {name=l134 lab=ELOUT}
C {devices/lab_pin.sym} 3580 520 0 0 {name=l135 lab=GOUT_N}
C {devices/lab_pin.sym} 3620 520 0 1 {name=l136 lab=VSSO}
T {TG_out NMOS: carries AOUT near 0.35 V; 60u/0.13u: 26 Ohm tt, 70 ss_cold at 0.35 V; both weak at 0.45-0.6 V at 1.08 V} 3680 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 400 0 0 {name=MWOUTP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 430 0 1 {name=l137 lab=WOUT}
C {devices/lab_pin.sym} 4320 370 0 1 {name=l138 lab=AOUT}
C {devices/lab_pin.sym} 4280 400 0 0 {name=l139 lab=VSSO}
C {devices/lab_pin.sym} 4320 400 0 1 {name=l140 lab=WOUT}
T {TG_out well bias from AOUT, MOhm} 4380 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 520 0 0 {name=MWOUTN l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 490 0 1 {name=l141 lab=WOUT}
C {devices/lab_pin.sym} 4320 550 0 1 {name=l142 lab=AOUT}
C {devices/lab_pin.sym} 4280 520 0 0 {name=l143 lab=VDDO}
C {devices/lab_pin.sym} 4320 520 0 1 {name=l144 lab=VSSO}
T {NMOS half: conducts where AOUT sits low} 4380 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 800 0 0 {name=MTAPP l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 830 0 1 {name=l145 lab=AOUT}
C {devices/lab_pin.sym} 3620 770 0 1 {name=l146 lab=TAP}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l147 lab=GTAP_P}
C {devices/lab_pin.sym} 3620 800 0 1 {name=l148 lab=WTAP}
T {TG_tap PMOS: a copy of TG_out (TAP loaded like ELOUT)} 3680 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 920 0 0 {name=MTAPN l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 890 0 1 {name=l149 lab=AOUT}
C {devices/lab_pin.sym} 3620 950 0 1 {name=l150 lab=TAP}
C {devices/lab_pin.sym} 3580 920 0 0 {name=l151 lab=GTAP_N}
C {devices/lab_pin.sym} 3620 920 0 1 {name=l152 lab=VSSO}
T {TG_tap NMOS} 3680 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 800 0 0 {name=MWTAPP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 830 0 1 {name=l153 lab=WTAP}
C {devices/lab_pin.sym} 4320 770 0 1 {name=l154 lab=AOUT}
C {devices/lab_pin.sym} 4280 800 0 0 {name=l155 lab=VSSO}
C {devices/lab_pin.sym} 4320 800 0 1 {name=l156 lab=WTAP}
T {TG_tap well bias from AOUT} 4380 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 920 0 0 {name=MWTAPN l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 890 0 1 {name=l157 lab=WTAP}
C {devices/lab_pin.sym} 4320 950 0 1 {name=l158 lab=AOUT}
C {devices/lab_pin.sym} 4280 920 0 0 {name=l159 lab=VDDO}
C {devices/lab_pin.sym} 4320 920 0 1 {name=l160 lab=VSSO}
T {pairs with MWTAPP} 4380 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1200 0 0 {name=MHON l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1170 0 1 {name=l161 lab=ELOUT}
C {devices/lab_pin.sym} 3620 1230 0 1 {name=l162 lab=AOUT}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l163 lab=GTAP_N}
C {devices/lab_pin.sym} 3620 1200 0 1 {name=l164 lab=VSSO}
T {test mode: holds the open ELOUT at AOUT's DC; 0.22 MOhm tt, 0.43 MOhm ss_cold (bench hold)} 3680 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1320 0 0 {name=MHOP l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1350 0 1 {name=l165 lab=ELOUT}
C {devices/lab_pin.sym} 3620 1290 0 1 {name=l166 lab=AOUT}
C {devices/lab_pin.sym} 3580 1320 0 0 {name=l167 lab=GTAP_P}
C {devices/lab_pin.sym} 3620 1320 0 1 {name=l168 lab=VDDO}
T {PMOS half of the ELOUT holder} 3680 1290 0 0 0.2 0.2 {}
