# Design notes

Each design failure met while building limber-disc, with its cause and fix, newest block last.
Figures name the bench and corner that gave them. Attempts at a missed limit are numbered under
"Attempts at missed limits".

## Failures met, one line each

Every design failure in these notes, in the order of the sections that hold the detail: what failed; its
cause; its fix (or "open"). Figures and runs are in the sections.

Pre-amplifier (tia_preamp):
- M3:M4 ratio 5.1 instead of 8; DIBL and channel-length modulation at L = 0.13 um; M4's drain raised by a cascode, N = 5.
- Re{Zin} stuck at 60-65 ohm; booster gain 13-18 and Re{Zin} set by g_G/(gm2 gm3); M2 at 0.25 um, gm3 about 2.4 mS (partial).
- AIN followed |Vth,p|, M1 left saturation at ss_cold_highrc; AIN set by VB2 + Vsg2; M2's replica on VR, AIN = VR.
- The plan's damping formula disagreed with the simulated damping; it leaves out g_G and M4's Miller capacitance; the bench prints both.
- AIN and V1 tracked the trim code, M1 and MC out of saturation at 1111; levels not following sqrt(I_M), I6 a fixed copy; replica stacks, I6 a filtered copy of I4.
- M4's ratio collapsed with D4 at 0.2 V; DIBL; D4 raised to 0.3-0.4 V.
- Replica width miscounted, V1 pinned near VDDA; w is the total over ng fingers; resized.
- A wide M6 on V1 cost 6 dB; its output resistance and overlap capacitance at V1; M6 moved to D4.
- A supply-bounce loop near 0.4-0.5 GHz (Re{Zin} -3.6 kOhm); VB2's filter referenced to VDDA; kept on VSSA.
- Negative Re{Zin} at ff_cold_highrc; the chain's current in VSSA's package and the virtual ground on VSSA; open in the pre-amp (later met at the top level).
- V1's DC spread with mismatch (sigma 63-77 mV); V1 a difference of two large currents; a small servo of V1 into M6's mirror.
- A sense resistor at V1 rejected; rppd lumps 23 fF at its ends; not used.
- The first V1 servo pair in triode; M6's replica node too low; 8u/0.25u units and a narrower pair.
- The first V1 servo's loop gain about 3; too small a tail; 48 uA tail, 4 um pair.
- 1.8 dB of pre-amp gain missing; current division at D4, M4/M3 at 3.4-3.7; D4 raised, R1 at 7.5 squares (partial).
- The pre-amp bench's peak_db read 6-11 dB high; referenced to 1 MHz under the servo's high-pass; referenced to 149.3 MHz.
- One mismatch operating point failed at ss_cold_highrc; the solver; converges with node sets.
- MOS capacitors at L = 2 um added 1.1 pA/rtHz; the channel's series resistance on M1's gate; L = 0.5 um.
- Larger MOS capacitors raised the peaking 0.6-0.8 dB; a firmer gate line lost its damping; sized to the cmim they replace.
- VB2's NMOS capacitor traded pre-amp Zin against least Re{Zin}; VB2 near threshold; CF3 stays a cmim.

Cherry-Hooper stage (tia_ch):
- The gm sub-stage could not be an inverter starved at both ends; no headroom at 1.08 V; a mirror-biased NMOS with a PMOS mirror source.
- 13.4 dB of peaking (35 dB at ss_cold_highrc), a sustained ring after a kick; zeta about 0.2 in the shunt-feedback sub-stage; RX damping, then the third pass.
- RX damping left zeta near 0.1; the hidden gate-line loop (below); fixed there.
- The tee's zero peaked at ff_cold_highrc, then the C1-R2 lead peaked 8.9-25 dB; an R*C lead against C/gm lags (R6); undone in the third pass.
- A false band-pass near 200 MHz; R2 and RX shared the replica node; separate replicas.
- MG1's Miller capacitance cost 4.9 dB and 9 deg; A to X gain about 10; a cascode, later removed.
- V2/V1 peaks up to 20.6 dB, zeta 0.1; MP1 and MP2 on an undecoupled shared gate line; RB1 with CB1.
- MG1 out of saturation under its cascode; the cascode bias followed the trim; cascode removed, the replica a diode.
- A tee zero alone gives no lead; it rings below the pole, flattens on it; the tee paired with RZ, the lead moved to the buffer.
- PMOS sources out of saturation at ss, code 1111; 4u/0.5u units; 6u/0.3u units.
- The chain lagged 30-38 deg; no lead left once the input high-pass went back to 1.6 MHz; a 100 MHz high-pass at the buffer's gate.
- V2's DC spread with mismatch, Z_T down to 101.3 dBOhm; replica offset times the DC gain to V2; a DC servo of V2.
- A sense resistor at V2 cost 2 deg; rppd's end capacitance; a short RS1 first.
- A weak V2 servo pair (sigma 33 mV); grounded sources at L = 2 um; a tail-fed degenerated pair at 0.5 um.
- V2 56 mV low before the servo; replicas with other finger widths; replicas with the units' finger width.
- The servo's NMOS gate capacitor leaked 13 mV; gate leakage across megohms; cmim.
- One operating point failed at ss_cold_highrc; the undegenerated servo; degeneration and RSH.
- 3 dB of false gain, -8 to -16 ohm near 0.8 GHz, 23 deg of lag; a shared gate line at 24 + 24 units; MP2's own line.
- 3-5 deg more lag at the cold corners with the larger MG1; its load on V1; RH 8 to 7 um.
- The V2 servo's pole slower than needed; RS and RSH too long; RS 600 um, RSH 2500 um.

Buffer (tia_buf):
- The load acted like 0.94 pF; MP1's gate node not bypassed; CIB1.
- AOUT 0.16-0.19 V above its replica level; the replica at another Vds; the replica at M1's Vds.
- The VCC stack starved at tt; two long diodes stacked; a wide low-Vgs top device.
- About 1 dB lost; AOUT at the edge of M1's triode; a higher VR2.
- IB1 at 0.24 V at ss_cold_highrc; the PMOS mirror too dense; twice the width.
- TG_out needs AOUT at 0.68 V or more; no diode level fits the window; VR2 = 0.7 (diode + I RD) + 0.3 VDDO (a recorded departure).
- No PMOS could feed the gate bias, the cascode replica could not hold 0.75 V; 1.08 V supply; a 1/3-scale replica with a small loop and a 6 kOhm pull-up (a recorded departure).
- A DC latch with AOUT near VDDO; the loop's reference loaded by RL; an unloaded reference copy.
- A stuck state with the pair's input device in triode; no standing current; a PMOS mirror load, a standing current.
- The loop broke at the trim extremes; the pull-up's current does not scale with trim; ratio 4, RX 6 kOhm, a standing current.
- A 6-10 MHz oscillation of that loop; a right-half-plane zero and a pole near 10 MHz; 8 pF on the replica's drain, 2 um pull-downs.
- AOUT's mismatch sigma 20-26 mV; the replica's offset; open (the window holds to about 1.5 sigma).
- MP1 out of headroom at 1.08 V; AOUT at 0.75 V; MP1 192 um, RL 3.15 kOhm.
- IB1 at 0.354 V at ss_cold_highrc; the sinks' compliance; port diodes and an NMOS relay.
- Less degeneration cost phase; RS at 123-130 ohm; RS stays at 154 ohm.
- The chain's phase needed a lead; a flat chain lags; the 100 MHz high-pass at the gate (C2, RH to GF).
- MP1 45.8 mV of headroom at ss_hot_lowrc, 1111; AOUT rises with the trim current; RD 8.5 um.
- Gate lines joined bulk pins in xschem; a pin on a wire's middle joins it; mirrors as facing pairs.
- The wire loads cost about 1 deg; AOUT's 12 fF on the output pole; margin accepted (then re-centred).
- The replica loop kept 38 deg of margin at ff_cold_lowrc; the cmim on N1 not dominant; a 24 pF NMOS gate capacitor.

Amplitude control (the gain control in tia_buf, the leaf tia_alc):
- The gain control's first hold of K cost 0.57 dB and 1.5 deg of false lead; a 26 kOhm rppd on K shunted G through CSH; a weak diode MK.
- The start state lost 0.11 dB at ss_hot_lowrc and 0.8 deg at ss_cold_highrc; K's capacitance through CSH and G's longer route; MCTL with one inner drain strip, CSH beside the CS stage (partial), then MRH.
- Two NMOS level shifts below V2 left the detector no headroom; two gate-source drops under 0.65 V; AC-coupled behind the follower through a CS stage.
- An NMOS peak detector gave 0.57 V/V; body effect; a PMOS detector with its well on its source.
- The detector's bias node rectified RF; an undecoupled diode node; accumulation capacitors on every RF bias node.
- The set point's replica carried the string's current difference (23 mV); PMOS in, NMOS out; the taps drive gates only.
- The proportional path had the wrong sign, then latched the fast attack; taken from the falling detector, then from the compared node; a second detector of the other polarity.
- MOS gate capacitors at VCTL leaked the integrator's nA; gate leakage; cmim for CF and CI.
- ki spread 15 times over the corners, with a VCTL-dependent offset; a width-ratio mirror in weak inversion, halo NMOS; unit-finger tail, 1:1 cascoded mirrors.
- The lower clamp leaked into the set point; a 1:25 clamp follower; one long finger.
- The comparators sat 2.4 mV high; their CS stage's trip point; a device twice the load at twice its current.
- AMPOK hung at mid-rail, then oscillated at 20 MHz; weak then strong window switches; 0.5/0.13 um switches and 1 pF on the taps.
- VPRE left MCTL conducting 0.25 uA; one replica finger; four fingers at about 20 nA.
- The block bench's B-source pwl() extrapolated; ngspice's pwl; a last point far out. A forced deck stopped on "timestep too small"; an AMPOK edge; abstol and chgtol.
- The block bench costs 41-50 s a corner; two RF transients at 0.3 ns; open.
- The envelope from rest never settled at Rx 140 kOhm (a cycle of about 2.8 ms); the fast attack slewed VCTL to the rail while the amplitude decays over 25-30 us, and the integrator needs about 2 ms back; the fast attack a PI of its own (a transconductor through RZ into the integrator's capacitance): settled in 239-370 us, overshoot 10-17 % (tia_alc, second pass).
- A weak fast attack (a proportional-rate integrator) let A run to the chain's limit (+300 %); the integrator alone cannot move VCTL 0.35 V within a millisecond at a small error; the proportional step through RZ (envelope-model sizing, tia_alc, second pass).
- The fast attack's rectifier leaked at the set point (MNF4 2.5 nA at tt, 70 nA at ss_hot_lowrc with MNF2 in triode); a soft rectifier; MNF3/MNF4 at L 4 um and a 440 nA dead zone.
- A switch cutting the integrator's source below the window put a 0.8 nA step within 3 mV of the set point at ss_hot_lowrc (ki read 4 to 7 times high, pm 32 deg); kept, the step now 5 % away once the fast attack's leak was cut; without it VCTL rested 5-16 mV above VPRE and the startup row missed at ss_hot_lowrc.
- A series device to cut the idle fast attack's leak (MFQ) stole the output's compliance; its gate at the mirror's; removed.
- The fast attack's zero read 2-4 times short from a step of VCTL, then a third short at 1 MHz; the output's compliance, then the rhigh's own capacitance; RZ from an AC run at 100 kHz.
- The coarse pass's operating point failed at VCTL near 0.8 V at ff_cold_lowrc with XI behind RZ; convergence; 1 pS from every node to ground in the whole-IP decks at forced VCTL.
- AMPOK's window sits -1.4/+10.8 % about the equilibrium at ss_hot_lowrc; the integrator's 3.3 mV offset there; open.
- The planted fault preamp_load_half stopped the model bench's operating point at ss_cold_highrc (no catch); XI's nA node behind RZ; 1 pS shunts in that operating point (Runs of the second pass).
- The alc bench's operating points ran into gmin stepping (coarse pass 32 s at tt); XI free behind RZ while VCTL was forced; XI forced with VCTL (7 s).
- In the closed loop VCTL left u0 by 33 mV in 4 us; the detectors started with no signal and CF carried XI up; the model read at the run's own VCTL (Runs of the second pass).
- The transistor closed loop's gain lies 0.092 of Rtot below the envelope model's at the same VCTL and amplitude; not isolated; open.
- |Z_V2| moves 10-17 % with VCTL, so V2 does not hold A alone; the buffer's gate shunt loads V2; the model takes |Z_V2| at the equilibrium, open.
- The envelope's integration crawled on a clamp (25 min at ss_cold_highrc, 400 kOhm); the rate cut to zero at the bound itself; the clamps stop x over their last millivolt.
- A coarse pass of 9 points put the 400 kOhm brackets 0.18 V apart; the knee of Re{Z_T}(u); 50 mV steps over 0.6 V.
- The drive's first cycle reads up to 0.13 dB high at 25 % a cycle; the growing sine's image leaks into a one-cycle window; printed per forced value, open.
- The envelope bench costs 150-200 s a corner against 60; alcblk run inside it (21-27 s), the coarse pass (28-43 s), six drives (55-75 s) and the noise decks (26-58 s); open, and the sign-off's CPU over 60 core-minutes with it (tia_alc, second pass).
- The envelope loop's crossover at Rx 400 kOhm rose from 4.75 to 5.01 kHz at ff_cold_highrc with the faster Cherry-Hooper (run S17); dRe{Z_T}/dVCTL at the equilibrium -1414 to -1494 kOhm/V; CF = CI, CF/(CF + CI) 0.5 (4.70 kHz; Crossings, The phase at slow, hot MOS with wcs passives).

Bias (tia_bias):
- The reference cascode in triode; legs in weak inversion; a plain NMOS cascode diode.
- Sinks out of saturation at 0.35 V; the output mirror too dense; longer, wider mirror and cascode.
- I_M 3 % low at ss_cold_highrc; a narrow master PMOS diode; 60/2 um.
- A bus port broke the subcircuit line; xschem joins a bus ipin into one port; one ipin a bit.
- Two bulk wires ended off their pins in the redrawn schematic; drawing slips; redrawn.

Logic (tia_ctrl) and its flow:
- Yosys could not read the kit's path; .ys does not expand variables; a Tcl script.
- check -assert failed after abc; cells unknown; read_liberty -lib first.
- Outputs became bare wires; outputs equal to inputs; insbuf.
- The logic bench gave no figures with a cell; the bench reads Verilog, not the SPICE netlist; no cell, no corners.
- Icarus skips the cells' specify blocks (68 messages); unsupported ifnone; not a failure (zero delays).
- The planted fault's netlist held a tie cell; a constant output; the gate view catches it.
- The stock power grid did not fit a 40 um core; the strap pitch; a 61.44 um core.
- The core's lower edge moved; the row grid; edges on the grid.
- OpenROAD wrote the ports in its own order; its writer; the converter takes the RTL's order.
- 15 KLayout violations; chip-level density rules; counted apart, the rest gated.
- The first STA read printed 0 slack; seconds read as ns; slack from the outputs' properties.
- An empty router report could hide a router that never wrote it; its emptiness; the log's count must match.

Test path (tia_testpath):
- A plain transmission gate cost too much capacitance; stiffly driven gates; weak gate drivers, floating wells.
- A PMOS well tied to its source, 133 fF and a junction into AIN; the tie; a well of its own.
- The input-side gate node followed AIN by 0.50; it drove the TN hold device; NRM drives that device.
- TG_out nearly off at ss for AOUT 0.45-0.60 V; thresholds near the supply; AOUT's DC raised.
- The open gates isolate poorly (-12.7 to -20 dB); open (a test-mode shunt to try).
- TN's and the gates' floating wells unmodelled; no kit device; open until extracted.
- A gate drawn across the path encloses both bulks; the drawing; kept, device lines equal.
- 13.1 fF on each mode line; both supply sides; harmless, noted for the floor plan.

Drawn core (tia_core) and its integration:
- No pSD over the rppd in the drawing session's GDS; Magic; GDS written by a fresh Magic, EXTBlock added.
- The rppd guard ring too close for EXTBlock; the generator; guard 0.
- Drain strips 0.105 um from the gate bar for L >= 0.5 um; the generator; 80 % via coverage.
- PMOS capacitor fingers broke the latch-up rule; 20 um fingers; 16 um.
- CS larger than the largest MIM; MIM.g; nine devices.
- The first extraction lost 14 deg; long V2 track, crossings, neighbouring strips; re-routed and moved.
- V2-to-AIN coupling 1,027 aF; drops crossing the pre-amp's bias lines; bias filters at the left end.
- R2 turned end for end cost 1.3 deg; not looked into; first order kept.
- Headroom bench could not run on the extraction; devices renumbered; the command bench finds devices by nets.
- Every bench 17 times slower on the extraction; 505 fingers, 3,000 capacitors; merged fingers, KLU.
- Half of MG2's fingers missed on the extraction; drain and source either way round; both tried.
- M2's headroom fell to 39.7 mV; M3:M4 drawn with 4 um fingers; drawn with 8 um.
- The layout fault's build failed; the extraction's match stops first; the fault builds GDS and LVS schematic only.
- A schematic-only circuit fault no longer reaches the bench; the extraction's LVS; a fault drawn in both views.
- The shield's wall not seen by the coupling row; the coupling does not cross it; no shield fault entered.
- 3-4 deg more lag on the extraction; wiring; RH 7 to 6 um.

Benches:
- A one-point .noise gave nothing to index; a scalar; three points.
- let vectors lost across analyses; plots; control variables.
- ring_ratio read at the wrong instant; equality test on the peak; peak found by walking the run.
- The fast loops broken at a gate; MG2's Cgd left outside; breaks in series at the drain.
- A drain break read T = -0.49; Middlebrook's ratios the wrong way round; inverted.
- An operating point took the pwl's value at t = 0; dc and pwl together; ramp off for the op.
- The loops decks restated the supplies; the fixture's .param; dropped.
- The sign-off took 160, 83, 98 and 104 core-minutes; operating points, kick, zt's mismatch runs, port buffers; cut to 47 (runs S11, S12).
- Two operating points stopped solving with the routed logic; Sparse and reltol 1e-4; KLU op then node sets, reltol 1e-3 in zt.
- The sweep's 149.3 MHz point not on its grid; ngspice spreads a decade to its stop; both ends on the grid.
- The startup transient's operating point failed at ss_cold_highrc, code 1111; a second op at DC supplies before a ramp from 0 V; tran uic, a power-up from rest.
- Benches solved operating points they did not use; one parse each.
- The testmode bench's DC sense failed every method at ss_cold_highrc on the core drawn with CF at 24 x 12 um (run S17); numerical, the extraction's node order (the same circuit edited into the older extraction solved); reltol 1e-3 as in zt, the same figures at the other corners (Crossings, The phase at slow, hot MOS with wcs passives).

Model:
- 3 zeros and 5 poles cannot fit the extracted chain; couplings, servos and the upper skirt; 13-14 poles chosen by the residual.
- A .noise deck spent 37 s in its operating point; Sparse and gmin stepping; node sets from the KLU op.
- KLU refused node sets on two supply nodes; no matrix entry; those two left out.
- The model bench's CPU in operating points and the drive's tail; repeated ops, 40 cycles; one op, a stopped drive.
- AC and noise sweeps did not share points; ngspice's grids; both stop at 10^9.5 Hz.
- A growing drive read low and late; a complex frequency; a growth correction from the fit.
- Transients on the extraction are dear; 20 ms a step; trtol 20 in the drive.
- A known-answer test passed a factor-2 bug; allclose's absolute tolerance; atol = 0.
- The fault preamp_load_half stopped the bench; a loop at the edge of starting raised; its figures printed with oscillates = 0.

Datasheet:
- signoff sim judged every row at every corner; its design; rows taken at their own corners.
- table.md mapped in order; rows named by their text; matched by text.
- report.json holds no commit or date; its design; commit from the folder's repository.
- Logs in two names; command and deck benches; both read.
- signoff sim refuses --samples 1; its design; zt alone.
- The noise bench's operating point at ss_cold_highrc failed once; Sparse; open then, solved by the two-deck noise bench.
- The datasheet did not say what the trim is for (review T2); a plot at tt alone; a Trim section at tt and ss_hot_lowrc beside Amplitude control.
- The generator refused run S13: the 400 kOhm rows on pm, fc and ripple held no value (signoff writes none for a row one of whose runs printed nothing, the loop on its clamp at tt); their other corners read from the alc bench's log, 'on its clamp' at tt.

Crossings and attempts at missed limits:
- headroom_ff_hot_low 10.6 mV; the V1 servo's offset moving with the code, D4 too high for MC; MT4 at 0.72/1 um (met, 60.9 mV; Attempts at missed limits).
- headroom_ff_hot_high 8.3 mV; M5's Vdsat about 0.43 V at ff, 85 C; M5 and MNB at 6/2 um, MNS on its own diode (met, 66.9 mV; the first attempt, all three widened, cost M2 its headroom at ss_hot_lowrc).
- rin_positive_ss_cold_high -4.65 ohm at 794 MHz; the 2 nH supply-pin loop resonating with the VDDA decoupling, VSSA's bounce fed back to the input; the decoupling's rppd at 12.3 ohm (met, +18 ohm).
- feedthrough 2.84 with 2 fF; a chain of 106 dBOhm cannot hold it near -90 deg; three attempts recorded, unmet.
- The start state at 400 kOhm, margin 0.58 at ss_hot_lowrc; the lead that re-centres the cold corners' phase costs about 5 dB; MRH, a triode PMOS lead that follows the lags (+1.5 dB), after two buffer attempts on the Bode line; unmet after three attempts.
- zt_phase_ss_wcs_hot_low/high -22.30/-22.79 deg (ss, rppd and cmim wcs, 85 C); from bcs to wcs passives the pre-amp's and the Cherry-Hooper's load poles lag 7.8 deg more and the buffer gate's lead shrinks (cmim wcs, MRH hot); the Cherry-Hooper at 1.2 x I_M and the tee's CF halved (met, -18.20/-18.10 deg; Crossings, The phase at slow, hot MOS with wcs passives).
- Re-centring the buffer's gate lead (MRH wider, C2 smaller, CS, RL, a finite CGF, an rppd beside MRH) cost about 0.2 dB at tt a degree, and tt had 0.08 dB before the 400 kOhm start state stops starting there; not taken (same section).


## Pre-amplifier (tia_preamp)

- **M3:M4 mirror gave about 5.1 instead of 8.** Cause: at L = 0.13 um, channel-length modulation
  and DIBL with M3's Vds at 0.84 V and M4's at 0.28 V. Fix: M4's drain raised to about 0.4 V by its
  cascode (VCAS = Vgs of a replica + I*RCS); N set to 5 with gm4/gm3 about 0.85*N accepted, since a
  wider M4 costs capacitance at G while the V1 lag depends only on gain and current.
- **Re{Zin} stuck at 60-65 ohm (first sizing).** Cause: the booster's DC gain was only 13-18 (M2 at
  about 0.25 V of Vsd, M4's Cgd doubled through the cascode), so Re{Zin} is about g_G/(gm2*gm3) and not
  the plan's DC formula (review R3). Fix (partial): M2 at L = 0.25 um, gm3 raised to about 2.4 mS.
- **AIN followed |Vth,p| and pushed M1 out of saturation at ss_cold_highrc.** Cause: AIN was set as
  VB2 = I*R plus Vsg2, 0.85 V. Fix: a replica of M2 (M2R) standing on VR = I*RB, so AIN = VR.
- **The plan's damping formula with operating-point capacitances disagrees with the simulated
  damping** (zeta 0.35 by formula, about 0.96 fitted from the response at tt, benches/preamp.sp).
  Cause: the formula leaves out the booster's output conductance g_G, which damps the pair, and
  the Miller capacitance of M4's Cgd through the cascode. Fix: the bench prints both, named.

### Pre-amplifier, third pass (DC robustness over trim codes)

- **AIN and V1 tracked the trim code.** AIN = 2*I_M*RB moved from 0.65 to 0.86 V over the codes; V1's
  drop (I4 - I6)*R1, with I6 a fixed copy of IB1, turned M4's +-11 % ratio error over the corners into
  about +-50 % in the drop. At code 1111 M1 and MC left saturation (-98 and -102 mV, headroom bench).
  Fix: AIN and M4's drain level come from triode/diode replica stacks that follow sqrt(I_M) as the
  devices' saturation voltages do, and I6 is a filtered copy of I4 itself, so the drop (about 0.28 V at
  tt) no longer scales with the code. M6 now feeds M4's drain node D4 (the cascode's source), not V1.
  Least pre-amp margin afterwards: 56.7 mV (M2, ss_hot_lowrc, code 1111).
