* tia_preamp: regulated current-mirror pre-amplifier, AC current into AIN, figures at 149.3 MHz
* AIN carries 0.35 pF (C0 + ESD pair + pad + TG_in); the bias ports are ideal 50 uA sinks.
* V1's DC is servoed to the replica level VR (pair MSA/MSB steering I_B into MP6R); the servo is a
* high-pass at V1 near 3 MHz, so peaking is taken against the 149.3 MHz value, as in benches/zt.sp.
.param vdd=1.2
Vdd VDDA 0 {vdd}
Vss VSSA 0 0
Ib1 IB1 0 dc 50u
Ib2 IB2 0 dc 50u
Cain AIN 0 0.35p
Iin 0 AIN dc 0 ac 1
X1 AIN V1 IB1 IB2 VDDA VSSA tia_preamp

.control
set num_threads=1
op
let ain_dc_v = v(AIN)
let v1_dc_v = v(V1)
let g_dc_v = v(x1.G)
let i_vdda_ma = -i(Vdd)*1e3
let gm2 = @n.x1.xm2.nsg13_lv_pmos[gm]
let gm3 = @n.x1.xm3.nsg13_lv_nmos[gm]
let gm4 = @n.x1.xm4.nsg13_lv_nmos[gm]
let i3_ua = @n.x1.xm3.nsg13_lv_nmos[ids]*1e6
let i4_ua = @n.x1.xm4.nsg13_lv_nmos[ids]*1e6
let i2_ua = -@n.x1.xm2.nsg13_lv_pmos[ids]*1e6
let i1_ua = -@n.x1.xm1.nsg13_lv_pmos[ids]*1e6
let i6_ua = -@n.x1.xm6.nsg13_lv_pmos[ids]*1e6
* node capacitances from the operating point (intrinsic + overlap + junction):
* C_a at AIN: the 0.35 pF load, M1 and M3 drains, M2 source
let ca_ff = 350 + 1e15*(@n.x1.xm1.nsg13_lv_pmos[cdd] + @n.x1.xm1.nsg13_lv_pmos[cgdol] + @n.x1.xm1.nsg13_lv_pmos[cjd] + @n.x1.xm3.nsg13_lv_nmos[cdd] + @n.x1.xm3.nsg13_lv_nmos[cgdol] + @n.x1.xm3.nsg13_lv_nmos[cjd] + @n.x1.xm2.nsg13_lv_pmos[css] + @n.x1.xm2.nsg13_lv_pmos[cgsol] + @n.x1.xm2.nsg13_lv_pmos[cjs])
* C_G at G: gates of M3 and M4, drains of M2 and M5
let cg_ff = 1e15*(@n.x1.xm3.nsg13_lv_nmos[cgg] + @n.x1.xm3.nsg13_lv_nmos[cgsol] + @n.x1.xm3.nsg13_lv_nmos[cgdol] + @n.x1.xm4.nsg13_lv_nmos[cgg] + @n.x1.xm4.nsg13_lv_nmos[cgsol] + @n.x1.xm4.nsg13_lv_nmos[cgdol] + @n.x1.xm2.nsg13_lv_pmos[cdd] + @n.x1.xm2.nsg13_lv_pmos[cgdol] + @n.x1.xm2.nsg13_lv_pmos[cjd] + @n.x1.xm5.nsg13_lv_nmos[cdd] + @n.x1.xm5.nsg13_lv_nmos[cgdol] + @n.x1.xm5.nsg13_lv_nmos[cjd])
let zeta_op = 0.5*sqrt(gm2*cg_ff/(gm3*ca_ff))
let taug_op_ps = cg_ff/gm3*1e-3
let zin_unregulated_ohm = 1/gm3
let gm2_ms = gm2*1e3
let gm3_ms = gm3*1e3
let gm1_ms=@n.x1.xm1.nsg13_lv_pmos[gm]*1e3
let gm5_ms=@n.x1.xm5.nsg13_lv_nmos[gm]*1e3
let gm4_ms=@n.x1.xm4.nsg13_lv_nmos[gm]*1e3
* C at V1 from the devices: the cascode MC's drain (M6 feeds D4, not V1)
let cv1_ff=1e15*(@n.x1.xmc.nsg13_lv_nmos[cdd]+@n.x1.xmc.nsg13_lv_nmos[cgdol]+@n.x1.xmc.nsg13_lv_nmos[cjd])
print gm1_ms gm4_ms gm5_ms cv1_ff
let gds1_us=@n.x1.xm1.nsg13_lv_pmos[gds]*1e6
let gds2_us=@n.x1.xm2.nsg13_lv_pmos[gds]*1e6
let gds3_us=@n.x1.xm3.nsg13_lv_nmos[gds]*1e6
let gds5_us=@n.x1.xm5.nsg13_lv_nmos[gds]*1e6
let vd4=v(x1.D4)
let vcas=v(x1.VCAS)
print gds1_us gds2_us gds3_us gds5_us vd4 vcas
print ain_dc_v v1_dc_v g_dc_v i_vdda_ma i1_ua i2_ua i3_ua i4_ua i6_ua gm2_ms gm3_ms ca_ff cg_ff taug_op_ps zeta_op zin_unregulated_ohm

