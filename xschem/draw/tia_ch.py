"""Draws xschem/tia_ch.sch: the inverting Cherry-Hooper stage, V1 -> V2 with positive gain.
Run from anywhere: python3 xschem/draw/tia_ch.py (rewrites the .sch beside this folder).
V1 -> C1 (high-pass with R2, the main lead) -> A -> gm sub-stage MG1, cascoded by MC1 so its
Miller capacitance stays off A -> X -> shunt-feedback sub-stage MG2 with the RF1-CF-RF2 tee
back from V2 -> V2. RX damps the feedback sub-stage: it returns X to a replica of X's own
DC level (VXR), so it carries no DC current. All currents are mirror copies of IB1/IB2
(50 uA each at mid code); all NMOS run at one density (50 uA per 2 um unit) so that A, X,
V2, VREP and VXR rest at one Vgs."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import write_sch

PU = dict(w='4u', l='0.5u')     # PMOS mirror unit, 50 uA
NU = dict(w='2u', l='0.13u')    # NMOS unit, 50 uA (25 uA/um): high fT for a small C at A and X
CBIG = dict(w='20u', l='20u')   # about 0.6 pF: AC ground of a replica level

D = [
 # ---- bias lines
 ('p', 'MQB1', dict(D='IB1', G='IB1', S='VDDA', B='VDDA'), PU,
  'MQB1: PMOS diode for IB1 (50 uA), line of MP1 and MP2'),
 ('p', 'MQB2', dict(D='IB2', G='IB2', S='VDDA', B='VDDA'), PU,
  'MQB2: PMOS diode for IB2 (50 uA), line of the replicas'),
 ('p', 'MQR', dict(D='VREP', G='IB2', S='VDDA', B='VDDA'), PU, 'MQR: 50 uA into the input replica'),
 ('n', 'MREP', dict(D='YR', G='VREP', S='VSSA', B='VSSA'), NU,
  'MREP: replica of one MG1 unit; its gate VREP biases A through R2'),
 ('n', 'MCR', dict(D='VREP', G='VC1', S='YR', B='VSSA'), NU,
  'MCR: replica of the cascode MC1, so MREP sees the Vds of MG1\n(MG1 then sinks exactly what MP1 sources)'),
 ('p', 'MQC', dict(D='VC1', G='IB2', S='VDDA', B='VDDA'), PU, 'MQC: 50 uA into the cascode-bias diode'),
 ('n', 'MNCD', dict(D='VC1', G='VC1', S='VCS', B='VSSA'), NU, 'MNCD: diode at MC1 density'),
 ('r', 'RCS', dict(P='VCS', M='VSSA'), dict(w='0.5u', l='14u', body='VSSA'),
  'RCS: 28 squares; 50 uA x RCS is the Vds of MG1 (VC1 = Vgs + I x RCS);\n16 squares left MG1 below Vdsat'),
 ('c', 'CV', dict(c0='VC1', c1='VSSA'), CBIG, 'CV: AC ground of VC1'),
 ('p', 'MQX', dict(D='VXR', G='IB2', S='VDDA', B='VDDA'), dict(PU, m=2), 'MQX: 100 uA into the X replica'),
 ('n', 'MXR', dict(D='VXR', G='VXR', S='VSSA', B='VSSA'), dict(NU, m=2),
  'MXR: diode at MG2 density, VXR = DC level of X;\nits own node: RX must not feed X back into A through VREP'),
 ('c', 'CX', dict(c0='VXR', c1='VSSA'), CBIG, 'CX: AC ground of VXR'),
 # ---- input high-pass: the stage's lead (rppd x cmim, tracks the RC corners)
 ('c', 'C1', dict(c0='V1', c1='A'), dict(w='14u', l='14u'),
  'C1: about 0.29 pF coupling; large against C_A (MG1 cascoded)'),
 ('r', 'R2', dict(P='VREP', M='A'), dict(w='0.5u', l='2u', body='VSSA'),
  'R2: 4 squares; with C1 a high-pass whose lead at 149.3 MHz cancels the chain lags;\nrppd x cmim, so it grows at lowrc where ss_hot_lowrc lags most (R6)'),
 # ---- gm sub-stage
 ('n', 'MG1', dict(D='Y', G='A', S='VSSA', B='VSSA'), dict(NU, m=14),
  'MG1: 14 units, 700 uA; gm1 sets the stage gain'),
 ('n', 'MC1', dict(D='X', G='VC1', S='Y', B='VSSA'), dict(NU, m=14),
  'MC1: cascode of MG1 (removes the Miller load on A and V1)'),
 ('p', 'MP1', dict(D='X', G='IB1', S='VDDA', B='VDDA'), dict(PU, m=14),
  'MP1: 14 units, 700 uA, the current MG1 sinks'),
 # ---- shunt-feedback sub-stage
 ('n', 'MG2', dict(D='V2', G='X', S='VSSA', B='VSSA'), dict(NU, m=12),
  'MG2: 12 units, 600 uA; X = V2 = Vgs(MG2) at DC'),
 ('p', 'MP2', dict(D='V2', G='IB1', S='VDDA', B='VDDA'), dict(PU, m=12),
  'MP2: 12 units, 600 uA source of MG2'),
 ('r', 'RF1', dict(P='X', M='T'), dict(w='0.5u', l='7u', body='VSSA'), 'RF1: tee, X side, 14 squares'),
 ('r', 'RF2', dict(P='T', M='V2'), dict(w='0.5u', l='7u', body='VSSA'), 'RF2: tee, V2 side, 14 squares'),
 ('c', 'CF', dict(c0='T', c1='VSSA'), dict(w='2u', l='2u'),
  'CF: tee middle, about 6 fF; tau_z = RF1 x RF2 x CF / (RF1 + RF2), about 11 ps:\nkept minimal, a 24-54 fF zero peaked 2.3-4 dB at ff_cold_highrc (R6)'),
 ('r', 'RX', dict(P='X', M='VXR'), dict(w='0.5u', l='3u', body='VSSA'),
  'RX: 6 squares; shunt at X that damps the X-V2 pole pair\n(adds RF x C_L x G_X to the damping term)'),
]

here = os.path.dirname(os.path.abspath(__file__))
write_sch(os.path.join(here, '..', 'tia_ch.sch'), ['V1', 'V2', 'IB1', 'IB2', 'VDDA', 'VSSA'], D,
          ['tia_ch: inverting Cherry-Hooper stage (V1 -> V2, two inverting sub-stages, positive gain)',
           'Drawn by xschem/draw/tia_ch.py; rebuilt by running it (python3 xschem/draw/tia_ch.py).'])
