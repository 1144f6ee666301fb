v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_buf: CS output buffer, 2.29 mA from VDDO at tt (IB1, IB2 included)} 40 -320 0 0 0.4 0.4 {}
T {Common-source output buffer, inverting: V2 -> C2 -> M1 -> AOUT. VDDO/VSSO domain. All currents are copies of IB1, IB2 (I_M).
MP1 = 24 x (IB1 copy). AOUT DC = VR2 + RL x (I_MP1 - I_M1). M1 is set by a 1/3 replica (MPR1, MR1, RSR) whose drain N1
a loop (MA1/MA2 pair, MDD/MD, RX) holds at VREF, a copy of VR2: MP1 and M1 then carry the same current and RL no DC.
VR2 = 0.7 x (MR2 diode + I x RD) + 0.3 x VDDO: 0.73-0.79 V over the five corners (AOUT 0.72-0.76 V), so TG_out PMOS conducts at ss.
VG needs up to 1.07 V at ss_cold, code 1111: only a resistor (RX) fits above it. VREF is separate from VR2: RL loading VR2 closed a latch.
Lead: RS||CS degeneration cancels most of the lag of the AOUT pole (RL||ro with 350 fF + 100 ohm load).} 40 -270 0 0 0.2 0.2 {}
T {IB1 mirror: VP, NB} 40 -60 0 0 0.3 0.3 {}
T {IB2 references: VR2, VREF} 640 -60 0 0 0.3 0.3 {}
T {replica and its loop: VG, GF} 1700 -60 0 0 0.3 0.3 {}
T {common-source stage} 2940 -60 0 0 0.3 0.3 {}
C {devices/ipin.sym} 2940 300 0 0 {name=p1 lab=V2}
C {devices/opin.sym} 3500 250 0 0 {name=p2 lab=AOUT}
C {devices/ipin.sym} 80 200 0 0 {name=p3 lab=IB1}
C {devices/ipin.sym} 680 200 0 0 {name=p4 lab=IB2}
C {devices/iopin.sym} 60 0 0 1 {name=p5 lab=VDDO}
C {devices/iopin.sym} 60 800 0 1 {name=p6 lab=VSSO}
N 60 0 3700 0 {}
N 60 800 3700 800 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 30 0 1 {name=MP0A l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 30 160 30 {}
N 160 30 160 0 {}
N 80 200 180 200 {}
N 180 60 180 100 {}
N 180 100 180 200 {}
N 180 100 250 100 {}
N 250 100 250 30 {}
N 220 30 250 30 {}
N 250 30 280 30 {}
T {MP0A 2.5 uA/um:
IB1 >= 0.468 V at
ss_cold, code 1111} 40 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 30 0 0 {name=MPA1 l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 30 340 30 {}
N 340 30 340 0 {}
N 320 60 320 700 {}
N 320 700 320 740 {}
C {devices/lab_wire.sym} 320 400 0 0 {name=l1 lab=NB}
T {MPA1 1:1,
50 uA into MN0} 330 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 770 0 1 {name=MN0 l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 770 300 770 {}
N 300 770 300 800 {}
N 320 700 390 700 {}
N 390 700 390 770 {}
N 360 770 390 770 {}
N 390 770 420 770 {}
T {MN0 NMOS diode, low
density: small Vdsat
for MN1, MT} 330 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 770 0 0 {name=MN1 l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 460 770 480 770 {}
N 480 770 480 800 {}
T {MN1 50 uA into MPB
(VP down to 0.41 V
at ss_cold)} 470 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 30 0 0 {name=MPB l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 30 480 30 {}
N 480 30 480 0 {}
N 460 100 400 100 {}
N 400 100 400 30 {}
N 400 30 420 30 {}
N 460 60 460 100 {}
N 460 100 460 120 {}
N 460 120 460 740 {}
C {devices/lab_wire.sym} 460 400 0 0 {name=l2 lab=VP}
T {MPB diode at MP1
density, 50 uA from MN1} 470 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 560 60 0 0 {name=CVP w=45e-6 l=45e-6 m=1 model=cap_cmim spiceprefix=X}
N 560 0 560 30 {}
N 560 90 560 120 {}
N 460 120 560 120 {}
T {CVP 3 pF: holds VP
against MP1 Cgd} 580 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 30 0 1 {name=MP0B l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 30 760 30 {}
N 760 30 760 0 {}
N 680 200 780 200 {}
N 780 60 780 100 {}
N 780 100 780 200 {}
N 780 100 850 100 {}
N 850 100 850 30 {}
N 820 30 850 30 {}
N 850 30 880 30 {}
T {MP0B 2.5 uA/um:
IB2 >= 0.468 V at
ss_cold, code 1111} 640 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 30 0 0 {name=MPR2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 30 940 30 {}
N 940 30 940 0 {}
N 920 60 920 360 {}
N 920 360 920 700 {}
N 920 700 920 740 {}
C {devices/lab_wire.sym} 920 560 0 0 {name=l3 lab=D}
T {MPR2 20 uA
into MR2} 930 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 770 0 1 {name=MR2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 770 900 770 {}
N 900 770 900 800 {}
N 920 700 980 700 {}
N 980 700 980 770 {}
N 980 770 960 770 {}
T {MR2 diode near its
zero-TC density} 990 600 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=RV w=2e-6 l=23e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
N 1040 0 1040 170 {}
T {RV 3.0k: adds ~0.3 x VDDO,
cancels the ss/ff shift of MR2} 1050 90 0 0 0.15 0.15 {}
N 1040 230 1040 250 {}
N 1040 250 1040 270 {}
N 1040 250 1160 250 {}
C {devices/lab_wire.sym} 1110 250 0 0 {name=l4 lab=VR2}
C {sg13g2_pr/rppd.sym} 1040 300 0 0 {name=RD w=2e-6 l=8.5e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
N 1040 330 1040 360 {}
N 920 360 1040 360 {}
T {RD 1.12k: lifts VR2 above
the diode; 8.5 um (not 9.5)
keeps MP1 50 mV in saturation
at ss_hot_lowrc, code 1111} 930 420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 280 0 0 {name=CVR2 w=58e-6 l=58e-6 m=1 model=cap_cmim spiceprefix=X}
N 1160 310 1160 800 {}
T {CVR2 5 pF: VR2
quiet at 149 MHz} 1170 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 30 0 0 {name=MPR3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l5 lab=IB2}
N 1320 30 1340 30 {}
N 1340 30 1340 0 {}
N 1320 60 1320 360 {}
N 1320 360 1320 700 {}
N 1320 700 1320 740 {}
C {devices/lab_wire.sym} 1320 560 0 0 {name=l6 lab=DR}
T {MPR3 5 uA
= MPR2/4} 1330 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 770 0 1 {name=MR3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 770 1300 770 {}
N 1300 770 1300 800 {}
N 1320 700 1380 700 {}
N 1380 700 1380 770 {}
N 1380 770 1360 770 {}
T {MR3 = MR2/4} 1390 600 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1440 200 0 0 {name=RV3 w=0.5e-6 l=23e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
N 1440 0 1440 170 {}
T {RV3 = 4 x RV} 1450 90 0 0 0.15 0.15 {}
N 1440 230 1440 250 {}
N 1440 250 1440 270 {}
N 1440 250 1560 250 {}
C {devices/lab_wire.sym} 1510 250 0 0 {name=l7 lab=VREF}
C {sg13g2_pr/rppd.sym} 1440 300 0 0 {name=RD3 w=0.5e-6 l=8.5e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
N 1440 330 1440 360 {}
N 1320 360 1440 360 {}
T {RD3 = 4 x RD} 1330 420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1560 280 0 0 {name=CVREF w=26e-6 l=26e-6 m=1 model=cap_cmim spiceprefix=X}
N 1560 310 1560 800 {}
T {CVREF 1 pF:
filters VREF} 1570 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 30 0 0 {name=MPR1 l=0.3u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 30 0 0 {name=l8 lab=VP}
N 1820 30 1840 30 {}
N 1840 30 1840 0 {}
N 1820 60 1820 270 {}
N 1820 270 1820 400 {}
N 1820 400 1820 470 {}
C {devices/lab_wire.sym} 1820 350 0 0 {name=l9 lab=N1}
T {MPR1 MP1/3 = 400 uA;
drain at N1 ~ AOUT so the
ratio holds; large for matching} 1850 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 300 0 1 {name=CN1 l=10u w=40u ng=4 m=6 model=sg13_lv_nmos spiceprefix=X}
N 1740 270 1820 270 {}
N 1740 270 1740 300 {}
N 1700 270 1700 330 {}
N 1700 330 1700 800 {}
T {CN1 about 24 pF, a gate
capacitor (2400 um2): dominant
pole of the replica loop; 8 pF
of cmim left 38 deg at
ff_cold_lowrc (a Miller cap
to VG oscillated)} 1540 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 500 0 1 {name=MR1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 500 0 1 {name=l10 lab=VG}
N 1820 500 1800 500 {}
N 1800 500 1800 800 {}
T {MR1 4 M1 fingers (M1/3),
same gate VG: 1 finger
gave sigma(AOUT) 44 mV} 1900 520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 600 0 0 {name=RSR w=2e-6 l=3.42e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
N 1820 530 1820 570 {}
N 1820 630 1820 800 {}
C {devices/lab_wire.sym} 1820 550 0 0 {name=l11 lab=SR}
T {RSR ~3 x RS (SR within
4 mV of S at tt)} 1840 680 0 0 0.15 0.15 {}
N 1820 400 2080 400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MA1 l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 400 2140 400 {}
N 2140 400 2140 800 {}
T {MA1 senses N1;
near weak inversion} 1940 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 400 0 1 {name=MA2 l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 400 0 1 {name=l12 lab=VREF}
N 2240 400 2220 400 {}
N 2220 400 2220 560 {}
N 2220 560 2220 800 {}
T {MA2 senses VREF
(unloaded copy of VR2)} 2290 430 0 0 0.15 0.15 {}
N 2120 430 2120 480 {}
N 2120 480 2200 480 {}
N 2200 480 2240 480 {}
N 2240 480 2240 430 {}
N 2200 480 2200 530 {}
C {devices/lab_wire.sym} 2170 480 0 0 {name=l13 lab=T}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 560 0 0 {name=MT l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 560 0 0 {name=l14 lab=NB}
N 2200 560 2220 560 {}
N 2200 590 2200 800 {}
T {MT tail 40 uA,
0.17 V Vds or more} 2240 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 30 0 1 {name=MPL2 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 30 2100 30 {}
N 2100 30 2100 0 {}
N 2120 60 2120 150 {}
N 2120 150 2120 370 {}
C {devices/lab_wire.sym} 2120 300 0 0 {name=l15 lab=Y}
T {MPL2 mirror: Y gets
I(MA2) - I(MA1)} 2125 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 30 0 0 {name=MPL1 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2240 30 2260 30 {}
N 2260 30 2260 0 {}
N 2160 30 2180 30 {}
N 2180 30 2200 30 {}
N 2240 100 2180 100 {}
N 2180 100 2180 30 {}
N 2240 60 2240 100 {}
N 2240 100 2240 370 {}
C {devices/lab_wire.sym} 2240 300 0 0 {name=l16 lab=Z}
T {MPL1 pair
load diode} 2250 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 30 0 0 {name=MPY l=0.5u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 30 0 0 {name=l17 lab=IB2}
N 2020 30 2040 30 {}
N 2040 30 2040 0 {}
N 2020 60 2020 150 {}
N 2020 150 2120 150 {}
T {MPY 12.5 uA standing
current into MDD} 1940 180 0 0 0.15 0.15 {}
N 2120 150 2420 150 {}
N 2420 150 2420 640 {}
N 2420 640 2420 670 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 700 0 1 {name=MDD l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 700 2400 700 {}
N 2400 700 2400 800 {}
N 2420 730 2420 800 {}
N 2420 640 2480 640 {}
N 2480 640 2480 700 {}
N 2460 700 2480 700 {}
N 2480 700 2520 700 {}
T {MDD narrow diode: Y high
enough for MA1; small gate C
(Y pole > 100 MHz)} 2590 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 700 0 0 {name=MD l=2u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2560 700 2580 700 {}
N 2580 700 2580 800 {}
N 2560 730 2560 800 {}
T {MD 4 x MDD: pulls VG
down against RX} 2600 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2560 200 0 0 {name=RX w=0.5e-6 l=11.5e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
N 2560 0 2560 170 {}
N 2560 230 2560 500 {}
N 2560 500 2560 670 {}
C {devices/lab_wire.sym} 2560 400 0 0 {name=l18 lab=VG}
T {RX 6k pull-up: VG sits 0.01-0.5 V
below VDDO, no room for a PMOS source} 2580 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2660 500 3 0 {name=RB w=0.5e-6 l=150e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
N 2560 500 2630 500 {}
T {RB 76k: M1's gate bias
from VG, through GF
(DC path only)} 2600 400 0 0 0.15 0.15 {}
N 2690 500 2760 500 {}
N 2760 500 2830 500 {}
C {devices/lab_wire.sym} 2730 500 0 0 {name=l19 lab=GF}
C {sg13g2_pr/cap_cmim.sym} 2760 530 0 0 {name=CGF w=57e-6 l=57e-6 m=1 model=cap_cmim spiceprefix=X}
N 2760 560 2760 800 {}
T {CGF about 5 pF: holds GF at AC
ground from about 0.4 MHz up;
GF = VG at DC (no gate current)} 2780 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 480 1 0 {name=MRH l=0.13u w=0.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2860 500 2860 540 {}
C {devices/lab_pin.sym} 2860 540 0 1 {name=l25 lab=VDDO}
N 2860 460 2860 440 {}
C {devices/lab_pin.sym} 2860 440 0 1 {name=l26 lab=VSSO}
N 2890 500 3120 500 {}
T {MRH, a triode PMOS (gate on VSSO, Vsg = VG, about 0.9-1.07 V)
in place of a 3.1k rppd: with C2 the high-pass corner near 110 MHz
whose lead, about +40 deg at 149.3 MHz, cancels the chain's lags
(review R2). Its resistance follows mobility: low when cold, where
the chain lags most (ss_cold_highrc, ff_cold_highrc), high when hot,
where ss_hot_lowrc has phase to spare and needs gain: +1.5 dB at
ss_hot_lowrc and 0.5 deg more margin at ss_cold_highrc than the
rppd. Hot with wcs passives the lead shrinks too (C2 wcs, MRH hot):
the Cherry-Hooper's speed holds that crossing (W 0.92 um; ss_cold_highrc
-14.5 deg, ss at 85 C with wcs passives -18.2 deg)} 2640 1160 0 0 0.15 0.15 {}
N 2940 300 3020 300 {}
C {sg13g2_pr/cap_cmim.sym} 3050 300 1 0 {name=C2 w=14e-6 l=14e-6 m=1 model=cap_cmim spiceprefix=X}
N 3080 300 3120 300 {}
N 3120 300 3120 500 {}
N 3120 500 3140 500 {}
C {devices/lab_wire.sym} 3120 420 0 0 {name=l20 lab=G}
T {C2 about 0.3 pF: coupling; with MRH to GF
(an AC ground) the high-pass near 100 MHz
is the chain's phase lead} 2940 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 500 0 0 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3180 500 3300 500 {}
N 3300 500 3300 800 {}
T {M1 12 x 2 um at 1.2 mA: gm ~8.5 mS;
W held down by Cgd Miller, Cin < 100 fF} 3310 440 0 0 0.15 0.15 {}
N 3180 530 3180 560 {}
N 3180 560 3180 590 {}
N 3180 560 3260 560 {}
N 3260 560 3260 590 {}
C {devices/lab_wire.sym} 3220 560 0 0 {name=l21 lab=S}
C {sg13g2_pr/rppd.sym} 3180 620 0 0 {name=RS w=4e-6 l=2.1e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
N 3180 650 3180 800 {}
T {RS 154 ohm: degeneration for the
lead (1 + gm RS ~2.3)} 3310 560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3260 620 0 0 {name=CS w=96e-6 l=96e-6 m=1 model=cap_cmim spiceprefix=X}
N 3260 650 3260 800 {}
T {CS 13.8 pF: zero ~75 MHz, pole
~170 MHz, lead at 149.3 MHz} 3310 640 0 0 0.15 0.15 {}
N 3040 500 3040 560 {}
C {sg13g2_pr/cap_cmim.sym} 3040 590 0 0 {name=CSH w=55e-6 l=55e-6 m=1 model=cap_cmim spiceprefix=X}
N 3040 620 3040 650 {}
N 3040 650 3140 650 {}
C {devices/lab_wire.sym} 3070 650 0 0 {name=l24 lab=K}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 680 0 0 {name=MCTL l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3040 710 3040 800 {}
N 3040 680 3080 680 {}
N 3080 680 3080 800 {}
C {devices/ipin.sym} 2960 680 0 0 {name=p7 lab=VCTL}
N 2960 680 3000 680 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 680 0 1 {name=MK l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3140 650 3140 680 {}
N 3100 710 3100 800 {}
N 3100 680 3080 680 {}
T {Gain control (set by VCTL from tia_alc): CSH 4.5 pF from G
to K, MCTL a triode switch from K to VSSO. VCTL <= 0.3 V: MCTL
off, G sees CSH only in series with K's ~10 fF (0.08 dB, 0.5 deg
at tt): the start state. Rising VCTL shunts G through CSH and
MCTL's channel: |Z_T| 112.8 -> 97.8 dBOhm at tt (0.3 -> 1.2 V),
a 15 dB range for the largest cut (ff_cold_highrc, Rx 140k)} 2660 820 0 0 0.15 0.15 {}
T {MCTL 6/0.13, two fingers:
~150 ohm at VCTL 1.08 V against
CSH's 237 ohm at 149.3 MHz; one
inner drain strip on K (ng = 3
cost 0.08 deg more at ss_cold)} 2870 720 0 0 0.15 0.15 {}
T {MK weak diode 0.5/4: holds
K at VSSO's DC with MCTL off
(a resistor of tens of kOhm
here cost 0.5 dB as a shunt)} 3150 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 30 0 0 {name=MP1 l=0.3u w=192u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3140 30 0 0 {name=l22 lab=VP}
N 3180 30 3200 30 {}
N 3200 30 3200 0 {}
N 3180 60 3180 250 {}
N 3180 250 3180 470 {}
T {MP1 96 x 2 um = 24 x MPB, 1.2 mA; wide for
Vdsat: 0.33 V left at 1.08 V} 3220 100 0 0 0.15 0.15 {}
N 3180 250 3400 250 {}
N 3400 250 3500 250 {}
C {sg13g2_pr/rppd.sym} 3400 330 0 0 {name=RL w=1e-6 l=12e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
N 3400 250 3400 300 {}
N 3400 360 3400 380 {}
C {devices/lab_pin.sym} 3400 380 0 1 {name=l23 lab=VR2}
T {RL 3.15k to VR2: carries no DC at balance;
with ro sets gain (10.9 dB ss_hot)} 3420 150 0 0 0.15 0.15 {}
N 60 800 60 1000 {}
N 60 1000 4400 1000 {}
T {wire loads (estimated until the block is drawn)} 40 1080 0 0 0.3 0.3 {}
T {cap_cpara to VSSO on every net: C = 0.1 fF per um of planned route, the half-perimeter of the box around the devices the net joins, 2 fF at least;
ports get their in-block part; a MIM cap is joined at its near edge. Planned floor plan (um, x right, y up, about 303 x 120): caps on the bottom row
CS x 0-97 (top edge 97), CSH x 0-55 y 120-175 above the CS stage, CVR2 x 97-156 (59), CN1 x 156-230 (74), CGF x 230-288 (58), with CVP x 230-276 and CVREF x 276-303 above CGF from y 58;
CS stage x 0-45, y 97-120 (M1, RS on CS's edge, C2, MRH beside C2, MP1, MPB, RL); IB1 mirror x 45-97, y 97-103; IB2 references over CVR2 x 97-131,
y 59-83; replica and loop over CN1 x 156-222, y 74-90 (MPR1, MR1, RSR, MA1, MA2, MT, MPL1, MPL2, MPY, MDD, MD, RX, RB).} 40 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 160 970 0 0 {name=CW_V2 model=cparasitic C=3f spiceprefix=X}
N 160 940 160 920 {}
C {devices/lab_pin.sym} 160 920 0 0 {name=lw1 lab=V2}
T {30 um in block} 130 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 970 0 0 {name=CW_G model=cparasitic C=4.9f spiceprefix=X}
N 360 940 360 920 {}
C {devices/lab_pin.sym} 360 920 0 0 {name=lw2 lab=G}
T {49 um (CSH's near edge)} 330 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 560 970 0 0 {name=CW_S model=cparasitic C=2f spiceprefix=X}
N 560 940 560 920 {}
C {devices/lab_pin.sym} 560 920 0 0 {name=lw3 lab=S}
T {18 um: 2 fF floor} 530 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 760 970 0 0 {name=CW_AOUT model=cparasitic C=5.4f spiceprefix=X}
N 760 940 760 920 {}
C {devices/lab_pin.sym} 760 920 0 0 {name=lw4 lab=AOUT}
T {54 um in block} 730 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 970 0 0 {name=CW_VP model=cparasitic C=25.6f spiceprefix=X}
N 960 940 960 920 {}
C {devices/lab_pin.sym} 960 920 0 0 {name=lw5 lab=VP}
T {256 um} 930 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1160 970 0 0 {name=CW_IB1 model=cparasitic C=2.4f spiceprefix=X}
N 1160 940 1160 920 {}
C {devices/lab_pin.sym} 1160 920 0 0 {name=lw6 lab=IB1}
T {24 um in block} 1130 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 970 0 0 {name=CW_NB model=cparasitic C=18.2f spiceprefix=X}
N 1360 940 1360 920 {}
C {devices/lab_pin.sym} 1360 920 0 0 {name=lw7 lab=NB}
T {182 um} 1330 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 970 0 0 {name=CW_N1 model=cparasitic C=3.6f spiceprefix=X}
N 1560 940 1560 920 {}
C {devices/lab_pin.sym} 1560 920 0 0 {name=lw8 lab=N1}
T {35.5 um} 1530 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1760 970 0 0 {name=CW_SR model=cparasitic C=2f spiceprefix=X}
N 1760 940 1760 920 {}
C {devices/lab_pin.sym} 1760 920 0 0 {name=lw9 lab=SR}
T {11 um: 2 fF floor} 1730 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1960 970 0 0 {name=CW_VG model=cparasitic C=6.9f spiceprefix=X}
N 1960 940 1960 920 {}
C {devices/lab_pin.sym} 1960 920 0 0 {name=lw10 lab=VG}
T {68.5 um} 1930 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2160 970 0 0 {name=CW_GF model=cparasitic C=26.8f spiceprefix=X}
N 2160 940 2160 920 {}
C {devices/lab_pin.sym} 2160 920 0 0 {name=lw11 lab=GF}
T {268 um} 2130 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2360 970 0 0 {name=CW_T model=cparasitic C=3.7f spiceprefix=X}
N 2360 940 2360 920 {}
C {devices/lab_pin.sym} 2360 920 0 0 {name=lw12 lab=T}
T {36.5 um} 2330 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2560 970 0 0 {name=CW_Y model=cparasitic C=3.9f spiceprefix=X}
N 2560 940 2560 920 {}
C {devices/lab_pin.sym} 2560 920 0 0 {name=lw13 lab=Y}
T {39 um} 2530 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2760 970 0 0 {name=CW_Z model=cparasitic C=2.7f spiceprefix=X}
N 2760 940 2760 920 {}
C {devices/lab_pin.sym} 2760 920 0 0 {name=lw14 lab=Z}
T {27 um} 2730 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2960 970 0 0 {name=CW_IB2 model=cparasitic C=11.9f spiceprefix=X}
N 2960 940 2960 920 {}
C {devices/lab_pin.sym} 2960 920 0 0 {name=lw15 lab=IB2}
T {119 um} 2930 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3160 970 0 0 {name=CW_D model=cparasitic C=2.4f spiceprefix=X}
N 3160 940 3160 920 {}
C {devices/lab_pin.sym} 3160 920 0 0 {name=lw16 lab=D}
T {23.5 um} 3130 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3360 970 0 0 {name=CW_VR2 model=cparasitic C=14f spiceprefix=X}
N 3360 940 3360 920 {}
C {devices/lab_pin.sym} 3360 920 0 0 {name=lw17 lab=VR2}
T {139.5 um} 3330 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3560 970 0 0 {name=CW_DR model=cparasitic C=2f spiceprefix=X}
N 3560 940 3560 920 {}
C {devices/lab_pin.sym} 3560 920 0 0 {name=lw18 lab=DR}
T {14.5 um: 2 fF floor} 3530 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3760 970 0 0 {name=CW_VREF model=cparasitic C=17.5f spiceprefix=X}
N 3760 940 3760 920 {}
C {devices/lab_pin.sym} 3760 920 0 0 {name=lw19 lab=VREF}
T {175 um} 3730 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3960 970 0 0 {name=CW_VDDO model=cparasitic C=42.3f spiceprefix=X}
N 3960 940 3960 920 {}
C {devices/lab_pin.sym} 3960 920 0 0 {name=lw20 lab=VDDO}
T {423 um} 3930 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4160 970 0 0 {name=CW_K model=cparasitic C=2f spiceprefix=X}
N 4160 940 4160 920 {}
C {devices/lab_pin.sym} 4160 920 0 0 {name=lw21 lab=K}
T {16 um: 2 fF floor} 4130 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4360 970 0 0 {name=CW_VCTL model=cparasitic C=2f spiceprefix=X}
N 4360 940 4360 920 {}
C {devices/lab_pin.sym} 4360 920 0 0 {name=lw22 lab=VCTL}
T {12 um in block: 2 fF floor} 4330 1020 0 0 0.15 0.15 {}
