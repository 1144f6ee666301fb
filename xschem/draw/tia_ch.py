"""Draws xschem/tia_ch.sch: the inverting Cherry-Hooper stage, V1 -> V2 with positive gain.
Run from anywhere: python3 xschem/draw/tia_ch.py (rewrites the .sch beside this folder).

V1 -> C1 -> A: a coupling high-pass with R2 (corner about 1.6 MHz, <= 2 MHz at every RC corner).
A -> gm sub-stage MG1 (mirror-biased NMOS, PMOS source MP1) -> X -> shunt-feedback sub-stage
MG2/MP2 -> V2, with the R-C-R tee RF1-CF-RF2 from V2 back to X. RZ in series with CF pairs the
tee's zero (CF x (RZ + RF1||RF2), about 150 MHz) with a lag from the same rppd and cmim
(CF x RZ, about 0.5-0.6 GHz): the zero lifts the stage's dominant closed-loop pole from
0.56-0.66 GHz (tee without CF) to 0.67-0.79 GHz and gives +6 deg at 149.3 MHz with no peak.
RX (about 0.5 kOhm to the replica level VXR) holds the loop gain gm2 x RX near 3-4: V2/V1 peaks
at most 0.5 dB over its 149.3 MHz value at the five corners.
MP1 and MP2 take their gate from PB1, a filtered and decoupled copy of the IB1 diode: on the bare
diode line (1/gm about 1.6 kOhm) their Cgd fed V2 and X back into each other's source current,
the hidden loop that made the stage ring (fitted zeta about 0.1, 5-20 dB peaks at ff).
All currents are mirror copies of IB1/IB2 (50 uA each at mid code); every NMOS runs at one
density (50 uA per 2 um unit) so that A, X, V2, VREP and VXR rest at one Vgs and no DC current
flows in R2, RX or the tee."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import write_sch

PU = dict(w='6u', l='0.3u')     # PMOS unit, 50 uA: W/L 20 keeps Vds - Vdsat >= 119 mV at 1.08 V, code 1111
NU = dict(w='2u', l='0.13u')    # NMOS unit, 50 uA (25 uA/um): high fT for a small C at A and X
CBIG = dict(w='20u', l='20u')   # about 0.6 pF: AC ground of a replica level

D = [
 # ---- bias lines
 ('p', 'MQB1', dict(D='IB1', G='IB1', S='VDDA', B='VDDA'), PU,
  'MQB1: PMOS diode for IB1 (50 uA), line of MP1 and MP2'),
 ('r', 'RB1', dict(P='IB1', M='PB1'), dict(w='0.5u', l='100u', body='VSSA'),
  'RB1: 200 squares (about 52 kOhm), no DC current;\nisolates the MP1/MP2 gate line PB1 from the diode'),
 ('c', 'CB1', dict(c0='PB1', c1='VDDA'), dict(w='36u', l='36u'),
  'CB1: about 2 pF to VDDA: PB1 is an AC short at 149.3 MHz,\nso Cgd of MP1/MP2 cannot couple X and V2 (RC 0.1 us)'),
 ('p', 'MQB2', dict(D='IB2', G='IB2', S='VDDA', B='VDDA'), PU,
  'MQB2: PMOS diode for IB2 (50 uA), line of the replicas'),
 ('p', 'MQR', dict(D='VREP', G='IB2', S='VDDA', B='VDDA'), PU, 'MQR: 50 uA into the input replica'),
 ('n', 'MREP', dict(D='VREP', G='VREP', S='VSSA', B='VSSA'), NU,
  'MREP: diode replica of one MG1 unit; VREP biases A through R2;\nits Vds (= Vgs) equals that of MG1 (X rests at the same Vgs)'),
 ('p', 'MQX', dict(D='VXR', G='IB2', S='VDDA', B='VDDA'), dict(PU, m=2), 'MQX: 100 uA into the X replica'),
 ('n', 'MXR', dict(D='VXR', G='VXR', S='VSSA', B='VSSA'), dict(NU, m=2),
  'MXR: diode at MG2 density, VXR = DC level of X and V2;\nits own node: RX must not feed X back into A through VREP'),
 ('c', 'CX', dict(c0='VXR', c1='VSSA'), CBIG, 'CX: AC ground of VXR'),
 # ---- input coupling high-pass
 ('c', 'C1', dict(c0='V1', c1='A'), dict(w='20u', l='20u'),
  'C1: about 0.6 pF coupling, large against C_A (gate and Miller of MG1)'),
 ('r', 'R2', dict(P='VREP', M='A'), dict(w='0.5u', l='300u', body='VSSA'),
  'R2: 600 squares (about 157 kOhm); with C1 a high-pass at about 1.6 MHz\n(<= 2 MHz at lowrc); its noise reaches A divided by w x R2 x C1'),
 # ---- gm sub-stage
 ('n', 'MG1', dict(D='X', G='A', S='VSSA', B='VSSA'), dict(NU, m=14),
  'MG1: 14 units, 700 uA; gm1 (6.0-7.3 mS) sets the stage gain. No cascode:\nVds = X level, so >= 394 mV margin; its Miller C on V1 damps the pre-amp'),
 ('p', 'MP1', dict(D='X', G='PB1', S='VDDA', B='VDDA'), dict(PU, m=14),
  'MP1: 14 units, 700 uA, the current MG1 sinks'),
 # ---- shunt-feedback sub-stage
 ('n', 'MG2', dict(D='V2', G='X', S='VSSA', B='VSSA'), dict(NU, m=16),
  'MG2: 16 units, 800 uA (gm2 7-8 mS); X = V2 = Vgs(MG2) at DC'),
 ('p', 'MP2', dict(D='V2', G='PB1', S='VDDA', B='VDDA'), dict(PU, m=16),
  'MP2: 16 units, 800 uA source of MG2'),
 ('r', 'RF1', dict(P='X', M='T'), dict(w='0.5u', l='3.5u', body='VSSA'),
  'RF1: tee, X side, 7 squares (about 1.8 kOhm)'),
 ('r', 'RF2', dict(P='T', M='V2'), dict(w='0.5u', l='3.5u', body='VSSA'),
  'RF2: tee, V2 side, 7 squares; RF1 + RF2 sets the low-frequency gain'),
 ('c', 'CF', dict(c0='TZ', c1='VSSA'), dict(w='24u', l='24u'),
  'CF: tee middle, about 0.87 pF; tau_z = CF x (RZ + RF1 x RF2 / (RF1 + RF2)), about 1.1 ns'),
 ('r', 'RZ', dict(P='T', M='TZ'), dict(w='0.5u', l='0.5u', body='VSSA'),
  'RZ: 1 square in series with CF: the tee lag CF x RZ (same rppd and cmim\nas its zero, R6) bounds the rise of the feedback impedance at 2-2.6 dB'),
 ('r', 'RX', dict(P='X', M='VXR'), dict(w='0.5u', l='1u', body='VSSA'),
  'RX: 2 squares; shunt at X to the replica level, loop gain gm2 x RX of a few:\ndamps the X-V2 pole pair (5.7 kOhm x 3 left 0.5-1.2 dB of peaking)'),
]

here = os.path.dirname(os.path.abspath(__file__))
write_sch(os.path.join(here, '..', 'tia_ch.sch'), ['V1', 'V2', 'IB1', 'IB2', 'VDDA', 'VSSA'], D,
          ['tia_ch: inverting Cherry-Hooper stage (V1 -> V2, two inverting sub-stages, positive gain)',
           'Drawn by xschem/draw/tia_ch.py; rebuilt by running it (python3 xschem/draw/tia_ch.py).'])
