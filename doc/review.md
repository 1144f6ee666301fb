# Review table

The project's own table for the findings of the design review of the plan (R1-R9 in "Design review
of the plan") and for the cases of the second review of the plan (C1, C2; recorded in "Cases from the
second review of the plan"). Each row names the bench, row or test that covers it and its status at
this landing, from run S2 (`signoff run signoff/tia.toml` as `.ci/run` calls it on a fresh clone,
2026-12-23 07:00 UTC, commit bf8bf75; the
figures are in the results table of limber-disc, Results). "Met" means within its limit at all five locked corners on
the schematic netlists; the core is not drawn yet, so nothing here is yet shown on the extracted core.

| ID | Finding | Covered by | Status at this landing |
|---|---|---|---|
| R1 | Mirror pole at node G | row mirror_pole (pre-amp bench fg_mhz, the -3 dB frequency of i(M4)/i_in, at least 1061 MHz for tau_G <= 150 ps); row zt at every corner; M4 cascoded | met: fg 1178-1232 MHz; C_G 213-220 fF (pre-amp bench, cg_ff) |
| R2 | Phase budget did not close | rows zt_phase and peaking at every corner; the lead is a 100-110 MHz high-pass at the buffer's gate (rppd x cmim), with the tee's zero-pole pair in the Cherry-Hooper stage and the buffer's bypassed degeneration | met: -16.1 to +2.0 deg, peaking 1.8 dB at most; the plan's lead from the tee alone did not close it (design notes, Cherry-Hooper third pass) |
| R3 | Input resistance and damping at 149.3 MHz | rows rin, rin_positive and preamp_zin at every corner; pre-amp bench zeta (fitted) and zeta_op (the plan's formula), both printed; row noise | rin, rin_positive, preamp_zin, noise met; the plan's formula gives zeta 0.37-0.44 against its 0.5 while the fitted zeta is 0.66-0.79 with under 0.03 dB of peaking (limber-disc, Results: the pre-amplifier's regulation) |
| R4 | Loop through supply and bias lines | row kick (ring_ratio) with the package model (1 nH + 0.3 ohm on every supply pin) in every deck; two supply domains with damped decoupling in tia_top; bias distributed as currents | met: ring_ratio 8.1e-5 at worst (ff_cold_lowrc); a negative Re{Zin} through the VSSA pin's package seen in one pass is gone (design notes) |
| R5 | DC offsets amplified into saturation | row headroom (codes 0000, 1000, 1111); rows zt_mismatch (tt) and zt_mismatch_extremes (ss_hot_lowrc, ss_cold_highrc), 50 samples each; V2 AC-coupled; DC servos of V1 and V2 | met: least margin 53.3 mV; least sample 106.84 dBOhm (ss_hot_lowrc) |
| R6 | Corner set hid the phase extremes | every row at the five locked corners | every bench runs at all five with no simulation error |
| R7 | Test conversion rested on loads a tester changes | row test_conversion with the tester modelled (50 ohm source, 50 pF meter, electrode-like probe); TN loaded like ELIN inside tia_testpath | met: -0.14 to -0.07 dB; not run: a resonator left on the open electrodes in test mode (the open TG_in isolates only about 13 dB; design notes, test path) |
| R8 | Model form could not fit the circuit | rows model_agreement, startup_margin | not built: the model is a later issue (pending) |
| R9 | Spurious oscillation through feedthrough | row feedthrough (feedthrough_loop with 2 fF) at every corner | open: 1.63-3.20 against 0.5 (pending; see C1) |
| C1 | The wideband chain cannot meet the 2 fF feedthrough figure | row feedthrough | still open, and listed (pending) |
| C2 | The kick bench can pass an unstable amplifier | rows kick_late and kick_decays (a 0.1 ns kick, windows to 2.5 us) | fixed: the late windows caught a sustained oscillation of the first whole chain (that run's ring_ratio is void: the bench then read it at the wrong instant); now met at every corner |
