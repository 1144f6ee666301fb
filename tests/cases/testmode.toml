# Test-mode conversion of limber-disc, worked by hand (tests/test_model.py checks model/testmode.py
# against every case here). Phasors are [real, imaginary]; w = 2*pi*149.3e6 = 9.380796e8 rad/s.
# Each case gives every input and every answer; a missing key is an error, never a default.

# --- Rt,DC from two forced currents: delta(V_TIN - V_TSNS) / delta(I) --------------------------------

[[rt_dc]]
name = "offset cancels"
# +5 uA gives V_TIN - V_TSNS = 0.1004 V, -5 uA gives -0.0996 V (a 0.4 mV offset in both):
# (0.1004 - (-0.0996)) / (5e-6 - (-5e-6)) = 0.2 / 1e-5 = 20000 ohm
v_plus = 0.1004
v_minus = -0.0996
i_plus = 5e-6
i_minus = -5e-6
rt_ohm = 20000.0

# --- The conversion Z_T,test = V_TAP * Rt,DC / V_TIN ----------------------------------------------

[[conversion]]
name = "real"
# 2.0 * 20000 / 0.1 = 400000 ohm; 20 log10(4e5) = 20 * 5.6020600 = 112.041200 dBOhm, 0 deg
v_tap = [2.0, 0.0]
v_tin = [0.1, 0.0]
rt_dc = 20000.0
zt_ohm = [400000.0, 0.0]
zt_db = 112.041200

[[conversion]]
name = "lagging output"
# (0.5 - 0.5j) * 19500 / 0.025 = (0.5 - 0.5j) * 780000 = 390000 - 390000j ohm;
# |Z| = 390000 * sqrt(2) = 551543.29 ohm; 20 log10(551543.29) = 20 * 5.7415796 = 114.831592 dBOhm; -45 deg
v_tap = [0.5, -0.5]
v_tin = [0.025, 0.0]
rt_dc = 19500.0
zt_ohm = [390000.0, -390000.0]
zt_db = 114.831592

[[conversion]]
name = "both inverted"
# (-1.2) * 20000 / (-0.06) = +400000 ohm: the signs cancel (a lost sign would give -400000)
v_tap = [-1.2, 0.0]
v_tin = [-0.06, 0.0]
rt_dc = 20000.0
zt_ohm = [400000.0, 0.0]
zt_db = 112.041200

# --- Error terms of Z_T,test / Z_T at 149.3 MHz ---------------------------------------------------
# rt_ac = Rt/Z_r, Z_r = Rt sinh(theta)/theta, theta^2 = jw Rt C_rt
# input = Z_r / (Z_r + cosh(theta) Z_TN), Z_TN = 1/(Y_a + jw C_TN), Y_a = 1/z_amp
# shunt = (Y_a + jw C_EL) / (Y_a + jw C_TN)

[[terms]]
name = "Rt as a line of 20 fF"
# theta^2 = j * 9.380796e8 * 20e3 * 20e-15 = j 0.37523183
# sinh(theta)/theta = 1 + theta^2/6 + theta^4/120 + theta^6/5040 + theta^8/362880
#   theta^2/6      = +j 0.06253864
#   theta^4/120    = -0.14079892/120   = -0.00117332
#   theta^6/5040   = -j 0.05283218/5040 = -j 0.00001048
#   theta^8/362880 = +0.01982429/362880 = +0.00000005
#   sum = 0.99882673 + j 0.06252816
# |sum|^2 = 0.99765483 + 0.00390977 = 1.00156460, |sum| = 1.00078200
# rt_ac = 1/sum: |rt_ac| = 0.99921861 (-0.0067897 dB), angle = -atan(0.06252816/0.99882673)
#   = -atan(0.06260161) = -3.582133 deg
# The amplifier side is made ideal here (z_amp 1e-9 ohm, no shunt capacitance): input = 1, shunt = 1.
f = 149.3e6
rt = 20000.0
c_rt = 20e-15
z_amp = [1e-9, 0.0]
c_tn = 0.0
c_el = 0.0
rt_ac_db = -0.0067897
rt_ac_deg = -3.582133
input_db = 0.0
input_deg = 0.0
shunt_db = 0.0
shunt_deg = 0.0

[[terms]]
name = "100 ohm behind the gate"
# C_rt = 0, so Z_r = Rt = 20000 and cosh(theta) = 1.
# w C_TN = 9.380796e8 * 200e-15 = 1.8761591e-4 S; Y_a = 1/100 = 0.01 S
# Z_TN = 1/(0.01 + j 1.8761591e-4) = (0.01 - j 1.8761591e-4) / (1e-4 + 3.5199731e-8)
#      = (0.01 - j 1.8761591e-4) / 1.00035200e-4 = 99.964813 - j 1.875499 ohm
# input = 20000 / (20099.964813 - j 1.875499):
#   |den| = 20099.964900, |input| = 0.99502661, 20 log10 = 20 * (-0.00216530) = -0.043306 dB
#   angle = +atan(1.875499/20099.964813) = +0.0053462 deg
# C_TN = C_EL, so shunt = 1.
f = 149.3e6
rt = 20000.0
c_rt = 0.0
z_amp = [100.0, 0.0]
c_tn = 200e-15
c_el = 200e-15
rt_ac_db = 0.0
rt_ac_deg = 0.0
input_db = -0.043306
input_deg = 0.0053462
shunt_db = 0.0
shunt_deg = 0.0

[[terms]]
name = "TN 30 fF heavier than ELIN"
# Y_a = 0.01 S; w C_EL = 1.8761591e-4 S; w C_TN = 9.380796e8 * 230e-15 = 2.1575830e-4 S
# shunt = (0.01 + j 1.8761591e-4) / (0.01 + j 2.1575830e-4)
#   |num|^2 = 1e-4 + 3.5199731e-8 = 1.00035200e-4;  |den|^2 = 1e-4 + 4.6551644e-8 = 1.00046552e-4
#   |shunt|^2 = 0.99988653, |shunt| = 0.99994327, 20 log10 = -0.00049281 dB
#   angle = atan(0.018761591) - atan(0.021575830) = 1.074834 - 1.236012 = -0.161178 deg
# input: Z_TN = 1/(0.01 + j 2.1575830e-4) = 99.953470 - j 2.156579 ohm (C_rt = 0, cosh = 1)
#   input = 20000 / (20099.953470 - j 2.156579): |input| = 0.99502717 (-0.043301 dB), +0.0061474 deg
f = 149.3e6
rt = 20000.0
c_rt = 0.0
z_amp = [100.0, 0.0]
c_tn = 230e-15
c_el = 200e-15
rt_ac_db = 0.0
rt_ac_deg = 0.0
input_db = -0.043301
input_deg = 0.0061474
shunt_db = -0.00049281
shunt_deg = -0.161178