- **M4's ratio collapsed with D4 at 0.2 V** (I4/I3 from 3.8 to 2.7, DIBL at L = 0.13 um). Fix: the
  triode reference narrowed so D4 sits at 0.3-0.4 V.
- **Replica width miscounted.** w is the total over the ng fingers, so a replica sized as one per-finger
  fraction asked M6 for 1.5 * I4, forced it into triode and pinned V1 near VDDA. Fix: resized; the
  replica ratio tuned by run to 0.68-0.76.
- **A wide, low-Vdsat M6 on V1 cost 6 dB of pre-amp gain** (its output resistance was about R1, and its
  overlap capacitance added lag). Fix: M6 moved to D4, where it can be long and narrow.
- **VB2's filter referenced to VDDA closed a supply-bounce loop near 0.4-0.5 GHz** (least Re{Zin}
  -3.6 kOhm, tt). Fix: kept on VSSA.
- **Negative input resistance at ff_cold_highrc** (Re{Zin} -7.7 ohm at 149.3 MHz, rin bench). Cause,
  found by cutting a copy of the top: the chain's signal current, mostly the Cherry-Hooper's, flows in
  the VSSA pin's 1 nH + 0.3 ohm, and the pre-amp's virtual ground is referenced to VSSA. Package
  removed: +60 ohm; the Cherry-Hooper's input AC-grounded: +53 ohm; package on VSSA alone: -15.5 ohm.
  Not fixable inside the pre-amp; see the open items.

### Pre-amplifier, fourth pass (V1 under mismatch, gain)

- **V1's DC spread with mismatch** (50 samples: 0.66-0.90 V at ss_hot_lowrc, sigma 63 mV; sigma 77 mV
  at ss_cold_highrc). Cause: V1 = VDDA - (I4 - I6)*R1 is the difference of two large currents, and I6
  came from a half-finger replica multiplied by 19, whose offset was multiplied too. Fix: a small
  servo: an NMOS pair compares V1 (at a small gate, MSA) with VR, the replica level AIN rests on, and
  steers a share of an IB2 copy into M6's mirror, so I6 stays a bounded mirror copy; its one slow pole
  is M6's gate filter, a high-pass at V1 near 4-5 MHz with no peaking. V1 now within -33/+44 mV in all
  50 samples at ss_hot_lowrc (sigma 15.5 mV), and within -32/+37 mV at ss_cold_highrc.
- **Sensing V1 through a resistor was rejected:** rppd's model puts half its area and perimeter
  capacitance at each end, so a 250 kOhm sense resistor adds about 23 fF at V1.
- **The first servo pair ran in triode** (M6's replica node too low for the pair's tail). Fix: the
  replica and M6 unit at 8u/0.25u, ng = 2, and a narrower pair.
- **The first servo's loop gain was too low** (about 3: V1 sigma 24 mV). Fix: 48 uA tail, a 4 um pair.
- **Where the pre-amp's 1.8 dB went** (74.4 against 76.2 dBOhm at tt): current division at D4
  (M4's gds 0.57-0.65 mS against the cascode's input conductance of about 2.4 mS, since the cascode
  carries only I4 - I6), the cascode's output resistance beside R1, and M4/M3 at 3.35-3.67 rather than 5
  (M4 at D4, 0.27-0.39 V, against M3 at AIN, 0.8-1.04 V). Fix (partial, +0.4 to +1.0 dB): D4 raised to
  0.39-0.51 V, R1 at 7.5 squares. Tried and not taken: a cascode on M3 (+1.4-1.9 dB, but +7-10 ohm at
  ELIN and about 1 deg more lag), R1 at 8.5 squares (+1.2 dB, 2.5 deg more lag), a wider cascode
  (+0.4 dB for 1.8 deg more lag).
- **The pre-amp bench's peak_db read 6-11 dB under the servo,** because it was referenced to the
  1 MHz value and V1 now has a high-pass near 4-5 MHz. Fix: referenced to the 149.3 MHz value, as in
  the zt bench; servo_hp_db printed.
