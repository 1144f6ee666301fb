# limber-disc

limber-disc is a sustaining transimpedance amplifier (TIA) in IHP SG13G2 for a 149.3 MHz MEMS
disc-resonator timing reference on an industrial controller chip. It closes a series-resonant loop
with a two-port radial-contour disc (Lx 1.136 H, Cx 1 aF, C0 200 fF on each electrode, Rx 140 kOhm
for design): the loop needs Z_T = V(ELOUT)/I(ELIN) real, positive and at least 106 dBOhm at 149.3 MHz
at every corner. Supply 1.08 to 1.32 V on two domains (VDDA for the quiet front, VDDO for the buffer
and the logic), -40 to 85 C, sg13_lv MOS, rppd and cap_cmim only. Every stage's bias current is a
mirror copy of one trimmed master current; two departures in the buffer's biasing (a resistor
pull-up in its gate servo, and a 0.3 share of VDDO in its output level) are recorded in the design
notes.

## Block diagram

```
 ELIN ─[TG_in]─┐  normal mode                                              ┌─[TG_out]─ ELOUT
               AIN ─ tia_preamp ─ V1 ─ C1 ─ tia_ch ─ V2 ─ C2 ─ tia_buf ─ AOUT
 TIN ─[Rt]─ TN ─[TG_t]┘  test   (−N·R1)        (+A2, R-C-R tee)   (−A3)       └─[TG_tap]─ TAP
 TSNS ─[Rs]─[TG_s]─ TN   DC sense only; TN loaded like ELIN, TAP like ELOUT
 IREF ─ tia_bias: I_M = 50 µA·(0.64 + 0.04·C + 0.005·F), six cascoded sinks ─ each stage builds its own gate bias
 TC[3:0] TF[3:0] TEST ─ tia_ctrl (SystemVerilog on kit cells) ─ CTH[14:0] FTH[14:0] NRM NRMB TST TSTB
 VDDA/VSSA: pre-amp, Cherry-Hooper, bias, input-side gate drivers   VDDO/VSSO: buffer, output-side drivers, logic
 tia_core = tia_preamp + tia_ch (the part to be drawn); tia_top = the IP, with the kit's 2 kV ESD pair on ELIN, ELOUT, TIN, TSNS, TAP
```

Sign: current into ELIN raises the input device's current and the mirror pulls V1 down (−); the
Cherry-Hooper stage is two inverting sub-stages (+); the buffer inverts (−): Z_T > 0.

## Results

**This landing (drawn core), run S3:** `.ci/run` on a fresh clone of commit f55fef5 with an empty
HOME (2026-12-23, 14:31-14:48 UTC, exit 0, verdict SIGNOFF OPEN); every bench simulates the core's
capacitance-only extraction (Magic, parallel fingers merged by flow/merge_parallel.py), with
estimated wire loads on the undrawn leaves and on the routes in tia_top. Z_T 107.31-116.45 dBOhm
(worst ss_hot_lowrc; 112.83 at tt), 50 mismatch samples at tt 112.36-113.39, 100 at the two extreme
corners 106.66-114.96 (least at ss_hot_lowrc: 0.66 dB over the floor, short of the 1.5 dB aim);
phase -19.10 to -0.03 deg (worst ss_cold_highrc); Re{Zin} 86-131 ohm, least 9.6 ohm; noise 12.2-13.9
pA/rtHz; test conversion -0.15 to -0.09 dB; power 7.99 mW at tt, settled; settle time 3.6-6.7 us
(row startup, 50 us); least loop phase margin 60.4 deg (row stability, 45); kick rows met (ring
1.4e-4 at worst); pre-amp Zin 31-44 ohm, mirror pole 1167-1219 MHz; V2-to-AIN coupling 33.5-49.0 aF
(row 100 aF). Unmet, in the pending list: headroom 39.7 mV at ss_hot_lowrc code 1111, feedthrough
1.32-2.80. The table below is run S2 of the previous landing, on the bare schematic, superseded.

