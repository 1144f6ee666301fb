# limber-disc

limber-disc is a sustaining transimpedance amplifier (TIA) in IHP SG13G2 for a 149.3 MHz MEMS
disc-resonator timing reference on an industrial controller chip. It closes a series-resonant loop
with a two-port radial-contour disc (Lx 1.136 H, Cx 1 aF, C0 200 fF on each electrode, Rx 140 kOhm
for design): the loop needs Z_T = V(ELOUT)/I(ELIN) real, positive and at least 106 dBOhm at 149.3 MHz
at every corner. Supply 1.08 to 1.32 V on two domains (VDDA for the quiet front, VDDO for the buffer
and the logic), -40 to 85 C, sg13_lv MOS, rppd and cap_cmim only. Every stage's bias current is a
mirror copy of one trimmed master current; two departures in the buffer's biasing (a resistor
pull-up in its gate servo, and a 0.3 share of VDDO in its output level) are recorded in the design
notes. Beyond the specification's table, an amplitude loop (tia_alc, pin ALCEN) holds the resonator's
drive current at a set amplitude, so that the chain stays linear; the clock output, the enable and
power-down are the next work.

## Block diagram

```
 ELIN ─[TG_in]─┐  normal mode                                               ┌─[TG_out]─ ELOUT
               AIN ─ tia_preamp ─ V1 ─ C1 ─ tia_ch ─ V2 ─ C2 ─ G ─ tia_buf ─ AOUT
 TIN ─[Rt]─ TN ─[TG_t]┘  test   (−N·R1)        (+A2, R-C-R tee)│   │(−A3)       └─[TG_tap]─ TAP
 TSNS ─[Rs]─[TG_s]─ TN   DC sense only; TN loaded like ELIN     │   CSH ─ MCTL: the gain control, set by VCTL
                                                                 │   VCTL
 V2 ─ tia_alc: follower, peak detector against a set point, PI filter, fast attack through RZ ─┘  AMPOK
 IREF ─ tia_bias: I_M = 50 µA·(0.64 + 0.04·C + 0.005·F), seven cascoded sinks ─ each stage builds its own gate bias
 TC[3:0] TF[3:0] TEST ALCEN ─ tia_ctrl (SystemVerilog on kit cells) ─ CTH[14:0] FTH[14:0] NRM NRMB TST TSTB HOLD
 HOLD = !ALCEN | TEST (and tia_alc's own power-up hold) presets VCTL to VPRE, the maximum-gain level (the start state)
 VDDA/VSSA: pre-amp, Cherry-Hooper, bias, input-side gate drivers   VDDO/VSSO: buffer, amplitude loop, output-side drivers, logic
 tia_core = tia_preamp + tia_ch (drawn: layout/tia_core.tcl); tia_top = the IP, with the kit's 2 kV ESD pair on ELIN, ELOUT, TIN, TSNS, TAP
```

The amplitude loop holds the resonator's drive current: it senses V2, ahead of the gain control, and
cuts the buffer's gain through VCTL until V2's amplitude meets its set point. With no signal (every AC
figure below) and whenever HOLD is set, VCTL rests at maximum gain: the start state.

Sign: current into ELIN raises the input device's current and the mirror pulls V1 down (−); the
Cherry-Hooper stage is two inverting sub-stages (+); the buffer inverts (−): Z_T > 0.

## Results

All figures below come from **run S21**: `.ci/run` on a fresh clone of commit 92803f6 with an empty
HOME and ../shared beside it (2026-12-24, 23:39-23:53 UTC, exit 0, 14.2 min wall, 55.6 core-minutes of
user time and 1.8 of system time); run S19, on commit 4b89de1 with the same circuits and benches,
printed the same figures on another machine. S21's verdicts are SIGNOFF PASS for the drawn core (signoff/core.toml)
and SIGNOFF OPEN for the IP (signoff/tia.toml): every miss stands in `signoff/pending`, and the five
planted faults of the IP and the core's one are caught. Every analog bench simulates the core's
capacitance-only extraction (**extracted** below) beside the other leaves' schematics with estimated
wire loads (tia_alc among them) and the routed logic's netlist; model rows come from the **model**
fitted to those runs, the amplitude loop's rows from the envelope model on runs of the whole IP at
forced VCTL and of tia_alc alone (**envelope**); logic rows from Icarus and the OpenROAD flow. Mid code
1000/1000, normal mode, C0 = 200 fF on both electrodes, package model on every supply pin; with no
signal the amplitude loop rests in its start state (VCTL at maximum gain), so every AC figure is the
start state's. The whole table, with plots, is in the datasheet (doc/datasheet.md, generated from this
run).