- **One operating point in 50 mismatch samples failed to converge at ss_cold_highrc** ("timestep too
  small"); run by hand with node sets it converges to a normal state (V1 0.826 V), so it is the solver.

### Pre-amplifier, fifth pass (passives shrunk)

Runs: C0 (before, the tree at 8aea819) and C1 (after, the schematics of the commit "Core passives
shrunk"), each `signoff sim signoff/tia.toml preamp zt rin noise headroom --corner
tt,ss_hot_lowrc,ss_cold_highrc,ff_cold_highrc,ff_cold_lowrc --samples 0`. The gate-line capacitors
CF1, CF2, CF4, CF5 (2.0 pF cmim each) are sg13_lv gate capacitors of 180 um2 (w 40u, l 0.5u, ng 8,
m 9), PMOS with d/s/b on VDDA for PBF and P6F, NMOS with d/s/b on VSSA for NBF and VCAS; RF1, RF2,
RF4 and RF3 are 200 um instead of 480 um, so those filters are 0.2 us (corner 0.8 MHz) instead of 0.5 us.
RF5/MCF5 keep the V1 servo's 0.1 us pole. Tried and not taken:
- **MOS capacitors at L = 2 um added 1.1 pA/rtHz of input noise** at every corner (C0 13.20, then
  14.35 pA/rtHz at tt). Cause: the thermal noise of the inverted channel, the capacitor's series
  resistance (about R_ch/12, some 90 Ohm for twelve 10 x 2 um fingers), sits on M1's gate (gm1
  4.1 mS). Putting each capacitor back on cmim in turn located it: CF1 alone gave back 0.95 pA. Fix:
  L = 0.5 um (the series resistance goes as L^2); C1 reads +0.08 to +0.10 pA/rtHz against C0.
- **MOS capacitors larger than the cmims (2.6-2.9 pF) raised the chain's peaking** by 0.56-0.76 dB
  (zt bench: 2.07 dB at tt, 2.54 dB at ss_cold_highrc), mostly through PB2 of the Cherry-Hooper and
  PBF: a firmer gate line removes the damping that the drain-gate coupling into a softer line gave.
  Fix: each MOS capacitor sized to the C of the cmim it replaces (11-12 fF/um2 at these gate levels).
- **VB2 sits at 0.23-0.53 V, near threshold,** so an NMOS capacitor there swings from 4.5 to 11.5
  fF/um2 over the corners and its channel is resistive at the low end. 480 um2 at L = 2 um cost 5.6
  Ohm of pre-amp Zin at ss_cold_highrc; 800 um2 at L = 0.5 um held Zin but the least Re{Zin} at ELIN
  fell from 14.6 to 5.3 Ohm at ff_cold_lowrc (rin bench), since a firmer gate of the booster at ff
  gives it more negative resistance near 0.9 GHz; 240-600 um2 traded one for the other, none held
  both. CF3 stays a 2 pF cmim (a PMOS to VDDA is out: that reference closed a supply loop, third pass).

## Cherry-Hooper stage (tia_ch)

- **Gm sub-stage not built as an inverter starved at both ends.** Cause: at 1.08 V at ss, Vgs,n +
  Vgs,p + two saturation voltages do not fit. Fix: a mirror-biased NMOS with a PMOS mirror source; no
  current rests on a trip point (review R5 kept), but it departs from the plan's inverter form.
- **13.4 dB of peaking in the first cut (35 dB at ss_cold_highrc).** Cause: the shunt-feedback
  sub-stage had gm2*RF about 46, so zeta = (C_X + C_L)/(2*sqrt(gm2*RF*C_X*C_L)) was about 0.2, and the
  tee, whose zero raises the loop gain with frequency, made it worse. In the whole chain this showed
  as 21.5 dB of peaking (zt bench, tt) and a sustained oscillation after a short kick (kick bench,
  tt: 0.37 V peak-to-peak still 2 us after the pulse).

### Second pass

- **RX damping.** A resistor RX from X to a replica of X's level (no DC current) lowered the loop
  gain; core peaking fell to 2 dB or less, but the feedback sub-stage's fitted zeta stayed near 0.1.
- **The tee's zero peaked at ff_cold_highrc** (CF of 24-150 fF gave 2.3-16.7 dB): the lead is R*C
  while the lags are MOS C/gm (review R6). The second pass moved the lead into the C1-R2 high-pass
  with its corner near 500 MHz, which held the chain's phase near 0 deg but made |Z_T| rise above
  149.3 MHz: 8.9 dB of chain peaking at tt and 25 dB at ss_cold_highrc (zt bench). Undone in the
  third pass.
- **R2 and RX shared the replica node,** so X fed back into A and made a false band-pass near 200 MHz
  that looked like lead. Fix: a separate replica for X's level.
- **MG1's Miller capacitance on A and V1** (A to X gain about 10: about 220 fF on A, 127 fF on V1, a
  4.9 dB divider loss and 9 deg of V1 lag). Fix in the second pass: a cascode; removed in the third
  (below).

### Third pass

- **Hidden loop through the shared PMOS gate line.** MP1 and MP2 took their gate straight from the
  IB1 diode (about 1.6 kOhm, no decoupling), so their Cgd fed V2 and X into each other's source
  current: this caused the zeta of about 0.1 and V2/V1 peaks of up to 20.6 dB at the ff corners, and
  faked part of the "lead". Fix: the gate line behind RB1 with CB1 (about 2 pF) to VDDA; V2/V1 then
  peaks 0.5 dB or less at every corner.
- **MG1 out of saturation under its cascode** at code 0000 and at ss (the cascode's bias followed the
  trim current). Fix: cascode removed, the input replica made a diode, so MG1's Vds is X's level
  (395 mV or more). MG1's Miller capacitance now loads V1 (1-4 deg more pre-amp lag) but damps the
  pre-amp's rise at V1.
- **A tee zero cannot be a lead on its own.** With load C_V2 the pair has
  zeta = 0.5*sqrt(tau_d/tau_z), tau_d = C_V2*RF/(1+T): a zero below the pole rings, a zero on it only
  flattens the response (CH phase +0.5 to +5 deg with 2.6-4.4 dB of rise). Kept: the tee's zero near
  the stage's pole region, paired with RZ, a lag from the same rppd and cmim (review R6); it gives
  about +6 deg at 149.3 MHz. The chain's lead then comes from the buffer (below).
- **PMOS sources out of saturation at ss, code 1111** (4u/0.5u units left 4.5 mV). Fix: 6u/0.3u units.
- **With the input high-pass back at 1.6 MHz the chain lagged 30-38 deg at every corner** (zt bench,
  all five corners), failing the +-20 deg row. Fix: the lead moved to a 100 MHz high-pass at the
  buffer's gate, where the source is the stage's low output impedance and the load a gate (next).

### Fourth pass (V2 under mismatch, gain)

- **V2's DC spread with mismatch** (50 samples: 0.42-0.90 V at ss_hot_lowrc, 0.40-1.00 V at
  ss_cold_highrc), pushing MG2 or MP2 toward triode: V2/V1 spread 18.2-23.7 dB and 13.9-28.1 dB there
  and the chain's Z_T fell to 102.7 and 101.3 dBOhm (review R5). Cause: V2's DC is the MG2/replica
  offset times the large DC gain from X to V2. Fix: a DC servo of V2: V2 low-passed (RS1 + RS with
  CS, a cmim) and compared with VXR by a tail-fed, degenerated pair whose mirror steers the
  difference into VREP, the node that biases A. V2 now within -56/+39 mV of nominal in all 150
  samples (tt, ss_hot_lowrc, ss_cold_highrc), V2/V1 spread 0.4-0.5 dB.
- **A sense resistor straight at V2 cost 2 deg at 149.3 MHz** (r3_cmc lumps half a bar's substrate
  capacitance at each end). Fix: a short RS1 isolates V2 from the long RS.
- **A servo pair with grounded sources at L = 2 um was weak** (gm/Id about 5 at that level; sigma
  33 mV), and wider versions left it in triode. Fix: a tail-fed pair at L = 0.5 um, degenerated.
- **Two-finger signal units against one-finger replicas** put V2 56 mV low before the servo; a
  replica with 0.5 um fingers was 2.5 uA off (18 mV through the servo). Fix: replicas with the same
  finger width as the units they copy.
- **An NMOS gate capacitor as the servo's CS leaked** (13 mV across the megaohm sense resistor at tt).
  Fix: cmim.
- **One operating point failed** (a ss_cold_highrc sample, gmin and source stepping and the transient
  fall-back all failed, in two runs) with the undegenerated servo. Fix: the pair's degeneration and a
  DC path of the sense node's own (RSH to VXR).
- **The shared PMOS gate line at 24 + 24 units gave positive feedback** (V2 -> PB1 -> MP1 -> X -> V2):
  about 3 dB of apparent gain, a negative Re{Zin} of -8 to -16 ohm near 0.8 GHz at the cold corners
  and 23 deg of chain lag. Fix: MP2 has its own gate line (RB2, CB2); the gain came back from RF
  13 + 13 squares and RX 12 squares. The stage now gives 27.4-32.1 dB over the corners (was 23.0-28.6).
- **Chain phase moved 3-5 deg more negative at the cold corners and Re{Zin} rose (to 119 ohm at
  ss_cold_highrc)** with the larger MG1 (24 units) loading V1. Fix for the phase: the buffer's
  high-pass corner raised (RH 8 to 7 um), which centres the chain at -15.9 to +2.1 deg (zt bench,
  all corners) for 0.5 dB. The input resistance stays within its row.

### Fifth pass (passives shrunk)

Runs C0 and C1 as in the pre-amplifier's fifth pass. CB1 and CB2 (1.95 pF cmim) are PMOS gate
capacitors of 160 um2 (about 1.85 pF; 2.7 pF on PB2 raised the chain's peaking 0.4 dB at tt, see the
pre-amplifier's fifth pass), CX (0.6 pF) an NMOS of 60 um2. C1, CF and the servo's CS stay cmim.
- **The V2 servo's pole was slower than its loop needs.** A scratch copy of the zt deck with a series
  voltage injection at MS1's gate (AC 1, DC 0, so the operating point stays closed; not a project
  bench, the loops bench is not built) gave a DC loop gain of 20.2-24.2 dB, unity gain at 0.14-0.23
  MHz and 86-88 deg of phase margin at the five corners: the next pole, C1-R2 at 1.6 MHz, was far
  off. RS 3000 -> 600 um and RSH 10000 -> 2500 um, CS unchanged: the pole near 50 kHz, loop gain
  20.2-24.3 dB, unity gain at 0.56-0.89 MHz, phase margin 70-80 deg (worst ff_cold_highrc). RSH is
  kept at 0.76 of RS1 + RS + RSH, the same share as before: RS 600 / RSH 2000 (0.71) cost 0.5 dB of
  loop gain. The servo's DC accuracy is set by its loop gain, not its pole: zt with 50 mismatch
  samples at ss_hot_lowrc (`signoff sim signoff/tia.toml zt --corner ss_hot_lowrc --samples 50`)
  gave 106.84-107.99 dBOhm (sigma 0.324 dB) before and 106.63-108.21 (sigma 0.321 dB) after; the new
  devices reorder the mismatch draws, so the samples are not the same draws, and the sigma is unchanged.

The core's passives, summed from the netlists (cmim w*l, rppd length, gate area w*l*m of the MOS
capacitors; the MOS capacitors' drawn area with 0.5 um fingers is about twice their gate area):

| | cmim, um2 | rppd (0.5 um), um | MOS-cap gate, um2 |
|---|---|---|---|
| tia_preamp before / after | 6661 / 1332 | 2023.5 / 903.5 | 0 / 720 |
| tia_ch before / after | 10368 / 7376 | 13729.5 / 3829.5 | 0 / 380 |
| core before / after | 17029 / 8708 | 15753 / 4733 | 0 / 1100 |

What moved, C0 to C1, at the worst corner of each row (all five corners run, none missed): zt
107.49 -> 107.63 dBOhm (ss_hot_lowrc); phase -16.13 -> -15.80 deg (ss_cold_highrc); peaking 1.82 ->
1.94 dB (ss_hot_lowrc, +0.12; 1.78 -> 1.63 at ss_cold_highrc); Re{Zin} 120.0 -> 120.8 Ohm
(ss_cold_highrc); least Re{Zin} 7.50 -> 8.16 Ohm (ss_cold_highrc; 14.6 -> 13.9 at ff_cold_lowrc);
noise 13.78 -> 13.88 pA/rtHz (ss_hot_lowrc, +0.1 at every corner); headroom 53.3 mV unchanged;
pre-amp Zin 41.8 -> 41.7 Ohm, mirror pole 1178 -> 1176 MHz (ss_hot_lowrc). Kick at tt (`signoff sim
signoff/tia.toml kick --corner tt --samples 0`, before and after): ring_ratio 3.46e-5 -> 3.12e-5,
kick_late_ratio 4.4e-8 -> 7.0e-8, kick_trend 0.21 -> 0.055; the late ratio's rise is the faster V2
servo's tail, five decades under its 0.01.

## Buffer (tia_buf)

- **Buffer load acted like 0.94 pF.** Cause: MP1's gate (the IB1 diode node) was not bypassed, so its
  Cgd fed AOUT back through MP1's gm. Fix: CIB1, 3 pF to VDDO (+2.4 dB).
- **AOUT drifted 0.16-0.19 V above its replica level (0.76 V at ss_cold_highrc).** Cause: the replica
  of M1 was a plain diode at Vds about 0.9 V against M1's 0.4 V, and its PMOS feed ran out of headroom.
  Fix: the replica sits at the same Vds, fed from IB1 like MP1, with a cascode holding it at VR2.
- **VCC stack starved at tt.** Cause: two L = 2 um diodes stacked needed 1.12 V. Fix: a wide, low-Vgs
  top device.
- **About 1 dB of gain lost.** Cause: AOUT at 0.47-0.49 V put M1 at the edge of triode. Fix: a higher VR2.
- **IB1 node at 0.24 V at ss_cold_highrc, below the bias sinks' compliance.** Cause: the IB1 PMOS
  mirror ran at high current density (Vsg about 0.8 V). Fix: twice the width (cost 0.35 dB).

### Buffer, second pass (output level for the output gate)

- **TG_out needs AOUT's DC at or above about 0.68 V at the ss corners** (see the test path), so AOUT
  was moved to 0.70-0.80 V. No single diode level fits that window: process alone spreads any diode
  95-110 mV over the corners, and trim adds more. Fix: VR2 = 0.7*(diode + I*RD) + 0.3*VDDO through
  RV/RD. This departs from the plan's rule that every level is mirror-defined (review R5): a 0.3 share
  of VDDO enters the level; the locked corners pair ss with 1.08 V and ff with 1.32 V, and the cases
  ss at 1.32 V and ff at 1.08 V were not simulated (estimated +-35 mV). Open: PSRR not run.
- **The cascode replica could not hold its drain at 0.75 V, and no PMOS could feed the gate bias.**
  Cause: the cascode's gate would need about 1.35 V, and M1's gate needs 0.92-1.07 V on a 1.08 V
  supply. Fix: a 1/3-scale replica of M1 whose drain is held at a reference by a small loop (a pair
  compares the drain with an unloaded copy of VR2, and pulls the gate node down against a 6 kOhm
  pull-up).
  The pull-up's current, (VDDO - VG)/RX, is not a mirror copy of I_M: a second departure from the
  plan's rule (review R5), kept because no PMOS source fits above VG at 1.08 V.
- **DC latch: AOUT stuck near VDDO.** Cause: the loop's reference was VR2 itself, which RL loads, so
  AOUT -> RL -> VR2 -> the pair formed a positive DC loop. Fix: a separate, unloaded reference copy.
- **Stuck state with the pair's input device in triode.** Fix: a PMOS mirror load for the pair, a
  standing current and a narrower pull-down.
- **The loop broke at the trim extremes.** Cause: the pull-down's current was set by (VDDO - VG)/RX,
  which does not scale with trim, while the pair's currents do. Fix: pull-down ratio 4, RX 6 kOhm and a
  standing current.
- **6-10 MHz oscillation of that loop.** Cause: a Miller capacitor from the gate node to the replica's
  drain put a right-half-plane zero near 9 MHz, and a long pull-down put a pole near 10 MHz. Fix: 8 pF
  from the replica's drain to VSSO as the dominant pole, and L = 2 um in the pull-downs.
- **Mismatch moves AOUT:** sigma 44 mV with a one-finger replica; 20-26 mV with the 1/3-scale replica
  (20 samples per corner). Still open: the 0.70-0.80 V window holds to about +-1.5 sigma.
- **MP1 out of headroom at AOUT 0.75 V and 1.08 V.** Fix: MP1 192 um, RL 3.15 kOhm to recover gain at
  ss_hot_lowrc.
- **The IB1 node at 0.354 V at ss_cold_highrc**, at the bias sinks' compliance floor. Fix: port diodes
  at 2.5 uA/um and an NMOS relay to the MP1-density diode; the node now stays at 0.468 V or more.
- **Less degeneration for gate headroom cost phase:** RS at 123-130 ohm put ss_hot_lowrc at -5.9 to
  -7.0 deg; RS stays at 154 ohm.

### Buffer, third pass (the chain's phase lead)

- **Where the lead goes.** By the gain-phase relation a chain that is flat below 149.3 MHz and falls
  above it lags; a zero phase needs |Z_T| to rise into 149.3 MHz from below, that is a high-pass corner
  near 100 MHz. Tried at the Cherry-Hooper's input (R2 from 300 um down to 3 um): only +14 deg for
  3-4 dB of gain, because C1 in series with a small R2 loads V1. Fix: at the buffer's gate, C2 cut to
  about 0.3 pF and a shunt RH (about 4.2 kOhm) to GF, a copy of VG held at AC ground by 5 pF (RB stays
  the DC path from VG, so the servo node carries no capacitor). Chain phase went from -30..-38 deg to
  -15..+3 deg over the corners for about 3.5 dB of gain (zt bench, all corners; C2 and RH swept, the
  smaller C2 with the larger RH loaded V2 least). A larger RL gave only 0.3 dB more.
- **MP1 had 45.8 mV of Vds - Vdsat at ss_hot_lowrc, code 1111** (headroom bench; AOUT rises with the
  trim current through the diode level). Fix: RD and its copy RD3 from 9.5 to 8.5 um, AOUT about
  10 mV lower: 53.3 mV, with Z_T, phase and the test conversion unchanged within 0.3 deg and 0.1 dB
  (zt, headroom and testmode benches, all corners).

### Buffer, redrawn schematic and wire loads

- **Gate lines through a row of bulk pins.** In xschem a pin that lies on the middle of a wire joins
  it (a label placed on a wire's middle named that net, a T-junction joined), and the kit's MOS symbol
  has its bulk pin on the channel side at gate height, so one straight gate line past several devices
  would join their bulks. Fix: mirrors drawn as facing pairs (one device flipped), further gates fed by
  a stub from a line off the gate height or by a label between stages; bulks tied by a short wire to
  the rail. Device lines equal before and after (make netlists, sorted lines diffed; commit fd9fc67).
- **The estimated wire loads cost about 1 deg of Z_T phase at every corner** (tt -8.18 to -9.15 deg,
  ss_cold_highrc -16.13 to -17.22 deg against the +-20 deg limit) and 0.04 dB of |Z_T|; run: `signoff
  sim signoff/tia.toml zt rin noise testmode headroom -j 2 --corner` the five corners, commit 31649d0,
  against the same at 8aea819. Not isolated by a run; the likely cause is AOUT's 12 fF (5.4 fF in
  tia_buf, 6.8 fF in tia_testpath) on the AOUT pole (RL||ro with about 350 fF). Margin left on the
  phase row: 2.8 deg at ss_cold_highrc.

### Buffer, fourth pass (the replica loop's stability)

- **The replica and gate servo kept 38 deg of phase margin at ff_cold_lowrc** (loops bench, the break
  at MA1's gate; 41 deg at ff_cold_highrc, 47 deg at tt), with its unity-gain frequency at 96-150 MHz:
  the 8 pF cmim on N1 was not dominant enough against the poles at Y and VG. Fix: CN1 as an sg13_lv
  NMOS gate capacitor of 2400 um2 (about 24 pF; N1 sits near 0.75 V, so the channel is inverted) in
  less area than the cmim: unity gain at 21-44 MHz and 71-80 deg over the five corners (loops bench,
  five corners, on the merged redrawn schematics). A gate leak there is harmless: N1 is fed by a
  400 uA PMOS and held by the loop.

## Bias (tia_bias)

- **Reference cascode in triode.** Cause: the unit legs run in weak inversion (Vgs 0.29 V), so a
  wide-swing reference diode cannot fit. Fix: a plain NMOS cascode diode over the reference, whose top
  node biases the legs' common cascode.
- **Sinks out of saturation at 0.35 V, 2.3-4 % compliance error.** Cause: the output mirror at ten
  times the unit density had a Vdsat of 0.23 V. Fix: longer, wider output mirror and cascode.
- **I_M 3 % low at ss_cold_highrc.** Cause: a narrow master PMOS diode left the sum node at 0.36 V,
  putting the legs' cascode in triode. Fix: master and copy PMOS at 60/2 um.
- **A bus port breaks the subcircuit line.** An ipin labelled CTH[14:0] is netlisted by xschem as one
  port "CTH[14],CTH[13],...,CTH[0]" (a test schematic through the Makefile's xschem command). Fix: the
  trim legs are bus instances (MC[14:0], MSC[14:0], MF[14:0], MSF[14:0]) on the nets CTH[14:0],
  FTH[14:0], DC[14:0], DF[14:0], with one ipin a bit, CTH[14] .. CTH[0], FTH[14] .. FTH[0], so the
  ports keep their order. The devices are named XMC[14] .. XMC[0]; read [i] as i and the sorted device
  lines equal the 85 before (commit e515cdd); zt and testmode at tt gave the same figures. ngspice
  takes the brackets in instance and node names (a scratch deck and the benches).
- **First draft of the redrawn schematic: two bulk wires ended off their pins** (MCS's at the gate
  side, MOC's inside MO0's symbol), found by reading the coordinates against the symbol's pins before
  netlisting. Fix: MCS's bulk wire from its pin; MOC flipped so its bulk wire runs down the free side.

## Logic (tia_ctrl)

- **The Yosys script could not read the kit's path.** Cause: a .ys script does not expand $PDK_ROOT.
  Fix: a Tcl script reading $::env(PDK_ROOT).
- **check -assert failed after abc.** Cause: the mapped cells were unknown, with no pin directions.
  Fix: read_liberty -lib before reading the RTL.
- **Outputs equal to an input or to each other (TST = NRMB = TEST, NRM = TSTB) became bare wires,**
  which a SPICE subcircuit cannot hold without an ideal element. Fix: insbuf with sg13g2_buf_1.

### The logic bench (benches/logic.py, benches/logic/)

The bench compiles one SystemVerilog testbench twice in Icarus 13: on rtl/tia_ctrl.sv, and on the
gate netlist build/logic/tia_ctrl.v (the one converted into the SPICE subcircuit that the analog
benches simulate; its path is named once, in the bench's command in signoff/tia.toml) with the
kit's sg13g2 cell models. The reference model is a table of the 16 thermometer words and of TEST's
two mode words, written from the outputs' specification; the testbench checks the table's outputs in
the sweep a second way (count of ones equal to the code, ones contiguous from bit 0, the mode
outputs' relations), and a reference error voids the run. Counting: one failure for each output
vector (CTH, FTH, NRM, NRMB, TST, TSTB) that differs from the reference, by !==, in one of the 512
combinations (at most 3072 a view); unknowns are the output bits that are X or Z 10 ns after time
zero, every input driven at time zero (code 1000/1000, normal mode).

- **With cell = "tia_ctrl" the bench gave no figures** (`signoff sim`: "the command of bench logic
  never read $SIGNOFF_NETLIST, so its figures are not this circuit's"). Cause: a command bench that
  names a cell must simulate it through the SPICE netlist the sign-off hands it; this bench reads the
  gate-level Verilog. Fix: no cell, and no_corners; the bench checks itself that the netlist it is
  given holds module tia_ctrl and kit cells (cells_gates), and fails otherwise.
- **Icarus prints 68 "sorry: ifnone with an edge-sensitive path is not supported"** on the kit's
  cell models. Only the specify blocks are skipped, whose delays are all 0.0 in the kit's models: the
  gate view is a zero-delay functional simulation, sampled 10 ns after each input change. Not a
  failure; the messages stay in gates.compile.log.
- **The planted fault's netlist holds a tie cell.** With CTH[k] = (TC >= k), CTH[0] is constant 1;
  the flow's hilomap put an sg13g2_tiehi on it (51 cells in place of 47), and its Icarus model drives
  1, so the gate view caught the fault as the RTL did.
- The bench's own checks, run by hand on copies in /tmp (not committed): a reference table with one
  wrong word (code 0111) voided the run with 62 reference errors and exit status 1; NRM tied to Z in the
  RTL gave unknowns_rtl = 1 and failures_rtl = 512; a missing netlist, the RTL given as the netlist, a
  testbench that printed no summary and one that did not compile each ended the bench with exit status
  1 and no figures.

Figures: `signoff sim signoff/tia.toml logic --corner tt --samples 0 --out build/sim_logic` after
`make netlists`, commit 8f3445b, 2026-12-23: failures_rtl = 0, failures_gates = 0, failures = 0,
unknowns_rtl = 0, unknowns_gates = 0, unknowns = 0, combinations_rtl = combinations_gates = 512,
cells_gates = 47; rows logic_bench and logic_unknowns met. CPU time: 0.21 s user and 0.09 s system
for benches/logic.py alone, 1.70 s user and 0.11 s system for the whole `signoff sim` call.

Planted fault (tests/faults/coarse_boundary_ge.patch, CTH[k] = (TC >= k)), checked by hand on the
tracked files of commit 8f3445b copied to /tmp (git archive), patched with patch -p1, then
`make netlists` and the same `signoff sim` call, 2026-12-23: failures_rtl = 480, failures_gates = 480,
failures = 960 (15 coarse codes 0000 to 1110, each in 32 combinations of TF and TEST), unknowns = 0;
row logic_bench missed, exit status 1. The unpatched copy met both rows. The sign-off's faults check
itself was not run (the lead runs the whole sign-off).

### OpenROAD flow

`make flow` runs the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2, `$FLOW_HOME`) on
rtl/tia_ctrl.sv from flow/orfs/config.mk: ORFS's own synthesis (slang front end), floorplan, place,
route, fill, final report, then ORFS's KLayout DRC, all under build/flow (WORK_HOME). `make
netlists` depends on it: build/logic/tia_ctrl.spice, the netlist every analog bench simulates, is now
flow/vlog2spice.py's conversion of the routed 6_final.v (copied to build/logic/tia_ctrl_routed.v for
the logic bench); build/logic/tia_ctrl.v, the Yosys netlist of flow/tia_ctrl.tcl, stays for the logic
bench's gate-level run. The command bench `flow` (benches/flow.py, no corners) reads what `make flow`
built, so `make test` builds it through its netlists prerequisite; the bench refuses results whose
inputs changed since (a stamp of their hashes) and fails on any missing report or unread line.

Constraints (flow/orfs/constraint.sdc, reasons in its comments): a virtual clock of 10 ns, the
register clock that launches TC, TF and TEST, so that the mode outputs settle within one cycle of a
100 MHz register clock after the write that changes TEST (the trim code is static in operation);
input and output delays of 20 % of the period each (early delays 0), a sg13g2_buf_1 driving each
input, 10 fF on each thermometer bit and 50 fF on each mode output (gate and wire estimates from
tia_bias and tia_testpath), and set_timing_derate 0.95 early, 1.05 late. The flow repairs both
Liberty corners of the kit (CORNERS = slow fast, 1.08 V 125 C and 1.32 V -40 C) with 50 ps setup and
hold margins; the bench's final STA loads one corner's Liberty at a time in OpenSTA, with the routed
netlist, the flow's OpenRCX parasitics and the same SDC.

Figures (`signoff sim signoff/tia.toml flow --corner tt` after `make deps netlists` on a fresh clone
of commit dc216e6, 2026-12-23; the same in the worktree): 94 cells (47 logic, 43 port buffers, 4
fanout buffers) on a 61.4 x 56.7 um core in a 96.0 x 94.5 um die, 13.5 % utilisation; router DRC 0
(13 violations at its first iteration, 0 after the fourth); KLayout minimal deck 0 local violations,
15 chip-level density and coverage items (below); slow corner setup 5.0975 ns, hold 0.3762 ns;
fast corner setup 5.6251 ns, hold 0.1587 ns; no slew, capacitance or fanout violation at either
corner. ORFS's own final report gives the same worst setup slack (5.10 ns). The longest path, TC[1]
to CTH[14] at the slow corner, is 0.90 ns after its input delay. The flow took 60-64 s of wall time
and 69-72 s of CPU (user and system; build/flow/time.log), its steps 17 s of that. The testmode
bench at tt on the routed netlist gave test_error_db -0.1039 against -0.1048 on the synthesis
netlist (`signoff sim signoff/tia.toml testmode --corner tt --samples 0`, same day).
doc/tia_ctrl_layout.png is the routed layout (flow/layout_png.py on 6_final.gds, reduced to 640 px
with ImageMagick). Since commit daa6bd0 the flow buffers no port (58 cells, 270 transistors; slack
0.191 ns slow, 0.080 ns fast), and the PNG shows that layout (Benches, "Runs S9 and S10").

- **The stock power grid did not fit a 40 um core** (PDN-0185: insufficient width for the TopMetal1
  straps at 40.32 um; the platform's strap pitch is 75.6 um at an offset of 13.6 um). Fix: a
  61.44 um wide core; the platform's grid is kept as it is.
- **The core's lower edge moved from 17.01 to 18.90 um** (IFP-0028): rows start on the 3.78 um row
  grid counted from the die's origin. Fix: core edges on that grid (18.90, 75.60).
- **OpenROAD writes the module's ports in an order of its own** (NRM, NRMB, TEST, TST, TSTB, CTH,
  FTH, TC, TF) and keeps buses (TC[3]); the converter took the order from the netlist, so the
  subcircuit would have met tia_top's instance with its pins shifted. Fix: vlog2spice.py --ports
  takes the order from the RTL's module header and checks that the netlist has the same port bits;
  the subcircuit line equals the synthesis netlist's. The converter now also stops on any statement
  it does not understand (it used to skip an instance with no connections, such as a fill cell's,
  in silence) and keeps cells with supply pins only on VDD and VSS (ORFS drops fill cells from
  6_final.v, so none appear).
- **The kit's minimal KLayout deck reports 15 violations on the routed block, all global density or
  800 x 800 um coverage rules** (Activ, GatPoly, Metal1-5, TopMetal1-2), which the chip's fill meets,
  not a block of 96 um. The bench counts rules whose description names a density or a coverage ratio
  apart (klayout_drc_density, printed) and gates the rest (project row flow_klayout_drc, 0): fill
  cells are placed after the router's own check, so only this deck sees them.
- **The bench's first STA read printed 0 slack at both corners:** OpenSTA's sta::worst_slack_cmd
  returns seconds, which the script formatted in ns. Fix: the worst slacks are the least of each
  output's slack_max and slack_min properties (ns), every one of the 34 outputs must have both, and
  report_worst_slack prints the cross-check in the log. A period cut to 1 ns gives -0.30 ns at the
  slow corner (a scratch run), so the check does see a miss.
- **The detailed router's 5_route_drc.rpt is empty when it is clean.** An empty file alone could as
  well be a router that never wrote it; the bench reads the route log's last violation count before
  'Complete detail routing' and requires the report's entries to equal it.

## Test path (tia_testpath)

- **A plain transmission gate with stiffly driven gates cost too much capacitance:** 269 ohm per
  40 um of PMOS at AIN 0.65 V, about 2 fF/um, so 30 ohm would have put about 720 fF on AIN. Fix: weak
  gate drivers, so the gates follow the channel at 149.3 MHz (79 to 20 fF for the same device), and
  floating n-wells held at the signal's DC (no body effect).
- **PMOS well tied to its source:** 133 fF when open, and TN's junction could forward-bias into AIN.
  Fix: a well of its own for each gate, biased through a long device and floating at 149.3 MHz.
- **The input-side gate node followed AIN by only 0.50,** because it also drove the TN hold device.
  Fix: that device driven from NRM directly (follow ratio 0.81-0.87).
- **TG_out nearly off at the ss corners for AOUT between 0.45 and 0.60 V** (236-535 ohm at
  ss_cold_highrc). Cause: at 1.08 V and -40 C the NMOS threshold with body effect plus the PMOS
  threshold is about the supply. Fix: AOUT's DC moved into the PMOS's range (see the buffer's second pass).
- **Open: the open gates isolate poorly.** With 200 fF on the pad at 149.3 MHz the open TG_in passes
  -12.7 dB, TG_out -18.8 dB, TG_tap -20.0 dB, TG_t -15.9 dB (a scratch bench of the test path at tt). A
  resonator left on the electrodes in test mode could close a loop through it and move the test
  conversion at 149.3 MHz by up to about 1 dB (a hand estimate of a loop gain near 0.14); not
  simulated, since the testmode bench, as planned, has no motional arm. A fix to try: a test-mode
  shunt on the open electrodes.
- **Open: TN's and the gates' floating n-wells** have an estimated 20-30 fF to substrate that no kit
  device in the schematic models (the kit's ddnwpsub model was used only in sizing runs); the
  schematic is optimistic by that much on AIN until the core is extracted.
- **A transmission gate drawn across the signal path encloses both bulks** between its joined
  sources and drains, so each bulk wire must cross a join to leave (crossings carry no dot and do not
  join in xschem). Kept so: the gates drive from outside, the wells run to their bias pair, the NMOS
  bulks end in a VSSA or VSSO label. Device lines equal (commit 55ea2ec).
- **The wire loads on NRM, NRMB, TST and TSTB are 13.1 fF each** because each runs to gate drivers on
  both supply sides of the planned floor plan (131 um); harmless on logic nets, but the floor plan
  should keep the two sides close. The test conversion moved by at most 0.016 dB (testmode bench, the
  five corners, commit 31649d0).

## Drawn core (tia_core)

layout/tia_core.tcl draws the pre-amp and the Cherry-Hooper stage in one Magic 8.3 script with the
kit's generators (sg13_lv_nmos/pmos, rppd, cap_cmim); `make layout` writes build/layout/tia_core.mag
and .gds. Floor plan, bottom to top: MIM capacitors, VSSA strap (Metal1-3 over a ptap), NMOS row,
27 M5 tracks (one a net, index from a table in the script), PMOS row, VDDA strap (over an ntap).
Left to right: the pre-amp's bias filters and gate capacitors, the input group (M3:M4 as one row of
12 fingers of 8 um, drain strips B B B A B B B with a dummy at each end, M5, M1, M2; first drawn
as 24 fingers of 4 um, see Integration of the drawn core), a grounded shield (a
VSSA M4 wall over a ptap column), the rest of the pre-amp, the Cherry-Hooper stage (RX and the tee
between MG1 and MG2), then its resistor block (25 um rppd segments, a dummy at each end) and gate
capacitors. Bounding box 529.7 x 62.0 um = 32,827 um2 (`signoff run signoff/core.toml --only
drc,lvs,pex,spec`, commits 322ac97 and 58df40f); most of it is passives (CS alone 6,400 um2). DRC clean in the
kit's KLayout deck, LVS match by netgen (70 devices, 8 ports), 1,743 fF of wiring (parasitics "c").
doc/tia_core_layout.png is the layout.

Figures on the extracted core (commit 58df40f; `signoff sim
signoff/tia.toml BENCH --corner tt,ss_hot_lowrc,ss_cold_highrc,ff_cold_highrc,ff_cold_lowrc
--samples 0`), against the schematic at tt before the layout (zt 112.75 dBOhm, -8.0 deg):
- zt: 113.45 / 108.04 / 114.86 / 116.98 / 112.35 dBOhm, phase -11.91 / -5.00 / -19.57 / -18.58 /
  -1.39 deg, peaking at most 1.57 dB, feedthrough_loop 1.50-3.21 (corners in the order above). The
  phase at ss_cold_highrc is 0.43 deg inside its -20 deg limit: the layout costs about 4 deg of lag.
- rin: 97.0 / 100.6 / 128.0 / 111.0 / 86.0 Ohm; least Re{Zin} 1.9 Ohm (ff_cold_highrc, 794 MHz),
  a thin margin over 0.
- preamp (now on the extracted core): Re{Zin} 31.0-44.2 Ohm, mirror pole 1167-1219 MHz.
- coupling: 33.5-49.0 aF (at most 100).
- noise 13.33 pA/rtHz and power 7.98 mW at tt only.

- **The GDS written in the drawing session had no pSD over the rppd** (Magic, with the cells just
  generated), so netgen found no resistor. Fix: the script saves .mag files and a fresh Magic writes
  the GDS from them; flow/extblock.py then adds the EXTBlock that Magic leaves out (over each rppd,
  body and heads, by 0.18 um, segments of one array merged for EXTB.b).
- **The rppd generator's guard ring sits 0.48 um from the heads**, and EXTBlock needs 0.18 um over
  the head plus 0.31 um to pSD (EXTB.c). Fix: guard 0; the VSSA strap's ptap ties the substrate.
- **For gates of 0.5 um and more the generator's drain strips come 0.105 um from its own gate bar**
  (M2.b). Fix: 80 % via coverage on those devices.
- **20 um PMOS capacitor fingers broke the latch-up rule** (LU.a, p+ more than 20 um from an n-well
  tie). Fix: 16 um fingers (the NMOS ones 18 um).
- **CS (80 x 80 um) exceeds the kit's largest MIM device** (MIM.g, 5,625 um2). Fix: 9 devices of
  26.665 x 26.67 um in parallel (netgen compares the summed area).
- **The first extraction lost 14 deg of phase** (zt at tt -22.1 deg, 112.12 dBOhm). Causes: V2's
  track ran 337 um to the core's right edge, A and X crossed the resistor block, sources and drains
  on neighbouring Metal2 strips, signal tracks beside bias tracks. Fixes, each measured at tt: V2's
  port not stretched and the Cherry-Hooper's resistors next to it (-18.0 deg), sources in Metal1
  and no track beside V1, A, AIN, G, X or V2 (-14.6), then the moves below (-11.9). Per fF at
  ss_cold_highrc the phase costs most on X (0.08 deg/fF), then V1, G, A and D4 (0.03-0.06).
- **The V2-to-AIN coupling was 1,027 aF at tt** (13.5 aF on the schematic): V2's and X's drops
  crossed the tracks of PBF, VB2 and NBF, the gates of M1, M2 and M5, whose currents reach AIN.
  Fix: the pre-amp's bias filters and gate capacitors at the left end, so those lines stay in the
  pre-amp (48 aF). Taking out the V2/X-to-pre-amp capacitances in the netlist gave 79 aF first.
- **Turning R2 end for end (A at the block's first segment) cost 1.3 deg at ss_cold_highrc**, for
  11 um less of A's track; the cause was not looked into, and the first order was kept.
- **Open: benches/headroom.sp cannot run on the extracted core**: it reads device operating points
  by schematic name (@n.xdut.xcore.xpa.xm1...), and the extraction renumbers the devices (ngspice:
  "no such device or model name", 66 probes). Its row headroom is not measured (run at tt).
- **Open: the core's phase margin at ss_cold_highrc is 0.43 deg.** X carries 48 fF of wiring, most
  of it MG1's and MP1's drain strips beside their sources; wider fingers (fewer strips) would cut it
  but change the devices that the schematic sized with 1 um fingers.

## Benches

- **A one-point .noise sweep gives nothing to index** (ngspice: "indexing a scalar"). Fix: three points
  around 149.3 MHz, the middle one exactly 149.3 MHz.
- **Vectors made by let belong to their analysis's plot** and are gone once another analysis runs.
  Fix: carry values across analyses in control variables (set NAME = $&VECTOR).
- **The kick bench read ring_ratio at the wrong instant.** It found the time of the peak by testing
  each sample for equality with the measured maximum; no sample matched, the time stayed 0, and the
  figure was taken 100 ns after t = 0, at the pulse's start (1e-7 and less, where the true figure is
  3.5e-5 at tt). Fix: the peak and its time found together by walking the run, and no ring_ratio
  printed (so the row fails as unmeasured) if no peak is found. The figures before this fix are void.
- **The loops bench first broke the fast loops at a gate.** At MG2's gates the Cherry-Hooper loop's
  return through MG2's own Cgd lands on the gate side of the break, outside the loop measured (review
  of the second stage, S3). Fix: the booster and the shunt-feedback loops are broken in series with the
  wire at the closing device's drain (M3's, MG2's), so the gate stays on its node and its Cgd inside
  the loop; the DC servos are broken at a gate that is a small share of a filter node.
- **A drain break read the booster's loop as T = -0.49 at DC** (loops bench, tt). Cause: at a drain
  the device drives the probe's b side, so the signal runs from a to b and Middlebrook's two ratios
  must be taken the other way round; with both inverted the booster reads T = 40 at DC, and the two
  breaks of the Cherry-Hooper loop (gate and drain) agree within 2 % from 1 to 100 MHz. The formula was
  first checked on a toy loop (an amplifier with output and load impedances on either side of the
  break) against its return ratio worked by hand: equal within 1e-6 from 1 kHz to 10 GHz.
- **An operating point of a source given as dc and pwl takes the pwl's value at t = 0.** The startup
  and power benches solve the operating point with the ramp off (supplies at their DC values, as the
  AC benches) and then ramp from 0.
- **The loops bench's own decks must not restate the supplies:** the fixture's `.param vdd=1.2
  vddo=1.2` would follow the header's corner values; the bench drops it and inlines the fixture.

- **The whole sign-off took 160 core-minutes** (user time of `make test`, run S5: `.ci/run` on a fresh
  clone of commit f806158, 2026-12-23 16:40-17:07 UTC), against a budget of 60. Per bench, from the
  run folders' times: kick 88 min of the runs' summed wall time, zt 69 (155 runs, 150 of them
  mismatch samples), startup 15, the rest 26. On the extracted core every analysis solves an
  operating point by gmin stepping (716 iterations, about 3 s; the direct solve fails even with 400
  iterations), and ngspice reads the models for about 2 s. Fixes: the zt bench reads 149.3 MHz alone
  (one analysis: the supplies come from the sources' values, not from an operating point of their
  own), and the wideband figures (peak_db, f_3db_mhz, feedthrough_loop, coupling_allowed_af) move to
  a new bench, sweep, run once a corner, whose one sweep of 100 points a decade starts at 1.0329 MHz
  so that a point falls on 149.3 MHz (the 216th); the kick's pulses come at 20 ns in place of 100 ns,
  its first run at steps of at most 50 ps (40 a cycle of the booster's 570 MHz loop) in place of 20 ps,
  its second (the late windows, for the servos' slow modes, 43 MHz at most) at 500 ps in place of 100
  ps; the start-up transient at 100 ns steps in place of 40 ns. At tt: zt 112.90 dBOhm and -10.89 deg
  unchanged; peak 0.50 dB and feedthrough 2.28 unchanged in the sweep (at 50 points a decade the
  feedthrough read 2.21, a coarser sampling of its maximum, so 100 stay); kick ring ratio 2.95e-5
  (2.96e-5 before), late ratio 8.7e-8, trend 0.12 (0.06 before; both windows at the numerical floor);
  settle 4.67 us (4.74 before). `signoff sim signoff/tia.toml zt sweep kick startup --corner tt
  --samples 0` on the working tree after commit f806158. Run S6 (`.ci/run` on a fresh clone of commit
  a681504, 2026-12-23 18:16-18:29 UTC, exit 0, SIGNOFF OPEN) then took 73.7 core-minutes: kick 22
  min of summed run time (263 s a run), zt 17.5 (6.8 s a run), start-up 8.5, loops 7.1, preamp 5.9,
  noise 4.7. Then: the pre-amp bench's own noise point, which alone kept it on Sparse 1.3 (70 s a run;
  the planted booster fault runs it five times more), is dropped (the noise row is the noise bench's)
  and the bench runs on KLU (2.5 s at tt, the same Zin and pole); the kick's first run stops 180 ns
  after the pulse (the ring is read 100 ns after the peak).

- **With the routed logic (its 43 port buffers) two operating points stopped solving** (run S7, `.ci/run`
  on a fresh clone of commit f583f83, 2026-12-23 18:38-19:20 UTC, verdict ERROR): the noise bench at
  ss_cold_highrc, on Sparse 1.3, fell back to a transient operating point and ran past the sign-off's
  30-minute time-out, and one mismatch sample of zt (ss_cold_highrc sample 18) failed every method
  at reltol 1e-4 (gmin steps 40, source steps 40, itl1 1000 did not help; reltol 1e-3 solved it, to
  114.61 dBOhm). Fixes: the noise bench is a command bench of two decks, the operating point on KLU
  and the .noise on Sparse started there by .nodeset, as the model bench's (13 s a corner in place of
  57 s; 12.17 pA/rtHz at ss_cold_highrc, as before); the zt deck solves its operating point at
  reltol 1e-3, ngspice's default.

- **Run S8 (`.ci/run` on a fresh clone of commit 143930a, 2026-12-23 19:17-19:32 UTC, exit 0) took
  83.0 core-minutes**, over the 60 of the plan, with the model bench and its fault (ten runs), the
  logic and the flow added, and the routed logic in every deck: open, in the pending list. Next
  candidates: the operating point itself (716 gmin-stepping iterations of 3 ms each; a direct solve
  fails), which every one of zt's 155 runs pays, and the kick's second transient.

- **Runs S9 and S10 took 97.8 and 104.2 core-minutes** (S10: `.ci/run` on a fresh clone of commit
  f6d798f, 2026-12-23 20:17-20:36 UTC, exit 0). From the run folders' times (summed wall seconds of
  runs that share eight cores, so each about 1.9 times its time alone): zt 24.5 min (155 runs, 9.5 s
  each), kick 22.6 (270 s a corner), startup 11.2, the model bench 9.1 and its planted fault 9.2
  more, loops 9.0, headroom 4.2, testmode 3.2, rin 2.7, power 1.9. Measured alone at tt on that
  build: a zt run is 5.0 s of CPU, of it 1.9 s reading the netlist and 3.1 s the operating point (624
  gmin-stepping iterations at 4.3 ms, 2.7 s of it loading the devices); kick 162 s (9,124 time
  points at up to 50 ps and 500 ps, 18,482 iterations). Causes and fixes:
  - *The routed logic was two thirds of the transistors simulated.* tia_ctrl's 94 cells held 414
    of the 637 MOS devices of tia_top, 172 of them in the 43 buffers that ORFS's buffer_ports puts on
    every port; every analysis of every bench loads them. The ports need no buffers (inputs from
    register outputs, outputs static levels on 10-50 fF of gate): the flow now runs with
    DONT_BUFFER_PORTS = 1. Synthesis then keeps its own buffers on the five outputs that equal an
    input or another output (CTH[7] = TC[3], FTH[7] = TF[3], NRMB = TST = TEST, TSTB = NRM), which
    timing-driven placement would remove first (they then became bare wires between pins, which
    flow/vlog2spice.py refuses); placement is no longer timing-driven (GPL_TIMING_DRIVEN = 0), which
    a 58-cell block with a 10 ns budget does not need. 58 cells, 270 transistors. Flow (`signoff sim
    signoff/tia.toml flow logic zt --corner tt --samples 0` on the working tree, 2026-12-23): DRC 0,
    KLayout local 0, slack 0.191 ns slow and 0.080 ns fast (hold, the shortest paths now unbuffered;
    0.376 and 0.159 before); logic bench 0 failures, 0 unknowns. At tt zt 112.9002 dBOhm and
    -10.894 deg (112.8992, -10.905 before), test_error_db -0.1048 (-0.1039), rin 98.02 Ohm, peak
    0.498 dB, feedthrough 2.272 (2.269), noise 13.342 pA/rtHz (13.342). Side by side with the old
    build on the same machine, a zt run took about a fifth less CPU. A first cut with no synthesis
    buffers either wired TST and NRMB straight to the TEST pin; Z_T at tt then read 0.33 dB lower and
    0.9 deg earlier, because the ideal source that drives the bench's TEST pin then held the
    test-path switches' gates: every output keeps a driver of its own.
  - *The kick bench stored every node and stepped finely.* It now keeps v(ELOUT) alone, runs its
    first transient to 130 ns (a peak later than 30 ns leaves no figure) at steps of at most 100 ps,
    and its second at 1 ns (23 a cycle of the servos' 43 MHz); 3,940 time points in place of 9,124.
    At tt on the old build: ring_ratio 2.944e-5 (2.951e-5), kick_late_ratio 1.07e-7 (8.6e-8, both
    windows at the numerical floor), kick_trend 0.1161 (0.1162).
  - *The startup and power benches parsed the netlist twice for each transient.* Each set the ramp
    with alterparam and reset (a whole parse) before its operating point and again before its
    transient. An operating point takes a source's DC value and a transient its pwl, so the ramp
    stays on throughout, and the start-up bench sets each code on the code pins' sources with alter:
    one parse a run. The start-up transient runs to 60 us (a node that never settles prints 60, over
    the row's 50; the drift window is 40-60 us) at steps of at most 200 ns, the power transient at
    200 ns in place of 20 ns. At tt on the old build: settle 4.49, 4.52, 4.66 us at codes 0000,
    1000, 1111 (4.53, 4.61, 4.71 before; the 200 ns steps move a settle time by less than 0.1 us);
    power 7.995 mW, change 0 % (the same). Power, startup and kick together took 121 s of CPU at tt
    (`signoff sim signoff/tia.toml power startup kick --corner tt --samples 0 -j 3`); before, kick
    alone took 162 s and startup 109 s (power was not timed alone).

- **The startup bench's transient stopped at ss_cold_highrc, code 1111** (`signoff run signoff/tia.toml
  -j 4` on the working tree after commit 519b47f: "Transient op failed, timestep too small" after dynamic
  gmin, true gmin and source stepping failed), with tia_alc and the crossing repairs in place; the `op`
  just before it, at the same code, had solved. Cause: ngspice solved a second operating point for the
  transient at the supplies' DC values and then started the ramp from 0 V, a power cycle rather than a
  power-up. Fix: `tran ... uic`, a start from rest with the supplies at 0 V, which is the power-up the
  row means; no failure at that corner afterwards (`signoff sim signoff/tia.toml startup --corner
  ss_cold_highrc`).
- **The sweep bench's 149.3 MHz point was not on its grid.** Its one sweep was started at 1.0329 MHz
  so that the 216th point of 100 a decade would fall on 149.3 MHz (above, run S5), but ngspice 45
  spreads a decade sweep's points evenly from start to stop: 399 points from 1.0329 MHz to 10 GHz,
  the 216th at 150.41 MHz, and `meas ... at=149.3e6` interpolated. Found while cutting the other
  benches' CPU, on reading each sweep's frequencies. Fix: both ends on the grid through 149.3 MHz,
  0.98642 MHz to 10.094 GHz (402 points, index 218 within 1e-6 Hz of 149.3 MHz), and the maxima taken
  from 1 MHz to 10 GHz alone. At tt (`signoff sim signoff/tia.toml sweep --corner tt --samples 0`,
  2026-12-23): peak 0.495 dB, f_3db 529.7 MHz, feedthrough 2.307 (0.498, 534.7 and 2.272 on the old
  grid; f_3db and the feedthrough's maximum are read on grid points 2.3 % apart).
- **The other benches solved operating points that they did not use, and parsed the netlist more
  than once** (user seconds at tt, old deck and new side by side on the build of commit f6d798f;
  every printed figure the same at tt and at one or two more corners each, to 1e-6 or better):
  - loops, 78.5 to 34.1 s (ss_cold_highrc 108 to 41): ten ngspice processes, each parsing the netlist
    (3 s) and solving its operating point by gmin stepping (3-4 s). All five probes now sit in one
    netlist (0 V and 0 A while their AC is zero); one deck writes every node's operating point, and
    one AC deck starts from it by .nodeset (6 iterations in place of about 600) and runs the ten
    analyses, setting each injection with alter. KLU takes node sets on every node but the two supply
    nodes that a source holds, vdda_b and vddo_b (the model bench's finding, Model).
  - headroom, 77.4 to 48.0 s: each code set by alterparam and reset (a whole parse), and the supplies
    read from an operating point of their own. The codes are now set with alter on the code pins'
    sources, and the supplies come from the sources' values: 3 operating points and 1 parse in
    place of 4 and 4.
  - rin, 40.9 to 37.4 s: the operating point read only for the supplies is dropped. Its 149.3 MHz
    point stays an analysis of its own: no sweep of 100 a decade holds it and the 1 MHz-based grid on
    which rin_min is read.
  - testmode, 32.7 to 19.2 s: the supplies' operating point is dropped, and the +5, 0 and -5 uA
    operating points of the DC sense of Rt are one DC sweep, each point started from the one before.
  - preamp, deck 2.5 to 1.7 s; coupling, deck 0.8 to 0.7 s: the explicit `op` repeated the one that
    the AC analysis solves; `option keepopinfo` keeps that one, and the DC values are read from it.
  - noise is left as it was (two parses, a KLU operating point, a Sparse .noise started from it):
    ngspice refuses .noise on KLU, and two noise points in place of three saved nothing.
  - `option noopiter` (skip the direct solve that always fails) gave the same operating point in
    528 iterations in place of 629, 4 % of headroom's time; not taken.

- **Runs S11 and S12: the sign-off in 49.3 and 46.9 core-minutes.** S11 (`.ci/run` on a fresh clone of
  commit 271d04b, 2026-12-23 22:24-22:34 UTC, 10.1 min wall, user 49.3 core-minutes) held every
  change above; it failed on the planted fault preamp_load_half, which stopped the model bench (Model,
  "The planted fault preamp_load_half ..."). S12 (`.ci/run` on a fresh clone of commit 8a11c87,
  22:38-22:48 UTC, exit 0, 9.4 min wall, user 46.9 and system 1.3 core-minutes): core SIGNOFF PASS,
  tia SIGNOFF OPEN with 29 of 33 rows met (the four misses pending, as before), faults 3 of 3. Its
  spec check took 314 s of wall time in place of about 900 in run S10. Against run S8 (the README's
  table before this one), the rows moved little: the feedthrough 2.86 to 2.84 (the sweep's grid), the
  least Re{Zin} from 1 MHz to 10 GHz 7.70 to 7.86 Ohm, the settle time 6.62 to 6.58 us, the crossing's
  least Re{Zin} -5.00 to -4.64 Ohm; Z_T, its mismatch samples, noise, margins and headroom as they were
  (README, Results, now from run S12).

## Crossings

`make crossings CROSS_JOBS=4` on commit 8481e88 (2026-12-23, 16:08-16:22 UTC, 14.4 min wall, 32.3
core-min; the drawn core extracted, the other leaves with their wire loads): the benches preamp, zt,
rin, headroom, testmode, loops and startup at eight cases the locked corners leave out, each a locked
corner with its temperature and both supplies set. Every bench printed both supplies, and every case
ran to its end. Figures (zt dBOhm and deg at 149.3 MHz; Re{Zin} and its least value over 1 MHz-10
GHz in Ohm; test conversion dB; least loop margin deg; settle us; headroom mV; pre-amp Zin Ohm):

| Case | Corner, temp, VDDA/VDDO | zt | phase | rin | least rin | test | pm | settle | headroom | pre-amp Zin |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | ff_cold_lowrc, 85 C, 1.08/1.08 | 107.61 | -1.5 | 87.0 | 16.2 | -0.11 | 64.1 | 3.9 | **10.6** | 40.9 |
| ss_cold_high | ss_cold_highrc, -40 C, 1.32/1.32 | 117.56 | -19.6 | 123.1 | **-4.65** (794 MHz) | -0.10 | 62.7 | 5.7 | 93.0 | 30.7 |
| tt_cold | tt, -40 C, 1.2/1.2 | 113.54 | -10.3 | 105.4 | 13.0 | -0.12 | 66.6 | 4.9 | 90.0 | 33.3 |
| tt_hot | tt, 85 C, 1.2/1.2 | 111.65 | -11.8 | 93.7 | 16.2 | -0.09 | 59.4 | 4.7 | 63.2 | 38.1 |
| ff_wcs_hot | ff_cold_highrc, 85 C, 1.32/1.32 | 114.35 | -18.6 | 97.9 | 15.7 | -0.10 | 64.0 | 4.9 | **8.3** | 38.1 |
| ss_bcs_cold | ss_hot_lowrc, -40 C, 1.08/1.08 | 109.51 | -2.0 | 107.5 | 19.5 | -0.12 | 66.5 | 4.7 | 72.2 | 37.7 |
| tt_vdda_low | tt, 27 C, 1.08/1.32 | 112.22 | -11.3 | 104.8 | 18.0 | -0.10 | 66.1 | 5.2 | 81.6 | 37.7 |
| tt_vddo_low | tt, 27 C, 1.32/1.08 | 112.97 | -10.1 | 93.2 | 16.6 | -0.10 | 55.6 | 4.4 | 100.7 | 32.9 |

Every binding row held at every case (zt at least 107.61 dBOhm, phase within -19.65 deg, Re{Zin}
at most 123 Ohm, test conversion within 0.12 dB, loops at least 55.6 deg, settled by 5.7 us); the
feedthrough row missed everywhere, as at the locked corners (1.35-3.66). Three project rows missed,
each kept as a row at its crossing in signoff/tia.toml and listed in the pending list:
- **Headroom at ff, 85 C, 1.08 V (headroom_ff_hot_low): 10.6 mV**, the cascode MC at code 1111 (M5
  27 mV). Cause: VCAS is set by MNC over the triode MT4 so that D4 follows M3's Vds (the mirror's
  ratio), and at low supply and high current V1 sits low; M4 keeps 321 mV there, so VCAS could give
  up about 80 mV, but that moves D4 away from AIN and the mirror's ratio (and Z_T at ss_hot_lowrc,
  0.66 dB over its floor under mismatch) with it. Not attempted then; met since by a
  narrower MT4 drop (Attempts at missed limits).
- **Headroom at ff with wcs passives, 85 C, 1.32 V (headroom_ff_hot_high): 8.3 mV**, the booster's
  load M5 at code 1111. First attempt (recorded): M5, its unit MNB and the stack's sink MNS from 4/2
  to 8/2 um (same ratios, Vdsat down by about 1/sqrt 2), in the schematic and the core alike (LVS
  matched): 100.9 mV at this crossing, but 36.5 mV at ss_hot_lowrc (M2 at code 1111, from 53.2) and
  a mirror pole still met (1133 MHz): at the wider MNS, VB2 no longer sits where the booster's M2
  needs it at the slow hot corner. With MNS kept at 4/2 instead, every corner went negative
  (-27 to -8 mV) and the mirror pole fell to 847 MHz. Both reverted (`signoff sim signoff/tia.toml
  headroom preamp --corner ...` on the working tree after commit 8481e88). Met since by a second attempt
  (Attempts at missed limits).
- **Least Re{Zin} at ss with wcs passives, -40 C, 1.32 V (rin_positive_ss_cold_high): -4.65 Ohm at
  794 MHz.** At the locked ss_cold_highrc (1.08 V) it is 9.6 Ohm. The booster's regulation is
  fastest there (its loop gain 41.9 at DC), and the input's reactance is C0's; the pre-amp alone keeps
  4.1 Ohm. Not attempted, and no bench has looked for an oscillation through it: a series
  resonance at 794 MHz with C0's 200 fF would need about 200 nH, far above a bond wire's, but the
  finding stands until a bench shows it harmless. Met since by the over-damped VDDA decoupling, and the loop with C0 and
  a bond wire ruled out (Attempts at missed limits).

### The phase at slow, hot MOS with wcs passives (rows zt_phase_ss_wcs_hot_low, zt_phase_ss_wcs_hot_high)

**The finding.** The locked corners pair slow, hot MOS with bcs passives only, and the crossings above
ran wcs passives hot with ff MOS alone. At ss_cold_highrc moved to 85 C (ss MOS, rppd and cmim wcs)
the phase row missed: -22.30 deg at VDDA = VDDO = 1.08 V and -22.79 deg at 1.32 V (112.09 and 115.18
dBOhm; `signoff sim signoff/tia.toml zt --samples 0` on commit 966a641 with the two rows added),
-23.52 deg at the split 1.08/1.32 V. A copy of the zt deck that prints V1, V2, the buffer's gate G and
AOUT (a scratch deck, not a project bench) gives each stage's phase at 149.3 MHz:

| Case | pre-amp V1/I | Cherry-Hooper V2/V1 | gate G/V2 | buffer AOUT/G | TG_out | Z_T |
|---|---|---|---|---|---|---|
| ss_hot_lowrc (bcs) | 180 - 30.1 | -10.9 | +35.9 | -180 - 5.5 | -1.2 | -11.86 deg, 108.46 dBOhm |
| ss, wcs, 85 C, 1.08 V | 180 - 34.2 | -14.6 | +34.3 | -180 - 6.4 | -1.3 | -22.30 deg, 112.09 dBOhm |
| the same, mended | 180 - 33.9 | -10.8 | +34.3 | -180 - 6.4 | -1.3 | -18.20 deg, 111.80 dBOhm |

From bcs to wcs passives the pre-amp's V1 pole (R1 x C_V1) and the Cherry-Hooper's load lag 7.8 deg
more, and the gate's lead, a high-pass of C2 (cmim) into MRH, shrinks by 1.6 deg: an rppd x cmim
high-pass loses lead whenever R or C grows, and MRH grows hot. MRH's premise, that the hot corners
have phase to spare, holds with bcs passives only.

**A second bound at tt.** In the start state Re{Z_T}/Rtot at Rx 400 kOhm was 1.0095 at tt (alc bench):
a change that cost Re{Z_T} at tt more than 0.08 dB would stop the 400 kOhm start there, and with it the
rows alc_compression_400k and alc_overshoot_400k, met at tt.

**Measured on scratch edits** (zt at the five corners and six crossings through `signoff sim`, the
leaves' generated netlists or the extraction edited in a copy of the tree; figures at ss, wcs, 85 C,
1.08 V against tt's Re{Z_T}):

| Change | phase there | tt Re{Z_T} | ss_hot_lowrc | note |
|---|---|---|---|---|
| MRH 0.92 -> 1.0 um | +1.43 deg | -0.28 dB | -0.29 dB | 1.2 um: -17.7 deg for -1.0 dB at tt |
| C2 14 -> 13 um | +2.78 | -0.53 | -0.59 | |
| CS 96 -> 86 um; 120 um | +0.79; -2.7 | -0.5; +0.8 | -0.51; +0.90 | CS sits at its lead's maximum |
| RL 12 -> 14 um | -0.61 | +0.18 | +0.23 | |
| CGF 57 -> 30 um (GF no AC ground) | -3.0 | -0.55 | -0.36 | the spread 19 deg (24 before), at less lead |
| MRH 0.6 um beside 16 um of rppd | +1.08 | -0.13 | -0.69 | the lead moves to bcs |
| M1 24 -> 20 um | +4.9 | -0.51 | -2.06 | |
| CF 24 x 24 -> 20 x 20 um (core) | +1.66 | -0.16 | -0.27 | |
| IPA1 1.1 x I_M (pre-amp's M1) | +1.37 | -0.02 | -0.09 | M1 43 mV at code 1111; an operating point failed at ss_cold_highrc |
| ICH1 1.2 x I_M (Cherry-Hooper) | +1.38 | +0.46 | +0.12 | 1.33 x: MP1 27 mV at code 1111 |

Every re-centring of the buffer's lead trades about 0.2 dB at tt a degree, which the 400 kOhm bound
does not allow. A faster Cherry-Hooper buys lead and gain together, bounded by its MP1's headroom at
code 1111; a smaller CF takes less of the tee's RZ x CF lag and less of its spread with the passives.

**Adopted (attempt 1, met):** ICH1 at 1.2 x I_M (tia_bias: MO_ICH1 36 fingers, MOC_ICH1 24), the
Cherry-Hooper's sub-stages at 1.44 mA (gm 11.2-14.2 mS); CF at 24 x 12 um (about 0.44 pF), in the
schematic and the drawn core (extraction matched, area unchanged). The Cherry-Hooper's phase spread
from bcs to wcs passives at ss, 85 C falls from 3.7 to 2.1 deg. MRH, C2 and the rest of the buffer stay.
Figures of run S19 (Runs, below): phase at the crossing -18.20 deg (1.08 V) and -18.10 deg (1.32 V); the split
supplies there -19.34 (VDDA 1.08, VDDO 1.32) and -16.79 deg (1.32/1.08; `signoff sim ... zt` on the
working tree after 3c27321, the split cases not kept as rows); the five corners -14.54 to +5.16 deg,
Z_T 108.01 dBOhm at ss_hot_lowrc (mismatch 107.34 least), headroom 53.2 mV (MP1 of the Cherry-Hooper
55.9 mV at ss_hot_lowrc, code 1111), Re{Zin} 129.5 Ohm at most, Re{Z_T}/Rtot at 400 kOhm at tt 1.0048.

**Two things it moved.**
- The testmode bench's DC sense then failed every method (gmin and source stepping, the transient op)
  at ss_cold_highrc in run S17 (`.ci/run` on a fresh clone of 3c27321, 21:42-21:58 UTC, exit 2, the
  only error). The circuit's DC is the one that the edited older extraction solved; the new
  extraction orders its nodes otherwise. The deck now solves its operating points at reltol 1e-3, as
  the zt deck does; at the four other corners both settings print Rt,DC and the conversion to every
  digit (`signoff sim signoff/tia.toml testmode`, five corners, before and after).
- The envelope loop's crossover at Rx 400 kOhm at ff_cold_highrc rose from 4.75 to 5.01 kHz (run S17),
  over the rows' top of 5 kHz: dRe{Z_T}/dVCTL at the 400 kOhm equilibrium went from -1414 to -1494
  kOhm/V. CF/(CF + CI) went from 0.55 to 0.5, CF = CI = 3.22 pF with the sum kept (and with it the fast
  attack's zero): 4.82 kHz at 0.52, 4.70 at 0.5 (`signoff sim signoff/tia.toml alc`, five corners).

**Runs.** S17: `.ci/run` on a fresh clone of commit 3c27321 (2026-12-24 21:42-21:58 UTC, exit 2),
the testmode failure above its only error. S18, on commit 611a4b1, was stopped by hand before its end
once S17's alc figures showed the crossover over 5 kHz; no figure is taken from it. S19: `.ci/run` on a
fresh clone of commit 4b89de1 with an empty HOME (22:22-22:40 UTC, exit 0): SIGNOFF PASS for the core,
SIGNOFF OPEN for the IP with the six rows of the pending list as its only misses, the five planted
faults of the IP caught; 17.4 min wall, 67.7 core-minutes of user time. `make oscillate` on commit
4b89de1 (22:23-22:38 UTC, 14.3 CPU-minutes): loop-gain error -0.159, -0.083 against the envelope model,
+11.1 ppm against the model's +14.4 ppm (README, Results). S19's 67.7 core-minutes are over the 60
of the plan; it shared a two-core machine with `make oscillate`. On the next machine (8 cores seen by
nproc) two runs, one after the other: S20, `.ci/run` on a fresh clone of commit 966a641, the tree
before the rows and the mend (2026-12-24 23:18-23:32 UTC, exit 0, 13.8 min wall, 52.8 core-minutes of
user time, 1.7 of system time; verdicts as in run S13), and S21, `.ci/run` on a fresh clone of commit
92803f6 (23:39-23:53 UTC, exit 0, 14.2 min wall, 55.6 and 1.8 core-minutes; the same verdicts and
figures as S19, the datasheet generated from its folder).

**CPU.** The two rows add two zt runs at one point each, about 3 s of CPU together. S21 against S20:
+165 s (+2.8 core-minutes) of user time in all. The two benches that print their CPU: alc 370.8 s for
the five corners against 341.5 (61.5-82.2 s a corner against 58.9-76.8), most of it in its run of
tia_alc alone (alcblk 16.0-26.2 s against 15.6-17.2; tia_alc's CF and CI changed), and model 146.9 s
against 126.9; the planted fault's alc runs 370 s against 375. The other benches print no CPU of their
own, and the rest of the difference was not split among them.

## Attempts at missed limits

### Feedthrough loop with 2 fF (project row feedthrough, at most 0.5)

The second review of the plan (case 1, below) shows the row out of reach for any minimum-phase chain
of 106 dBOhm or more: |Z_T| * f keeps rising above 149.3 MHz until the phase nears -90 deg. The
figure as the design moved (zt bench, five corners): first whole chain 0.12-18.5 with up to 22 dB of
peaking; Cherry-Hooper second pass 1.96-43; third pass 1.3-3.1; run S2 1.63-3.20.

- **Attempt 1: the chain as designed** (run S2, the buffer's high-pass lead and the Cherry-Hooper's
  servo): 1.63-3.20 over the five corners, worst at ss_cold_highrc. With the wire loads of the routes
  in tia_top: 1.56-3.01 (zt bench, five corners, commit 5ff1407).
- **Attempt 2: the output pole lowered, the lead re-centred.** A cmim of 17 x 17 um (about 0.43 pF) on
  AOUT puts the buffer's output pole below 500 MHz, and RH at 5 um instead of 7 um moves the
  high-pass lead up to hold the phase (a scratch copy at commit 5ff1407, zt bench, five corners):
  0.91-1.75 (tt 1.43), but Z_T 104.84 dBOhm at ss_hot_lowrc (below the 106 floor) and -22.8 deg at
  ss_cold_highrc (outside +-20). At tt alone, 0.15-0.43 pF on AOUT gave 2.15-1.59, and RH 4 um with
  0.73 pF gave 1.06 at 108.2 dBOhm. The figure falls about as fast as Z_T: not taken.
- **Attempt 3: a second-order upper skirt.** A second pole at X (a 7 x 7 um cmim, about 75 fF) with
  0.15 pF on AOUT and RH at 5 um (same scratch copy, five corners): 1.13-2.18 (tt 1.83), Z_T 105.54
  dBOhm at ss_hot_lowrc (below the floor); the pole pair's phase lag has to be bought back by the same
  lead, which costs the same gain. Not taken.

After the third attempt the row stays printed as unmet with its best figure in the design (attempt 1,
worst 3.01 at ss_cold_highrc with the wire loads) and stands in the pending list. What the
integration needs instead is printed: zt.coupling_allowed_af, the ELOUT-ELIN coupling that gives
that loop a gain of 0.5 at each corner (about 330-640 aF over the corners).

### A start state that starts the fitted resonator (project row startup_margin_400k_all, at least 1.3)

The model's start-up margin with Rx 400 kOhm needs |Z_T| of about 1.3 x 400.6 kOhm, 114.3 dBOhm, at every
corner in the start state; run S12 gave 107.4 dBOhm at ss_hot_lowrc (margin 0.58) while the phase row at
ss_cold_highrc had one degree left. Every attempt keeps every locked row at the five corners; figures
from `signoff sim signoff/tia.toml zt --corner tt,ss_hot_lowrc,ss_cold_highrc,ff_cold_highrc,ff_cold_lowrc
--samples 0` on the working tree after commit 01bce24 (the gain control in place, VCTL at VSSO), each a
scratch edit of the buffer's generated netlist unless taken. The starting point there: ss_hot_lowrc
107.28 dBOhm, ss_cold_highrc -19.67 deg.

- **Attempt 1: a larger load.** RL from 12 to 24 um (6.3 kOhm): ss_hot_lowrc 108.14 dBOhm (+0.86 dB) but
  ss_cold_highrc -22.14 deg. Re-centred with more lead (RH 4.5 um): -17.47 deg, and 106.78 dBOhm at
  ss_hot_lowrc, 0.5 dB below the start. The buffer's output resistance is mostly its devices' gds (M1
  0.62 mS, MP1 0.31 mS, RL 0.32 mS at tt), and its pole (about 350 fF at AOUT) moves down as it rises:
  gain bought at the output pole is paid back, decibel for decibel, by the lead that re-centres it. Not
  taken.
- **Attempt 2: longer channels for less gds.** M1 and its replica at L 0.2 um, MP1, MPR1 and MPB at
  0.45 um: ss_hot_lowrc 106.95 dBOhm and ss_cold_highrc -23.90 deg, both worse (more gate and drain
  capacitance at G and AOUT). Not taken.
- **Attempt 3: a lead that follows the lags (taken).** The corners' phases spread by 19 deg (ss_cold_highrc
  -19.7 deg, ff_cold_lowrc -0.7): the rppd x cmim lead of the buffer's gate falls where R and C are high,
  exactly where the lags grow (review R6), and the cold corners lag most. MRH, a triode PMOS (0.88/0.13 um,
  gate on VSSO) in place of the rppd RH, has a resistance that follows mobility: low when cold (more lead
  where the chain lags most), high when hot (more gain at ss_hot_lowrc, which has phase to spare; with bcs passives only, as the
  crossing at ss, wcs, 85 C showed later: Crossings, The phase at slow, hot MOS with wcs passives). At
  W 1 um: ss_hot_lowrc 108.35 dBOhm at -9.8 deg, ss_cold_highrc -17.01 deg; at 0.8 um: 109.07 dBOhm but
  -20.80 deg; at 0.88 um (taken, commit 3136497): tt 112.88 dBOhm -12.17 deg, ss_hot_lowrc 108.78 -12.26,
  ss_cold_highrc 114.20 -19.19, ff_cold_highrc 114.76 -10.95, ff_cold_lowrc 111.11 +1.26: +1.5 dB at the
  weakest corner and 0.5 deg more margin at the worst phase. The other rows at the five corners (sweep,
  rin, noise, testmode, headroom, loops, kick; `signoff sim ... -j 4 --out build/s_mrh`) all hold: peaking
  0.84 dB at most, least Re{Zin} 11.5 ohm, noise 13.9 pA/rtHz at most, test error -0.16 to -0.09 dB,
  headroom 53.2 mV, ring ratio 1.5e-4; and 50 mismatch samples each at ss_hot_lowrc and ss_cold_highrc
  give 107.67 dBOhm at least (sample 47), 1.67 dB over the floor where run S12 had 0.02.

With the crossing rows' repairs merged (the pre-amp's M5, MNB, MNS and MT4, the VDDA decoupling; Attempts
at missed limits, above) the phase at ss_cold_highrc fell to -19.66 deg, and MRH went to 0.92 um: tt
112.33 dBOhm -11.80 deg, ss_hot_lowrc 108.46 -11.92, ss_cold_highrc 113.73 -18.90, ff_cold_highrc 114.10
-10.53, ff_cold_lowrc 110.41 +1.79 (zt, five corners, the merged tree after commit 4b2d149).

After three attempts the row stays unmet: 108.46 dBOhm at ss_hot_lowrc against about 114.3 (a margin of
about 0.69 with Rx 400 kOhm; the model bench prints the figure). Analysis: the chain's phase at
ss_cold_highrc sets how much lead the buffer's gate must buy, and that lead costs about 5 dB at 149.3 MHz;
a further 5.5 dB at ss_hot_lowrc needs the slow, cold corner's lag itself to fall (the core's drawn
wiring on X and V1, design notes, Drawn core), not the buffer's trade of gain against its own pole.

### Headroom at ff, cap and res bcs, 85 C, 1.08 V (project row headroom_ff_hot_low, at least 50 mV)

The least margin is the cascode MC at code 1111 (10.55 mV on commit 078cfcb; 22.40 mV after the
second attempt at headroom_ff_hot_high, below, which raised V1 by a few mV). MC's Vds is V1 - D4, with
V1 held near VR (AIN's rest, VDDA less MT1's drop) by the V1 servo and D4 = VCAS - Vgs(MC) set by
MT4's triode drop. An operating point at the crossing (scratch, commit 078cfcb) reads, at codes 0000
and 1111: VR 0.798 / 0.735 V, V1 0.839 / 0.690 V, D4 0.479 / 0.509 V, MC's Vdsat 0.158 / 0.170 V.
MC's Vdsat barely moves with its current (weak inversion), so a wider MC does not help. V1 misses VR
by +41 / -45 mV: the servo's pair must carry 37 % of its tail at code 0000 and 61 % at 1111, since
MT1's drop, and so R1's current, grows more slowly than I_M (0.281 -> 0.343 V for 2.05 times the
current) while I4 grows as I_M, and its gm (0.26 mS a side) turns that into an offset. With V1 = VR the margin would be 56 mV. A stronger servo cannot fix
it alone: the offset at ss_hot_lowrc, mid code (-9.7 mV on commit 078cfcb, +0.2 mV on 0888ceb) is
where Z_T is least, and widening the pair costs V1's phase. Scratch copies of the extraction on
commit 0888ceb (zt at ss_hot_lowrc, ss_cold_highrc and tt, headroom at the crossing): the pair 2x
wide +5.6 mV, -0.01 dB, -0.26 deg at ss_cold_highrc; 4x wide +9.2 mV, -20.49 deg (outside the
limit); MT4 0.53 / 0.56 / 0.65 / 0.7 um wide (from 0.5) +4.9 / +9.9 / +25.6 / +34.7 mV for -0.02 /
-0.04 / -0.10 / -0.13 dB at ss_hot_lowrc and no phase cost. Crossings, above, named the
same lever: VCAS can give up about 80 mV (M4 keeps 321 mV).

- **Attempt 1 (taken): MT4 from 0.5/1 to 0.7/1 um,** D4 lower, in the schematic and the
  core (LVS matched in `make layout`). The crossing (`signoff sim signoff/tia.toml headroom --corner
  ff_cold_lowrc --at temp=85 --at vdd=1.08 --at vddo=1.08 --samples 0`, on the change after commit
  0888ceb): 22.40 -> 57.12 mV (MC at code 1111). The five locked corners (the nine benches,
  `--samples 0`, on commit 0888ceb and on the change): Z_T 112.86 / 107.36 / 114.36 / 116.45 / 111.62
  -> 112.54 / 107.22 / 114.12 / 116.10 / 111.24 dBOhm (tt, ss_hot_lowrc, ss_cold_highrc,
  ff_cold_highrc, ff_cold_lowrc: M4 at a lower Vds copies M3 less, and V1 - VR at ss_hot_lowrc rises
  from +0.2 to +6.7 mV, so MC carries less); the phase 0.04-0.18 deg less lag (-19.44 -> -19.40 deg
  at ss_cold_highrc); Re{Zin} at 149.3 MHz 0.7-3.4 Ohm lower; peaking 0.44 -> 0.33 dB at tt; the
  feedthrough loop 2.815 -> 2.679 at ff_cold_highrc; loops +0.2 to +0.8 deg; noise +0.01 to +0.03
  pA/rtHz; headroom at the locked corners unchanged (least 53.2 mV). Mismatch (`signoff sim
  signoff/tia.toml zt --corner ss_hot_lowrc,ss_cold_highrc --samples 50`; no device added, so the
  same draws as commit 0888ceb's 106.61-108.11): 106.47-107.98 dBOhm (sigma 0.363) at ss_hot_lowrc,
  113.56-114.95 at ss_cold_highrc, whose phase spans -21.29 to -17.25 deg over the samples (no row
  reads the phase under mismatch). The same run's other crossings: ff with wcs passives at 85 C,
  1.08 V 6.5 -> 40.8 mV, tt at 85 C, 1.08 V 50.8 -> 80.5 mV (not rows). The model on the change
  (`signoff sim signoff/tia.toml model --corner ss_hot_lowrc,tt --samples 0`): start-up margin 1.63
  at ss_hot_lowrc and 3.01 at tt (run S12, three commits before: 1.66 at ss_hot_lowrc), with Rx
  400 kOhm at tt 1.06 (S12: 1.10; the stretch row, printed only, asks 1.4). Taken: the row is met and no
  row is lost; the price is 0.13 dB of Z_T at ss_hot_lowrc (0.47 dB over the floor left in the
  mismatch run) and 0.32 dB at tt (the stretch row, printed only, 112.54 against 115).
- **Attempt 1, settled at 0.72 um.** At 0.7 um the startup bench failed at ss_cold_highrc (`signoff sim
  signoff/tia.toml kick startup power --corner tt,ss_hot_lowrc,ss_cold_highrc,ff_cold_highrc,ff_cold_lowrc
  --samples 0`, commit 4f865e8): the operating point at code 1111, after the code-1000 transient, did
  not converge (gmin and source stepping and the transient op failed: a check that cannot run is a
  failure). The same bench at that corner converged on commits aba72dc and 0888ceb (0.5 um), and on
  scratch copies at 0.68 and 0.72 um (settling 6.66 and 6.68 us); the headroom bench's own operating
  point at that corner and code converged at 0.7 um. So a solver edge, not a second state; 0.72 um
  taken (scratch: 0.68 um gave 53.4 mV, too close). On the change after commit 4f865e8, every bench
  at the five corners (the nine, and kick, startup, power and model, `--samples 0`): the crossing
  57.12 -> 60.87 mV; Z_T 112.51 / 107.21 / 114.10 / 116.07 / 111.21 dBOhm, phase -11.27 / -4.25 /
  -19.39 / -17.99 / -0.13 deg; settling 4.66 / 4.49 / 6.68 / 4.88 / 3.56 us; kick ring ratio at most
  1.34e-4 (ff_cold_lowrc), late ratio at most 2.0e-7, trend at most 0.27; power 7.97 mW at tt;
  start-up margin 1.63 at ss_hot_lowrc (Rx 400 kOhm 1.05 at tt); least loop margin 58.6 deg (tt);
  noise at most 14.00 pA/rtHz; peaking at most 1.02 dB; the feedthrough loop, unmet, 1.27-2.67.
  Mismatch (`signoff sim signoff/tia.toml zt --corner ss_hot_lowrc,ss_cold_highrc --samples 50`):
  106.46-107.96 dBOhm at ss_hot_lowrc, 113.53-114.93 at ss_cold_highrc. With --corner set, the
  crossing rows are also printed at the other corners with their temperature and supplies; one of
  those cases, ss with wcs passives at 85 C and 1.08 V, reads 35.4 mV, the buffer's MP1 at code 1111,
  the same on commit 078cfcb before any of these attempts (not a row; the buffer is outside this work).

### Headroom at ff, cap and res wcs, 85 C, 1.32 V (project row headroom_ff_hot_high, at least 50 mV)

The least margin is the booster's load M5 at every code (35.6 / 20.3 / 8.3 mV at codes 0000 / 1000 /
1111): its drain is G, Vgs of M3, lowest at fast and hot, while its Vdsat (a 2 um gate at 33 uA a
square at code 1111) is highest where mobility is lowest, about 0.43 V. So M5 needs a lower Vdsat:
more W/L at the same current. M5 is a 5:1 copy of the diode MNB, and MNB's gate NB also set MNS, the
sink of the VR stack (MT1, M2R, MNS). An operating point at ss_hot_lowrc (scratch, commit 078cfcb)
shows MNS in triode at every code there (VBR 0.30 / 0.25 / 0.22 V against a Vdsat of 0.33 / 0.38 /
0.42 V; 30 / 40 / 44 uA in place of 33 / 49 / 62 uA), which holds AIN 8 / 19 / 30 mV above VR and
gives M2 its headroom there (55 mV at code 1111, M1 61 mV): whatever changes NB moves AIN at
ss_hot_lowrc.

- **Attempt 1 (not taken): M5, MNB and MNS from 4/2 to 8/2 um** (design notes, Crossings; on the
  working tree after commit 8481e88): 100.9 mV at this crossing, but 36.5 mV at ss_hot_lowrc (M2 at
  code 1111, from 53.2), since MNS then saturates and AIN falls to VR; with MNS kept at 4/2 instead
  (its current halved by the lower NB) every corner went negative and the mirror pole fell to
  847 MHz. Reverted.
- **Attempt 2 (taken): M5 at 6/2 um with its own diode; MNS keeps its own.** M5 (5 units) and MNB from
  4/2 to 6/2 um (Vdsat down by about 1/sqrt(1.5)); MNS moves to a new diode MNBS (4/2 um, the old MNB)
  fed by a new MPNS (a 12/0.3 um PMOS unit from IB2, 50 uA at mid code), so NB and AIN stay as they
  were at ss_hot_lowrc. Schematic and layout (MNBS after MNS, MPNS after MPN, NBS on track 3 between
  NBF and VS, the MIM capacitors moved with the rows by 4.38 um); `signoff run signoff/core.toml
  --only drc,lvs`: DRC and LVS pass, 33,098 um2 (was 32,827). The crossing (`signoff sim
  signoff/tia.toml headroom --corner ff_cold_highrc --at temp=85 --at vdd=1.32 --at vddo=1.32
  --samples 0`, on the change): 8.33 -> 66.88 mV (M5 at code 1111; next MC, 103 mV). The five
  locked corners (the nine benches, `--samples 0`, on commit aba72dc and on the change): headroom's
  least 53.2 mV unchanged (ss_hot_lowrc, the buffer's MP1; M2 61, M1 59 mV there); Z_T 107.38 ->
  107.36 dBOhm at ss_hot_lowrc and 112.90 -> 112.86 at tt; the phase 0.4-0.5 deg more lag at every
  corner (-18.96 -> -19.44 deg at ss_cold_highrc, the limit -20), from M5's drain on G: the mirror
  pole 1191 -> 1152 MHz and the pre-amp's Zin 42.4 -> 44.0 Ohm (ss_hot_lowrc); Re{Zin} at 149.3 MHz
  +1.4 to +1.7 Ohm (131.4 at ss_cold_highrc); noise +0.07 to +0.11 pA/rtHz (13.99 at ss_hot_lowrc);
  peaking 0.51 -> 0.44 dB at tt, the feedthrough loop 2.851 -> 2.815 at ff_cold_highrc, the coupling
  51.8 -> 49.5 aF and the booster's margin +0.5 deg at every corner; V1 - VR at ss_hot_lowrc -9.7 ->
  +0.2 mV (G 3.8 mV lower, likely M5 copying MNB a little higher at the lower NB; not checked). Mismatch (`signoff sim
  signoff/tia.toml zt --corner ss_hot_lowrc --samples 50`): 106.61-108.11 dBOhm, sigma 0.361 dB (the
  two new devices reorder the draws, so these are not run S12's samples, whose least was 106.02).
  The same run's headroom at ff_cold_lowrc, 85 C, 1.08 V (row headroom_ff_hot_low): 10.55 -> 22.40 mV.
  Taken: the row is met and no row is lost. Its price is half of the phase margin at ss_cold_highrc
  (1.04 -> 0.56 deg; architecture, Beyond the first specification, N2 counted on 1 deg for the
  new taps, about 0.25 deg for 3 fF) and 50 uA more from VDDA at mid code.

### Least Re{Zin} at ss, cap wcs, -40 C, 1.32 V (project row rin_positive_ss_cold_high, at least 0)

Cause, from scratch copies of the rin deck at the crossing (the extracted core, commit 078cfcb): the
dip at 794 MHz sits on the resonance of the supply pins' 2 nH loop with the 20.7 pF on-chip
decoupling (782 MHz at nominal cmim, lower at cap wcs). The chain's signal current, most of it the
Cherry-Hooper's, crosses the VSSA pin's 1 nH, and the pre-amp holds AIN against VSSA (M3's source),
so the pin's bounce is fed back to the input; the pre-amp alone keeps about 4 Ohm there, since the
booster's regulation is strongest near 0.8 GHz at cold, high supply. Least Re{Zin} with one thing
changed: the VSSA pin's inductance removed +18.6 Ohm, the VDDA pin's removed -9.9, the whole package
removed +18.2, the decoupling's series resistance (7.4 Ohm) at 3.7 Ohm -97, at 9.9 Ohm +16.6, at
12.3 and 14.8 Ohm +22.8 and +22.7 (the dip gone, the least value at the sweep's 5 GHz end), the
decoupling doubled at 7.4 Ohm +22.9.

- **Attempt 1 (taken): the VDDA decoupling over-damped,** its series rppd 12.3 Ohm (two 6 x 0.3 um
  bars) in place of 7.4 Ohm (two 10 x 0.3 um), in tia_top's hand-written level (no drawn device
  changes; VDDO's decoupling keeps 7.4 Ohm). The crossing (`signoff sim signoff/tia.toml rin --corner
  ss_cold_highrc --at temp=-40 --at vdd=1.32 --at vddo=1.32 --samples 0`, on the working tree after
  commit 078cfcb): least Re{Zin} -4.64 Ohm at 794 MHz before, +17.91 Ohm after, at 10 GHz (no dip
  left); Re{Zin} at 149.3 MHz 123.07 -> 122.95 Ohm. The five locked corners (`signoff sim
  signoff/tia.toml zt rin headroom preamp sweep noise loops coupling testmode --corner
  tt,ss_hot_lowrc,ss_cold_highrc,ff_cold_highrc,ff_cold_lowrc --samples 0`, before on commit 078cfcb
  and after on the change): least Re{Zin} 17.22 / 17.62 / 17.71 / 7.86 / 8.99 -> 17.09 / 17.55 /
  19.66 / 15.43 / 16.31 Ohm (tt, ss_hot_lowrc, ss_cold_highrc, ff_cold_highrc, ff_cold_lowrc: the ff
  dips near 0.8-0.9 GHz are gone as well); the booster loop's phase margin 60.7 / 61.1 / 64.9 /
  72.1 / 72.2 -> 57.4 / 59.6 / 59.8 / 65.1 / 67.1 deg (the least loop margin, at least 45; its
  crossover near 0.55 GHz sees a softer supply); peaking 0.50 -> 0.51 dB at tt and 0.47 -> 0.56 dB at
  ss_cold_highrc (at most 3); the feedthrough loop, unmet, 2.839 -> 2.851 at ff_cold_highrc and
  2.541 -> 2.553 at ss_cold_highrc. Z_T, its phase, Re{Zin} at 149.3 MHz, noise, the test
  conversion, headroom, the pre-amp rows and the coupling are unchanged to four digits (Z_T 107.38
  dBOhm at ss_hot_lowrc both times, so the mismatch row was not rerun). Kick, startup and power at tt
  (`signoff sim signoff/tia.toml kick startup power --corner tt --samples 0`): ring ratio 2.96e-5 ->
  2.94e-5, late ratio 9.35e-8 -> 9.08e-8, settling 4.65 -> 4.67 us, 7.995 mW both. Taken: the row is
  met and no other row is lost; the price is 3-7 deg of the booster's margin.
- **Can the dip close a loop with C0 and the bond wire?** Bench-free, from Z_TIA (the rin deck's
  impedance at ELIN with C0 taken off, before the change, 0.1-20 GHz): Re{Z_TIA} < 0 only from 742 to
  852 MHz (least -5.83 Ohm at 795 MHz, where X = -121.8 Ohm: the input is capacitive there). C0
  straight on the pad cannot resonate with a capacitive port (it would need Im{Y} = -wC0, an
  inductive port). Through a bond wire L_b to C0, Im{Z_TIA + jwL_b + 1/(jwC0)} = 0 inside that band
  needs L_b = 190-266 nH; a wire of 0.5, 1, 2, 3, 5 or 10 nH meets C0 at 14.3, 12.1, 8.7, 7.2, 5.8 or
  4.1 GHz, where Re{Z_TIA} is +17 to +57 Ohm. So no: with any real bond wire the dip could not start an
  oscillation, and after attempt 1 there is no dip at that crossing.

## Cases from the second review of the plan

### Case 1: the wideband chain cannot meet the 2 fF feedthrough figure

The plan's own row (feedthrough_loop: the largest |Z_T · jω · 2 fF| where arg Z_T lies within 30° of
−90°, at most 0.5) cannot hold for a transimpedance of 106 dBΩ or more at 149.3 MHz. By the
gain-phase relation of a minimum-phase chain, |Z_T| · f keeps rising above 149.3 MHz until the slope
reaches −20 dB per decade, which is where the phase nears −90°; so the figure there is at least its
value at 149.3 MHz, |Z_T| · ω0 · 2 fF = 0.375 at 106 dBΩ and 1.05 at 115 dBΩ, and in practice
several times that. The zt bench confirms it: 1.63 to 3.20 over the five corners in run S2 (limber-disc,
Results), against 0.5.

Status: still open, and listed. The row stays as written (no gate is eased) and stands in the pending
list with its worst figure. The remedy is the case's: derive the allowed ELOUT–ELIN and AOUT–AIN
coupling from the measured loop gain (about 0.1 fF at 115 dBΩ), reach it by shielding or
neutralisation in the drawn core and pad ring, and prove it by extracting the pads and the test path.
That belongs to the drawn core, which is not built yet.

### Case 2: the kick bench can pass an unstable amplifier

The plan's ring_ratio compares one instant, 100 ns after the peak, with the peak. A mode that grows
slowly from a weak start passes it, and a 1 ns pulse has a spectral null at 1 GHz.

Status: fixed in the bench. The kick bench keeps the plan's ring_ratio and adds a second run: a
10 µA, 0.1 ns pulse (flat to several GHz) followed to 2.5 µs, with the peak-to-peak of v(ELOUT) in the
windows 0.5–0.9 µs and 2.1–2.5 µs. Two project rows judge it: kick_late (the last window over the
response's peak, at most 0.01) and kick_decays (the last window over the first, at most 1; each
window is floored at 1e-6 of the peak, so two windows at the numerical floor read 1). On the first
whole chain the late windows showed a sustained oscillation with no resonator: v(ELOUT) still swung
0.37 V peak-to-peak 2 us after the short kick (kick_late_ratio 0.62, kick_trend 1.0). That run's
ring_ratio (3e-6) is void: the bench then read it at the pulse's start, a fault found and fixed later
(design notes, Benches), so it cannot be said whether the plan's figure alone would have passed that
circuit. The oscillation's cause was the Cherry-Hooper stage's underdamped feedback sub-stage (design
notes, Cherry-Hooper stage); after the fix all three kick rows hold at the five corners in run S2
(worst ring_ratio 8.1e-5, worst kick_trend 0.52, worst kick_late_ratio 6.1e-8).

## Integration of the drawn core

- **Every bench ran about 17 times slower on Magic's extraction** (zt at tt: 88 s against 5 s on
  the schematic). Cause: 505 MOS fingers as separate devices and about 3,000 wiring capacitors; the
  operating point alone spent 19 s of 23 s factoring a 3,080-equation matrix in Sparse 1.3. Fix:
  flow/merge_parallel.py writes the parallel fingers as devices with m (733 devices to 286, every net
  and capacitor kept; the sign-off compares it with the schematic and Magic's capacitance), and the
  benches but noise use KLU (operating point 1.3 s). zt's figures were identical both ways.
- **The command benches matched only half of MG2's fingers on the extraction** (the loop read
  T = 0.94 at DC): Magic lists a finger's drain and source either way round. Fix: both channel ends
  are tried.
- **Headroom of the pre-amp's M2 fell from 56 to 39.7 mV** at ss_hot_lowrc, code 1111 (headroom bench
  on the extraction). Cause: the layout draws M3:M4 with 4 um fingers where the schematic has 8 um
  (ng = 2 on 16 um); the narrower fingers raise M3's Vgs and node G by 16.5 mV (the schematic with
  ng = 4 gives 40.5 mV). Fix: M3:M4 drawn as the schematic sizes it, twelve 8 um fingers with the
  drains first (strips B B B A B B B: M3 the middle strip and its two fingers, M4 the six around it,
  the two end strips one finger each), one common centroid, 8 um dummies at both ends, moved 1 um
  clear of the gate capacitors' n-well (the taller fingers reached it: LVS saw VDDA shorted to VSSA).
  Headroom at ss_hot_lowrc 53.2 mV (`signoff sim signoff/tia.toml headroom --corner ss_hot_lowrc
  --samples 0`, on the working tree after commit ee6daef); the bounding box is unchanged.
- **The planted layout fault's build failed instead of being caught** (run S5's core sign-off, commit
  e39cabd: "the fault's build failed, which is no catch"). Cause: its build was `make layout`, which
  goes on to the extraction, and the extraction matches the layout against the schematic and stops
  there. Fix: the fault builds the GDS and the LVS schematic only, and the lvs check meets it.
- **A circuit fault in the schematic alone no longer reaches the pre-amp bench** once the core is
  drawn: the bench simulates the extraction, and a schematic-only change fails the extraction's LVS
  match first. The first written fault (M2's gate on AIN, schematic only) was replaced by one drawn
  in both views (M5's gate on G); M2's gate on AIN in the layout script was refused by the script's
  own conflict check (its drop crosses VB2's).
- **The shield's M4 wall could not be shown by the coupling row.** A planted cut of the wall's ground
  (its via3 stack left out, so the wall floats while LVS still matches) left the V2-to-AIN coupling at
  48.66 aF at tt, the same figure as the grounded wall (`signoff sim signoff/tia.toml coupling
  --corner tt --samples 0` on a copy with the line removed and on commit 8481e88, 2026-12-23). So on
  the capacitance-only extraction the wall carries none of the coupling: the figure is set by the
  paths that do not cross it (the cause was not looked into further). No shield fault is entered,
  since none of the checks can see it; the layout fault that is entered is one LVS catches.
- **The chain's phase lagged 3-4 deg more on the extraction** (-21.7 deg at ss_cold_highrc). Fix: the
  buffer's RH from 7 to 6 um (more lead): -19.1 to 0.0 deg over the corners, for 0.6 dB at
  ss_hot_lowrc (107.3 dBOhm).

## Model

model/ (Python, numpy and scipy) fits each corner's Z_T(s) and i_n^2(f) from the extracted core's AC
and .noise runs, closes the loop with the resonator and holds the test-mode conversion; `model` is its
command bench (model/bench.py, the same cells as loops). Methods: Z_T(s) = s * sum r_i/(s - p_i) by
vector fitting (the Sanathanan-Koerner iteration in a partial-fraction basis, weighted to relative
error), 40 points a decade from 1 MHz to 3.16 GHz, 130-170 MHz left out; i_n^2(f) as a ratio of
polynomials in f^2, 20 points a decade, fitted the same way; the order of each fit is the lowest whose
rms residual on both sides of the gap is within 0.01 dB (Z_T) or 0.1 dB (noise), so it is chosen by
the data beside the gap alone. Zin, Zout and the reverse transmission come from the transistors at
149.3 MHz (they only enter Rtot). Loop, pulling and Leeson form as in the plan (architecture, Model)
and the thesis "Design and Implementation of a Transimpedance Amplifier for Disc-Like MEMS
Oscillators", section 2.2; F of the Leeson form is read as i_n^2 Rx/(4kT), the TIA's noise over the
motional resistance's own, so that 1 + F is the TIA's noise factor with Rx as its source (the thesis
does not say what its F is referred to). The amplitude is where the fundamental Re{Z_T,1} of a
transient falls to Rtot: a sine through 140 kOhm (Rx) and a DC block into ELIN, growing 12.5 % a
cycle for 40 cycles. It assumes the TIA limits the loop; if the disc's own nonlinearity limits it
first, the amplitude and P_o are smaller and the phase noise higher. The phase noise is an estimate
from .noise: white noise at f0, no flicker noise turned up to the carrier.

Figures (`signoff sim signoff/tia.toml model --corner tt,ss_hot_lowrc,ss_cold_highrc,ff_cold_highrc,ff_cold_lowrc
--samples 0 -j 2`, commit 9e2606f, 2026-12-23; extracted core):

| Figure | tt | ss_hot_lowrc | ss_cold_highrc | ff_cold_highrc | ff_cold_lowrc |
|---|---|---|---|---|---|
| startup_margin (>= 1.3) | 3.138 | 1.664 | 3.732 | 4.757 | 2.734 |
| re_margin | 3.081 | 1.660 | 3.529 | 4.531 | 2.734 |
| startup_margin_400k (stretch >= 1.4 at tt) | 1.102 | 0.584 | 1.311 | 1.670 | 0.960 |
| model_error_db (+-0.5) | -0.004 | +0.001 | -0.008 | -0.003 | +0.002 |
| zt_spice_db | 112.90 | 107.38 | 114.42 | 116.51 | 111.69 |
| fit poles; rms residual below / above the gap, dB | 13; 0.0026 / 0.0064 | 13; 0.0021 / 0.0075 | 13; 0.0025 / 0.0073 | 13; 0.0024 / 0.0034 | 14; 0.0006 / 0.0031 |
| rin_ohm, rout_ohm (Re, with C0) | 98.0, 541.7 | 99.9, 581.9 | 130.0, 591.0 | 113.2, 483.8 | 86.0, 509.5 |
| pulling_ppm (Rx 140 k) | -12.75 | -4.44 | -22.70 | -21.09 | +0.08 |
| in_pa (noise fit at 149.3 MHz) | 13.40 | 13.84 | 12.21 | 12.53 | 12.53 |
| noise_f (F) | 1516 | 1355 | 1622 | 1706 | 1706 |
| amplitude_ua (i_o), vout_amp_v | 3.644, 0.519 | 2.759, 0.388 | 3.151, 0.485 | 3.981, 0.591 | 3.988, 0.561 |
| pn_1k_dbc, pn_1m_dbc (estimates) | -88.8, -108.7 | -86.1, -106.0 | -88.3, -108.2 | -90.1, -110.0 | -90.1, -110.1 |

The start-up margin holds at every corner (least 1.66, ss_hot_lowrc); the stretch row with the
fitted 400 kOhm resonator is missed at tt (1.10 against 1.4), as the plan foresaw (it needs about
115 dBOhm). The model predicts the transistors' |Z_T| at 149.3 MHz within 0.01 dB and its phase within
0.06 deg, from data that stop at 125.9 and resume at 177.8 MHz. The noise fit at 149.3 MHz reads
13.40 pA/rtHz at tt against 13.34 from the noise bench (0.4 %). CPU time of the bench at tt: 58.3 s
user for the whole `signoff sim ... model --corner tt --samples 0` (about 52 s of it the bench and its
three ngspice runs: ac 10 s, noise 4 s, drive about 30 s, the fits 1 s); the five corners took 283 s,
and the planted fault reruns them once more.

Planted fault (tests/faults/preamp_load_half.patch, R1 at 3.75 um in place of 7.5 um in the schematic
and layout/tia_core.tcl): by hand in a copy of the tracked tree at commit 9e2606f, `patch -p1`, `make netlists layout`
(extraction and LVS pass), `signoff sim signoff/tia.toml model --corner ss_hot_lowrc --samples 0`:
Z_T 103.03 dBOhm (107.38 without the fault), startup_margin 1.008, row startup_margin missed; the
model still agrees with its transistors (+0.003 dB). The faulted copy was run at ss_hot_lowrc only.

- **The plan's "about 3 zeros and 5 poles" cannot describe the extracted chain from 1 MHz to 3 GHz.**
  With 5 poles the fit left 10.7 dB rms above the gap and predicted 107.0 dBOhm at 149.3 MHz against
  112.9 (tt, first AC run, 20 points a decade); 9 to 12 poles left 0.1-0.2 dB rms and up to +0.23 dB
  of error at 149.3 MHz. Cause: the couplings and servos put three poles and zeros below 50 MHz, and
  the upper skirt carries the buffer, the gates and the package as well as the chain's own poles
  (its phase turns through more than 360 deg by 3 GHz). Fix: the order is chosen by the residual
  beside the gap (the lowest within 0.01 dB rms): 13 or 14 poles at the five corners.
- **A .noise deck spent 37 s in its operating point** (Sparse 1.3 with dynamic gmin stepping on the
  extracted core; the noise points themselves take about 0.1 s each). Fix: the noise deck starts from
  the ac deck's KLU operating point by node sets (`print all` of the op plot, 873 node voltages): 1 s,
  and in_pa equal to 1e-8 (13.342001744 against 13.342001841 pA/rtHz at tt).
- **KLU refuses node sets** ("KLU mode cannot create a new element ... for .nodeset", then "out of
  memory") only on the fixture's supply nodes vdda_b and vddo_b, which only a source and an inductor
  touch, so that no matrix entry of their own exists. Node sets on every other node (a source holds
  those two anyway) are taken: KLU reaches the operating point in 6 iterations for 631.
- **The model bench spent its CPU time on operating points and on the drive's tail** (tt: 75.6 s of
  its own, 84 s for the whole `signoff sim`): ngspice solves a fresh operating point for every
  analysis, some 600 iterations of dynamic gmin stepping (about 4 s) each time, five times a corner;
  and the drive ran all 40 cycles, though i_o lies near cycle 29 at tt. Fix: an op deck solves it
  once, and the ac, noise and drive decks start from it by node sets; the drive stops at the end of
  the first cycle whose growth-corrected Re{Z_T,1} is below 0.95 Rtot (ngspice's stop and resume,
  the fundamentals taken in its control block), 31 cycles at tt; and it integrates by the trapezoidal
  rule, which at 32 steps a cycle reads the first cycle at -11.13 deg as gear does at 64 steps
  (gear at 32: -12.00 deg; the AC run: -10.93), in 1,365 steps for 1,528 over 40 cycles. i_o moved
  from 3.644 to 3.642 uA (gear at 64 steps: 3.649). NumPy's BLAS runs one thread (its idle pool
  took 1.7 s of CPU on import). The bench at tt: 43.3 s, the whole `signoff sim` 50.2 s.
- **The AC and noise sweeps did not share their points:** ngspice's .ac spreads a decade sweep so that
  it ends on the stop frequency (a ratio of 1.0592909 for 40 a decade to 3 GHz), .noise steps by
  exactly 10^(1/N). Fix: both stop at 10^9.5 Hz, on both grids; the bench converts e_out/|Z_T| at the
  shared points and fails if that differs from ngspice's own inoise by more than 0.1 %.
- **A drive that grows each cycle is a complex frequency.** A sine growing 12.5 % a cycle is s =
  theta + jw with theta/w = 1.9 %, and the chain answered with Z_T(theta + jw): the first cycle read
  112.64 dBOhm and -12.3 deg against 112.90 and -10.9 from the AC run (tt; the group delay is near
  1.6 ns). Fix: each cycle's gain is multiplied by Z_T(jw)/Z_T(theta + jw) from the fit (it continues
  off the jw axis exactly); the first cycle then reads 112.900 dBOhm. About 1 deg of phase remains,
  the integration's (32 steps a cycle against 64 moved it 0.8 deg): it changes Re{Z_T,1} by 0.3 %.
- **Transients on the extracted core are dear** (about 20 ms a step): a staircase of 8 amplitudes, 8
  cycles each, took 77 s at tt; the exponential drive over 40 cycles takes about 30 s. ngspice's
  truncation tolerance trtol 20 in the drive deck alone took 1,311 steps for 1,563 and moved i_o by
  0.08 % (3.644 against 3.647 uA at tt); reltol 1e-3 saved a little more and was not taken.
- **A known-answer test passed a factor-2 bug.** np.allclose adds an absolute tolerance of 1e-8, and
  noise densities are near 1e-23 A^2/Hz, so the 4kT/R test accepted e_out^2/|Z_T|^2 doubled. Fix:
  atol = 0. Each of eleven planted slips in the model's functions (a factor 2 in the conversion, in
  4kT/R, in F, in the Leeson form, in P_o, in the integral, in the fundamental, in the test-mode
  input term; the sign of the conversion and of the pulling; the growth correction inverted) then
  fails at least one test.

- **The planted fault preamp_load_half stopped the model bench instead of failing its row** (run
  S11: `.ci/run` on a fresh clone of commit 271d04b, 2026-12-23 22:24-22:34 UTC, faults 2 of 3).
  With R1 at half length, startup_margin is 1.008 at ss_hot_lowrc and the model's Re{Z_T}/Rtot
  1.004; the drive, now integrated by the trapezoidal rule, read its first cycle at Re{Z_T,1} =
  140.3 kOhm against Rtot = 140.7 kOhm (gear had read 140.8 kOhm, just above), and
  drive.settled_amplitude raised, so the run gave no value and the fault counted as not caught.
  Cause: a loop at the edge of starting is a figure of the circuit, not a failure of the bench. Fix:
  when the first cycle already lies at or below Rtot and the model's Re{Z_T}/Rtot is within 2 % of 1
  (the first cycle and the AC run agree to about 0.01 dB and 1 deg), the bench prints its figures
  with oscillates = 0 and says that there is no amplitude; beyond 2 % the two disagree and the bench
  fails. In a patched copy (`make layout`, then `signoff sim signoff/tia.toml model --corner
  ss_hot_lowrc --samples 0`): startup_margin 1.0078, missed. Unpatched, ss_hot_lowrc: 1.6637,
  oscillates 1, amplitude 2.759 uA.

### The amplitude loop's envelope model (model/alc.py, model/alc_inputs.py)

The envelope model of the plan (architecture, Beyond the first specification; design review, N1
and N4), written and tested before tia_alc and the gain control exist: no figure of the circuit yet.
Methods and choices:
- The state is ln A, not A: (1) is linear in ln A, and A spans five decades from the thermal
  sqrt(kT/Lx) (6.0e-11 A at 300 K) to about 1 uA. LSODA (it switches to BDF where the fast-attack
  path makes the envelope stiff), rtol 1e-9, max step 0.2 us, read on a 0.02 us grid, 3 ms. On the
  synthetic loop of tests/test_model_alc.py the figures move by under 1e-5 with a quarter of the step
  and rtol 1e-11 (overshoot 89.79465 against 89.79466 %), and by 1e-5 with 1 us and 1e-7; one run
  takes about 1.3 s of CPU.
- Above a drive row's largest measured A the chain is taken as a hard limiter (its fundamental
  output held, Re_K A_K / A): the drives stop near twice the set amplitude, while a PI loop from rest
  runs on to the chain's own limit (2.8-4 uA at u_min). A run that enters this range says so
  (extrapolated = 1).
- The fast attack acts above d_fa = d_off + r_fa (d_set - d_off), r_fa times the set amplitude; the
  plan's d > r_fa d_set is the same only for a detector without offset.
- The phase noise of VCTL uses the slope of the pulling itself, df = f0 sec^2(phi_T) d phi / (2 Q_l);
  the plan's f0 d phi / (2 Q_l) is its small-angle form (0.27 dB less at -10 deg).
- The crossover is the root of |L(jw)| = 1 (monotone in w), the margin from arg L summed over its
  factors; the closed-loop poles are given beside it as a second judge of stability.
- Every input comes from the runs at forced VCTL (model/alc_inputs.py): one-row AC tables per u
  (Z_T, Zin, Z_V2 with 1 A into ELIN; Zout, Z12 with 1 A into ELOUT) and drive tables (v(ELOUT), the
  drive current, optionally v(V2)); the first cycle against the AC run is returned for the bench.
- Each of 17 planted slips in alc.py (a factor 2 in (1), in A(0), in k_r, in the FM form; a sign of
  k_a, of the detector's pole, of the offset; the lower clamp, HOLD's reset, the slew limit, the
  hard limiter, sec^2, ...) and 9 in alc_inputs.py (columns swapped, the correction or the skip
  dropped, |Z_T,1| for its real part, the frequency check loosened, ...) fails at least one test.
- A test of the drive reader first read 0.0158 dB for a first cycle worked as 0.0173 dB: its
  synthetic drive was a cosine with the gain stepped at the cycles' edges, where the cosine is at its
  peak, and the trapezoid's end sample took the next cycle's gain. Fix: a sine drive (as the drive
  deck's), zero at the edges; the reader then matches the closed form within 2e-8.

## Datasheet

`python3 -m model.datasheet RUN` (model/datasheet.py, with model/runfolder.py reading the run and
model/plots.py drawing; `make datasheet RUN=build/signoff/tia`) writes doc/datasheet.md and five PNGs
from one run folder and the model's records in it. It needs in RUN: spec/values.csv holding every row of
signoff/tia.toml at each of its own corners (and each of the 50 samples of the two mismatch rows),
report.json (a signoff run) or spec/table.md (a signoff sim folder) for each row's status, the zt (or,
once the wideband figures leave it, sweep) and testmode logs at the five corners, the power log at tt,
the model bench's model_CORNER.json, ac_in.txt and noise.txt at the five corners, and netlists/. Its own
runs, through `signoff sim` on the working tree into build/datasheet/: the trim sweep (zt and power at
tt, coarse codes 0000, 0100, 1000, 1100, 1111, fine 1000: 10 runs, 586 s of CPU) always, and 50
mismatch samples of zt at tt (51 runs, 1,245 s of CPU) only when RUN holds none, which --partial alone
allows. First cut made from a working run: `signoff sim signoff/tia.toml zt rin noise testmode power
kick startup loops headroom preamp coupling logic flow model --corner
tt,ss_hot_lowrc,ss_cold_highrc,ff_cold_highrc,ff_cold_lowrc --samples 0 -j 2 --out build/sim_ds` on
commit 38c773a (2026-12-23, 16:50-18:10 UTC, 4,840 s wall, 9,524 s of CPU), then `python3 -m
model.datasheet build/sim_ds --partial -j 1` (1,833 s wall, nearly all of it the two own runs). PNGs:
Z_T 56.8 kB, noise 47.2 kB, mismatch 16.2 kB, trim 31.9 kB, start-up margin 52.2 kB (600 x 400 px).
That datasheet is not committed: the committed one comes from a whole sign-off run.

- **signoff sim judges every row at every corner and parameter set it is given.** zt_typical came
  back at ss_hot_lowrc, the three crossing rows at all five corners, the logic and flow rows (whose
  benches have no corners) five times, and values.csv holds them all. Fix: the generator takes each row
  at its own corners, parameters and samples from the configuration and leaves the rest out; a row
  short of a corner or a sample stops it.
- **The first reading of spec/table.md mapped its lines to values.csv's rows in order** and stopped:
  "33 rows, but values.csv names 32" (the noise row stood in the table as not measured, with no
  values). The table names rows by their about text (zt_typical and zt_stretch share one), in the
  configuration's order, and leaves out a sampled row of a run with no samples. Fix: each line is
  matched to the next row of the configuration's order with its text; a line that matches none stops
  it (tests/test_datasheet.py).
- **report.json holds no commit and no date**, and its stretch rows are not items of the spec check
  (only notes: "stretch row NAME, missed ..."). Fix: the commit is the one checked out in the repository
  that holds the folder, with every tracked input of report.json's list hashed against that commit's
  file (a difference is printed); the date is report.json's; the stretch rows' status is read from the
  notes. A signoff sim folder records neither, and the datasheet says so.
- **A command bench logs to command.log, a deck to run.log**, and the run's copy of tia_ctrl keeps no
  comments: the generator reads either log, and tells the routed netlist from the synthesised one by
  comparing its instance lines with the tree's build/logic/tia_ctrl.spice.
- **signoff sim refuses --samples 1** ("--samples 0, or 2 or more"), and a sampled sim samples every
  bench it is given (rin ran tt_sample_1 and 2 beside zt): the generator's mismatch run is zt alone.
- **Open: the noise bench's operating point at ss_cold_highrc fails on this tree** (commit 38c773a, the
  routed logic): Sparse 1.3 gave up dynamic gmin, true gmin and source stepping, ngspice fell back to a
  transient operating point, and signoff's 30-minute time-out left the row noise unmeasured in
  build/sim_ds. That corner alone again failed dynamic gmin stepping and was stopped after 15 minutes
  (`signoff sim signoff/tia.toml noise --corner ss_cold_highrc --samples 0`). The CI run of commit f806158
  (the synthesised logic, same extraction) solved it by dynamic gmin. Not fixed here; the model's noise
  deck avoids the same trap by starting from the ac deck's KLU operating point (design notes, Model).
- **Seen, not acted on: the crossing rows at the other corners** (build/sim_ds, the same run): headroom
  -6.12 mV at ff_cold_highrc with 85 C and 1.08 V, 7.89 mV at ff_cold_lowrc with 85 C and 1.32 V,
  39.3 mV at tt with 85 C and 1.08 V, 35.4 mV at ss_cold_highrc with 85 C and 1.08 V; least Re{Zin}
  -2.54 Ohm at ss_hot_lowrc with -40 C and 1.32 V. None of these is a row of the sign-off, and the list of
  crossings (Crossings, above) holds none of these cases.

### Trim and amplitude control in the datasheet (review T2)

The generator now writes two more sections beside the Results (its checks are in tests/test_datasheet.py
on hand-written cases):
- **Trim.** What the trim is for (it sets I_M, of which every current is a copy, against the spread of
  the reference and the process; the loop's gain is set by resistors, and in operation the amplitude
  loop holds the drive whatever the code, so the trim's effect on |Z_T| moves only the start-up margin
  and VCTL's regulated value), and per coarse code I_M (the bias schematic's law), the supply current,
  |Z_T| and the start-up margin at Rx 140 kOhm, at tt and ss_hot_lowrc. The margin is |Z_T| at
  149.3 MHz over Rtot = Rx + Re{Zin} + Re{Zout}, Re{Zin} and Re{Zout} from the model's record of that
  corner at the mid code: the sweep measures neither per code, and their sum is under 0.5 % of Rtot.
  The sweep's |Z_T| at the mid code must equal the run's zt row within 0.05 dB, or the generator stops
  (a sweep of another circuit). The trim sweep is `signoff sim signoff/tia.toml zt power --corner
  tt,ss_hot_lowrc --samples 0 --at code_c=0,4,8,12,15 -j 2`: 20 runs, 203 s of CPU (201.3 user, 2.0
  system) and 105 s wall at -j 2, run by hand into build/ds/trim on commit 3136497 (uncommitted edits
  in model/ only, which the two decks do not read). A trim folder of the earlier sweep (tt alone) is
  refused.
- **Amplitude control.** The sensed node and the set point in words (ALC_WORDS in the generator,
  placeholders that the lead fills: while either is empty the generator refuses to print), ALCEN's
  function and HOLD, the start state at each corner (|Z_T|, |Z_T|/Rtot at 140 and 400 kOhm, Re{Z_T}/Rtot
  at 400 kOhm, from the model's records), and, once signoff/tia.toml lists the bench alc, its figures
  per corner at Rx 140 and 400 kOhm: the judged ones from values.csv, the others from its logs. The
  bench's and the rows' names meet in one table, ALC_FIGURES; a row of the table missing from the
  configuration, or a row on an alc figure missing from the table, stops the generator. The run must
  hold the bench's logs (--partial does not excuse them). A row at 400 kOhm may lack a corner only
  where the model bench's Re{Z_T}/Rtot at 400 kOhm is at most 1 (the start state does not start): the
  tables print "does not start" there, and runfolder.collect takes the corner as rightly missing; a
  figure there, or a corner missing for any other reason, stops the generator.

Trim sweep at commit 3136497 (the command above), coarse 0000, 0100, 1000, 1100, 1111, fine 1000:
|Z_T| 112.49, 112.89, 112.88, 112.60, 112.26 dBOhm at tt and 109.47, 109.35, 108.78, 107.83, 106.88 at
ss_hot_lowrc; supply current 4.76, 5.72, 6.66, 7.59, 8.27 mA at tt and 4.48, 5.35, 6.20, 7.03, 7.64 at
ss_hot_lowrc. With the model bench's Re{Zin} + Re{Zout} on the same tree (641 ohm at tt, 671 ohm at
ss_hot_lowrc; `signoff sim signoff/tia.toml zt sweep testmode power model --corner
tt,ss_hot_lowrc,ss_cold_highrc,ff_cold_highrc,ff_cold_lowrc --samples 0 -j 2 --out build/ds/smoke`,
commit 3136497, 171 s wall, 332 s of CPU) the margin at Rx 140 kOhm is 2.995, 3.136, 3.134, 3.034,
2.916 at tt and 2.114, 2.087, 1.954, 1.751, 1.569 at ss_hot_lowrc; at the mid code the model bench gives
3.132 and 1.954. The same run's start state at Rx 400 kOhm does not start at ss_hot_lowrc (Re{Z_T}/Rtot
0.670) nor at ff_cold_lowrc (0.897).
- **Seen, not acted on: at ss_hot_lowrc |Z_T| falls by 2.6 dB from code 0000 to 1111**, and the margin
  with it (2.11 to 1.57), while at tt it peaks at 0100-1000 and moves 0.6 dB. More current gives less
  start-state gain at the slow hot corner; the cause was not looked into here. The amplitude loop takes
  up the gain in operation; the start-up margin at Rx 140 kOhm stays above 1.3 at every code in this sweep.
- **Not run here:** the sign-off and `make datasheet` (the datasheet is made from the lead's run at the
  end; doc/datasheet.md is not regenerated in this landing). The generator was run end to end, with
  ALC_WORDS filled by a scratch script, on the working folder build/ds/smoke (--partial, the trim
  sweep above, a fabricated mismatch folder) into build/ds/doc, and once more with a scratch copy of
  signoff/tia.toml listing the alc bench and its rows, the hand-written alc figures of the tests added
  to a copy of that folder: both wrote every section; without the alc logs (even with --partial), or
  with a 400 kOhm row missing at tt, it stopped. None of that is committed.

## Amplitude control

### The sensed node and its two limits

The plan's rule (architecture, Beyond the first specification): a node proportional to the motional
current and ahead of the gain control holds the drive current A; AOUT holds the swing. Two limits bound
the amplitude: the chain's linear swing at AOUT (the compression row, at most 1 dB at the set amplitude)
and the resonator's drive current (at or below V_lin/Rtot at the largest Rx, about 1 uA at 400 kOhm).

Chosen: V2, through tia_alc's follower. V2 is ahead of the gain control (the shunt at the buffer's gate
G), so its amplitude is A |Z_V2| whatever VCTL does, and holding it holds A: the resonator's drive stays
the same at Rx 140 and 400 kOhm, and the AOUT swing A Rtot grows with Rx. The reasons against the other
nodes: V1 carries about 5 mV at 1 uA, under a detector's offset, and nothing may hang on V1 or the
pre-amp's G (design review, N2); AOUT would hold the swing and let A fall as Rx rises, so the fitted
resonator would run at a third of the drive current of the design one (about 10 dB of Leeson's floor),
and AOUT carries the larger node capacitance budget's share for the next issue's squarer. V2's own
limit: it sits ahead of the cut, so its amplitude at the set point, about 90 mV at tt (76-107 mV over the
corners: the set amplitude follows I_M x rppd over the detector's gain, tia_alc), must stay in the
Cherry-Hooper stage's linear range, which the compression row judges with the drive at that amplitude.
The figures that show both limits at Rx 140 and 400 kOhm (amplitude_ua, swing_mv, compression_db) are
the alc bench's (The envelope bench, below).

### Gain control in the buffer (tia_buf)

The amplitude loop sets the chain's gain through VCTL (architecture, Beyond the first specification).
It sits at the buffer's gate G, after V2, so that V2 stays ahead of it: CSH (a 4.5 pF cmim, 55 x 55 um)
from G to a node K, and MCTL (sg13_lv_nmos 6/0.13 um, two fingers) from K to VSSO with its gate on
VCTL. With VCTL below MCTL's threshold (the start state) G sees only K's capacitance through CSH; as
VCTL rises MCTL's channel shunts G through CSH and |Z_T| falls. Scratch runs at tt (the whole IP,
VCTL forced, commit 078cfcb with the devices added): 112.8 dBOhm at 0.3 V, 111.3 at 0.45 V, 109.4 at
0.5 V, 106.9 at 0.55 V, 104.5 at 0.6 V, 101.0 at 0.7 V, 98.1 at 1.0 V, 97.8 at 1.2 V: a 15 dB range, for
the largest cut (ff_cold_highrc at Rx 140 kOhm, 116.4 to about 103 dBOhm). The phase of Z_T moves with
VCTL (about +5 deg at 0.55 V, -33 deg at 1.2 V at tt): the steady state's pulling moves with the cut, and
the model takes it from the phase of Z_T against VCTL. A triode NMOS needs its source near VSSO (G sits at
0.96 V, where no NMOS gate fits above it at 1.08 V), hence the coupling capacitor.

- **Holding K with a resistor cost 0.57 dB and moved the phase by +1.5 deg** (zt at tt: 112.33 dBOhm,
  -9.38 deg with a 26 kOhm rppd from K to VSSO, against 112.90 and -10.89 without the gain control).
  Cause: through CSH, 237 ohm at 149.3 MHz, the resistor is a 26 kOhm shunt on G beside RH. Fix: a
  weak diode MK (0.5/4 um) holds K at VSSO's DC; then 112.82 dBOhm and -11.42 deg.
- **The start state still lost 0.11 dB at ss_hot_lowrc and 0.8 deg at ss_cold_highrc** (zt, five
  corners, VCTL tied to VSSO: 107.27 dBOhm, -19.76 deg). Cause: K's capacitance (MCTL's drain, MK,
  the wire) seen through CSH, and 2 fF more of G's route. Fix (partial): MCTL with two fingers (one inner
  drain strip on K) and CSH placed above the CS stage (G's estimate 4.9 fF): 107.28 dBOhm at
  ss_hot_lowrc, -19.67 deg at ss_cold_highrc, 112.79 dBOhm and -11.63 deg at tt (`signoff sim
  signoff/tia.toml zt --corner tt,ss_hot_lowrc,ss_cold_highrc`, working tree after commit 078cfcb). A
  touch more lead (RH 5.8 um) gave -19.11 deg but 107.13 dBOhm and was not taken. The mismatch row at
  ss_hot_lowrc had 0.02 dB of margin in run S12, so 0.10 dB less puts it under its floor: the start
  state's gain is the work of part 4 of the issue (a start state that starts the fitted resonator).

### The leaf tia_alc

First cut of the leaf that holds the resonator's drive current (architecture, Beyond the first
specification; design review, N1, N2, N5). Sensed node V2, ahead of the gain control: holding V2's
amplitude holds A (about 176 kOhm of V2 per ampere at tt). Chain: V2 -> isolating NMOS follower MF (the
only device on V2) -> 50 fF -> common-source stage MA into 35 kOhm (gain about 3 at 149.3 MHz) -> 100 fF
-> PMOS peak detector MR of DA's negative peaks, its n-well on its source, with 250 nA and about 1.9 pF
on P. Four replicas of MR (same device, same pull-up) have their gates on taps of one string carrying an
I_M copy (2.24 uA at tt): the set point RS, the AMPOK window RL and RH (switched between +-4 % and +-6 %
by AMPOK) and the fast attack RF (+10 %). The integrator is a PMOS pair with a 1 nA tail (a chain of unit
fingers) and 1:1 mirrors, its NMOS sinks cascoded, into CF + CI at VCTL (6.4 pF at tt); the proportional
path is CF (5.4 pF) from P2, an NMOS peak detector of DA's positive peaks, through 50 kOhm. HOLD = 1
presets VCTL (and with it the integrator) to VPRE, the gate of a diode of four MCTL fingers at about
20 nA each, cuts off the fast attack and forces AMPOK to 0. Supply about 85 uA from VDDO, IAL's 50 uA
included. Area: 4,370 um2 of cmim (CF 3,600, CI 670, CD and CC 100), 2,160 um2 of PMOS capacitors in
accumulation (CP 600, CTL and CTH 760, the replicas' CR 400, CP2 200, CB and CGB 200), about 530 um
of 0.5 um rppd.

Bench alcblk (benches/alcblk.py, a command bench on the cell alone, described in its docstring):
`signoff sim signoff/tia.toml alcblk --corner tt,ss_hot_lowrc,ss_cold_highrc,ff_cold_highrc,ff_cold_lowrc
--samples 0 -j 2 --out build/alc_final` on commit 21eb374 (schematic, no layout):

| Figure | tt | ss_hot_lowrc | ss_cold_highrc | ff_cold_highrc | ff_cold_lowrc |
|---|---|---|---|---|---|
| kd, V per V of V2 amplitude (offset d0, mV) | 1.006 (-91.5) | 0.740 (-81.1) | 1.078 (-89.7) | 1.335 (-101.8) | 1.138 (-88.1) |
| set amplitude at V2, mV | 90.7 | 106.5 | 83.2 | 76.5 | 77.7 |
| detector pole fd, kHz (P2's, kHz) | 915 (839) | 731 (107) | 839 (177) | 1187 (854) | 1207 (854) |
| kp, V of VCTL per V of detector | 0.607 | 0.625 | 0.510 | 0.599 | 0.638 |
| ki, V/s per V; zero fz, Hz | 2947; 773 | 2985; 761 | 2083; 651 | 3732; 992 | 4559; 1138 |
| VCTL preset (VPRE), V; top, V | 0.231; 1.20 | 0.232; 1.08 | 0.367; 1.08 | 0.250; 1.32 | 0.250; 1.32 |
| VCTL ripple at the set amplitude, uV peak (f0; 2 f0) | 33 (15; 2.4) | 31 (15; 2.8) | 29 (11; 2.0) | 34 (14; 2.4) | 35 (19; 3.1) |
| fast attack: threshold; rate, V/us; bandwidth, kHz | 1.111; 0.72; 763 | 1.139; 0.47; 613 | 1.121; 0.63; 688 | 1.110; 0.78; 979 | 1.104; 0.88; 1001 |
| AMPOK on/off, amplitude rising | 0.952 / 1.066 | 0.976 / 1.093 | 0.950 / 1.073 | 0.948 / 1.064 | 0.949 / 1.061 |
| AMPOK on/off, amplitude falling | 1.041 / 0.928 | 1.067 / 0.950 | 1.045 / 0.922 | 1.038 / 0.923 | 1.035 / 0.925 |
| capacitance added to V2, fF (budget 1.5) | 1.43 | 1.37 | 1.50 | 1.48 | 1.38 |
| integrator offset, mV of detector | 0.25 | 2.34 | 0.00 | -0.29 | -0.29 |
| CPU of the bench's ngspice runs, s | 50 | 45 | 47 | 45 | 41 |

Loop estimate (not a bench figure: k_r = 0.125 A/s per V and 176 kOhm per ampere are the tt values of
the architecture, entered by hand): L(s) = k_r K_d (kp/(1 + s/(2 pi fd2)) + ki/s)/(s (1 + s/(2 pi fd)))
with K_d = kd x 176 kOhm crosses over at 2.26 kHz with 71 deg at tt; with the same k_r, 1.77-2.95 kHz
and 66-72 deg over the other corners' block figures. The model must take k_r, K_d and the set amplitude
per corner (review N4).

Stability: tia_alc closes no linear loop of its own and has no self-biased part (every current is a
copy of IAL). Its one internal feedback is the AMPOK window's hysteresis, bistable on purpose; alcblk
shows its four edges, clean, at every corner. The envelope loop closes through the TIA; its break point
for the loops bench: VCTL at MCTL's gate by a forced gate (VCTL is a 6-7 pF filter node and MCTL's gate
about 10 fF of it, the case review S3 allows), or the detector node P forced by a source, as alcblk's
dc and forced decks do.

- **Two NMOS level shifts below V2 left the detector no headroom.** V2 sits at 0.63-0.69 V; a follower
  and an NMOS peak detector take two gate-source drops (0.47-0.58 V each at ss_cold_highrc): the
  follower's source sits at 0.11-0.2 V. Fix: the detector is AC-coupled behind the follower, through a
  common-source stage whose gain also lifts the detector's slope.
- **An NMOS peak detector gave 0.57 V per V of its input amplitude.** Cause: its bulk on VSSO, the
  source follower's gain 1/n. Fix: a PMOS peak detector with its n-well on its source: 0.8-0.9.
- **The detector's bias node carried RF.** The 60 kOhm gate bias resistor fed 2.7 uA of 149.3 MHz into
  an undecoupled diode node, which rectified it: P drifted upward by about 30 mV over 10 us (scratch run at tt). Fix: accumulation
  capacitors on every bias node of the RF path (B, GB).
- **The set offset through the replica's node doubled the replica's current.** The string's 2 uA came
  from a PMOS copy and left through an NMOS copy 7 % apart; the difference, 150 nA, went through the
  150 nA replica: 23 mV of offset at no signal. Fix: the taps drive the replicas' gates and the string
  runs from one PMOS copy to VSSO, so no current but the replica's own flows in its node.
- **The proportional path had the wrong sign.** A capacitor from the PMOS detector (falling with the
  amplitude) lowered VCTL as the amplitude rose. Fix: P2, an NMOS peak detector of DA's positive peaks,
  feeds CF. Taking CF from the compared node P also latched the fast attack (VCTL's jump came back onto P
  through CF with a gain of about 0.8); P2 is compared with nothing.
- **MOS gate capacitors at VCTL leak the integrator's whole current.** Measured on 100 um2 at 0.5-0.9 V:
  an inverted NMOS gate 0.4-8 nA (tt, ss_hot_lowrc), an inverted PMOS gate 0.2-2.4 nA; an accumulated
  PMOS (n-well on VSSO) 2-10 pA, but its capacitance moves 2.8 x from 0.3 to 0.9 V, and kp and ki with
  it. The integrator moves VCTL by about 0.33 V/ms per 100 % of amplitude error (2 nA into 6 pF), so CF
  and CI are cmim; the detector's and the bias nodes' capacitors are accumulated PMOS.
- **A 1:14 output mirror by width gave ki from 4.6e3 to 70e3 over the corners.** Cause: a 0.3 um
  output device against 4.2 um diodes in weak inversion; and long NMOS (halo) lose 20-40 % of current
  over 0.5 V of Vds even at L = 20 um, which put a VCTL-dependent offset of 10-20 mV on the integrator.
  Fix: a 1 nA tail from a chain of unit fingers, 1:1 mirrors of equal devices, the NMOS sinks cascoded
  by a gate (VCN) that sets their drains at the diodes' level: ki 2.1e3-4.6e3, offset within 0.3 mV
  except at ss_hot_lowrc (below).
- **The lower clamp leaked into the set point.** A clamp follower at 1:25 of its reference carried
  0.8 nA at VPRE and 0.36 nA 27 mV above it, against 0.1 nA per 10 mV of error. Fix: one 0.3 um finger
  at L = 40 um against 32 fingers; VCTL may sink some tens of mV below VPRE under the OTA's full 1 nA.
- **The comparators carried a 2.4 mV systematic offset** (the window sat 2.5 % high). Cause: their
  common-source stage (0.5/0.5 um against a 1 uA load) tripped with the mirror's output 150 mV above the
  diode. Fix: that device twice the load diode at twice its current, so it trips where the two match.
- **AMPOK hung at mid-rail, then oscillated.** With 0.5/0.5 um window switches both were nearly off
  with AMPOK at mid-rail at ss_cold_highrc (1.08 V), and AMPOK stayed there 0.6 us; with 2/0.13 um
  switches their charge kicked the replicas' gate nodes by tenths of a volt and AMPOK oscillated at about
  20 MHz for 1 us. Fix: 0.5/0.13 um switches and 1 pF on each of TL and TH: four clean edges at every
  corner.
- **VPRE's replica made MCTL conduct 0.25 uA at the preset.** One finger at about 80 nA put MCTL (three
  fingers) at about 3 x 80 nA, some 0.2 dB of |Z_T| by a hand estimate. Fix: four fingers at about 20 nA
  each (|Z_T| at VPRE not run: the lead's AC bench with tia_buf's MCTL is the check).
- **Bench: ngspice's B-source pwl() extrapolates past its last point** (V2's amplitude ran to 7.7 V).
  Fix: a last point far out. **Bench: the forced deck stopped on "timestep too small" at an AMPOK edge
  at ss_cold_highrc** (the package inductor's node); abstol 1e-13 and chgtol 1e-16 in the two decks
  without RF clear it (reltol 1e-3 or trap also did; not used).
- **Bench CPU: 41-50 s of ngspice a corner, not a few seconds.** The two RF transients (3.3 us of
  149.3 MHz at 0.3 ns steps, about 1.7 ms a step for the cell's 107 devices and the bench's own) take nearly all of it; at
  0.4 ns steps the detector's slope moved 3 %. The PI, the window and the fast attack are measured with
  the detector nodes forced, without RF (a few seconds).
- **Open.** The set amplitude spans 76-107 mV over the corners: it tracks I_M x rppd over the RF
  chain's gain (follower, common-source stage, detector), not a fixed amplitude; AMPOK's window and the
  fast attack are ratios to it and hold. VCTL's top is VDDO (1.08-1.32 V; no clamp near 1.0 V yet). The
  capacitance on V2 meets the 1.5 fF budget with no margin at ss_cold_highrc (1.496 fF). At
  ss_hot_lowrc the integrator settles 2.3 mV (about 3 % of amplitude) off RS, likely MCTL's gate
  leakage at 85 C (tens of pA at 0.6 V by the 100 um2 figures above; the bench's load) against 17 nS:
  not isolated by a run (a fast-attack switch at L = 2 um moved it only to 2.0 mV); the window's ratios are taken from that
  equilibrium. Mismatch not run (the window's steps are 2 mV; the comparators' pairs are 8 um x 0.5 um).
  No EN: with IAL at zero every mirror is off, not run (review N3).

### The envelope bench (alc)

The command bench `alc` (model/alc_bench.py, `python3 -m model.alc_bench`, the model bench's cells)
measures every input of the envelope model at the corner and integrates it (architecture, Beyond the
first specification, envelope model; design review, N1 and N4). Its docstring lists the decks. Method:
- **tia_alc's figures:** alcblk's own bench, run inside (benches share no results) on a netlist of
  tia_alc alone: kd and its offset, fd, the set point (the integrator's balance), kp, ki, VPRE (lower
  clamp and start state), VCTL's top, the fast attack's threshold and rate, the peak ripple.
- **One operating point** of the whole IP with VCTL forced to VPRE by a source from ground to
  xdut.vctl; the coarse, forced and noise decks start from it by node sets.
- **The forced values** come from a coarse pass: Z_T, Zin, Z_V2 at 149.3 MHz from VPRE in 50 mV steps
  over 0.6 V and at the top. Then VPRE, the top, and for each Rx that starts, the VCTL where the
  small-signal Re{Z_T}/Rtot falls through 1.12 (or half way from the start state's ratio to 1, if that
  is lower) and 0.95, interpolated in ln Re{Z_T}: 6 values where 400 kOhm starts, 4 where it does not.
  The equilibrium lay inside its bracket at every corner and Rx (25-50 mV wide, segment_mv).
- **AC at each forced value:** Z_T, Zin, Z_V2 with 1 A into ELIN at 149.3 MHz and 1 % either side;
  Zout, Z12 with 1 A into ELOUT (the drive's resistor raised to 1 TOhm for these).
- **Drive at each forced value:** model/drive.py's sine through Rx and a DC block, growing 25 % a cycle
  from 0.2 to over 2 times the set amplitude (14-15 cycles), trapezoidal integration at 24 steps a
  cycle. Growth correction at each u: the second-order expansion of Z_T(s) (and Z_V2(s)) about jw from
  the three AC points, a local fit; on the start state at tt it agrees with the model bench's 13-pole
  fit within 0.001 dB and 0.005 deg. The first cycle then reads within 0.13 dB and 0.6 deg of the AC run
  at every forced value (small_<k>_db, small_<k>_deg): what remains is the one-cycle window's leak of
  the growing sine's image at -w (about ln 1.25/(4 pi) of it), not the chain. 24 steps in place of 32
  moved Re{Z_T,1} by 0.05 % (a scratch run at tt).
- **Equilibrium:** Rtot and |Z_V2| at u0, solved again until u0 stands still.
- **F of the Leeson form** from .noise of the whole IP (Sparse) with VCTL forced at each u0.
- **S_u** from .noise of tia_alc alone (alcblk's fixture, HOLD released, V2 at its DC): P held by a
  source where the integrator balances and VCTL at u0 by a 1 GH bench choke (a short at DC, open at
  1 kHz); P's own noise, which the source removes, is added as its replica RS's through ki/w. This is
  VCTL's noise with the envelope loop open (s_u_open_nv, the model's pn_vctl_1k_dbc); divided by
  |1 + L(j 2 pi 1 kHz)| it is the closed loop's (pn_vctl_1k_closed_dbc).
- **Fast attack in the model:** the measured rate as the slew, reached 1 % of the set amplitude past
  the threshold (the comparator's own gain is not measured). This was the first cut's; the second
  pass measures the fast attack's gain, slew and zero (tia_alc, second pass, below).

Figures (`signoff sim signoff/tia.toml alc --corner tt,ss_hot_lowrc,ss_cold_highrc,ff_cold_highrc,ff_cold_lowrc
--samples 0 -j 2 --out build/glue/c5`, commit 22d4e7e; extracted core; the same figures from a run of the
working tree before that commit):

| Figure | tt | ss_hot_lowrc | ss_cold_highrc | ff_cold_highrc | ff_cold_lowrc |
|---|---|---|---|---|---|
| startup_margin_400k_all (>= 1.3) | 1.099 | 0.685 | 1.279 | 1.364 | 0.896 |
| Re{Z_T}/Rtot at VPRE, 400 kOhm (starts if > 1) | 1.074 | 0.670 | 1.207 | 1.339 | 0.896 |
| **Rx 140 kOhm:** amplitude_ua; swing_mv | 0.468; 65.8 | 0.830; 116.8 | 0.402; 56.5 | 0.297; 41.8 | 0.413; 58.0 |
| u0_v (VPRE) | 0.594 (0.231) | 0.532 (0.232) | 0.703 (0.367) | 0.643 (0.250) | 0.530 (0.250) |
| compression_db (-1 to 1) | +0.007 | +0.096 | +0.003 | +0.013 | +0.006 |
| fc_khz (1 to 5); pm_deg (>= 45) | 3.25; 77.1 | 3.71; 77.9 | 2.57; 78.0 | 2.63; 70.4 | 3.94; 73.1 |
| ripple_pct (<= 0.1) | 0.019 | 0.022 | 0.016 | 0.014 | 0.023 |
| settled; settle_us (<= 1000) | 0; 2999 | 0; 2998 | 0; 2998 | 0; 2997 | 0; 2999 |
| overshoot_pct (<= 20); peak_pct | 5982; 18.7 | 6.1e18; 17.4 | 1.1e7; 21.4 | 2.1e10; 19.6 | 6.0e6; 13.9 |
| pulling_ppm; pulling_start_ppm | +8.0; -43.6 | +10.9; -27.3 | -1.6; -79.1 | -1.8; -48.8 | +21.1; +3.7 |
| pn_1k_dbc; pn_1m_dbc (Leeson, F at u0) | -71.0; -90.9 | -75.6; -95.5 | -70.4; -90.4 | -67.6; -87.5 | -70.5; -90.4 |
| pn_vctl_1k_dbc open; closed loop | -95.7; -106.6 | -87.9; -100.0 | -91.6; -100.0 | -88.5; -97.7 | -107.8; -121.7 |
| k_r, A/s per V; k_a, 1/s | -0.168; -245 | -0.385; +87 | -0.137; -682 | -0.075; -348 | -0.174; +251 |
| **Rx 400 kOhm:** amplitude_ua; swing_mv | 0.512; 205 | - | 0.444; 178 | 0.322; 129 | - |
| compression_db; fc_khz; pm_deg | -0.29; 1.06; 119.0 | - | +0.02; 3.94; 93.4 | -0.05; 7.78; 87.3 | - |
| settled; settle_us; overshoot_pct; peak_pct | 0; 1657; 11.7; 11.5 | - | 0; 2997; 4.6e18; 13.6 | 0; 2999; 1.1e13; 13.1 | - |
| tia_alc: kd; fd_khz; kp; ki; fast attack threshold, rate V/us | 1.006; 915; 0.61; 2947; 1.11, 0.72 | 0.740; 731; 0.62; 2985; 1.14, 0.47 | 1.078; 839; 0.51; 2083; 1.12, 0.63 | 1.335; 1187; 0.60; 3732; 1.11, 0.78 | 1.138; 1207; 0.64; 4559; 1.10, 0.88 |
| Z_V2 magnitude at u0, kOhm; its spread over VCTL | 194; 14 % | 128; 11 % | 207; 17 % | 257; 15 % | 188; 10 % |
| S_u open loop at 1 kHz, nV/rtHz (P's part) | 3246 (429) | 3258 (450) | 3181 (299) | 3422 (523) | 3284 (573) |

Rows: alc_compression, alc_pm, alc_fc and alc_ripple are met at every corner; alc_overshoot and
alc_settle are missed at every corner; startup_margin_400k_all is missed at four (met at
ff_cold_highrc). At 400 kOhm (rows at tt, ss_cold_highrc, ff_cold_highrc, where the start state starts;
`signoff sim` judges them at all five and reports the other two as not measured): compression, pm and
ripple met; alc_fc_400k missed at ff_cold_highrc (7.78 kHz); alc_overshoot_400k met at tt (11.7 %),
missed at the other two; alc_settle_400k missed at all three.

CPU: `signoff sim signoff/tia.toml alc --corner tt --samples 0` took 114.5 s user (commit 22d4e7e): alcblk 37 s, op 6 s, coarse pass 10 s, the six forced values (AC and drives)
46 s, the noise decks 7 s, the envelope 3 s. Five corners: 8 min 41 s user, about twice the 60 s a
corner aimed at, and 8.7 of the sign-off's 10 core-minutes left.

- **The envelope never settles at Rx 140 kOhm: the fast attack winds VCTL to the rail.** At tt the
  amplitude grows from rest at the start state's 3.06 times the loss, passes the fast attack's
  threshold (1.11 of the set amplitude) at about 70 us, peaks at 1.19 times the equilibrium, and the
  fast attack drives VCTL at 0.72 V/us to its top, 1.20 V, within a microsecond; there Re{Z_T} is 49
  kOhm against 141, and the amplitude decays with a 25 us time constant, far too slowly to turn the
  fast attack off before VCTL is at the rail. The integrator then returns at k_i (d - d_set), about
  0.27 V/ms with no signal, and the amplitude regrows only after some 2.9 ms, when the fast attack
  fires again: a relaxation cycle, the same at every corner (peaks 1.14-1.21 times the equilibrium).
  overshoot_pct and settle_us are taken against the run's end, which lies in that cycle, hence the
  absurd overshoots; peak_pct (against the equilibrium) says what the first peak is. Cause: the fast
  attack is a 5 uA switch with no bound on how far it moves VCTL, while its turn-off waits for the
  resonator's own decay. Open, for tia_alc: a fast attack whose current follows the excess (or stops
  at the largest cut needed, near 0.75 V), and an integrator that returns faster. The model is
  kind to the circuit here in two ways: the block's OTA slews at most at its 1 nA tail into 6.4 pF
  (0.16 V/ms), slower than the linear integrator; and during start-up the detector sees |Z_V2| at VPRE,
  up to 17 % below its value at u0 that the model uses, so the fast attack trips at a higher A. It is
  unkind in one: it follows A below the resonator's thermal amplitude (to 3e-19 uA at tt, against
  6e-5 uA), so its regrowth takes some 33 e-folds that a real resonator would not need; the 2 ms of the
  integrator's return remain, and with them the cycle.
- **V2 does not hold A alone.** |Z_V2| moves 10-17 % between VPRE and the top: MCTL's shunt at G loads
  V2 through the buffer's coupling. The model's detector has |Z_V2| in A only; the bench takes it at u0
  (right at the equilibrium and for the linear loop; the direct path u -> |Z_V2| -> d is left out of
  L(s), a positive feedback of about 2 % of the loop gain at crossover at tt, from the coarse pass's slope of
  |Z_V2|, 75 kOhm/V near u0).
  Open.
- **The envelope's integration crawled on a clamp.** At ss_cold_highrc with 400 kOhm the run took 25
  min: x came down onto VPRE with the integrator's rate negative, and a rate cut to zero at the bound
  itself left the implicit solver no solution across it, so it stepped ever shorter (Zeno). Fix (model/alc.py):
  each clamp stops x over its last millivolt, the rate scaled down linearly to zero there, continuous
  in x; 0.9 s, and the model's tests unchanged.
- **The coarse pass first ran on 9 values from VPRE to the top** (0.12-0.13 V apart): the brackets for
  400 kOhm at ff_cold_highrc came 179 mV apart across the knee of Re{Z_T}(u), and fc_khz_400k read
  6.3 kHz from that chord (7.78 with the brackets 38 mV apart). Fix: 50 mV steps over 0.6 V (each
  corner's equilibria lie 0.14-0.39 V above VPRE), and the top.
- **Open:** the 400 kOhm rows need the start state to start the fitted resonator at every corner
  (startup_margin_400k_all); the corners of the _400k rows name where it starts today and must grow
  with it. The transistor closed loop at tt (review N4) has not been run. The drive's first cycle
  carries the window's leak (up to +0.13 dB): compression_db is biased by as much. The bench's CPU.

### tia_alc, second pass (the fast attack as a PI of its own, review N1)

Cause of the first cut's limit cycle (The envelope bench, above): a fast attack that is an integrator
alone (a 5 uA switch into VCTL's capacitance) moves VCTL by as much as the amplitude's excess lasts,
and the amplitude's excess lasts until the resonator itself decays (25-30 us), so VCTL runs to the
rail; the slow integrator (1 nA into 6.5 pF) then needs milliseconds back. Sizing in the envelope model
(model/alc.py) on the records of `signoff sim signoff/tia.toml alc` at the five corners (commit 5724b5c,
before this pass), with the controller's fast attack varied in a scratch script (not a bench, not kept):
- a fast attack whose rate follows the excess (k_fa 3e3 to 3e4 per second, slew 0.5 to 10 V/ms) and no
  more: overshoot 260-317 % (A runs to the chain's limit before VCTL has moved the 0.35 V that the
  equilibrium needs), settling 670-1010 us at tt;
- the same with a proportional step, u = x + k_p e + RZ I_fa while I_fa flows (the fast attack's current
  through a resistor RZ into the integrator's capacitance: a PI of its own, its zero at RZ C_t): 15 %
  and 295 us at tt, 11.5-15.2 % and 251-757 us at the other corners with g_fa 100 uA/V and RZ 1 MOhm.

Circuit (xschem/tia_alc.sch, its header and the notes beside the devices):
- **GMF**, the fast attack's transconductor: the comparator's pair (MPF1/MPF2, 1 uA) feeds a rectifier
  (MNF3, a diode, takes I(MPF2) - I(MPF1) when it is positive), MNF4 (x8) into the PMOS diode MPF3,
  mirrored by MFA into VCTL; MFD sources a 440 nA dead zone into FAP; MFH cuts it on HOLDI.
- **RZ**, 1.6 MOhm rhigh (507 um), between VCTL and the integrator's node **XI** (the OTA's output, CF,
  CI, MH): VCTL = XI + RZ I_fa, no DC current once the fast attack is idle.
- **CF/(CF + CI) = 0.55** (3.55 and 2.9 pF): 0.84 put fc at 4.6 kHz at tt; 0.6 put fc at 400 kOhm at
  5.08 kHz at ff_cold_highrc (row alc_fc_400k, at most 5).
- From the unfinished branch alc2 of the first pass (taken after the runs below): VPRE stiff (MPRE 40
  fingers at 0.44 uA), the OTA's NMOS side on VPRE (its sink stops at the floor; the clamp MCL/MCLR
  removed), MSL cutting the OTA's source below the window, and a power-up hold: X (22 nA into a 1 pF
  accumulation capacitor) ends phase 1 (MPU holds VCTL at VDDO, so MCTL drains K while G rises) and
  then HOLDI (= HOLD | power-up) presets XI through MH until XB trips (about 15 us at tt).
- No internal linear loop and no self-biased part: every current is a copy of IAL; the fast attack is
  part of the envelope loop, judged by the alc rows; nothing new for the loops bench.

Bench alcblk, changed with it (its docstring): the fast attack's current from a DC sweep of P (gain on
its linear part, largest current, threshold where that line reaches zero), RZ from an AC run at 100
kHz, fa_zero_us = RZ C_t; the model (model/alc.py, Controller.t_fa, equation 4) takes k_fa = g_fa/C_t,
s_fa = I_max/C_t and t_fa. A test (tests/test_model_alc.py, test_fast_attack_zero_is_a_step_of_u)
holds the step.

Figures (`signoff sim signoff/tia.toml alc --corner C --samples 0` at each of the five corners, five
runs side by side, working tree of commit cd37b21; schematic of tia_alc, extracted core):

| Figure | tt | ss_hot_lowrc | ss_cold_highrc | ff_cold_highrc | ff_cold_lowrc |
|---|---|---|---|---|---|
| kd; set amplitude at V2, mV | 0.988; 90.9 | 0.720; 105.4 | 1.079; 82.9 | 1.319; 76.7 | 1.114; 77.9 |
| kp; ki, V/s per V; integrator offset, mV | 0.544; 2977; 0.32 | 0.428; 3306; 3.28 | 0.477; 2018; 0.36 | 0.468; 3655; -0.35 | 0.468; 4455; -0.36 |
| fast attack: threshold; gain k_fa, 1/s; slew, V/us; zero RZ C_t, us | 1.088; 1.7e+07; 1.32; 7.7 | 1.125; 1.5e+07; 1.24; 4.7 | 1.099; 1.7e+07; 1.06; 7.4 | 1.085; 2.3e+07; 1.44; 10.3 | 1.080; 2.8e+07; 1.75; 6.2 |
| fast attack: g_fa, uA/V; I_max, uA; delay, ns; RZ, kOhm | 115; 8.7; 239; 1167 | 86; 7.4; 228; 790 | 120; 7.6; 305; 1021 | 168; 10.4; 248; 1430 | 168; 10.4; 242; 1054 |
| VPRE; VCTL top, V; VCTL at rest above VPRE, mV | 0.230; 1.19; 0.35 | 0.232; 1.06; 2.18 | 0.366; 1.07; 0.05 | 0.249; 1.31; 0.15 | 0.249; 1.31; 0.15 |
| AMPOK on/off, amplitude rising | 0.952 / 1.069 | 0.986 / 1.108 | 0.952 / 1.075 | 0.948 / 1.064 | 0.948 / 1.061 |
| AMPOK on/off, amplitude falling | 1.044 / 0.927 | 1.084 / 0.963 | 1.050 / 0.930 | 1.040 / 0.926 | 1.038 / 0.923 |
| capacitance added to V2, fF (budget 1.5) | 1.43 | 1.37 | 1.50 | 1.48 | 1.38 |
| **Rx 140 kOhm:** amplitude_ua; swing_mv; u0_v | 0.493; 69.3; 0.585 | 0.840; 118.2; 0.528 | 0.417; 58.7; 0.694 | 0.316; 44.4; 0.628 | 0.440; 61.9; 0.519 |
| compression_db; fc_khz; pm_deg; ripple_pct | +0.012; 3.01; 74.3; 0.017 | +0.095; 2.58; 64.3; 0.011 | +0.007; 2.50; 77.0; 0.009 | +0.010; 2.32; 63.1; 0.009 | +0.014; 3.13; 63.0; 0.013 |
| overshoot_pct (<= 20); settle_us (<= 1000) | 12.9; 273 | 17.4; 370 | 14.7; 323 | 11.8; 245 | 10.2; 239 |
| startup_margin_400k_all; Re{Z_T}/Rtot at VPRE, 400 kOhm | 1.031; 1.010 | 0.661; 0.647 | 1.211; 1.146 | 1.265; 1.244 | 0.827; 0.826 |
| **Rx 400 kOhm:** regulated; fc_khz; pm_deg | 0; -; - | - | 1; 2.48; 105.0 | 1; 4.75; 86.4 | - |
| overshoot_pct_400k; settle_us_400k | 0.0; 2969 | - | 11.2; 756 | 9.5; 376 | - |
| pulling_ppm; pn_1k_dbc; pn_1m_dbc | +8.2; -71.3; -91.3 | +10.1; -75.6; -95.6 | -1.2; -70.7; -90.6 | -0.3; -68.0; -88.0 | +21.1; -70.9; -90.8 |

The startup bench (`signoff sim signoff/tia.toml startup`, each corner, the working tree before the
CF/CI change, which moves no DC level): settle_us 19.2 tt, 24.4 ss_hot_lowrc, 27.6 ss_cold_highrc,
15.0 ff_cold_highrc, 15.0 ff_cold_lowrc (row at most 50; VCTL among the nodes, the ALCEN 1 -> 0 -> 1 case
in). testtran at tt: -0.34 dB (row +-1 dB). The planted faults (signoff/tia.toml): hold_preset_open
read -10.9 dB on test_tran_conversion in a patched copy at tt; alc_fast_attack_no_zero missed
alc_settle at tt (2997 us) in a patched copy at tt; the envelope model with t_fa = 20 ns on this
pass's records missed it at all five corners (not settled within 3 ms).

At 400 kOhm the rows hold where the start state regulates (ss_cold_highrc, ff_cold_highrc); at tt the
start state's Re{Z_T}/Rtot is 1.010, so the chain limits the amplitude (0.36 uA) below the set point,
the loop rests on its floor and prints no fc, pm or ripple (pending, with startup_margin_400k_all).

CPU: the alc bench took 150-199 s a corner (five corners side by side on this machine: alcblk 21-27,
operating point 4-6, coarse pass 28-43, forced AC and drives 55-75, noise 26-58, envelope 1-2); the
coarse pass took 10 s a corner before the 1 pS shunts (below) were added, not isolated by a run.

- **A fast attack that only integrates winds VCTL past the equilibrium** (the first cut, above).
  Fix: its current through RZ, a step as well as a ramp.
- **A weak integrating fast attack lets A run to the chain's limit** (+260-317 % in the model). Cause:
  the 0.35 V between VPRE and the equilibrium, which no bounded rate covers within the e-folding time
  of 7.8 us. Fix: the step through RZ.
- **The rectifier leaked at the set point.** MNF4 took 2.5 nA at tt with CFO at 28 mV (more than the
  integrator's 1 nA tail); at ss_hot_lowrc, with MNF2 pushed into triode, MNF3 took 17 nA and MNF4 70.
  Fix: MNF3/MNF4 at L 4 um and MFD's dead zone (40 nA, then 110 nA, both beaten at ss_hot_lowrc; 440
  nA); the taps moved so that the threshold stays near 1.1 (TF at -13.5 % put it at 1.12-1.15 and the
  overshoot at 19-24 %; at -5.5 % with the dead zone, 1.08-1.13).
- **The source cut-off MSL sat within 3 mV of the set point at ss_hot_lowrc**: the integrator's current
  stepped by 0.8 nA there, alcblk's fit of gm_i took the step (ki 13,000-21,000 against 3,300) and pm
  read 32-41 deg. Removing MSL left VCTL resting 5-16 mV above VPRE and the startup row missed at
  ss_hot_lowrc (VCTL not settled by 60 us). Fix: MSL kept; the fast attack's leak cut (above), which
  moved the set point back 5 % from the window's edge. Open: the integrator's own 3.3 mV offset at
  ss_hot_lowrc (2.3 mV in the first cut), which leaves AMPOK's window at -1.4/+10.8 % there.
- **A series switch to stop the idle fast attack's leak (MFQ, gate FAP) stole the output's compliance**:
  the zero read 1.6 us. Removed; the dead zone alone holds FAP at VDDO.
- **The fast attack's zero read short twice.** From the step's jump over its ramp, 2-4 times short:
  the step ran VCTL into the output's compliance and the rise behind GMF's mirror gates (about 0.25 us)
  fell into the fit; from an AC run at 1 MHz, a third short: the rhigh's capacitance to its body
  (the kit's model: 1.64 MOhm at DC at tt). Fix: RZ from an AC run at 100 kHz (1.17 MOhm at tt; 0.79
  at ss_hot_lowrc, where the rhigh's sheet is low).
- **The coarse pass's operating point failed at ff_cold_lowrc** (VCTL forced to 0.8 V, timestep too
  small in the transient operating point) once XI sat behind RZ. Fix: every node 1 pS to ground in the
  whole-IP decks at forced VCTL, 1 pA at 1 V (RSHUNT; since the review after run S15 it lives in
  benches/netlist.py, shared with the model bench's operating point).
- **Open.** The set amplitude spans 77-105 mV of V2 over the corners (it tracks I_M x rppd over the
  detector's gain). The capacitance on V2 meets its 1.5 fF at ss_cold_highrc with no margin (1.50 fF).
  Mismatch of tia_alc not run. VCTL's top is the outputs' swing (1.06-1.31 V), no clamp near 1.0 V.


### Runs of the second pass: the sign-off, the closed loop, CPU

Run S13, `.ci/run` on a fresh clone of commit 6d2cd84 (2026-12-24 05:05-05:21 UTC, empty HOME, exit
0): SIGNOFF PASS for the core, SIGNOFF OPEN for the IP, the five planted faults of the IP caught
(hold_preset_open and alc_fast_attack_no_zero among them); 14.7 min wall, 56.5 core-minutes of user
time, 1.7 of system time. The run before it (commit cd37b21, 04:33-04:53 UTC) took
63.2 core-minutes and failed one fault: preamp_load_half's model bench stopped in its operating point
at ss_cold_highrc (timestep too small), no catch; fixed by 1 pS shunts in the model bench's operating
point, and the alc bench's whole-IP decks now force XI with VCTL (the coarse pass 7 s at tt, not 32).

CPU of each new or changed bench (the user time of one `signoff sim` of it, on this machine):
- alc (the envelope bench): 81-100 s a corner in run S13, 451 s for the five corners; alcblk inside it
  18-22 s a corner.
- alcblk alone (no row reads it, so the sign-off does not run it): 14-25 s a corner.
- testtran (test_tran_conversion, tt): 50 s.
- startup with VCTL among its nodes and the ALCEN case (locked row startup): 83 s at tt.
- The planted faults of this pass: hold_preset_open runs testtran at tt (about 50 s);
  alc_fast_attack_no_zero runs alc at the five corners (about 450 s).
- make oscillate (outside CI): 91 s for its alc run at tt and 584 s for the closed loop and the bare
  branch.

The closed loop at transistor level (`make oscillate` on commit 0aa58f2, 2026-12-24 05:06-05:21 UTC;
part 6 of the issue of the amplitude loop, review N4), figures as benches/oscillate.py prints them:
sigma_per_s -10,657 (corrected by the bare branch's -85 /s), loop_gain_error -0.172, vctl_start_v
0.585, vctl_end_v 0.617, vctl_mean_v 0.618, sigma_model_per_s -4,956 (the envelope model's rate at each
fitted cycle's amplitude and mean VCTL), loop_gain_error_vs_model -0.092, f_offset_ppm +5.40 against
pulling_model_ppm +8.24 (f_error_ppm -2.84; the bare branch's -802 ppm taken out), amplitude 0.489 to
0.474 uA against the model's 0.493.
- **VCTL leaves u0 in the closed loop's first microsecond.** The run starts VCTL and XI at u0, but the
  detectors (P, P2 and PF, CF's lower plate) at their no-signal operating point; as P2 rises with the
  signal, CF carries XI up by about 0.55 of it (33 mV), and the envelope decays. The bench now reads the
  model at the run's own VCTL and amplitude (loop_gain_error_vs_model); a start with the detectors'
  nodes at their regulated levels (alcblk would have to print them) is not built.
- **Open: the transistor loop's gain is 0.092 of Rtot (0.8 dB) below the envelope model's** at the same
  VCTL and amplitude. Not isolated: candidates are VCTL's 2 f0 ripple and the fast-settling detectors
  in the closed loop (the model's chain is measured at a static VCTL), the growth correction of the
  drives (the model's chain), and the TIA's own integration error at 64 steps (the bare branch corrects
  only the branch's). A longer run from a start with the detectors settled is the next check.
