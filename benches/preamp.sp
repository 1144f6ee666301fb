* preamp: the regulated current-mirror pre-amplifier inside the drawn core tia_core (extracted), AC
* current into AIN, figures at 149.3 MHz.
* AIN carries 0.35 pF (C0 + ESD pair + pad + TG_in); the bias ports sink 50 uA each, as tia_bias
* does at mid code. The Cherry-Hooper stage inside the core loads V1, and the buffer loads V2, as in
* the IP. G and V1 are probed inside the core: the extracted netlist names the pre-amp's node xpa/G
* xpa_G, and V1 (between the two stages) V1. The extracted netlist renumbers its devices, so no
* device operating point is printed here (the headroom bench has the margins). Its noise is the
* noise bench's (on the whole IP).
* V1's DC is servoed to the replica level VR (pair MSA/MSB steering I_B into MP6R); the servo is a
* high-pass at V1 near 3 MHz, so peaking is taken against the 149.3 MHz value, as in benches/zt.sp.
.param vdd=1.2 vddo=1.2
Vdd VDDA 0 {vdd}
Vss VSSA 0 0
Vddo VDDO 0 {vddo}
Ipa1 IPA1 0 dc 50u
Ipa2 IPA2 0 dc 50u
Ich1 ICH1 0 dc 50u
Ich2 ICH2 0 dc 50u
Ibf1 IBF1 0 dc 50u
Ibf2 IBF2 0 dc 50u
Cain AIN 0 0.35p
Iin 0 AIN dc 0 ac 1
X1 AIN V2 IPA1 IPA2 ICH1 ICH2 VDDA VSSA tia_core
* the buffer in its start state: VCTL on ground, its gain control (MCTL) off, as with the amplitude
* loop resting at maximum gain (the loop's follower on V2, about 1.5 fF, is left out here)
X2 V2 AOUT IBF1 IBF2 VDDO 0 0 tia_buf
.include ../netlist/tia_core.spice
* KLU (as every bench but noise): the pre-amp's own noise figure, which needed Sparse 1.3 (KLU breaks
* .noise) and took most of this bench's time, is left to the noise bench's row on the whole IP
.options klu

.control
set num_threads=1
* the point itself. Its analysis solves the operating point, which keepopinfo keeps as the plot op1:
* the DC values are read there, with no operating point of their own.
option keepopinfo
ac lin 1 149.3e6 149.3e6
let ain_dc_v = op1.v(AIN)
let v1_dc_v = op1.v(x1.V1)
let g_dc_v = op1.v(x1.xpa_G)
let vr_dc_v = op1.v(x1.xpa_VR)
let v1_minus_vr_mv = 1e3*(op1.v(x1.V1) - op1.v(x1.xpa_VR))
let i_vdda_ma = -op1.i(Vdd)*1e3
print ain_dc_v v1_dc_v g_dc_v vr_dc_v v1_minus_vr_mv i_vdda_ma
let zin_ohm = real(v(AIN))
let zin_im = imag(v(AIN))
let zt_pre_db = db(v(x1.V1))
let zt_pre_phase_deg = 180/pi*cph(v(x1.V1))
* lags at the point: the input pair (G against the input current) and V1 (V1 against -G)
let pair_lag_deg = -180/pi*cph(v(x1.xpa_G))
let v1_lag_deg = -180/pi*cph(-v(x1.V1)/v(x1.xpa_G))
print zin_ohm zin_im zt_pre_db zt_pre_phase_deg pair_lag_deg v1_lag_deg

* the sweep: peaking, the G pole, least Re{Zin}. An analysis of its own: ngspice spreads a sweep's
* points evenly from its start to its stop, so a sweep through 149.3 MHz must start and stop on that
* point's grid, off 1 MHz and 10 GHz (run to 10.33 GHz, the least Re{Zin} fell from 3.59 to 3.36 ohm).
ac dec 50 1e6 10e9
let zv1 = mag(v(x1.V1))
meas ac zv1_149 find zv1 at=149.3e6
let peak_db = db(vecmax(zv1)/zv1_149)
meas ac zv1_1m find zv1 at=1e6
let servo_hp_db = db(zv1_1m/zv1_149)
let rin_min_ohm = vecmin(real(v(AIN)))
* i(M4) = gm4 * v(G): the -3 dB frequency of i(M4)/i_in is that of v(G)/i_in, the pole of node G
let ag = mag(v(x1.xpa_G))
let ag_0 = ag[0]
meas ac fg_hz when ag = ag_0/sqrt(2) fall=1
let fg_mhz = fg_hz/1e6
print peak_db servo_hp_db rin_min_ohm fg_mhz

.endc
.end