**The logic's OpenROAD flow, run F1:** `make deps netlists` then `signoff sim signoff/tia.toml flow
--corner tt` on a fresh clone of commit dc216e6 (2026-12-23): tia_ctrl placed and routed by the kit's
stock ORFS flow, 94 cells in a 96.0 x 94.5 um die, 0 router DRC violations, 0 local violations of the
kit's KLayout deck; worst slack with a 10 ns virtual clock and a 5 % derate 0.376 ns at the slow
corner and 0.159 ns at the fast one (both hold; setup 5.10 and 5.63 ns); about 70 s of CPU. Every
analog bench now simulates this routed netlist (design notes, Logic, OpenROAD flow).

All figures below come from one run, **run S2**: `signoff run signoff/tia.toml`, as `.ci/run` calls it on a fresh clone (the whole sign-off:
every bench at the five locked corners, 50 mismatch samples at tt for the locked row and 50 each at
ss_hot_lowrc and ss_cold_highrc), 2026-12-23 07:00 UTC, on commit bf8bf75, schematic netlists (the core
is not drawn yet). Its verdict is SIGNOFF OPEN: every miss stands in `signoff/pending`. Mid code
1000/1000, normal mode, C0 = 200 fF on both electrodes, package model on every supply pin.

| Row (limit) | tt | ss_hot_lowrc | ss_cold_highrc | ff_cold_highrc | ff_cold_lowrc | Status |
|---|---|---|---|---|---|---|
| Z_T at 149.3 MHz, dBOhm (>= 106) | 112.72 | 107.49 | 114.34 | 116.04 | 111.09 | met (schematic) |
| Z_T, 50 mismatch samples at tt, dBOhm (>= 106) | 111.91 to 113.21 | | | | | met (schematic) |
| Z_T, 50 mismatch samples a corner, dBOhm (>= 106, project row) | | 106.84 (least) | up to 114.84 | | | met (schematic) |
| Z_T phase at 149.3 MHz, deg (-20 to 20) | -8.18 | -0.91 | -16.13 | -15.38 | 2.03 | met (schematic) |
| Re{Zin} at ELIN through TG_in, ohm (<= 150) | 90.9 | 96.0 | 120.0 | 101.1 | 80.8 | met (schematic) |
| Input noise at 149.3 MHz, pA/rtHz (<= 20) | 13.20 | 13.78 | 12.05 | 12.35 | 12.35 | met |
| Test-mode conversion error, dB (-1 to 1) | -0.087 | -0.093 | -0.069 | -0.105 | -0.137 | met |
| Supply power at tt, mW (<= 20) | 6.77 | | | | | met |
| Start-up margin, model (>= 1.3); model agreement (+-0.5 dB) | | | | | | open: the model is not built |
| Z_T at tt, stretch (>= 115 dBOhm) | 112.72 | | | | | missed (stretch, printed only) |
| Peaking above the 149.3 MHz value, dB (<= 3) | 1.35 | 1.82 | 1.78 | 0.01 | 0.63 | met |
| Feedthrough loop with 2 fF (<= 0.5) | 2.71 | 1.63 | 3.20 | 3.02 | 2.14 | open (second review, case 1) |
| Least Re{Zin} 1 MHz to 10 GHz, ohm (>= 0) | 16.3 | 17.2 | 7.5 | 11.6 | 14.6 | met |
| Kick ring ratio (<= 0.01); late ratio (<= 0.01); decay (<= 1) | worst of the five corners: 8.1e-5; 6.1e-8; 0.52 | | | | | met |
| Least Vds - Vdsat, codes 0000/1000/1111, mV (>= 50) | 90.6 | 53.3 | 71.3 | 101.1 | 101.1 | met |
| Pre-amp Re{Zin} at AIN, ohm (<= 60) | 34.1 | 41.8 | 36.7 | 30.2 | 31.6 | met |
| Pre-amp mirror pole (node G), MHz (>= 1061) | 1211 | 1178 | 1224 | 1200 | 1232 | met |

### The pre-amplifier's regulation (built and proven first)

From the pre-amp bench (`benches/preamp.sp`: tia_preamp alone, AIN loaded by 0.35 pF, ideal 50 uA bias
sinks), run P1: `signoff sim signoff/tia.toml preamp --corner tt,ss_hot_lowrc,ss_cold_highrc,ff_cold_highrc,ff_cold_lowrc --samples 0`,
2026-12-23 06:22 UTC, on commit 2a60a2c (the pre-amp is unchanged since).

| Figure at 149.3 MHz | tt | ss_hot_lowrc | ss_cold_highrc | ff_cold_highrc | ff_cold_lowrc |
|---|---|---|---|---|---|
| zin_ohm: Re{Zin} at AIN, regulated | 34.1 | 41.8 | 36.7 | 30.2 | 31.6 |
| zin_unregulated_ohm: 1/gm3 at the same operating point | 459 | 466 | 437 | 460 | 460 |
| fg_mhz: node G's pole, i(M4)/i_in 3 dB down | 1211 | 1178 | 1224 | 1200 | 1232 |
| zeta, fitted to the simulated AIN-G response | 0.71 | 0.66 | 0.76 | 0.79 | 0.76 |
| zeta_op, the plan's formula 0.5*sqrt(gm2*C_G/(gm3*C_a)) with operating-point gm and C | 0.40 | 0.37 | 0.41 | 0.44 | 0.44 |
| peak_db: peaking of V1/I_in above its 149.3 MHz value | 0.016 | 0.005 | 0.029 | 0.031 | 0.013 |
| zt_pre_db: V1/I_in, dBOhm | 75.17 | 74.51 | 75.96 | 75.46 | 73.98 |

The booster lowers the input resistance by a factor of 11 to 15 from 1/gm3. The plan's damping
formula gives 0.37 to 0.44, under its 0.5; the fitted damping is 0.66 to 0.79 and the measured peaking
is under 0.03 dB, because the formula leaves out the booster's output conductance at G, which damps
the pair (design notes, pre-amplifier). Both are printed, named.

## Tools the project needs

- `signoff`, the workplace's tested sign-off command: `make test` runs `signoff run signoff/tia.toml`.
  Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
  that failed stands in the pending list (`signoff/pending`), which `make test` prints after it.
- ngspice 45 with the kit's OSDI models, xschem (netlists the leaf schematics), Yosys with read_slang
  (synthesises the logic onto the kit's sg13g2 cells), OpenROAD-flow-scripts at `$FLOW_HOME` with
  OpenROAD, OpenSTA (`sta`) and KLayout (places and routes the logic), Python 3 with the packages of
  requirements.txt.
- The kit: IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`.

