"""Draws xschem/tia_preamp.sch: the regulated current-mirror pre-amplifier.
Run from anywhere: python3 xschem/draw/tia_preamp.py (rewrites the .sch beside this folder).
Bias: IB1 and IB2 are 50 uA (I_M at mid code) sunk by tia_bias; every current below is a
mirror copy of them, or a share of such a copy steered by a differential pair.
Signal: current into AIN -> M3/G booster loop -> M4 = N x M3 (N = 5) -> cascode MC ->
V1 = VDDA - (I4 - I6)*R1; AC gain -N*R1 (less the current M4's own gds keeps at D4).
DC levels (review R5): no level rests on a resistor times I_M or on a trip point. AIN sits a
triode drop below VDDA (MT1 + M2R self-cascode, the drop goes as the overdrive, i.e. as
sqrt(I_M)); D4 sits a triode drop above VSSA (MT4 + MNC). V1 is servoed to VR, the same
replica level as AIN: M6 carries 16 x the current of the diode MP6R, which is a copy of M4's
own current (M4R, about 40 % of the need) plus a share I_B of a 48 uA tail (IB2 copy) that the
pair MSA/MSB steers by V1 - VR. So V1's DC is VR plus the pair's offset, not the difference of
two large currents; I6 is bounded to 16 x (I4R .. I4R + 48 uA) whatever V1 does. The loop's one
slow pole is M6's gate filter (RF5/CF5); it is a high-pass at V1 near 3 MHz, far below 149.3 MHz."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import write_sch

PU = dict(w='12u', l='0.3u')         # PMOS mirror unit, 50 uA: 4.2 uA/um keeps Vdsat near 0.2 V at ss 1111
NU = dict(w='4u', l='2u')            # NMOS mirror unit of M5, 50 uA; long for low noise into G, wide for Vdsat
RFILT = dict(w='0.5u', l='480u', body='VSSA')   # 960 squares of rppd (260 Ohm/sq typ)
CFILT = dict(w='36.5u', l='36.5u')              # about 2 pF: RC about 0.5 us (R4)
M3 = dict(w='16u', l='0.13u', ng=2)  # input NMOS, 200 uA
P6U = dict(w='8u', l='0.25u', ng=2) # PMOS unit of the M6 mirror (MP6R), 1/16 of I6: low density, so P6
                                     # stays high enough (0.49 V or more at ss) for MSB's drain
RSV = dict(w='0.5u', l='96u', body='VSSA')       # 192 squares of rppd: M6's gate filter, 0.1 us with CFILT

D = [
 # ---- bias: PMOS line of M1 from IB1, filtered to VDDA
 ('p', 'MPB1', dict(D='IB1', G='IB1', S='VDDA', B='VDDA'), PU,
  'MPB1: PMOS diode for IB1 (50 uA), unit of M1'),
 ('r', 'RF1', dict(P='IB1', M='PBF'), RFILT, 'RF1/CF1: 0.5 us gate filter, to VDDA (R4)'),
 ('c', 'CF1', dict(c0='PBF', c1='VDDA'), CFILT, 'CF1: holds PBF to VDDA'),
 # ---- bias: IB2 feeds the NMOS level of M5 and the two reference stacks
 ('p', 'MPB2', dict(D='IB2', G='IB2', S='VDDA', B='VDDA'), PU, 'MPB2: PMOS diode for IB2 (50 uA)'),
 ('p', 'MPN', dict(D='NB', G='IB2', S='VDDA', B='VDDA'), PU, 'MPN: 50 uA into the NMOS diode MNB'),
 ('n', 'MNB', dict(D='NB', G='NB', S='VSSA', B='VSSA'), NU, 'MNB: NMOS diode, unit of M5'),
 ('r', 'RF2', dict(P='NB', M='NBF'), RFILT, 'RF2/CF2: 0.5 us filter to VSSA'),
 ('c', 'CF2', dict(c0='NBF', c1='VSSA'), CFILT, 'CF2'),
 # AIN reference: MT1 (triode) over M2R (diode, replica of M2 at its density and body bias).
 # VDDA - VR = Vsd(MT1) = Vov2*(sqrt(1 + b2/bT) - 1): scales with the overdrive like M1's Vdsat.
 ('p', 'MT1', dict(D='VR', G='VBR', S='VDDA', B='VDDA'), dict(w='1.85u', l='0.25u'),
  'MT1: triode, its Vsd is the headroom of M1 (Vdsat1 + margin)'),
 ('p', 'M2R', dict(D='VBR', G='VBR', S='VR', B='VDDA'), dict(w='24u', l='0.18u', ng=2),
  'M2R: replica of M2 at its density (2.1 uA/um), source at VR\nso VB2 = VR - Vsg(M2) and AIN rests at VR'),
 ('n', 'MNS', dict(D='VBR', G='NB', S='VSSA', B='VSSA'), NU, 'MNS: 50 uA sink of the stack'),
 ('r', 'RF3', dict(P='VBR', M='VB2'), RFILT, 'RF3/CF3: 0.5 us filter'),
 ('c', 'CF3', dict(c0='VB2', c1='VSSA'), CFILT, 'CF3'),
 # D4 reference: MT4 (triode) under MNC (diode, replica of MC at its density and body bias).
 ('p', 'MPC', dict(D='VCR', G='IB2', S='VDDA', B='VDDA'), PU, 'MPC: 50 uA into the cascode-bias stack'),
 ('n', 'MNC', dict(D='VCR', G='VCR', S='VCS', B='VSSA'), dict(w='11u', l='0.13u', ng=2),
  'MNC: replica of MC at its density (4.5 uA/um)'),
 ('n', 'MT4', dict(D='VCS', G='VCR', S='VSSA', B='VSSA'), dict(w='0.5u', l='1u'),
  'MT4: triode; D4 at 0.38-0.51 V (run): nearer M3\'s Vds (AIN), so M4/M3 is 3.8-4.0, not 3.3-3.7'),
 ('r', 'RF4', dict(P='VCR', M='VCAS'), RFILT, 'RF4/CF4: 0.5 us filter to VSSA'),
 ('c', 'CF4', dict(c0='VCAS', c1='VSSA'), CFILT, 'CF4'),
 # M6 tracking: M4R copies M4's current at D4's level (MCR); MP6R takes it plus the servo's share I_B.
 ('n', 'M4R', dict(D='D4R', G='G', S='VSSA', B='VSSA'), dict(w='1.5u', l='0.13u'),
  'M4R: 1.5/160 of M4 (about 10 uA): I6 follows I4 over corners and codes;\nsized so the servo pair sits near balance (I_B about half of 48 uA)'),
 ('n', 'MCR', dict(D='P6', G='VCAS', S='D4R', B='VSSA'), dict(w='6u', l='0.13u'),
  'MCR: at the density of MC, so D4R = D4'),
 ('p', 'MP6R', dict(D='P6', G='P6', S='VDDA', B='VDDA'), P6U,
  'MP6R: PMOS diode, unit of M6; carries I4R + I_B'),
 ('r', 'RF5', dict(P='P6', M='P6F'), RSV, 'RF5/CF5: 0.1 us filter to VDDA: the servo\'s one slow pole; M6 holds DC only'),
 ('c', 'CF5', dict(c0='P6F', c1='VDDA'), CFILT, 'CF5'),
 # V1 servo: MSA senses V1, MSB the replica level VR; the tail is a copy of IB2 at low overdrive.
 ('p', 'MPT', dict(D='NT', G='IB2', S='VDDA', B='VDDA'), dict(w='11.52u', l='0.3u'),
  'MPT: 0.96 PMOS unit, 48 uA from IB2'),
 ('n', 'MNT', dict(D='NT', G='NT', S='VSSA', B='VSSA'), dict(w='24u', l='1u'),
  'MNT: NMOS diode at 2 uA/um: low Vdsat for the tail'),
 ('n', 'MTT', dict(D='TL', G='NT', S='VSSA', B='VSSA'), dict(w='24u', l='1u'),
  'MTT: 48 uA tail of the servo pair (copy of MNT)'),
 ('n', 'MSA', dict(D='PDA', G='V1', S='TL', B='VSSA'), dict(w='4u', l='0.25u'),
  'MSA: senses V1; small gate (1 um2) on V1, narrow so its Vgs\nleaves MSB 80 mV or more at ss_hot_lowrc'),
 ('n', 'MSB', dict(D='P6', G='VR', S='TL', B='VSSA'), dict(w='4u', l='0.25u'),
  'MSB: the VR side; its drain current I_B adds to MP6R: V1 up -> I_B down\n-> I6 down -> more current in R1 -> V1 down'),
 ('p', 'MDA', dict(D='PDA', G='PDA', S='VDDA', B='VDDA'), P6U,
  'MDA: diode load of MSA, a copy of MP6R so both pair drains sit alike'),
 # ---- signal path
 ('p', 'M1', dict(D='AIN', G='PBF', S='VDDA', B='VDDA'), dict(PU, m=9),
  'M1: 9 units, 450 uA into AIN; one device, no cascode (R3)'),
 ('n', 'M3', dict(D='AIN', G='G', S='VSSA', B='VSSA'), M3,
  'M3: input NMOS, 200 uA (450 - 250 of M2)'),
 ('p', 'M2', dict(D='G', G='VB2', S='AIN', B='VDDA'), dict(w='120u', l='0.18u', ng=12),
  'M2: booster, common gate AIN -> G, 250 uA; gm2 sized for Re{Zin} and zeta (R3)'),
 ('n', 'M5', dict(D='G', G='NBF', S='VSSA', B='VSSA'), dict(NU, m=5),
  'M5: 5 long units, 250 uA load at G'),
 ('n', 'M4', dict(D='D4', G='G', S='VSSA', B='VSSA'), dict(M3, m=5),
  'M4 = 5 x M3 (N = 5), 1 mA'),
 ('n', 'MC', dict(D='V1', G='VCAS', S='D4', B='VSSA'), dict(w='8u', l='0.13u', ng=2, m=5),
  'MC: cascode of M4, keeps Cgd(M4) Miller off G (R1); carries I4 - I6 (120-190 uA)'),
 ('r', 'R1', dict(P='VDDA', M='V1'), dict(w='1u', l='7.5u', body='VSSA'),
  'R1: 7.5 squares of rppd; load of V1, gain -N x R1; its DC current is (VDDA - VR)/R1\nby the servo. 8.5 squares gave +1.2 dB but 2.5 deg more chain lag and +4-6 Ohm at ELIN'),
 ('p', 'M6', dict(D='D4', G='P6F', S='VDDA', B='VDDA'), dict(P6U, m=16),
  'M6: 16 x MP6R into D4, about 0.78 of I4; V1 = VDDA - (I4 - I6) x R1\nVsd6 = VDDA - D4 (0.55 V or more); ng=2 shares drains, less C at D4'),
]

here = os.path.dirname(os.path.abspath(__file__))
write_sch(os.path.join(here, '..', 'tia_preamp.sch'), ['AIN', 'V1', 'IB1', 'IB2', 'VDDA', 'VSSA'], D,
          ['tia_preamp: regulated current-mirror pre-amplifier (AIN -> V1, -N x R1)',
           'Drawn by xschem/draw/tia_preamp.py; rebuilt by running it (python3 xschem/draw/tia_preamp.py).'])
