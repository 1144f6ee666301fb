"""Draws xschem/tia_preamp.sch: the regulated current-mirror pre-amplifier.
Run from anywhere: python3 xschem/draw/tia_preamp.py (rewrites the .sch beside this folder).
Bias: IB1 and IB2 are 50 uA (I_M at mid code) sunk by tia_bias; every current below is a
mirror copy of them. Signal: current into AIN -> M3/G booster loop -> M4 = N x M3 (N = 5)
-> cascode MC -> V1 = VDDA - (I4 - I6)*R1; AC gain -N*R1."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import write_sch

PU = dict(w='6u', l='0.5u')          # PMOS mirror unit, 50 uA; L = 0.5u for output resistance
NU = dict(w='2u', l='2u')            # NMOS mirror unit of M5, 50 uA; long for low noise into G
RFILT = dict(w='0.5u', l='480u', body='VSSA')   # 960 squares of rppd (260 Ohm/sq typ)
CFILT = dict(w='36.5u', l='36.5u')              # about 2 pF: RC about 0.5 us (R4)
M3 = dict(w='16u', l='0.13u', ng=2)  # input NMOS, 200 uA

D = [
 # ---- bias: PMOS line of M1 and M6 from IB1, filtered to VDDA
 ('p', 'MPB1', dict(D='IB1', G='IB1', S='VDDA', B='VDDA'), PU,
  'MPB1: PMOS diode for IB1 (50 uA), unit of M1 and M6'),
 ('r', 'RF1', dict(P='IB1', M='PBF'), RFILT, 'RF1/CF1: 0.5 us gate filter, to VDDA (R4)'),
 ('c', 'CF1', dict(c0='PBF', c1='VDDA'), CFILT, 'CF1: holds PBF to VDDA'),
 # ---- bias: IB2 feeds the NMOS level of M5, the AIN reference and the cascode level
 ('p', 'MPB2', dict(D='IB2', G='IB2', S='VDDA', B='VDDA'), PU, 'MPB2: PMOS diode for IB2 (50 uA)'),
 ('p', 'MPN', dict(D='NB', G='IB2', S='VDDA', B='VDDA'), PU, 'MPN: 50 uA into the NMOS diode MNB'),
 ('n', 'MNB', dict(D='NB', G='NB', S='VSSA', B='VSSA'), NU, 'MNB: NMOS diode, unit of M5'),
 ('r', 'RF2', dict(P='NB', M='NBF'), RFILT, 'RF2/CF2: 0.5 us filter to VSSA'),
 ('c', 'CF2', dict(c0='NBF', c1='VSSA'), CFILT, 'CF2'),
 ('p', 'MPV', dict(D='VR', G='IB2', S='VDDA', B='VDDA'), dict(PU, m=2),
  'MPV: 2 units (100 uA) into RB'),
 ('r', 'RB', dict(P='VR', M='VSSA'), dict(w='0.5u', l='22u', body='VSSA'),
  'RB: VR = 100 uA x RB, the DC level AIN is servoed to'),
 ('p', 'M2R', dict(D='VBR', G='VBR', S='VR', B='VDDA'), dict(w='24u', l='0.25u', ng=2),
  'M2R: replica of M2 at its current density (2.1 uA/um)\nso VB2 = VR - Vsg(M2) and AIN rests at VR'),
 ('n', 'MNS', dict(D='VBR', G='NB', S='VSSA', B='VSSA'), NU, 'MNS: 50 uA sink of M2R'),
 ('r', 'RF3', dict(P='VBR', M='VB2'), RFILT, 'RF3/CF3: 0.5 us filter to VSSA'),
 ('c', 'CF3', dict(c0='VB2', c1='VSSA'), CFILT, 'CF3'),
 ('p', 'MPC', dict(D='VCR', G='IB2', S='VDDA', B='VDDA'), PU, 'MPC: 50 uA into the cascode-bias diode'),
 ('n', 'MNC', dict(D='VCR', G='VCR', S='VCS', B='VSSA'), dict(w='4u', l='0.13u'),
  'MNC: replica of MC at its density (12.5 uA/um)'),
 ('r', 'RCS', dict(P='VCS', M='VSSA'), dict(w='0.5u', l='17u', body='VSSA'),
  'RCS: 50 uA x RCS sets Vds of M4; VCAS = Vgs(MC) + I x RCS'),
 ('r', 'RF4', dict(P='VCR', M='VCAS'), RFILT, 'RF4/CF4: 0.5 us filter to VSSA'),
 ('c', 'CF4', dict(c0='VCAS', c1='VSSA'), CFILT, 'CF4'),
 # ---- signal path
 ('p', 'M1', dict(D='AIN', G='PBF', S='VDDA', B='VDDA'), dict(PU, m=9),
  'M1: 9 units, 450 uA into AIN; one long device, no cascode (R3)'),
 ('n', 'M3', dict(D='AIN', G='G', S='VSSA', B='VSSA'), M3,
  'M3: input NMOS, 200 uA (450 - 250 of M2)'),
 ('p', 'M2', dict(D='G', G='VB2', S='AIN', B='VDDA'), dict(w='120u', l='0.25u', ng=12),
  'M2: booster, common gate AIN -> G, 250 uA; gm2 sized for Re{Zin} and zeta (R3)'),
 ('n', 'M5', dict(D='G', G='NBF', S='VSSA', B='VSSA'), dict(NU, m=5),
  'M5: 5 long units, 250 uA load at G'),
 ('n', 'M4', dict(D='D4', G='G', S='VSSA', B='VSSA'), dict(M3, m=5),
  'M4 = 5 x M3 (N = 5), 1 mA'),
 ('n', 'MC', dict(D='V1', G='VCAS', S='D4', B='VSSA'), dict(w='16u', l='0.13u', ng=4, m=5),
  'MC: cascode of M4, keeps Cgd(M4) Miller off G (R1)'),
 ('r', 'R1', dict(P='VDDA', M='V1'), dict(w='1u', l='7u', body='VSSA'),
  'R1: 7 squares of rppd (260 Ohm/sq typ); load of V1, gain -N x R1'),
 ('p', 'M6', dict(D='V1', G='PBF', S='VDDA', B='VDDA'), dict(PU, m=10),
  'M6: 500 uA of M4 current; V1 = VDDA - 500 uA x R1 (mirror balance)'),
]

here = os.path.dirname(os.path.abspath(__file__))
write_sch(os.path.join(here, '..', 'tia_preamp.sch'), ['AIN', 'V1', 'IB1', 'IB2', 'VDDA', 'VSSA'], D,
          ['tia_preamp: regulated current-mirror pre-amplifier (AIN -> V1, -N x R1)',
           'Drawn by xschem/draw/tia_preamp.py; rebuilt by running it (python3 xschem/draw/tia_preamp.py).'])
