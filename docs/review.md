# Review table

The project's own table for the findings of the design review of the plan (R1-R9 in "Design review
of the plan") and for the cases of the second review of the plan. Each row names the bench, row or
test that covers it and its status at this landing. Status words: "met" (the figure is within its
limit at every corner run by the sign-off), "open" (the bench runs; the figure misses somewhere and
stands in the pending list with its worst value), "not built" (the part is a later issue).

| ID | Finding | Covered by | Status at this landing |
|---|---|---|---|
| R1 | Mirror pole at node G | pre-amp bench (fg_mhz, the -3 dB frequency of i(M4)/i_in; C_G and tau_G printed) and row zt at every corner; M4 cascoded | see the results table in the README |
| R2 | Phase budget did not close | rows zt_phase and peaking at every corner; the tee's zero in the Cherry-Hooper stage and the buffer's bypassed degeneration are the leads | see the results table |
| R3 | Input resistance and damping at 149.3 MHz | rows rin and rin_positive at every corner; pre-amp bench zeta (plan's formula and the fitted value, named); row noise | see the results table |
| R4 | Loop through supply and bias lines | row kick (ring_ratio) with the package model (1 nH + 0.3 ohm on every supply pin) in every deck; two supply domains with damped decoupling in tia_top; bias distributed as currents | see the results table |
| R5 | DC offsets amplified into saturation | row headroom (least Vds - Vdsat at codes 0000, 1000, 1111); row zt_mismatch_extremes (50 samples at ss_hot_lowrc and ss_cold_highrc); V2 AC-coupled into the buffer | see the results table |
| R6 | Corner set hid the phase extremes | every row at the five locked corners | every bench runs at all five |
| R7 | Test conversion rested on loads a tester changes | row test_conversion with the tester modelled (50 ohm source, 50 pF meter, electrode-like probe); TN loaded like ELIN inside tia_testpath | see the results table |
| R8 | Model form could not fit the circuit | rows model_agreement, startup_margin | not built (the model is a later issue) |
| R9 | Spurious oscillation through feedthrough | row feedthrough (feedthrough_loop with 2 fF) at every corner | see the results table |
| C1 | Second review, case 1: the wideband chain cannot meet the 2 fF feedthrough figure | row feedthrough | see "Cases from the second review of the plan" |
| C2 | Second review, case 2: the kick bench can pass an unstable amplifier | rows kick_late and kick_decays (a 0.1 ns kick, windows to 2.5 us) | see "Cases from the second review of the plan" |