* saturation margins |Vds| - |Vdsat| (mV) of the signal-path devices
let mg_m1 = 1e3*(abs(@n.x1.xm1.nsg13_lv_pmos[vds]) - abs(@n.x1.xm1.nsg13_lv_pmos[vdss]))
let mg_m2 = 1e3*(abs(@n.x1.xm2.nsg13_lv_pmos[vds]) - abs(@n.x1.xm2.nsg13_lv_pmos[vdss]))
let mg_m3 = 1e3*(abs(@n.x1.xm3.nsg13_lv_nmos[vds]) - abs(@n.x1.xm3.nsg13_lv_nmos[vdss]))
let mg_m4 = 1e3*(abs(@n.x1.xm4.nsg13_lv_nmos[vds]) - abs(@n.x1.xm4.nsg13_lv_nmos[vdss]))
let mg_mc = 1e3*(abs(@n.x1.xmc.nsg13_lv_nmos[vds]) - abs(@n.x1.xmc.nsg13_lv_nmos[vdss]))
let mg_m5 = 1e3*(abs(@n.x1.xm5.nsg13_lv_nmos[vds]) - abs(@n.x1.xm5.nsg13_lv_nmos[vdss]))
let mg_m6 = 1e3*(abs(@n.x1.xm6.nsg13_lv_pmos[vds]) - abs(@n.x1.xm6.nsg13_lv_pmos[vdss]))
print mg_m1 mg_m2 mg_m3 mg_m4 mg_mc mg_m5 mg_m6
let vds_margin_pre_mv = min(mg_m1, min(mg_m2, min(mg_m3, min(mg_m4, min(mg_mc, min(mg_m5, mg_m6))))))
print vds_margin_pre_mv
* the V1 servo: V1 against its reference VR, the steered share I_B (of 24 uA), its devices' margins
let vr_dc_v = v(x1.VR)
let v1_minus_vr_mv = 1e3*(v(V1) - v(x1.VR))
let ib_ua = @n.x1.xmsb.nsg13_lv_nmos[ids]*1e6
let mg_msa = 1e3*(abs(@n.x1.xmsa.nsg13_lv_nmos[vds]) - abs(@n.x1.xmsa.nsg13_lv_nmos[vdss]))
let mg_msb = 1e3*(abs(@n.x1.xmsb.nsg13_lv_nmos[vds]) - abs(@n.x1.xmsb.nsg13_lv_nmos[vdss]))
let mg_mtt = 1e3*(abs(@n.x1.xmtt.nsg13_lv_nmos[vds]) - abs(@n.x1.xmtt.nsg13_lv_nmos[vdss]))
print vr_dc_v v1_minus_vr_mv ib_ua mg_msa mg_msb mg_mtt

* the point itself
ac lin 1 149.3e6 149.3e6
let zin_ohm = real(v(AIN))
let zt_pre_db = db(v(V1))
let zt_pre_phase_deg = 180/pi*cph(v(V1))
* lags at the point: the input pair (G against the input current) and V1 (V1 against -G)
let pair_lag_deg = -180/pi*cph(v(x1.G))
let v1_lag_deg = -180/pi*cph(-v(V1)/v(x1.G))
let bst_mag = mag(v(x1.G)/v(AIN))
let bst_ph = 180/pi*cph(v(x1.G)/v(AIN))
let zin_im = imag(v(AIN))
print bst_mag bst_ph zin_im
print zin_ohm zt_pre_db zt_pre_phase_deg pair_lag_deg v1_lag_deg

* the sweep: peaking, the G pole, least Re{Zin}
ac dec 50 1e6 10e9
let zv1 = mag(v(V1))
meas ac zv1_149 find zv1 at=149.3e6
let peak_db = db(vecmax(zv1)/zv1_149)
meas ac zv1_1m find zv1 at=1e6
let servo_hp_db = db(zv1_1m/zv1_149)
let rin_min_ohm = vecmin(real(v(AIN)))
* i(M4) = gm4 * v(G): the channel current of M4 over the input current
* the AIN-G pole pair from the AC response of G: 1/Hn = 1 + s*b1 + s^2*b2 (Hn = v(G)/i_in over its 1 MHz value);
* b1 from the imaginary part at 149.3 MHz, b2 from the real part at 600 MHz. Then C_G = gm3*b1,
* C_a = b2*gm2*gm3/C_G (effective, Miller and conductances included) and zeta = 0.5*sqrt(gm2*C_G/(gm3*C_a)).
let hn = v(x1.G)/v(x1.G)[0]
let ihn = 1/hn
let ihn_im = imag(ihn)
let ihn_re = real(ihn)
meas ac im149 find ihn_im at=149.3e6
meas ac re600 find ihn_re at=600e6
let b1 = im149/(2*pi*149.3e6)
let b2 = (1 - re600)/(2*pi*600e6)^2
let cg_ac_ff = op1.gm3*b1*1e15
let ca_ac_ff = b2*op1.gm2*op1.gm3/(cg_ac_ff*1e-15)*1e15
let zeta = 0.5*sqrt(op1.gm2*cg_ac_ff/(op1.gm3*ca_ac_ff))
let fn_ghz = 1/(2*pi*sqrt(b2))/1e9
let taug_ps = b1*1e12
print cg_ac_ff ca_ac_ff taug_ps zeta fn_ghz
let ai4 = mag(v(x1.G))*op1.gm4
let ai4_0 = ai4[0]
meas ac fg_hz when ai4 = ai4_0/sqrt(2) fall=1
let fg_mhz = fg_hz/1e6
let bst0 = mag(v(x1.G)/v(AIN))
print bst0[0]
print peak_db servo_hp_db rin_min_ohm fg_mhz

* input-referred noise at the point
noise v(V1) Iin lin 3 149.2e6 149.4e6
setplot previous
let in_pa = inoise_spectrum[1]*1e12
print in_pa
.endc
.end