| Row (limit) | Worst figure (corner) | Range over the corners | Source | Status |
|---|---|---|---|---|
| Z_T at 149.3 MHz, dBOhm (>= 106) | 108.01 (ss_hot_lowrc) | 108.01 to 114.10; 112.18 at tt | extracted | met |
| Z_T, 50 mismatch samples at tt (>= 106) | 111.63 (sample 41) | 111.63 to 112.79 | extracted | met |
| Z_T, 50 samples each at ss_hot_lowrc and ss_cold_highrc (>= 106, project) | 107.34 (ss_hot_lowrc, sample 50) | 107.34 to 114.19 | extracted | met |
| Z_T phase at 149.3 MHz, deg (-20 to 20) | -14.54 (ss_cold_highrc) | -14.54 to 5.16 | extracted | met |
| The same at ss with rppd and cmim wcs, 85 C, 1.08 V and 1.32 V (crossings) | -18.20; -18.10 | | extracted | met |
| Re{Zin} at ELIN through TG_in, ohm (<= 150) | 129.5 (ss_cold_highrc) | 85.1 to 129.5 | extracted | met |
| Input noise at 149.3 MHz, pA/rtHz (<= 20) | 14.00 (ss_hot_lowrc) | 12.29 to 14.00 | extracted | met |
| Test-mode conversion error, dB (-1 to 1) | -0.173 (ff_cold_highrc) | -0.173 to -0.098 | extracted | met |
| Start-up margin, Rx 140 kOhm (>= 1.3) | 1.79 (ss_hot_lowrc) | 1.79 to 3.60 | model | met |
| Model against transistors at 149.3 MHz, dB (+-0.5) | -0.006 (ss_cold_highrc) | -0.006 to +0.004 | model | met |
| Supply power at tt, mW (<= 20) | 8.67 (settled) | | extracted | met |
| Least loop phase margin, deg (>= 45) | 57.9 (ss_hot_lowrc) | 57.9 to 70.8 | extracted | met |
| Settle time after the supply ramp, us (<= 50; VCTL among the nodes, an ALCEN 1 -> 0 -> 1 case) | 27.6 (ss_cold_highrc) | 15.0 to 27.6 | extracted | met |
| Logic: failures; unknowns over 1024 inputs, RTL and gates (0) | 0; 0 | | Icarus | met |
| Logic flow: DRC violations (0); slack slow, fast, ns (>= 0) | 0; 0.155; 0.064 | | OpenROAD | met |
| Z_T at tt, stretch (>= 115 dBOhm) | 112.18 | | extracted | missed (printed only) |
| Start-up margin with Rx 400 kOhm at tt, stretch (>= 1.4) | 1.01 | | model | missed (printed only) |
| Peaking above the 149.3 MHz value, dB (<= 3, project) | 1.46 (ss_hot_lowrc) | 0.50 to 1.46 | extracted | met |
| Feedthrough loop with 2 fF (<= 0.5, project) | 2.48 (ss_cold_highrc) | 1.47 to 2.48 | extracted | unmet, three attempts recorded |
| Least Re{Zin} 1 MHz to 10 GHz, ohm (>= 0, project) | 13.8 (ff_cold_highrc) | 13.8 to 18.2 | extracted | met |
| Kick ring; late ratio; trend (<= 0.01; 0.01; 1, project) | 8.1e-4; 2.2e-5; 0.023 | | extracted | met |
| Least Vds - Vdsat at codes 0000/1000/1111, mV (>= 50, project) | 53.2 (ss_hot_lowrc) | 53.2 to 101.4 | extracted | met |
| The same at ff, 85 C, 1.08 V and at ff (wcs), 85 C, 1.32 V (crossings) | 60.7; 66.9 | | extracted | met |
| Least Re{Zin} at ss, -40 C, 1.32 V (crossing) | 15.7 | | extracted | met |
| Pre-amp Re{Zin} at AIN, ohm (<= 60); mirror pole, MHz (>= 1061) | 43.7 (ss_hot_lowrc); 1153 (ss_hot_lowrc) | 31.8 to 43.7; 1153 to 1213 | extracted | met |
| V2-to-AIN coupling in the core, aF (<= 100) | 58.2 (ss_hot_lowrc) | 40.4 to 58.2 | extracted | met |
| Core area, um2 (<= 34,000; core.toml) | 33,098 | | layout | met |
| Test mode, transient with ALCEN = 1 from VCTL at 0.6 V, dB (+-1, project, tt) | -0.326 | | extracted | met |
| ALC: compression at the set amplitude, dB (+-1, project) | +0.096 (ss_hot_lowrc) | -0.007 to +0.096 | envelope | met |
| ALC: phase margin, deg (>= 45); crossover, kHz (1 to 5) | 59.8 (ff_cold_highrc); 2.17 to 3.06 | 59.8 to 74.8 | envelope | met |
| ALC: ripple, % of \|Z_T\| (<= 0.1) | 0.016 (tt) | 0.009 to 0.016 | envelope | met |
| ALC: overshoot from rest, % (<= 20); settling within 5 %, us (<= 1000) | 17.2; 384 (ss_hot_lowrc) | 10.1 to 17.2; 242 to 384 | envelope | met |
| ALC at Rx 400 kOhm (tt, ss_cold_highrc, ff_cold_highrc): pm; fc; ripple; overshoot; settling | 85.3 deg; 4.70 kHz; 0.008 %; 11.1 %; 2940 us (tt) | met at ss_cold_highrc and ff_cold_highrc | envelope | unmet at tt (on its clamp), pending |
| Start-up margin with Rx 400 kOhm, every corner (>= 1.3, project) | 0.628 (ss_hot_lowrc) | 0.628 to 1.265 | envelope | unmet, three attempts recorded |

