v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_alc: amplitude control, about 85 uA from VDDO at tt (IAL's 50 uA included)} 40 -340 0 0 0.4 0.4 {}
T {Senses V2 (ahead of the gain control: holds the resonator's drive current A) and drives VCTL, MCTL's gate in tia_buf (higher VCTL = less gain).
V2 -> MF (isolating follower, the only device on V2) -> CC -> MA (CS gain about 3, RLA) -> CD -> MR, a PMOS peak detector of DA's negative peaks (n-well on its
source: no body effect), P = Vsg + B - (peak term): P falls as the amplitude grows. Replicas MRS, MRL, MRH, MRF (same device, same pull-up) sit with their gates on
taps of one string (I_M copy x rppd), so each compares P with the peak term of a set amplitude: set point (RS), AMPOK window (RL, RH, switched by AMPOK for
hysteresis), fast attack (RF). One resistor ratio moves them all (RT0 moves the set point and keeps the window's ratios). The set amplitude tracks I_M x rppd over
the RF chain's gain (follower, CS stage, detector slope): it is not temperature-flat (design notes, Amplitude control).
PI (loop estimate at tt with k_r 0.125 A/s per V and 176 kOhm: crossover 2.3 kHz, 71 deg): integrator OTA (MI1/MI2, nA tail, 1:1 mirrors, cascoded sinks) into CI + CF at VCTL; proportional path CF from P2, an NMOS peak detector of DA's positive
peaks (rises with amplitude) through RPF. kp = CF/(CF + CI) x slope(P2)/slope(P); ki = gm(OTA)/(CF + CI). Fast attack: CMPF turns on 5 uA into VCTL above about
1.1 x the set amplitude. HOLD = 1: VCTL and the integrator reset to VPRE through MH (VPRE: diode replica of MCTL's finger at about 20 nA/finger), the fast
attack cut off (MFH), AMPOK forced to 0 (NOR). Lower clamp MCL (VGCL = VPRE + Vgs of MCLR); upper end: VDDO itself (MPO2 and the fast attack
pull VCTL to the rail; no clamp near 1.0 V yet).
No internal feedback loop; no self-biased part: every current is a copy of IAL.} 40 -300 0 0 0.2 0.2 {}
T {bias: IAL diode, NB, PB2, the nA chain NT, PT} 40 -60 0 0 0.3 0.3 {}
T {isolating follower, CS gain stage, detector bias} 1060 -60 0 0 0.3 0.3 {}
T {set string, peak detector P, replicas} 2160 -60 0 0 0.3 0.3 {}
T {window hysteresis} 3560 -60 0 0 0.3 0.3 {}
T {comparators: low, high, fast attack} 3960 -60 0 0 0.3 0.3 {}
T {AMPOK = NOR(LOW, HIGH, HOLD)} 5260 -60 0 0 0.3 0.3 {}
T {integrator OTA} 5760 -60 0 0 0.3 0.3 {}
T {PI capacitors, fast attack, preset and clamp} 6560 -60 0 0 0.3 0.3 {}
C {devices/ipin.sym} 1100 400 0 0 {name=p1 lab=V2}
C {devices/opin.sym} 7340 400 0 0 {name=p2 lab=VCTL}
C {devices/ipin.sym} 5150 450 0 0 {name=p3 lab=HOLD}
C {devices/opin.sym} 5420 400 0 0 {name=p4 lab=AMPOK}
C {devices/ipin.sym} 80 200 0 0 {name=p5 lab=IAL}
C {devices/iopin.sym} 60 0 0 1 {name=p6 lab=VDDO}
C {devices/iopin.sym} 60 800 0 1 {name=p7 lab=VSSO}
N 60 0 7400 0 {}
N 60 800 7400 800 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 30 0 1 {name=MPB l=1u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 30 160 30 {}
N 160 30 160 0 {}
N 180 60 180 200 {}
N 80 200 180 200 {}
N 180 100 250 100 {}
N 250 100 250 30 {}
N 220 30 250 30 {}
N 250 30 280 30 {}
T {MPB IAL diode,
2.5 uA/um} 40 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 30 0 0 {name=MP5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 30 340 30 {}
N 340 30 340 0 {}
N 320 60 320 700 {}
N 320 700 320 740 {}
C {devices/lab_wire.sym} 320 400 0 0 {name=l1 lab=NB}
T {MP5 5 uA} 330 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 770 0 1 {name=MNB l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 770 300 770 {}
N 300 770 300 800 {}
N 320 700 390 700 {}
N 390 700 390 770 {}
N 360 770 390 770 {}
N 390 770 420 770 {}
T {MNB NB diode, 0.25 uA/um:
weak inversion, small Vdsat
for the follower's sink} 330 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 770 0 0 {name=MN1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 460 770 480 770 {}
N 480 770 480 800 {}
T {MN1 1 uA
into MPB2} 470 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 30 0 1 {name=MPB2 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 30 440 30 {}
N 440 30 440 0 {}
N 460 60 460 740 {}
N 460 100 530 100 {}
N 530 100 530 30 {}
N 500 30 530 30 {}
N 530 30 560 30 {}
C {devices/lab_wire.sym} 460 400 0 0 {name=l2 lab=PB2}
T {MPB2 PB2 diode, 1 uA:
2 um fingers at 250 nA
(detector pull-ups)} 470 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 30 0 0 {name=MPT1 l=20u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 600 30 620 30 {}
N 620 30 620 0 {}
C {devices/lab_pin.sym} 600 60 0 1 {name=l3 lab=NT}
T {MPT1 L = 20 um:
about 80 nA} 590 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 30 0 0 {name=MPP l=20u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 30 0 0 {name=l4 lab=PB2}
N 720 30 740 30 {}
N 740 30 740 0 {}
C {devices/lab_pin.sym} 720 60 0 1 {name=l5 lab=VGCL}
T {MPP about 80 nA
into MCLR, MPRE} 710 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 770 0 0 {name=MNT l=2u w=80u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 770 840 770 {}
N 840 770 840 800 {}
N 780 770 780 700 {}
N 780 700 820 700 {}
N 820 700 820 740 {}
C {devices/lab_pin.sym} 780 700 0 0 {name=l6 lab=NT}
T {MNT 80 unit fingers:
1 nA a finger} 700 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 770 0 0 {name=MNT2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 770 0 0 {name=l7 lab=NT}
N 920 770 940 770 {}
N 940 770 940 800 {}
C {devices/lab_pin.sym} 920 740 0 1 {name=l8 lab=PT}
T {MNT2 one finger:
the OTA's tail, 1 nA} 880 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 30 0 0 {name=MPT2 l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 30 940 30 {}
N 940 30 940 0 {}
N 880 30 880 80 {}
N 880 80 920 80 {}
N 920 80 920 60 {}
C {devices/lab_pin.sym} 880 80 0 0 {name=l9 lab=PT}
T {MPT2 PT diode} 890 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 400 1180 400 {}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l10 lab=VDDO}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l11 lab=VSSO}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l12 lab=SF}
T {MF isolating follower, 2 uA: the only device
on V2 (budget 1.5 fF, review N2); 1 um keeps
Cgd + (1 - Av) Cgs under 1 fF; SF sits 0.12-0.2 V} 1060 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 770 0 0 {name=MNF l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 770 0 0 {name=l13 lab=NB}
N 1220 770 1240 770 {}
N 1240 770 1240 800 {}
C {devices/lab_pin.sym} 1220 740 0 1 {name=l14 lab=SF}
T {MNF 2 uA sink, weak inversion:
saturated down to about 0.1 V} 1100 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 430 0 0 {name=CC w=5.8e-6 l=5.8e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l15 lab=SF}
C {devices/lab_pin.sym} 1300 460 0 1 {name=l16 lab=GA}
T {CC 50 fF: SF's DC is
not MA's gate level} 1310 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 30 0 0 {name=MPA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l17 lab=IAL}
N 1420 30 1440 30 {}
N 1440 30 1440 0 {}
C {devices/lab_pin.sym} 1420 60 0 1 {name=l18 lab=GB}
T {MPA 5 uA} 1430 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 770 0 0 {name=MAR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 770 1440 770 {}
N 1440 770 1440 800 {}
N 1380 770 1380 700 {}
N 1380 700 1420 700 {}
N 1420 700 1420 740 {}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l19 lab=GB}
T {MAR one finger of MA:
MA's gate bias} 1330 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 770 0 0 {name=CGB l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 770 0 0 {name=l20 lab=GB}
C {devices/lab_pin.sym} 1520 740 0 1 {name=l21 lab=VSSO}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l22 lab=VSSO}
T {CGB 0.3 pF PMOS in accumulation
(n-well on VSSO): leaks 2-10 pA
per 100 um2, 300 times less than
an inverted gate} 1460 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 500 0 0 {name=RBA w=0.5e-6 l=117.6e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1480 470 0 1 {name=l23 lab=GB}
C {devices/lab_pin.sym} 1480 530 0 1 {name=l24 lab=GA}
T {RBA 60k: with CC
high-pass near 45 MHz} 1490 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 770 0 0 {name=MA l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 770 0 0 {name=l25 lab=GA}
N 1620 770 1640 770 {}
N 1640 770 1640 800 {}
C {devices/lab_pin.sym} 1620 740 0 1 {name=l26 lab=DA}
T {MA 2 fingers, 10-15 uA: gain
about 3 at 149.3 MHz into RLA} 1560 660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 200 0 0 {name=RLA w=0.5e-6 l=68.6e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
N 1700 0 1700 170 {}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l27 lab=DA}
T {RLA 35k: DA at
VDDO - 0.4 to 0.5 V} 1710 90 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CD w=8.2e-6 l=8.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l28 lab=DA}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l29 lab=RG}
T {CD 100 fF} 1810 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1900 500 0 0 {name=RBP w=0.5e-6 l=117.6e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 470 0 1 {name=l30 lab=B}
C {devices/lab_pin.sym} 1900 530 0 1 {name=l31 lab=RG}
T {RBP 60k: RG's DC is the
string's top tap B} 1910 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l32 lab=DA}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l33 lab=VDDO}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l34 lab=VSSO}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l35 lab=P2}
T {MR2 NMOS peak detector of DA's
positive peaks: P2 rises with the
amplitude (proportional path only)} 1700 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 770 0 0 {name=MNI2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 770 0 0 {name=l36 lab=NB}
N 1920 770 1940 770 {}
N 1940 770 1940 800 {}
C {devices/lab_pin.sym} 1920 740 0 1 {name=l37 lab=P2}
T {MNI2 150 nA} 1880 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 770 0 0 {name=CP2 l=14u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 770 0 0 {name=l38 lab=P2}
C {devices/lab_pin.sym} 2020 740 0 1 {name=l39 lab=VSSO}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l40 lab=VSSO}
T {CP2 0.6 pF} 1990 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=RPF w=0.5e-6 l=98e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l41 lab=P2}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l42 lab=PF}
T {RPF 50k: with CF in series
with CI, a pole near 2.6 MHz
keeps P2's f0 ripple off VCTL} 2040 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 30 0 0 {name=MPS l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l43 lab=IAL}
N 2220 30 2240 30 {}
N 2240 30 2240 0 {}
N 2220 60 2220 90 {}
N 2220 90 2400 90 {}
N 2400 90 2400 120 {}
C {devices/lab_wire.sym} 2310 90 0 0 {name=l44 lab=B}
T {MPS 2 uA, I_M copy: the string's
current (taps drive gates only)} 2160 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 770 0 0 {name=CB l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 770 0 0 {name=l45 lab=B}
C {devices/lab_pin.sym} 2320 740 0 1 {name=l46 lab=VSSO}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l47 lab=VSSO}
T {CB 0.3 pF: B quiet
against RBP's RF current} 2200 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 150 0 0 {name=RT0 w=0.5e-6 l=53.3e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
N 2400 180 2400 220 {}
C {devices/lab_wire.sym} 2400 200 0 1 {name=l48 lab=TLOFF}
C {sg13g2_pr/rppd.sym} 2400 250 0 0 {name=RT1 w=0.5e-6 l=1.75e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
N 2400 280 2400 320 {}
C {devices/lab_wire.sym} 2400 300 0 1 {name=l49 lab=TLON}
C {sg13g2_pr/rppd.sym} 2400 350 0 0 {name=RT2 w=0.5e-6 l=3.51e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
N 2400 380 2400 420 {}
C {devices/lab_wire.sym} 2400 400 0 1 {name=l50 lab=TS}
C {sg13g2_pr/rppd.sym} 2400 450 0 0 {name=RT3 w=0.5e-6 l=3.51e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
N 2400 480 2400 520 {}
C {devices/lab_wire.sym} 2400 500 0 1 {name=l51 lab=THON}
C {sg13g2_pr/rppd.sym} 2400 550 0 0 {name=RT4 w=0.5e-6 l=1.75e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
N 2400 580 2400 620 {}
C {devices/lab_wire.sym} 2400 600 0 1 {name=l52 lab=THOFF}
C {sg13g2_pr/rppd.sym} 2400 650 0 0 {name=RT5 w=0.5e-6 l=3.51e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
N 2400 680 2400 720 {}
C {devices/lab_wire.sym} 2400 700 0 1 {name=l53 lab=TF}
C {sg13g2_pr/rppd.sym} 2400 750 0 0 {name=RT6 w=0.5e-6 l=63.9e-6 model=rppd body=VSSO spiceprefix=X b=0 m=1}
N 2400 780 2400 800 {}
T {Set string, 2.24 uA at tt. Each tap is the gate level of a replica; a threshold's peak term is B minus its tap:
RT0 27.2k  B - TLOFF: the set point's 67 mV less 6 % (AMPOK off, low side)
RT1 0.89k, RT2 1.79k   TLON +4 % of the peak term above TS, TLOFF +6 %
RT3 1.79k, RT4 0.89k   THON -4 %, THOFF -6 %
RT5 1.79k              TF -10 %: fast attack at about 1.1 x the set amplitude
RT6 32.6k              B near 0.15 V
Set point: B - TS = 67 mV of peak term, about 90 mV of V2 at tt;
move it with RT0 (the window's mV stay, so its ratios move slightly)} 2440 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 30 0 0 {name=MPI l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 30 0 0 {name=l54 lab=PB2}
N 2520 30 2540 30 {}
N 2540 30 2540 0 {}
C {devices/lab_pin.sym} 2520 60 0 1 {name=l55 lab=P}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 400 0 0 {name=MR l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l56 lab=RG}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l57 lab=P}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l58 lab=P}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l59 lab=VSSO}
T {MR PMOS peak detector, 250 nA (MPI):
16 um, weak inversion, n-well on P.
Detector pole near 1 MHz with CP} 2540 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 770 0 0 {name=CP l=25u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 770 0 0 {name=l60 lab=P}
C {devices/lab_pin.sym} 2720 740 0 1 {name=l61 lab=VSSO}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l62 lab=VSSO}
T {CP 1.9 pF accumulation
(600 um2): f0 ripple
about 0.8 mV peak} 2600 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 30 0 0 {name=MPIS l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 30 0 0 {name=l63 lab=PB2}
N 2820 30 2840 30 {}
N 2840 30 2840 0 {}
C {devices/lab_pin.sym} 2820 60 0 1 {name=l64 lab=RS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 400 0 0 {name=MRS l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 400 0 0 {name=l65 lab=TS}
C {devices/lab_pin.sym} 2920 370 0 1 {name=l66 lab=RS}
C {devices/lab_pin.sym} 2920 400 0 1 {name=l67 lab=RS}
C {devices/lab_pin.sym} 2920 430 0 1 {name=l68 lab=VSSO}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 770 0 0 {name=CRS l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 770 0 0 {name=l69 lab=RS}
C {devices/lab_pin.sym} 2920 740 0 1 {name=l70 lab=VSSO}
C {devices/lab_pin.sym} 2920 770 0 1 {name=l71 lab=VSSO}
T {replicas: MR with its gate on
a tap (set point), its own MPI
copy and a 0.3 pF CR} 2780 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 30 0 0 {name=MPIL l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 30 0 0 {name=l72 lab=PB2}
N 3020 30 3040 30 {}
N 3040 30 3040 0 {}
C {devices/lab_pin.sym} 3020 60 0 1 {name=l73 lab=RL}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 400 0 0 {name=MRL l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 400 0 0 {name=l74 lab=TL}
C {devices/lab_pin.sym} 3120 370 0 1 {name=l75 lab=RL}
C {devices/lab_pin.sym} 3120 400 0 1 {name=l76 lab=RL}
C {devices/lab_pin.sym} 3120 430 0 1 {name=l77 lab=VSSO}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 770 0 0 {name=CRL l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 770 0 0 {name=l78 lab=RL}
C {devices/lab_pin.sym} 3120 740 0 1 {name=l79 lab=VSSO}
C {devices/lab_pin.sym} 3120 770 0 1 {name=l80 lab=VSSO}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 30 0 0 {name=MPIH l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 30 0 0 {name=l81 lab=PB2}
N 3220 30 3240 30 {}
N 3240 30 3240 0 {}
C {devices/lab_pin.sym} 3220 60 0 1 {name=l82 lab=RH}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 400 0 0 {name=MRH l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 400 0 0 {name=l83 lab=TH}
C {devices/lab_pin.sym} 3320 370 0 1 {name=l84 lab=RH}
C {devices/lab_pin.sym} 3320 400 0 1 {name=l85 lab=RH}
C {devices/lab_pin.sym} 3320 430 0 1 {name=l86 lab=VSSO}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 770 0 0 {name=CRH l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 770 0 0 {name=l87 lab=RH}
C {devices/lab_pin.sym} 3320 740 0 1 {name=l88 lab=VSSO}
C {devices/lab_pin.sym} 3320 770 0 1 {name=l89 lab=VSSO}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 30 0 0 {name=MPIF l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 30 0 0 {name=l90 lab=PB2}
N 3420 30 3440 30 {}
N 3440 30 3440 0 {}
C {devices/lab_pin.sym} 3420 60 0 1 {name=l91 lab=RF}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 400 0 0 {name=MRF l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 400 0 0 {name=l92 lab=TF}
C {devices/lab_pin.sym} 3520 370 0 1 {name=l93 lab=RF}
C {devices/lab_pin.sym} 3520 400 0 1 {name=l94 lab=RF}
C {devices/lab_pin.sym} 3520 430 0 1 {name=l95 lab=VSSO}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 770 0 0 {name=CRF l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 770 0 0 {name=l96 lab=RF}
C {devices/lab_pin.sym} 3520 740 0 1 {name=l97 lab=VSSO}
C {devices/lab_pin.sym} 3520 770 0 1 {name=l98 lab=VSSO}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=MSL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l99 lab=AMPOK}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l100 lab=TL}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l101 lab=VSSO}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l102 lab=TLOFF}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 500 0 0 {name=MSL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3680 500 0 0 {name=l103 lab=AMPOKB}
C {devices/lab_pin.sym} 3720 470 0 1 {name=l104 lab=TL}
C {devices/lab_pin.sym} 3720 500 0 1 {name=l105 lab=VSSO}
C {devices/lab_pin.sym} 3720 530 0 1 {name=l106 lab=TLON}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 600 0 0 {name=MSH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3780 600 0 0 {name=l107 lab=AMPOK}
C {devices/lab_pin.sym} 3820 570 0 1 {name=l108 lab=TH}
C {devices/lab_pin.sym} 3820 600 0 1 {name=l109 lab=VSSO}
C {devices/lab_pin.sym} 3820 630 0 1 {name=l110 lab=THOFF}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 500 0 0 {name=MSH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3880 500 0 0 {name=l111 lab=AMPOKB}
C {devices/lab_pin.sym} 3920 470 0 1 {name=l112 lab=TH}
C {devices/lab_pin.sym} 3920 500 0 1 {name=l113 lab=VSSO}
C {devices/lab_pin.sym} 3920 530 0 1 {name=l114 lab=THON}
T {AMPOK = 1 moves the replicas' gates to the outer
taps: the window widens from +-4 % to +-6 %.
CTL, CTH 1 pF hold TL, TH against the switches'
charge (2 um switches kicked TH by tenths of a volt:
AMPOK oscillated at 20 MHz for 1 us at ss_cold);
0.13 um so that they conduct at mid-rail} 3560 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 770 0 0 {name=CTL l=19u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3680 770 0 0 {name=l243 lab=TL}
C {devices/lab_pin.sym} 3720 740 0 1 {name=l244 lab=VSSO}
C {devices/lab_pin.sym} 3720 770 0 1 {name=l245 lab=VSSO}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 770 0 0 {name=CTH l=19u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3880 770 0 0 {name=l246 lab=TH}
C {devices/lab_pin.sym} 3920 740 0 1 {name=l247 lab=VSSO}
C {devices/lab_pin.sym} 3920 770 0 1 {name=l248 lab=VSSO}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 30 0 0 {name=MTL1 l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 30 0 0 {name=l115 lab=IAL}
N 4020 30 4040 30 {}
N 4040 30 4040 0 {}
C {devices/lab_pin.sym} 4020 60 0 1 {name=l116 lab=CLS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 250 0 0 {name=MPL1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 250 0 0 {name=l117 lab=RL}
C {devices/lab_pin.sym} 4020 220 0 1 {name=l118 lab=CLS}
C {devices/lab_pin.sym} 4020 250 0 1 {name=l119 lab=VDDO}
C {devices/lab_pin.sym} 4020 280 0 1 {name=l120 lab=CLD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 350 0 0 {name=MPL2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4080 350 0 0 {name=l121 lab=P}
C {devices/lab_pin.sym} 4120 320 0 1 {name=l122 lab=CLS}
C {devices/lab_pin.sym} 4120 350 0 1 {name=l123 lab=VDDO}
C {devices/lab_pin.sym} 4120 380 0 1 {name=l124 lab=CLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 770 0 0 {name=MNL1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4020 770 4040 770 {}
N 4040 770 4040 800 {}
N 3980 770 3980 700 {}
N 3980 700 4020 700 {}
N 4020 700 4020 740 {}
C {devices/lab_pin.sym} 3980 700 0 0 {name=l125 lab=CLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 770 0 0 {name=MNL2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4080 770 0 0 {name=l126 lab=CLD}
N 4120 770 4140 770 {}
N 4140 770 4140 800 {}
C {devices/lab_pin.sym} 4120 740 0 1 {name=l127 lab=CLO}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 770 0 0 {name=MNL3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 770 0 0 {name=l128 lab=CLO}
N 4220 770 4240 770 {}
N 4240 770 4240 800 {}
C {devices/lab_pin.sym} 4220 740 0 1 {name=l129 lab=LOW}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 30 0 0 {name=MPL3 l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 30 0 0 {name=l130 lab=IAL}
N 4220 30 4240 30 {}
N 4240 30 4240 0 {}
C {devices/lab_pin.sym} 4220 60 0 1 {name=l131 lab=LOW}
T {CMPL: LOW = 1 while P is above RL
(amplitude under the window). Tail 1 uA,
pair 8 um (weak inversion); XNL3 = 2 x XNL1
at twice its current trips where CLO = CLD
(a 0.5 um device left a 2.4 mV offset)} 3960 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 30 0 0 {name=MTH1 l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4380 30 0 0 {name=l132 lab=IAL}
N 4420 30 4440 30 {}
N 4440 30 4440 0 {}
C {devices/lab_pin.sym} 4420 60 0 1 {name=l133 lab=CHS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 250 0 0 {name=MPH1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4380 250 0 0 {name=l134 lab=RH}
C {devices/lab_pin.sym} 4420 220 0 1 {name=l135 lab=CHS}
C {devices/lab_pin.sym} 4420 250 0 1 {name=l136 lab=VDDO}
C {devices/lab_pin.sym} 4420 280 0 1 {name=l137 lab=CHD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 350 0 0 {name=MPH2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4480 350 0 0 {name=l138 lab=P}
C {devices/lab_pin.sym} 4520 320 0 1 {name=l139 lab=CHS}
C {devices/lab_pin.sym} 4520 350 0 1 {name=l140 lab=VDDO}
C {devices/lab_pin.sym} 4520 380 0 1 {name=l141 lab=CHO}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 770 0 0 {name=MNH1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4420 770 4440 770 {}
N 4440 770 4440 800 {}
N 4380 770 4380 700 {}
N 4380 700 4420 700 {}
N 4420 700 4420 740 {}
C {devices/lab_pin.sym} 4380 700 0 0 {name=l142 lab=CHD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 770 0 0 {name=MNH2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4480 770 0 0 {name=l143 lab=CHD}
N 4520 770 4540 770 {}
N 4540 770 4540 800 {}
C {devices/lab_pin.sym} 4520 740 0 1 {name=l144 lab=CHO}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 770 0 0 {name=MNH3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4580 770 0 0 {name=l145 lab=CHO}
N 4620 770 4640 770 {}
N 4640 770 4640 800 {}
C {devices/lab_pin.sym} 4620 740 0 1 {name=l146 lab=HIGHB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 30 0 0 {name=MPH3 l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4580 30 0 0 {name=l147 lab=IAL}
N 4620 30 4640 30 {}
N 4640 30 4640 0 {}
C {devices/lab_pin.sym} 4620 60 0 1 {name=l148 lab=HIGHB}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 770 0 0 {name=MNH4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4680 770 0 0 {name=l149 lab=HIGHB}
N 4720 770 4740 770 {}
N 4740 770 4740 800 {}
C {devices/lab_pin.sym} 4720 740 0 1 {name=l150 lab=HIGH}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 30 0 0 {name=MPH4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4680 30 0 0 {name=l151 lab=HIGHB}
N 4720 30 4740 30 {}
N 4740 30 4740 0 {}
C {devices/lab_pin.sym} 4720 60 0 1 {name=l152 lab=HIGH}
T {CMPH: HIGH = 1 while P is below RH
(amplitude over the window)} 4360 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 30 0 0 {name=MTF1 l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 30 0 0 {name=l153 lab=IAL}
N 4920 30 4940 30 {}
N 4940 30 4940 0 {}
C {devices/lab_pin.sym} 4920 60 0 1 {name=l154 lab=CFS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 250 0 0 {name=MPF1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 250 0 0 {name=l155 lab=RF}
C {devices/lab_pin.sym} 4920 220 0 1 {name=l156 lab=CFS}
C {devices/lab_pin.sym} 4920 250 0 1 {name=l157 lab=VDDO}
C {devices/lab_pin.sym} 4920 280 0 1 {name=l158 lab=CFD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 350 0 0 {name=MPF2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 350 0 0 {name=l159 lab=P}
C {devices/lab_pin.sym} 5020 320 0 1 {name=l160 lab=CFS}
C {devices/lab_pin.sym} 5020 350 0 1 {name=l161 lab=VDDO}
C {devices/lab_pin.sym} 5020 380 0 1 {name=l162 lab=CFO}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 770 0 0 {name=MNF1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4920 770 4940 770 {}
N 4940 770 4940 800 {}
N 4880 770 4880 700 {}
N 4880 700 4920 700 {}
N 4920 700 4920 740 {}
C {devices/lab_pin.sym} 4880 700 0 0 {name=l163 lab=CFD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 770 0 0 {name=MNF2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 770 0 0 {name=l164 lab=CFD}
N 5020 770 5040 770 {}
N 5040 770 5040 800 {}
C {devices/lab_pin.sym} 5020 740 0 1 {name=l165 lab=CFO}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 770 0 0 {name=MNF3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5080 770 0 0 {name=l166 lab=CFO}
N 5120 770 5140 770 {}
N 5140 770 5140 800 {}
C {devices/lab_pin.sym} 5120 740 0 1 {name=l167 lab=FAN}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 30 0 0 {name=MPF3 l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5080 30 0 0 {name=l168 lab=IAL}
N 5120 30 5140 30 {}
N 5140 30 5140 0 {}
C {devices/lab_pin.sym} 5120 60 0 1 {name=l169 lab=FAN}
T {CMPF: FAN = 0 while P is
below RF (fast attack)} 4860 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 30 0 0 {name=MPN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5280 30 0 0 {name=l170 lab=LOW}
N 5320 30 5340 30 {}
N 5340 30 5340 0 {}
N 5320 60 5320 120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 150 0 0 {name=MPN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5280 150 0 0 {name=l171 lab=HIGH}
C {devices/lab_pin.sym} 5320 150 0 1 {name=l172 lab=VDDO}
N 5320 180 5320 220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 250 0 0 {name=MPN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5280 250 0 0 {name=l173 lab=HOLD}
C {devices/lab_pin.sym} 5320 250 0 1 {name=l174 lab=VDDO}
N 5320 280 5320 400 {}
N 5320 400 5420 400 {}
N 5320 400 5320 740 {}
T {NOR3, minimum devices: AMPOK into
a kit inverter's input and two switches} 5260 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 770 0 0 {name=MNN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5280 770 0 0 {name=l175 lab=LOW}
N 5320 770 5340 770 {}
N 5340 770 5340 800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 770 0 0 {name=MNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5380 770 0 0 {name=l176 lab=HIGH}
N 5420 770 5440 770 {}
N 5440 770 5440 800 {}
C {devices/lab_pin.sym} 5420 740 0 1 {name=l177 lab=AMPOK}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 770 0 0 {name=MNN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5480 770 0 0 {name=l178 lab=HOLD}
N 5520 770 5540 770 {}
N 5540 770 5540 800 {}
C {devices/lab_pin.sym} 5520 740 0 1 {name=l179 lab=AMPOK}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 770 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 770 0 0 {name=l180 lab=AMPOK}
N 5620 770 5640 770 {}
N 5640 770 5640 800 {}
C {devices/lab_pin.sym} 5620 740 0 1 {name=l181 lab=AMPOKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 30 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 30 0 0 {name=l182 lab=AMPOK}
N 5620 30 5640 30 {}
N 5640 30 5640 0 {}
C {devices/lab_pin.sym} 5620 60 0 1 {name=l183 lab=AMPOKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 30 0 0 {name=MIT l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5780 30 0 0 {name=l184 lab=PT}
N 5820 30 5840 30 {}
N 5840 30 5840 0 {}
C {devices/lab_pin.sym} 5820 60 0 1 {name=l185 lab=CIS}
T {MIT tail about 1 nA:
gm about 18 nS} 5790 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 30 0 0 {name=MPCB l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5880 30 0 0 {name=l186 lab=PT}
N 5920 30 5940 30 {}
N 5940 30 5940 0 {}
C {devices/lab_pin.sym} 5920 60 0 1 {name=l187 lab=VCN}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 600 0 0 {name=MNCB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5880 600 0 0 {name=l188 lab=VCN}
C {devices/lab_pin.sym} 5920 570 0 1 {name=l189 lab=VCN}
C {devices/lab_pin.sym} 5920 600 0 1 {name=l190 lab=VSSO}
C {devices/lab_pin.sym} 5920 630 0 1 {name=l191 lab=NDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 770 0 0 {name=MNDB l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5920 770 5940 770 {}
N 5940 770 5940 800 {}
N 5880 770 5880 700 {}
N 5880 700 5920 700 {}
N 5920 700 5920 740 {}
C {devices/lab_pin.sym} 5880 700 0 0 {name=l192 lab=NDB}
T {MNCB on MNDB: cascode gate VCN, so the
sinks' drains sit at the diodes' level
(long NMOS lose 20-40 % over 0.5 V of Vds)} 5760 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 250 0 0 {name=MI1 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5980 250 0 0 {name=l193 lab=RS}
C {devices/lab_pin.sym} 6020 220 0 1 {name=l194 lab=CIS}
C {devices/lab_pin.sym} 6020 250 0 1 {name=l195 lab=VDDO}
C {devices/lab_pin.sym} 6020 280 0 1 {name=l196 lab=N1D}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 350 0 0 {name=MI2 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6080 350 0 0 {name=l197 lab=P}
C {devices/lab_pin.sym} 6120 320 0 1 {name=l198 lab=CIS}
C {devices/lab_pin.sym} 6120 350 0 1 {name=l199 lab=VDDO}
C {devices/lab_pin.sym} 6120 380 0 1 {name=l200 lab=N2D}
T {MI1/MI2: P below RS (amplitude over
the set point) steers the tail to MI2:
MPO2 sources, VCTL rises} 5960 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 770 0 0 {name=MN1D l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6020 770 6040 770 {}
N 6040 770 6040 800 {}
N 5980 770 5980 700 {}
N 5980 700 6020 700 {}
N 6020 700 6020 740 {}
C {devices/lab_pin.sym} 5980 700 0 0 {name=l201 lab=N1D}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 770 0 0 {name=MN2D l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6120 770 6140 770 {}
N 6140 770 6140 800 {}
N 6080 770 6080 700 {}
N 6080 700 6120 700 {}
N 6120 700 6120 740 {}
C {devices/lab_pin.sym} 6080 700 0 0 {name=l202 lab=N2D}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 770 0 0 {name=MN1O l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6180 770 0 0 {name=l203 lab=N1D}
N 6220 770 6240 770 {}
N 6240 770 6240 800 {}
N 6220 740 6220 630 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 600 0 0 {name=MNC1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6180 600 0 0 {name=l204 lab=VCN}
C {devices/lab_pin.sym} 6220 600 0 1 {name=l205 lab=VSSO}
C {devices/lab_pin.sym} 6220 570 0 1 {name=l206 lab=VCTL}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 770 0 0 {name=MN2O l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6280 770 0 0 {name=l207 lab=N2D}
N 6320 770 6340 770 {}
N 6340 770 6340 800 {}
N 6320 740 6320 630 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 600 0 0 {name=MNC2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6280 600 0 0 {name=l208 lab=VCN}
C {devices/lab_pin.sym} 6320 600 0 1 {name=l209 lab=VSSO}
C {devices/lab_pin.sym} 6320 570 0 1 {name=l210 lab=PO}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 30 0 0 {name=MPO1 l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6320 30 6340 30 {}
N 6340 30 6340 0 {}
N 6280 30 6280 80 {}
N 6280 80 6320 80 {}
N 6320 80 6320 60 {}
C {devices/lab_pin.sym} 6280 80 0 0 {name=l211 lab=PO}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 30 0 0 {name=MPO2 l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6380 30 0 0 {name=l212 lab=PO}
N 6420 30 6440 30 {}
N 6440 30 6440 0 {}
C {devices/lab_pin.sym} 6420 60 0 1 {name=l213 lab=VCTL}
T {1:1 mirrors of unit devices (L 5 um):
a W ratio of 0.3 to 4.2 um gave 2-15 x
its ratio over the corners} 6200 100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 6600 400 0 0 {name=CF w=60e-6 l=60e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 6600 370 0 1 {name=l214 lab=PF}
C {devices/lab_pin.sym} 6600 430 0 1 {name=l215 lab=VCTL}
T {CF 5.4 pF cmim (3600 um2): the
proportional path, kp 0.5-0.64} 6620 320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 6700 700 0 0 {name=CI w=25.8e-6 l=25.8e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 6700 670 0 1 {name=l216 lab=VCTL}
N 6700 730 6700 800 {}
T {CI 1 pF cmim (670 um2). MOS gates here
leak: an inverted gate 0.4-8 nA per 100 um2,
the integrator's whole current; accumulation
moves C 2.8 x over VCTL's range} 6500 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 30 0 0 {name=MFA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6780 30 0 0 {name=l217 lab=IAL}
N 6820 30 6840 30 {}
N 6840 30 6840 0 {}
N 6820 60 6820 120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 150 0 0 {name=MFS l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6780 150 0 0 {name=l218 lab=FAN}
C {devices/lab_pin.sym} 6820 150 0 1 {name=l219 lab=VDDO}
N 6820 180 6820 220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 250 0 0 {name=MFH l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6780 250 0 0 {name=l220 lab=HOLD}
C {devices/lab_pin.sym} 6820 250 0 1 {name=l221 lab=VDDO}
C {devices/lab_pin.sym} 6820 280 0 1 {name=l222 lab=VCTL}
T {fast attack: 5 uA into
CF + CI, about 0.8 V/us;
off with HOLD} 6860 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 770 0 0 {name=MPRE l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 7020 770 7040 770 {}
N 7040 770 7040 800 {}
N 6980 770 6980 700 {}
N 6980 700 7020 700 {}
N 7020 700 7020 740 {}
C {devices/lab_pin.sym} 6980 700 0 0 {name=l223 lab=VPRE}
T {MPRE: 4 fingers of MCTL's (2 um, L 0.13 um)
at about 20 nA a finger: VPRE just below
MCTL's turn-on, tracking it} 6900 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 550 0 0 {name=MCLR l=2u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6980 550 0 0 {name=l224 lab=VGCL}
C {devices/lab_pin.sym} 7020 520 0 1 {name=l225 lab=VGCL}
C {devices/lab_pin.sym} 7020 550 0 1 {name=l226 lab=VSSO}
C {devices/lab_pin.sym} 7020 580 0 1 {name=l227 lab=VPRE}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 400 0 0 {name=MCL l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7080 400 0 0 {name=l228 lab=VGCL}
C {devices/lab_pin.sym} 7120 370 0 1 {name=l229 lab=VDDO}
C {devices/lab_pin.sym} 7120 400 0 1 {name=l230 lab=VSSO}
C {devices/lab_pin.sym} 7120 430 0 1 {name=l231 lab=VCTL}
T {lower clamp: MCL, a weak copy of MCLR (one
0.3 um finger, L 40 um, against 32 fingers at
2 um), follows VGCL = VPRE + Vgs(MCLR): it holds
VCTL near VPRE against the OTA's 1 nA sink and
leaks little above it} 7060 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 600 0 0 {name=MH l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7180 600 0 0 {name=l232 lab=HOLD}
C {devices/lab_pin.sym} 7220 570 0 1 {name=l233 lab=VCTL}
C {devices/lab_pin.sym} 7220 600 0 1 {name=l234 lab=VSSO}
C {devices/lab_pin.sym} 7220 630 0 1 {name=l235 lab=VPRE}
T {MH: HOLD presets VCTL
and the integrator to VPRE} 7160 660 0 0 0.15 0.15 {}
N 7240 400 7340 400 {}
C {devices/lab_pin.sym} 7240 400 0 0 {name=l236 lab=VCTL}
N 60 800 60 1000 {}
N 60 1000 7400 1000 {}
T {wire loads (estimated until the block is drawn)} 40 1080 0 0 0.3 0.3 {}
T {cap_cpara to VSSO on every net: C = 0.1 fF per um of planned route, the half-perimeter of the box around the devices the net joins, 2 fF at least,
except V2: the follower MF sits on the core's V2 route (whose 8 fF tia_top counts), so V2's own part is its 5 um gate stub. Planned floor plan (um, about 150 x 110):
cmim on the bottom row, CI x 0-48, CF x 48-90, CD and CC beside CF; the RF path (MF, MNF, MA, RLA, MR, MR2) x 90-150, y 0-30 next to the core's V2 route;
the string, the replicas and the comparators over CI and CF, y 50-80; the MOS capacitors CP, CP2, CR, CB, CGB x 90-150, y 30-50; the OTA, fast attack and preset
x 0-60, y 80-110, VCTL leaving on the west side toward tia_buf's MCTL (its route, about 100 um, is tia_top's).} 40 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 160 970 0 0 {name=CW_V2 model=cparasitic C=0.5f spiceprefix=X}
N 160 940 160 920 {}
C {devices/lab_pin.sym} 160 920 0 0 {name=lw1 lab=V2}
T {5 um stub} 130 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 970 0 0 {name=CW_SF model=cparasitic C=2f spiceprefix=X}
N 360 940 360 920 {}
C {devices/lab_pin.sym} 360 920 0 0 {name=lw2 lab=SF}
T {12 um: floor} 330 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 560 970 0 0 {name=CW_GA model=cparasitic C=2f spiceprefix=X}
N 560 940 560 920 {}
C {devices/lab_pin.sym} 560 920 0 0 {name=lw3 lab=GA}
T {15 um: floor} 530 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 760 970 0 0 {name=CW_DA model=cparasitic C=3f spiceprefix=X}
N 760 940 760 920 {}
C {devices/lab_pin.sym} 760 920 0 0 {name=lw4 lab=DA}
T {30 um} 730 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 970 0 0 {name=CW_RG model=cparasitic C=3f spiceprefix=X}
N 960 940 960 920 {}
C {devices/lab_pin.sym} 960 920 0 0 {name=lw5 lab=RG}
T {25 um} 930 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1160 970 0 0 {name=CW_P model=cparasitic C=8f spiceprefix=X}
N 1160 940 1160 920 {}
C {devices/lab_pin.sym} 1160 920 0 0 {name=lw6 lab=P}
T {80 um} 1130 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 970 0 0 {name=CW_P2 model=cparasitic C=3f spiceprefix=X}
N 1360 940 1360 920 {}
C {devices/lab_pin.sym} 1360 920 0 0 {name=lw7 lab=P2}
T {30 um} 1330 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 970 0 0 {name=CW_PF model=cparasitic C=5f spiceprefix=X}
N 1560 940 1560 920 {}
C {devices/lab_pin.sym} 1560 920 0 0 {name=lw8 lab=PF}
T {50 um} 1530 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1760 970 0 0 {name=CW_VCTL model=cparasitic C=8f spiceprefix=X}
N 1760 940 1760 920 {}
C {devices/lab_pin.sym} 1760 920 0 0 {name=lw9 lab=VCTL}
T {80 um in block} 1730 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1960 970 0 0 {name=CW_RS model=cparasitic C=4f spiceprefix=X}
N 1960 940 1960 920 {}
C {devices/lab_pin.sym} 1960 920 0 0 {name=lw10 lab=RS}
T {40 um} 1930 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2160 970 0 0 {name=CW_RL model=cparasitic C=3f spiceprefix=X}
N 2160 940 2160 920 {}
C {devices/lab_pin.sym} 2160 920 0 0 {name=lw11 lab=RL}
T {30 um} 2130 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2360 970 0 0 {name=CW_RH model=cparasitic C=3f spiceprefix=X}
N 2360 940 2360 920 {}
C {devices/lab_pin.sym} 2360 920 0 0 {name=lw12 lab=RH}
T {30 um} 2330 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2560 970 0 0 {name=CW_RF model=cparasitic C=3f spiceprefix=X}
N 2560 940 2560 920 {}
C {devices/lab_pin.sym} 2560 920 0 0 {name=lw13 lab=RF}
T {30 um} 2530 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2760 970 0 0 {name=CW_B model=cparasitic C=3f spiceprefix=X}
N 2760 940 2760 920 {}
C {devices/lab_pin.sym} 2760 920 0 0 {name=lw14 lab=B}
T {30 um} 2730 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2960 970 0 0 {name=CW_TL model=cparasitic C=2f spiceprefix=X}
N 2960 940 2960 920 {}
C {devices/lab_pin.sym} 2960 920 0 0 {name=lw15 lab=TL}
T {15 um: floor} 2930 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3160 970 0 0 {name=CW_TH model=cparasitic C=2f spiceprefix=X}
N 3160 940 3160 920 {}
C {devices/lab_pin.sym} 3160 920 0 0 {name=lw16 lab=TH}
T {15 um: floor} 3130 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3360 970 0 0 {name=CW_IAL model=cparasitic C=6f spiceprefix=X}
N 3360 940 3360 920 {}
C {devices/lab_pin.sym} 3360 920 0 0 {name=lw17 lab=IAL}
T {60 um in block} 3330 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3560 970 0 0 {name=CW_NB model=cparasitic C=8f spiceprefix=X}
N 3560 940 3560 920 {}
C {devices/lab_pin.sym} 3560 920 0 0 {name=lw18 lab=NB}
T {80 um} 3530 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3760 970 0 0 {name=CW_PB2 model=cparasitic C=10f spiceprefix=X}
N 3760 940 3760 920 {}
C {devices/lab_pin.sym} 3760 920 0 0 {name=lw19 lab=PB2}
T {100 um} 3730 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3960 970 0 0 {name=CW_HOLD model=cparasitic C=8f spiceprefix=X}
N 3960 940 3960 920 {}
C {devices/lab_pin.sym} 3960 920 0 0 {name=lw20 lab=HOLD}
T {80 um in block} 3930 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4160 970 0 0 {name=CW_AMPOK model=cparasitic C=6f spiceprefix=X}
N 4160 940 4160 920 {}
C {devices/lab_pin.sym} 4160 920 0 0 {name=lw21 lab=AMPOK}
T {60 um in block} 4130 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4360 970 0 0 {name=CW_AMPOKB model=cparasitic C=4f spiceprefix=X}
N 4360 940 4360 920 {}
C {devices/lab_pin.sym} 4360 920 0 0 {name=lw22 lab=AMPOKB}
T {40 um} 4330 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4560 970 0 0 {name=CW_FAN model=cparasitic C=4f spiceprefix=X}
N 4560 940 4560 920 {}
C {devices/lab_pin.sym} 4560 920 0 0 {name=lw23 lab=FAN}
T {40 um} 4530 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4760 970 0 0 {name=CW_LOW model=cparasitic C=3f spiceprefix=X}
N 4760 940 4760 920 {}
C {devices/lab_pin.sym} 4760 920 0 0 {name=lw24 lab=LOW}
T {30 um} 4730 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4960 970 0 0 {name=CW_HIGH model=cparasitic C=3f spiceprefix=X}
N 4960 940 4960 920 {}
C {devices/lab_pin.sym} 4960 920 0 0 {name=lw25 lab=HIGH}
T {30 um} 4930 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 5160 970 0 0 {name=CW_VPRE model=cparasitic C=3f spiceprefix=X}
N 5160 940 5160 920 {}
C {devices/lab_pin.sym} 5160 920 0 0 {name=lw26 lab=VPRE}
T {30 um} 5130 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 5360 970 0 0 {name=CW_VDDO model=cparasitic C=15f spiceprefix=X}
N 5360 940 5360 920 {}
C {devices/lab_pin.sym} 5360 920 0 0 {name=lw27 lab=VDDO}
T {150 um} 5330 1020 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 6220 690 0 1 {name=l237 lab=NC1}
C {devices/lab_wire.sym} 6320 690 0 1 {name=l238 lab=NC2}
C {devices/lab_wire.sym} 5320 90 0 1 {name=l239 lab=NR1}
C {devices/lab_wire.sym} 5320 200 0 1 {name=l240 lab=NR2}
C {devices/lab_wire.sym} 6820 90 0 1 {name=l241 lab=FA1}
C {devices/lab_wire.sym} 6820 200 0 1 {name=l242 lab=FA2}