## Commands

```
make            # Python packages, netlists, logic, then every bench at tt: one table of figures
make netlists   # only the netlists: build/netlists/*.spice from xschem/*.sch, build/logic/tia_ctrl.spice from rtl/ (through make flow)
make flow       # the logic placed and routed by ORFS into build/flow; build/logic/tia_ctrl_routed.v
make test       # the whole sign-off (every bench at the five corners, mismatch runs, the lock), then the pending list
make datasheet RUN=build/signoff/tia   # doc/datasheet.md and its PNGs from that sign-off run and the model (not in make test)
```

`.ci/run` installs what the project uses and calls `make test` on a clean clone.

## Tree

| Path | What it holds |
|---|---|
| xschem/ | leaf schematics: tia_preamp, tia_ch, tia_buf, tia_bias, tia_testpath |
| rtl/ | tia_ctrl.sv, the trim decoder and mode logic |
| flow/ | the Yosys script for tia_ctrl, its ORFS configuration and constraints (flow/orfs/), and the converter that writes the routed netlist's SPICE in the kit's port order |
| netlist/ | hand-written SPICE above the leaves: tia_core (pre-amp + Cherry-Hooper), tia_top (the IP) |
| benches/ | plain ngspice decks, one a bench, and the shared fixture (package, IREF, trim code, electrode loads); logic/, the Icarus testbench and reference model of tia_ctrl (command bench logic.py) |
| signoff/ | tia.toml (cells, benches, the project's rows), tia.limits.toml (an equal copy of the locked limits), pending |
| doc/ | design notes (each failure met, its cause and fix), the review table (design_review.rst), the layout PNGs of the core and the routed logic |
| model/ | the Python model (fit, loop, noise, drive, test-mode conversion, its command bench) and the datasheet generator (datasheet.py, runfolder.py, plots.py) |
| layout/ | tia_core.tcl, the one Magic script that draws the core |
| tests/ | the loops bench's known-answer test; faults/ the planted faults |

Not built yet (each stands in the pending list): the drawn and extracted core, the Python model and its
known-answer tests, the datasheet.
