"""Draws xschem/tia_ch.sch: the inverting Cherry-Hooper stage, V1 -> V2 with positive gain,
and the DC servo that holds V2 at the replica level VXR.
Run from anywhere: python3 xschem/draw/tia_ch.py (rewrites the .sch beside this folder).

V1 -> C1 -> A: a coupling high-pass with R2 (corner about 1.6 MHz, <= 2 MHz at every RC corner).
A -> gm sub-stage MG1 (mirror-biased NMOS, PMOS source MP1) -> X -> shunt-feedback sub-stage
MG2/MP2 -> V2, with the R-C-R tee RF1-CF-RF2 from V2 back to X. RZ in series with CF pairs the
tee's zero with a lag from the same rppd and cmim (review R6). RX (12 squares to the replica
level VXR) sets the loop gain gm2 x RX of the X-V2 pair; with RF = 2 x 13 squares the stage gives
27.4 dB (ss_hot_lowrc) to 32.1 dB (ff_cold_highrc) at 149.3 MHz and peaks at most 0.05 dB.
MP1 takes its gate from PB1 and MP2 from PB2, two filtered and decoupled copies of the IB1 diode.
On the bare diode line the Cgd of MP1/MP2 fed V2 and X back into each other's source current (the
hidden loop that made an earlier cut ring); on one shared filtered line it was still a positive
feedback V2 -> PB1 -> MP1 -> X -> V2 worth about 3 dB of gain and a negative input resistance of
the chain near 0.8 GHz once MP1/MP2 grew to 24 units. Two lines break that loop.
Signal devices are two-finger units (ng=2, shared drain: less drain junction on X and V2) and
the PMOS units are 4u/0.2u (W/L 20 as before, 0.44 of the gate area): with both, the stage
keeps its 149.3 MHz phase while its gain rose by about 4 dB.

DC servo (review R5). Without it V2's DC is the stage's input offset (MREP against MG1, the
PMOS mirror ratios, IB1 against IB2) times the stage's full gain, about 36 at DC (sigma 0.10-0.14 V
in the earlier, 4 dB weaker cut). MS1/MS2 compare V2, low-passed by RS1-RS-CS, with VXR and steer the
difference into VREP, the node that biases A through R2: V2 high -> MS1 sinks more from VREP
-> A falls -> X rises -> V2 falls. What is left at V2 is the current error at VREP over the
pair's degenerated gm: 21-23 mV sigma over 50 samples (tt, ss_hot_lowrc, ss_cold_highrc).
All currents are mirror copies of IB1/IB2 (50 uA each at mid code) or of the VXR diode; the NMOS
signal units and their replicas run at one density (25 uA per 1 um finger), so A, X, V2, VREP
and VXR rest near one Vgs and almost no DC current flows in R2, RX or the tee."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import write_sch

PU = dict(w='4u', l='0.2u')     # PMOS unit, 50 uA: W/L 20 keeps Vds - Vdsat >= 100 mV at ss_hot_lowrc
NU = dict(w='2u', l='0.13u')    # NMOS unit, 50 uA (25 uA/um): high fT for a small C at A and X
CBIG = dict(w='20u', l='20u')   # about 0.6 pF: AC ground of a replica level

D = [
 # ---- bias lines
 ('p', 'MQB1', dict(D='IB1', G='IB1', S='VDDA', B='VDDA'), PU,
  'MQB1: PMOS diode for IB1 (50 uA), lines PB1 (MP1) and PB2 (MP2)'),
 ('r', 'RB1', dict(P='IB1', M='PB1'), dict(w='0.5u', l='100u', body='VSSA'),
  'RB1: 200 squares (about 52 kOhm), no DC current;\nisolates the MP1/MP2 gate line PB1 from the diode'),
 ('c', 'CB1', dict(c0='PB1', c1='VDDA'), dict(w='36u', l='36u'),
  'CB1: about 2 pF to VDDA: PB1 is an AC short at 149.3 MHz (RC 0.1 us)'),
 ('r', 'RB2', dict(P='IB1', M='PB2'), dict(w='0.5u', l='100u', body='VSSA'),
  'RB2: as RB1, the gate line PB2 of MP2 alone'),
 ('c', 'CB2', dict(c0='PB2', c1='VDDA'), dict(w='36u', l='36u'),
  'CB2: as CB1; with one shared line (even 7 pF) V2 and X still coupled through it'),
 ('p', 'MQB2', dict(D='IB2', G='IB2', S='VDDA', B='VDDA'), PU,
  'MQB2: PMOS diode for IB2 (50 uA), line of the replicas'),
 ('p', 'MQR', dict(D='VREP', G='IB2', S='VDDA', B='VDDA'), dict(PU, w='2u'),
  'MQR: half unit, 25 uA into the input replica'),
 ('n', 'MREP', dict(D='VREP', G='VREP', S='VSSA', B='VSSA'), dict(NU, w='1u'),
  'MREP: one 1 um finger of MG1 at 25 uA, VREP biases A through R2;\nhalf current halves gm at VREP: the servo corrects its error current'),
 ('p', 'MQX', dict(D='VXR', G='IB2', S='VDDA', B='VDDA'), dict(PU, m=2), 'MQX: 100 uA into the X replica'),
 ('n', 'MXR', dict(D='VXR', G='VXR', S='VSSA', B='VSSA'), dict(NU, ng=2, m=2),
  'MXR: diode at MG2 density (two-finger units), VXR = DC level of X and V2;\nthe servo target and the reference of RX'),
 ('c', 'CX', dict(c0='VXR', c1='VSSA'), CBIG, 'CX: AC ground of VXR'),
 # ---- input coupling high-pass
 ('c', 'C1', dict(c0='V1', c1='A'), dict(w='20u', l='20u'),
  'C1: about 0.6 pF coupling, large against C_A (gate and Miller of MG1)'),
 ('r', 'R2', dict(P='VREP', M='A'), dict(w='0.5u', l='300u', body='VSSA'),
  'R2: 600 squares (about 157 kOhm); with C1 a high-pass at about 1.6 MHz;\nalso the servo path VREP -> A (a pole at the same 1.6 MHz)'),
 # ---- gm sub-stage
 ('n', 'MG1', dict(D='X', G='A', S='VSSA', B='VSSA'), dict(NU, ng=2, m=24),
  'MG1: 24 units, 1.2 mA; gm1 (10-12.7 mS) sets the stage gain. No cascode:\nVds = X level, so >= 400 mV margin; two fingers: less drain C on X'),
 ('p', 'MP1', dict(D='X', G='PB1', S='VDDA', B='VDDA'), dict(PU, ng=2, m=24),
  'MP1: 24 units, 1.2 mA, the current MG1 sinks; margin >= 100 mV at ss_hot_lowrc'),
 # ---- shunt-feedback sub-stage
 ('n', 'MG2', dict(D='V2', G='X', S='VSSA', B='VSSA'), dict(NU, ng=2, m=24),
  'MG2: 24 units, 1.2 mA (gm2 10-12.6 mS); X = V2 = Vgs(MG2) at DC'),
 ('p', 'MP2', dict(D='V2', G='PB2', S='VDDA', B='VDDA'), dict(PU, ng=2, m=24),
  'MP2: 24 units, 1.2 mA source of MG2, on its own gate line PB2'),
 ('r', 'RF1', dict(P='X', M='T'), dict(w='0.5u', l='6.5u', body='VSSA'),
  'RF1: tee, X side, 13 squares (about 3.4 kOhm)'),
 ('r', 'RF2', dict(P='T', M='V2'), dict(w='0.5u', l='6.5u', body='VSSA'),
  'RF2: tee, V2 side, 13 squares; RF1 + RF2 sets the low-frequency gain'),
 ('c', 'CF', dict(c0='TZ', c1='VSSA'), dict(w='24u', l='24u'),
  'CF: tee middle, about 0.87 pF; 20 um gave 1.0 deg less lag for 0.3 dB less gain\n(RF 15+15, RX 10 squares, ss_hot_lowrc)'),
 ('r', 'RZ', dict(P='T', M='TZ'), dict(w='0.5u', l='0.5u', body='VSSA'),
  'RZ: 1 square in series with CF: the tee lag CF x RZ (same rppd and cmim\nas its zero, R6) bounds the rise of the feedback impedance'),
 ('r', 'RX', dict(P='X', M='VXR'), dict(w='0.5u', l='6u', body='VSSA'),
  'RX: 12 squares (about 3.1 kOhm); shunt at X to the replica level, gm2 x RX near 35;\nat RF 13+13 squares 9 squares gave 0.2 dB less gain and 0.6 deg more lag (ss_hot_lowrc)'),
 # ---- DC servo of V2 (review R5)
 ('r', 'RS1', dict(P='V2', M='VS1'), dict(w='0.5u', l='200u', body='VSSA'),
  'RS1: 400 squares (about 105 kOhm) at V2: isolates V2 from the lumped\nsubstrate C of RS (r3_cmc puts half the C of a bar at each end;\na 1000 um bar right at V2 cost 2 deg at 149.3 MHz)'),
 ('r', 'RS', dict(P='VS1', M='VS'), dict(w='0.5u', l='3000u', body='VSSA'),
  'RS: 6000 squares (about 1.6 MOhm); with CS and RSH the servo pole near 13 kHz'),
 ('c', 'CS', dict(c0='VS', c1='VSSA'), dict(w='80u', l='80u'),
  'CS: about 9.6 pF (80 x 80 um cmim)'),
 ('r', 'RSH', dict(P='VS', M='VXR'), dict(w='0.5u', l='10000u', body='VSSA'),
  'RSH: 20000 squares (about 5 MOhm) from VS to VXR: VS = VXR when V2 = VXR,\nso the target stays; it gives VS a DC path of its own (without it one\nss_cold_highrc sample in 50 failed its operating point), at 0.76 of the servo gain'),
 ('n', 'MS1', dict(D='VREP', G='VS', S='TL1', B='VSSA'), dict(w='24u', l='0.5u'),
  'MS1: servo input at VS, sinks from VREP; 12 um2 (about 1.1 mV sigma);\nL 0.5 um: near weak inversion at the VXR level (2u/2u runs at gm/Id about 5 there)'),
 ('n', 'MS2', dict(D='SD', G='VXR', S='TL2', B='VSSA'), dict(w='24u', l='0.5u'),
  'MS2: servo reference input at VXR, matched to MS1'),
 ('r', 'RD1', dict(P='TL1', M='TL'), dict(w='0.5u', l='5u', body='VSSA'),
  'RD1: 10 squares (about 2.6 kOhm) degeneration of MS1: a softer servo;\nwithout it one ss_cold_highrc sample failed its operating point'),
 ('r', 'RD2', dict(P='TL2', M='TL'), dict(w='0.5u', l='5u', body='VSSA'),
  'RD2: degeneration of MS2, equal to RD1'),
 ('n', 'MT', dict(D='TL', G='VXR', S='VSSA', B='VSSA'), dict(NU, ng=2),
  'MT: servo tail, one MXR unit (34-43 uA at Vds 0.25-0.3 V)'),
 ('p', 'MPS2', dict(D='SD', G='SD', S='VDDA', B='VDDA'), dict(w='16u', l='0.5u'),
  'MPS2: PMOS diode of the servo mirror; wide: SD >= 0.54 V keeps MS2 in saturation'),
 ('p', 'MPS1', dict(D='VREP', G='SD', S='VDDA', B='VDDA'), dict(w='16u', l='0.5u'),
  'MPS1: returns MS2 current to VREP: VREP gets I(MS2) - I(MS1)'),
]

here = os.path.dirname(os.path.abspath(__file__))
write_sch(os.path.join(here, '..', 'tia_ch.sch'), ['V1', 'V2', 'IB1', 'IB2', 'VDDA', 'VSSA'], D,
          ['tia_ch: inverting Cherry-Hooper stage (V1 -> V2, two inverting sub-stages, positive gain)',
           'with a DC servo of V2 (MS1/MS2 into VREP).',
           'Drawn by xschem/draw/tia_ch.py; rebuilt by running it (python3 xschem/draw/tia_ch.py).'])