The phase row holds at slow, hot transistors with wcs passives, a crossing that the locked corners
leave out: the Cherry-Hooper runs at 1.2 x I_M and its tee's CF is 24 x 12 um (design notes,
Crossings, The phase at slow, hot MOS with wcs passives). At that crossing with split supplies the
phase reads -19.34 deg (VDDA 1.08 V, VDDO 1.32 V) and -16.79 deg (1.32/1.08 V) (`signoff sim` of zt on
the tree after commit 3c27321; not kept as rows).

The regulated state (bench alc, the same run, Rx 140 kOhm): motional current 0.32 to 0.89 uA (0.50 at
tt), AOUT swing 44 to 125 mV, VCTL at equilibrium 0.51 to 0.69 V; start-up to 90 % in 54 to 199 us;
frequency pulling +5.7 to +26.1 ppm; phase noise, an estimate from .noise (Leeson, at the regulated
amplitude), -68.0 to -76.1 dBc/Hz at 1 kHz and -88.0 to -96.0 dBc/Hz at 1 MHz; VCTL's own noise
gives -88.8 to -104.7 dBc/Hz at 1 kHz with the loop closed.

**The closed loop at transistor level** (`make oscillate` on commit 4b89de1, 2026-12-24 22:23-22:38
UTC; outside CI, 14.3 CPU-minutes): tia_top with the resonator's bench model at tt, Rx 140 kOhm, started
from the envelope model's equilibrium (0.502 uA, VCTL = XI = 0.579 V), 4 us at 64 steps a period by
the trapezoidal rule, corrected by a bare RLC branch at the same step (its errors -85 /s and -802
ppm). The envelope decays at sigma = -9,841 /s: the normalised loop-gain error 2 Lx sigma / Rtot is
-0.159. VCTL does not stay at u0: the detectors start from the operating point with no signal, and as
they settle the proportional path moves the integrator's node, so VCTL averages 0.609 V over the
fitted cycles, where the envelope model's own rate is -4,687 /s; against the model at the VCTL and
amplitude of the run, the transistor loop's gain is 0.083 of Rtot (0.7 dB) lower. The frequency
offset is +11.1 ppm against the model's pulling of +14.4 ppm (-3.3 ppm). The 0.083 is open (design
notes, Amplitude control, Runs of the second pass).

