# limber-disc

limber-disc is a sustaining transimpedance amplifier (TIA) in IHP SG13G2 for a 149.3 MHz MEMS
disc-resonator timing reference on an industrial controller chip. It closes a series-resonant loop
with a two-port radial-contour disc (Lx 1.136 H, Cx 1 aF, C0 200 fF on each electrode, Rx 140 kOhm
for design): the loop needs Z_T = V(ELOUT)/I(ELIN) real, positive and at least 106 dBOhm at 149.3 MHz
at every corner. Supply 1.08 to 1.32 V on two domains (VDDA for the quiet front, VDDO for the buffer
and the logic), -40 to 85 C, sg13_lv MOS, rppd and cap_cmim only. Every quiescent current is a mirror
copy of one trimmed master current.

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

RESULTS_TABLE

## Tools the project needs

- `signoff`, the workplace's tested sign-off command: `make test` runs `signoff run signoff/tia.toml`.
  Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
  that failed stands in the pending list (`signoff/pending`), which `make test` prints after it.
- ngspice 45 with the kit's OSDI models, xschem (netlists the leaf schematics), Yosys with read_slang
  (synthesises the logic onto the kit's sg13g2 cells), Python 3 with the packages of requirements.txt.
- The kit: IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`.

## Commands

```
make            # Python packages, netlists, logic, then every bench at tt: one table of figures
make netlists   # only the netlists: build/netlists/*.spice from xschem/*.sch, build/logic/tia_ctrl.spice from rtl/
make test       # the whole sign-off (every bench at the five corners, mismatch runs, the lock), then the pending list
```

`.ci/run` installs what the project uses and calls `make test` on a clean clone.

## Tree

| Path | What it holds |
|---|---|
| xschem/ | leaf schematics: tia_preamp, tia_ch, tia_buf, tia_bias, tia_testpath; xschem/draw/ holds the Python writers that draw tia_preamp and tia_ch |
| rtl/ | tia_ctrl.sv, the trim decoder and mode logic |
| flow/ | the Yosys script for tia_ctrl and the converter that writes its SPICE in the kit's port order |
| netlist/ | hand-written SPICE above the leaves: tia_core (pre-amp + Cherry-Hooper), tia_top (the IP) |
| benches/ | plain ngspice decks, one a bench, and the shared fixture (package, IREF, trim code, electrode loads) |
| signoff/ | tia.toml (cells, benches, the project's rows), tia.limits.toml (an equal copy of the locked limits), pending |
| docs/ | design notes (each failure met, its cause and fix), the review table |
| doc/ | the cases of the second review of the plan |

Not built yet (each stands in the pending list): the drawn and extracted core, the Python model and its
known-answer tests, the logic's own bench and OpenROAD flow, the datasheet.
