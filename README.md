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

All figures below come from **run S12**: `.ci/run` on a fresh clone of commit 8a11c87 with an empty
HOME (2026-12-23, 22:38-22:48 UTC, exit 0, 9.4 min wall, 46.9 core-minutes of user time). Its verdicts
are SIGNOFF PASS for the drawn core (signoff/core.toml) and SIGNOFF OPEN for the IP (signoff/tia.toml),
with every miss in `signoff/pending` and the three planted faults caught. Every analog bench simulates
the core's capacitance-only extraction (**extracted** below) beside the other leaves' schematics with
estimated wire loads and the routed logic's netlist; model rows come from the **model** fitted to those
runs; logic rows from Icarus and the OpenROAD flow. Mid code 1000/1000, normal mode, C0 = 200 fF on
both electrodes, package model on every supply pin. The whole table, with plots, is in
doc/datasheet.md.

| Row (limit) | Worst figure (corner) | Range over the corners | Source | Status |
|---|---|---|---|---|
| Z_T at 149.3 MHz, dBOhm (>= 106) | 107.38 (ss_hot_lowrc) | 107.38 to 116.51; 112.90 at tt | extracted | met |
| Z_T, 50 mismatch samples at tt (>= 106) | 112.20 (sample 47) | 112.20 to 113.56 | extracted | met |
| Z_T, 50 samples each at ss_hot_lowrc and ss_cold_highrc (>= 106, project) | 106.02 (ss_hot_lowrc, sample 47) | 106.02 to 115.19 | extracted | met, 0.02 dB over the floor |
| Z_T phase at 149.3 MHz, deg (-20 to 20) | -18.97 (ss_cold_highrc) | -18.97 to 0.10 | extracted | met |
| Re{Zin} at ELIN through TG_in, ohm (<= 150) | 129.96 (ss_cold_highrc) | 86.0 to 129.96 | extracted | met |
| Input noise at 149.3 MHz, pA/rtHz (<= 20) | 13.92 (ss_hot_lowrc) | 12.17 to 13.92 | extracted | met |
| Test-mode conversion error, dB (-1 to 1) | -0.151 (ff_cold_lowrc) | -0.151 to -0.091 | extracted | met |
| Start-up margin, Rx 140 kOhm (>= 1.3) | 1.66 (ss_hot_lowrc) | 1.66 to 4.76 | model | met |
| Model against transistors at 149.3 MHz, dB (+-0.5) | -0.008 (ss_cold_highrc) | -0.008 to +0.002 | model | met |
| Supply power at tt, mW (<= 20) | 8.00 (settled) | | extracted | met |
| Least loop phase margin, deg (>= 45) | 60.7 (tt) | 60.7 to 72.2 | extracted | met |
| Settle time after the supply ramp, us (<= 50) | 6.58 (ss_cold_highrc) | 3.56 to 6.58 | extracted | met |
| Logic: failures; unknowns over 512 inputs, RTL and gates (0) | 0; 0 | | Icarus | met |
| Logic flow: DRC violations (0); slack slow, fast, ns (>= 0) | 0; 0.191; 0.080 | | OpenROAD | met |
| Z_T at tt, stretch (>= 115 dBOhm) | 112.90 | | extracted | missed (printed only) |
| Start-up margin with Rx 400 kOhm at tt, stretch (>= 1.4) | 1.10 | | model | missed (printed only) |
| Peaking above the 149.3 MHz value, dB (<= 3, project) | 1.12 (ss_hot_lowrc) | 0.03 to 1.12 | extracted | met |
| Feedthrough loop with 2 fF (<= 0.5, project) | 2.84 (ff_cold_highrc) | 1.34 to 2.84 | extracted | unmet, three attempts recorded |
| Least Re{Zin} 1 MHz to 10 GHz, ohm (>= 0, project) | 7.86 (ff_cold_highrc) | 7.86 to 17.71 | extracted | met |
| Kick ring; late ratio; trend (<= 0.01; 0.01; 1, project) | 1.4e-4; 1.9e-7; 0.27 | | extracted | met |
| Least Vds - Vdsat at codes 0000/1000/1111, mV (>= 50, project) | 53.2 (ss_hot_lowrc) | 53.2 to 102.2 | extracted | met |
| The same at ff, 85 C, 1.08 V and at ff (wcs), 85 C, 1.32 V (crossings) | 10.6; 8.3 | | extracted | unmet, pending |
| Least Re{Zin} at ss, -40 C, 1.32 V (crossing) | -4.64 (794 MHz) | | extracted | unmet, pending |
| Pre-amp Re{Zin} at AIN, ohm (<= 60); mirror pole, MHz (>= 1061) | 42.4 (ss_hot_lowrc); 1191 (ss_hot_lowrc) | 30.4 to 42.4; 1191 to 1243 | extracted | met |
| V2-to-AIN coupling in the core, aF (<= 100) | 51.8 (ss_hot_lowrc) | 35.4 to 51.8 | extracted | met |
| Core area, um2 (<= 34,000; core.toml) | 32,827 | | layout | met |

From the model at the five corners (the same run): frequency pulling -22.7 to +0.1 ppm; phase noise,
an estimate from .noise, -86.1 to -90.1 dBc/Hz at 1 kHz and -106.0 to -110.1 dBc/Hz at 1 MHz, at
an oscillation amplitude of 2.8 to 4.0 uA taken from a transient.
The sign-off's CPU time, 46.9 core-minutes of user time for the whole `.ci/run`, is within the 60
that the plan allows (83.0 in run S8; design notes, Benches).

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