The sign-off's CPU time, 55.6 core-minutes of user time for the whole `.ci/run` in run S21, is within the
60 that the plan allows; the envelope bench takes 62-82 s a corner of it (design notes, Crossings, The
phase at slow, hot MOS with wcs passives).

## Tools the project needs

- `signoff`, the workplace's tested sign-off command: `make test` runs `signoff run signoff/core.toml`
  (the drawn core: DRC, LVS, extraction, its rows) and `signoff run signoff/tia.toml` (every bench at
  the five corners, the mismatch runs, the crossings kept as rows, the planted faults, the lock). The
  last line of each is its verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
  all that failed stands in the pending list (`signoff/pending`), which `make test` prints after it.
- ngspice 45 with the kit's OSDI models; xschem (netlists the leaf schematics); Magic (draws and
  extracts the core), netgen and KLayout (called by signoff for LVS and DRC); Yosys with read_slang
  (synthesises the logic onto the kit's sg13g2 cells); OpenROAD-flow-scripts at `$FLOW_HOME` with
  OpenROAD, OpenSTA (`sta`) and KLayout (places and routes the logic); Icarus Verilog (the logic
  bench); Python 3 with the packages of requirements.txt (numpy, scipy, matplotlib, pytest).
- The kit: IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`.

## Commands

```
make            # Python packages, netlists, logic, then every bench at tt: one table of figures
make netlists   # the leaf netlists (xschem), the logic synthesised and routed (make flow), its SPICE
make layout     # the drawn core: GDS, LVS schematic, capacitance-only extraction (merged fingers)
make flow       # the logic placed and routed by ORFS into build/flow; build/logic/tia_ctrl_routed.v
make test       # pytest (the model's known-answer tests, the loops and datasheet tests), then both sign-offs and the pending list
make crossings  # the blocks' shortest benches at eight crossings the locked corners leave out (not in CI)
make datasheet RUN=build/signoff/tia   # doc/datasheet.md and its plots from a sign-off run folder
make oscillate  # the closed loop at transistor level with the resonator at tt, from the envelope model's equilibrium (not in CI)
```

`.ci/run` installs what the project uses and calls `make test` on a clean clone.

## Tree

| Path | What it holds |
|---|---|
| xschem/ | leaf schematics: tia_preamp, tia_ch, tia_buf (with the gain control), tia_bias, tia_testpath, tia_alc (the amplitude loop) |
| rtl/ | tia_ctrl.sv, the trim decoder and mode logic (HOLD) |
| netlist/ | hand-written SPICE above the leaves: tia_core (pre-amp + Cherry-Hooper), tia_top (the IP) |
| layout/ | tia_core.tcl, the one Magic script that draws the core |
| flow/ | the Yosys script, the ORFS configuration and constraints of tia_ctrl (flow/orfs/), the converter of its routed netlist to SPICE, and the layout's helpers (EXTBlock, merged fingers, PNG) |
| benches/ | plain ngspice decks and command benches, one a bench, the shared fixture; logic/, the Icarus testbench and reference model of tia_ctrl |
| model/ | the model: Z_T(s) and noise fits, the loop with the resonator, the amplitude loop's envelope model, the test-mode conversion, their benches, and the datasheet generator |
| signoff/ | tia.toml and core.toml (cells, benches, the project's rows, the planted faults), tia.limits.toml (an equal copy of the locked limits), oscillate.toml (the closed loop outside CI), pending |
| tests/ | pytest known-answer tests; cases/ their inputs; faults/ the planted faults |
| doc/ | the datasheet (generated), design notes (each failure met, its cause and fix), the review table, layout PNGs |
