* tia_core: the drawn core, pre-amplifier and Cherry-Hooper stage.
* AIN: input (current in, from TG_in); V2: output to the buffer's coupling capacitor.
* IPA1 IPA2, ICH1 ICH2: bias currents sunk by tia_bias (I_M = 50 uA at mid code).
* The leaves (tia_preamp, tia_ch) are supplied by the sign-off tool from xschem.
.subckt tia_core AIN V2 IPA1 IPA2 ICH1 ICH2 VDDA VSSA
* AIN -> V1: -N*R1 transimpedance (current in raises M3, M4 pulls V1 down)
xpa AIN V1 IPA1 IPA2 VDDA VSSA tia_preamp
* V1 -> V2: two inverting sub-stages, +A2; the C1-R2 input high-pass gives the lead that
* cancels the chain's lags (the tee's zero is kept minimal; design notes, Cherry-Hooper stage)
xch V1 V2 ICH1 ICH2 VDDA VSSA tia_ch
.ends tia_core
