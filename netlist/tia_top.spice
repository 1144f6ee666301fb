* tia_top: the limber-disc sustaining TIA, the whole IP (hand-written level above the leaves).
* Ports as the plan lists them (architecture, Blocks: tia_top). Two supply domains:
* VDDA/VSSA for the quiet front (pre-amp, Cherry-Hooper, bias, input-side gate drivers),
* VDDO/VSSO for the buffer, the output-side gate drivers and the logic (review R4).
* The leaves (tia_preamp, tia_ch, tia_buf, tia_bias, tia_testpath) and the synthesised
* tia_ctrl are supplied by the sign-off tool from their schematics; tia_core is included here.
.include tia_core.spice

.subckt tia_top VDDA VSSA VDDO VSSO ELIN ELOUT TIN TSNS TAP IREF TEST ALCEN TC3 TC2 TC1 TC0 TF3 TF2 TF1 TF0

* Pre-amp and Cherry-Hooper: the drawn core. AIN is the amplifier's input behind TG_in.
xcore AIN V2 IPA1 IPA2 ICH1 ICH2 VDDA VSSA tia_core

* Common-source buffer on the output domain; V2 is AC-coupled inside it. VCTL sets its gain
* (a shunt at its gate: VCTL at VPRE or below is the start state, maximum gain).
xbuf V2 AOUT IBF1 IBF2 VDDO VSSO VCTL tia_buf

* Amplitude loop on the output domain (architecture, Beyond the first specification): a follower on
* V2 (ahead of the gain control, so the loop holds the resonator's drive current), a peak detector,
* a PI filter with a fast-attack path and clamps driving VCTL, and AMPOK (within about +-5 % of the
* set point, with hysteresis). HOLD from tia_ctrl presets VCTL to VPRE, the maximum-gain level.
* AMPOK has no load yet: the next issue's logic (a synchroniser) takes it.
xalc V2 VCTL HOLD AMPOK IAL VDDO VSSO tia_alc

* Bias: IREF into a cascode diode, the trimmed master I_M, and seven cascoded sinks,
* two for each stage of the chain and one for the amplitude loop (every quiescent current is a
* mirror copy of I_M).
xbias IREF CTH14 CTH13 CTH12 CTH11 CTH10 CTH9 CTH8 CTH7 CTH6 CTH5 CTH4 CTH3 CTH2 CTH1 CTH0
+ FTH14 FTH13 FTH12 FTH11 FTH10 FTH9 FTH8 FTH7 FTH6 FTH5 FTH4 FTH3 FTH2 FTH1 FTH0
+ IPA1 IPA2 ICH1 ICH2 IBF1 IBF2 IAL VDDA VSSA tia_bias

* Production test path: electrode gates, Rt, the sense path and the tap.
xtp ELIN ELOUT AIN AOUT TIN TSNS TAP NRM NRMB TST TSTB VDDA VSSA VDDO VSSO tia_testpath

* Trim decoder and mode logic, kit standard cells on VDDO/VSSO.
xctrl TC3 TC2 TC1 TC0 TF3 TF2 TF1 TF0 TEST ALCEN
+ CTH14 CTH13 CTH12 CTH11 CTH10 CTH9 CTH8 CTH7 CTH6 CTH5 CTH4 CTH3 CTH2 CTH1 CTH0
+ FTH14 FTH13 FTH12 FTH11 FTH10 FTH9 FTH8 FTH7 FTH6 FTH5 FTH4 FTH3 FTH2 FTH1 FTH0
+ NRM NRMB TST TSTB HOLD VDDO VSSO tia_ctrl

* The kit's 2 kV ESD pair on each of the five signal pads (about 52 fF a pair at 0.6 V, tt).
* ELIN's pair sits on the quiet domain, the others on VDDO/VSSO (plan, Signal chain).
xesd_in_p  VDDA ELIN  VSSA diodevdd_2kv
xesd_in_n  VDDA ELIN  VSSA diodevss_2kv
xesd_out_p VDDO ELOUT VSSO diodevdd_2kv
xesd_out_n VDDO ELOUT VSSO diodevss_2kv
xesd_tin_p VDDO TIN   VSSO diodevdd_2kv
xesd_tin_n VDDO TIN   VSSO diodevss_2kv
xesd_sns_p VDDO TSNS  VSSO diodevdd_2kv
xesd_sns_n VDDO TSNS  VSSO diodevss_2kv
xesd_tap_p VDDO TAP   VSSO diodevdd_2kv
xesd_tap_n VDDO TAP   VSSO diodevss_2kv

* Estimated wire loads of the routes between the blocks and to the pads (kit cparasitic, which
* follows the capacitor corner), by the project's one rule: 0.1 fF per um of planned route
* (design notes, Wire loads). Planned floor plan: the pads at a 100 um pitch, ELIN's on the west
* side and ELOUT's on the east with grounded pads between (review R9); the test path's gates
* beside their pads, the core between them, the buffer east of the core.
*   ELIN  pad to TG_in and TG_t ............ 120 um   AIN   TG_in to the core's input ........ 40 um
*   V2    core to the buffer's C2 .......... 80 um    AOUT  buffer to TG_out and TG_tap ...... 60 um
*         and to tia_alc's follower, placed on V2's route beside C2 ........... 5 um more
*   VCTL  tia_alc to the buffer's MCTL ..... 40 um    HOLD  tia_ctrl to tia_alc ............ 60 um
*   ELOUT TG_out to its pad ................ 120 um   TAP   TG_tap to its pad, like ELOUT .... 120 um
*   TIN   pad to Rt ........................ 120 um   TSNS  pad to Rs ...................... 120 um
xw_elin  ELIN  VSSA cparasitic c=12f
xw_ain   AIN   VSSA cparasitic c=4f
xw_v2    V2    VSSA cparasitic c=8.5f
xw_aout  AOUT  VSSO cparasitic c=6f
xw_elout ELOUT VSSO cparasitic c=12f
xw_tap   TAP   VSSO cparasitic c=12f
xw_tin   TIN   VSSO cparasitic c=12f
xw_tsns  TSNS  VSSO cparasitic c=12f
xw_vctl  VCTL  VSSO cparasitic c=4f
xw_hold  HOLD  VSSO cparasitic c=6f

* Damped on-chip decoupling, 20.7 pF a domain (review R4): 22 cmim units of 25 x 25 um
* (0.94 pF each at tt) in series with rppd, so the pin resonance of the package's 2 nH loop near
* 0.8 GHz (sqrt(L/C) = 10 ohm) is damped. VDDA: 12.3 ohm (two 6 x 0.3 um bars, 24.7 ohm each),
* over-damped: at 7.4 ohm the VSSA pin's bounce at that resonance fed the chain's current back to
* the pre-amp's virtual ground and Re{Zin} at ELIN went to -4.6 ohm at 794 MHz (ss, cap wcs, -40 C,
* 1.32 V; design notes, Attempts at missed limits). VDDO: 7.4 ohm (two 10 x 0.3 um bars).
xcda  VDDA DCA cap_cmim w=25e-6 l=25e-6 m=22
xrda  DCA VSSA VSSA rppd w=6e-6 l=0.3e-6 b=0 m=2
xcdo  VDDO DCO cap_cmim w=25e-6 l=25e-6 m=22
xrdo  DCO VSSO VSSO rppd w=10e-6 l=0.3e-6 b=0 m=2
.ends tia_top
