Review table
============

Every finding of the reviews of limber-disc, one row each: R1-R9 of the design review of the plan,
cases 1 and 2 of the second review of the plan, L1-L6 of the review of the first landing, S1-S5
of the review of the second stage (Design review of the plan, "Review of the second stage"), N1-N5 of
the review of the third stage ("Review of the third stage") and T1-T3 of the review of the amplitude
control's first landing (issue of the amplitude loop, part 7), and P1, the phase at slow, hot MOS
with wcs passives (issue of that name). Each
row gives the failing case, its severity, the fix or the reason for none, and the bench, row or test
that covers it. Figures come from run S6 (`.ci/run` on a fresh clone of commit a681504, 2026-12-23
18:16-18:29 UTC, exit 0, SIGNOFF OPEN), on the extracted core, unless another run is named. Severity: high, a binding row or the
loop's function fails; medium, a figure is wrong or a margin is unseen; low, a document or a method.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by; status
   * - R1
     - Mirror pole at node G: M4's Cgd through the gain G to V1 put C_G near 0.8-1.7 pF, 12-33 deg of lag
     - high
     - M4 cascoded; C_G at most 375 fF, tau_G at most 150 ps; N about 5
     - row mirror_pole (pre-amp bench fg_mhz) and zt at every corner; met, mirror pole 1191-1243 MHz on the extracted core
   * - R2
     - Phase budget did not close: the tee's zero spent twice, -20 to -30 deg at tt
     - high
     - one signed sheet; the chain's lead is a 100 MHz high-pass at the buffer's gate, paired with lags from the same rppd and cmim
     - rows zt_phase and peaking at every corner; met, phase -18.97 to 0.10 deg, peaking 1.12 dB at most
   * - R3
     - Input resistance and damping at 149.3 MHz: Re{Zin} 3-4 times the DC formula, zeta near 0.2
     - high
     - C_a budget, gm2 sized from Re{Zin} and damping together, M1 one long device
     - rows rin, rin_positive, preamp_zin, noise at every corner; met, Re{Zin} 86-130 ohm, least 7.9 ohm, pre-amp Zin 30-42 ohm, noise 13.9 pA/rtHz at most; at the crossing ss, -40 C, 1.32 V the least Re{Zin} is -4.65 ohm (row rin_positive_ss_cold_high, unmet, pending)
   * - R4
     - Loop through supply and bias lines (loop gain up to 20 through a bias line)
     - high
     - two supply domains with damped decoupling, bias as currents, local filtered gate bias, package model in every deck
     - rows kick, kick_late, kick_decays at every corner; met, met, ring_ratio 1.4e-4 at worst
   * - R5
     - DC offsets amplified into saturation (the tee passes DC; mismatch run only at tt)
     - high
     - gm sub-stage biased by mirror copies, V2 AC-coupled into a replica-biased buffer, DC servos of V1 and V2
     - rows headroom (codes 0000, 1000, 1111), zt_mismatch, zt_mismatch_extremes; headroom met, 53.2 mV at ss_hot_lowrc once M3:M4 was drawn with the schematic's 8 um fingers (39.7 mV with 4 um fingers); at the ff hot crossings 10.6 and 8.3 mV (rows headroom_ff_hot_low and _high, unmet, pending); mismatch rows met, least 106.02 dBOhm (ss_hot_lowrc sample 47: 0.02 dB over the floor, short of the 1.5 dB aim)
   * - R6
     - Corner set hid the phase extremes (R*C leads against C/gm lags)
     - medium
     - the five corners of the locked limits
     - every row at the five corners; eight crossings by `make crossings` (design notes, Crossings), three misses kept as rows
   * - R7
     - Test conversion rested on loads a tester changes
     - high
     - TN loaded like ELIN, Rs of 50 kOhm or more, TAP loaded like ELOUT, the tester modelled
     - row test_conversion at every corner; met, -0.14 to -0.08 dB
   * - R8
     - The model's form could not fit the circuit
     - high
     - N(s)/D(s) with a zero at DC and complex pairs, 130-170 MHz left out of the fit
     - rows startup_margin, model_agreement (model bench, fitted outside 130-170 MHz): the architecture's 3 zeros and 5 poles do not fit the extracted chain (107.0 against 112.9 dBOhm at tt), 13 to 14 poles do; planted fault preamp_load_half moves startup_margin
   * - R9
     - Spurious oscillation through a 2 fF ELOUT-ELIN feedthrough near the booster's peak
     - high
     - none that meets the row (case 1); zt.coupling_allowed_af printed for the integration rules
     - row feedthrough (sweep bench): unmet, 1.32-2.86 (pending)
   * - C1
     - The wideband chain cannot meet the 2 fF feedthrough figure (gain-phase relation)
     - high
     - three recorded attempts (design notes, Attempts at missed limits); the row stays as written and unmet
     - row feedthrough; zt.coupling_allowed_af; unmet, listed
   * - C2
     - The kick bench can pass an unstable amplifier (one instant, a 1 ns pulse's null at 1 GHz)
     - high
     - a 0.1 ns kick followed to 2.5 us with two late windows
     - rows kick_late, kick_decays; met, 1.4e-7 and 0.27 at worst
   * - L1
     - Schematics were device grids joined by labels, two of them written by Python writers
     - medium
     - every leaf redrawn by hand with wires, bus instances for the trim legs; the writers, `make drawn` and the rebuilt entries removed
     - a diff of the sorted device lines before and after (design notes, Schematics redrawn): empty for tia_preamp, tia_ch, tia_buf, tia_testpath; tia_bias equal once the bus indices [i] are read as i
   * - L2
     - No wire loads: every figure optimistic
     - high
     - the kit's cparasitic on every net of the undrawn leaves and on the routes in tia_top, by one rule (design notes, Wire loads)
     - every row re-met with them, figures above
   * - L3
     - Power read at 4-5 us, before the Cherry-Hooper's servo released V2 (6.77 against about 8.0 mW settled)
     - medium
     - startup bench judged against the operating point; power read at 60-70 us, after the settle row's 50 us
     - rows startup (locked) and power_settled; met, settle 3.6-6.6 us on the extracted core; power 8.0 mW at tt, settled
   * - L4
     - No loop's stability shown; the kick bench's 2.5 us cannot see a 16 us servo
     - high
     - loops bench: each local loop broken once by double injection, fast loops at a drain, servos at a gate
     - row stability (pm_min_deg at least 45 deg); least margin 60.7 deg (tt) on the extracted core, 55.6 deg at the crossing VDDA 1.32 V, VDDO 1.08 V; the buffer servo raised from 38 deg by a larger dominant capacitor
   * - L5
     - Feedthrough: allowed coupling not printed, no attempt at the row
     - medium
     - zt.coupling_allowed_af printed; attempts 2 and 3 recorded (a lower output pole with the lead re-centred; a second-order skirt)
     - row feedthrough; design notes, Attempts at missed limits; attempts 2 and 3 not taken (each breaks a binding row)
   * - L6
     - Two document folders, docs/ and doc/
     - low
     - doc/ only; this table; the design notes in doc/
     - the tree
   * - S1
     - A settle rule against the run's own end passes a latched circuit
     - high
     - end judged against the AC benches' operating point: within 10 mV, and under 1 mV of movement over the last 20 us
     - row startup at every corner, codes 0000, 1000, 1111; met, 6.6 us at worst
   * - S2
     - No budget for V2-to-AIN coupling; a cut shield strap is invisible to LVS
     - high
     - the coupling figure on the extracted core, project row at most 100 aF, and the layout fault aimed at it
     - row coupling_v2_ain, 35.4-51.8 aF on the extracted core; planted layout fault mirror_end_strip_on_ain (LVS) in signoff/core.toml, which make test runs; a cut of the shield wall's ground was tried and left the coupling at 48.66 aF at tt, unchanged, so no check sees the shield and no shield fault is entered (design notes, Integration of the drawn core)
   * - S3
     - A forced MOS gate is no exact break of the Cherry-Hooper loop
     - medium
     - double injection in series with the wire at MG2's and M3's drains; gate breaks only at the servos' filter nodes
     - row stability; fast loops at the drain: booster 58.9-70 deg; the shunt loop's |T| stays under 0.7 above 1 MHz
   * - S4
     - The pre-amp rows would run on a bare schematic once the core is drawn
     - medium
     - the pre-amp bench on the core
     - rows preamp_zin, mirror_pole; the pre-amp bench runs on the extracted tia_core (probes xpa_G, V1); planted circuit fault booster_load_diode (schematic and core alike) fails preamp_zin
   * - S5
     - Supply crossings through `at` move VDDA alone
     - medium
     - every crossing sets vdd and vddo; the benches print both; the split cases run on purpose
     - `make crossings` on commit 8481e88 (design notes, Crossings): all eight cases ran, the two split supplies among them; three project rows missed and are kept as rows at their crossings
   * - N1
     - One linear PI loop cannot meet overshoot, crossover and ripple at start-up: A runs to the chain's limit and the integrator winds past equilibrium
     - high
     - tia_alc: a fast attack above about 1.1 x the set amplitude (a rectifying transconductor through RZ into the integrator's capacitance: a PI of its own, its delay 228-305 ns against 1/(3 r) of about 2.6 us), the slow PI beside it (zero below crossover), the integrator held at the floor VPRE and at its outputs' swing at the top; the first cut (an integrating 5 uA switch) wound VCTL to the rail and ran a 2.8 ms cycle (design notes, tia_alc, second pass)
     - rows alc_overshoot, alc_settle, alc_pm, alc_fc, alc_ripple at every corner (bench alc): overshoot 10.2-17.4 %, settling 239-370 us, pm 63-77 deg, fc 2.3-3.1 kHz (run S13: `.ci/run` on a fresh clone of commit 6d2cd84); planted fault alc_fast_attack_no_zero caught on alc_settle (run S13); at Rx 400 kOhm met where the start state regulates, pending at tt; AMPOK's sequences in the logic bench: next issue
   * - N2
     - New taps on AOUT and V1 eat the last degree of phase and the last 0.02 dB
     - high
     - the detector senses V2 through one isolating follower (1.37-1.50 fF on V2); nothing on V1, G or AOUT; the squarer's tap (next issue) keeps the rest of the 3 fF
     - rows zt, zt_phase, zt_mismatch_extremes at every corner with tia_alc in tia_top (run S13); alcblk's cv2_ff at every corner
   * - N3
     - Every bias off leaves hundreds of uA in power-down
     - high
     - not built: EN and power-down are the next issue's
     - open (issue of the clock output, enable and power-down)
   * - N4
     - Closed-loop checks cannot run in the CPU budget, and no slope against VCTL
     - high
     - bench alc: AC and drive runs at 4-6 forced VCTL a corner, tia_alc's own transients (alcblk), the envelope model from rest and linearised; no slope, gain or pole entered by hand; the transistor closed loop once outside CI (`make oscillate`)
     - the alc rows at every corner (run S13); `make oscillate` on commit 0aa58f2: loop-gain error -0.172, -0.092 against the model at the run's own VCTL, open (design notes, Runs of the second pass); the bench's CPU 81-100 s a corner, the sign-off 56.5 core-minutes (run S13)
   * - N5
     - No block owns VCTL at mode changes; test mode with ALCEN = 1 reads the set point, not Z_T
     - high
     - HOLD = !ALCEN | TEST (tia_ctrl) presets tia_alc's integrator node to VPRE, a diode of MCTL's fingers, through MH; a power-up hold does the same until the detector settles; the test drive at 6 mV (about 0.3 uA into TN); EN joins HOLD in the next issue
     - row test_tran_conversion at tt (-0.335 dB, run S13); planted fault hold_preset_open caught (run S13; -10.9 dB in a patched copy at tt); row startup with VCTL among its nodes and an ALCEN 1 -> 0 -> 1 case, 15.0-27.6 us (run S13); EN restart: next issue
   * - T1
     - Crossing rows with too few recorded attempts (rin_positive_ss_cold_high, headroom_ff_hot_low, headroom_ff_hot_high)
     - medium
     - the VDDA decoupling's rppd at 12.3 ohm; MT4 at 0.72/1 um; M5 and MNB at 6/2 um with MNS on its own diode
     - rows rin_positive_ss_cold_high, headroom_ff_hot_low, headroom_ff_hot_high met (+18 ohm, 60.9 mV, 66.9 mV; design notes, Attempts at missed limits)
   * - T2
     - The trim's purpose not stated
     - low
     - the datasheet's Trim section at tt and ss_hot_lowrc beside the ALC's regulated state
     - the datasheet, generated from run S13 (its Trim and Amplitude control sections)
   * - T3
     - Failures hard to find in the design notes
     - low
     - the notes open with one line per failure: what, cause, fix, section
     - Design notes, "Failures met, one line each"
   * - P1
     - Phase at ss, 85 C, rppd and cmim wcs: -22.30 and -22.79 deg
     - high
     - Cherry-Hooper at 1.2 x I_M, its CF halved
     - rows zt_phase_ss_wcs_hot_low and zt_phase_ss_wcs_hot_high; met, -18.20 and -18.10 deg (run S19)

