* testtran: the production test at its own drive level, in a transient, with the amplitude loop enabled
* (design review N5; issue of the amplitude loop, part 5). The testmode bench reads the conversion in a
* small-signal analysis, which cannot see the amplitude loop: this deck runs the procedure as a tester
* does, with ALCEN = 1, from a state in which the loop had cut the gain before the tester switched to
* test mode (VCTL at 0.6 V: about 104.5 dBOhm at tt, 8 dB under the start state). HOLD = !ALCEN | TEST
* must preset VCTL to its maximum-gain level VPRE, so that the figure is the start state's Z_T. The
* loop's state is the charge on tia_alc's integrator node XI (CF + CI), behind RZ from VCTL: both start
* at 0.6 V, so that a preset that fails leaves the gain cut.
*  1. Test mode; Rt,DC = delta(V(TIN) - V(TSNS)) / delta(I) from +-5 uA forced into TIN (one DC sweep),
*     as in the testmode bench.
*  2. TIN's DC at V(TSNS), and 6 mV of 149.3 MHz at TIN through the tester's 50 ohm (about 0.3 uA into
*     TN: below the chain's linear limit); a transient from the operating point with VCTL started at
*     0.6 V (.ic), 0.6 us at 32 steps a cycle by the trapezoidal rule (as the model's drive: gear's
*     damping would move the phase, not the magnitude read here). HOLD's preset takes about 50 ns
*     (MH's channel into XI's 6.5 pF); the fundamentals of V(TAP) and V(TIN) are taken over the last
*     ten cycles, 0.533 to 0.6 us: Z_T,tran = V_TAP * Rt,DC / V_TIN.
*  3. Normal mode, 1 A of AC into ELIN at 149.3 MHz: Z_T (the start state, as the zt bench).
* Figures: test_tran_error_db = |Z_T,tran| - |Z_T| in dB (project row test_tran_conversion, +-1 dB, at tt:
* a transient of the whole IP costs about a minute a corner), zt_tran_db, zt_norm_db, rt_dc_kohm,
* vctl_start_v (VCTL at the transient's start), vctl_end_v (at its end), vdda_v, vddo_v.
.param code_c=8 code_f=8 test=1 ramp=0
.include fixtures/tia_fixture.inc
iin   0 ELIN dc 0 ac 0
vt    vt_s 0 dc 0 ac 0 sin(0 0 149.3e6)
rts   vt_s TIN 50
ift   0 TIN dc 0
cmeter TSNS 0 50p
rmeter TSNS 0 1e12
cprobe TAP 0 200f
rprobe TAP 0 1e9
* the state the loop left behind: VCTL and the integrator's node at 0.6 V when the tester switches
* to test mode
.ic v(xdut.vctl)=0.6 v(xdut.xalc.xi)=0.6

* KLU, as every bench but noise (design notes, Benches)
.options klu
.control
set num_threads=1
let vdda_v = @vsa[dc]
let vddo_v = @vso[dc]
print vdda_v
print vddo_v
* 1. DC sense of Rt (the 50 ohm source lifted)
alter rts resistance=1e12
dc ift -5e-6 5e-6 5e-6
let rt_dc = ((v(TIN)[2] - v(TSNS)[2]) - (v(TIN)[0] - v(TSNS)[0]))/10e-6
set rtdc = $&rt_dc
let rt_dc_kohm = rt_dc/1e3
print rt_dc_kohm
let vsense = v(TSNS)[1]
set vsns = $&vsense
* 3. (run before the transient, whose saves are few) normal mode: the start state's Z_T
alter vtest dc=0
alter iin acmag=1
ac lin 1 149.3e6 149.3e6
let zt_norm_db = vdb(ELOUT)
print zt_norm_db
set ztn = $&zt_norm_db
let vo = @vso[dc]
alter vtest dc=$&vo
alter iin acmag=0
* 2. the drive at TIN's sensed DC, through 50 ohm, and the transient from VCTL at 0.6 V
alter rts resistance=50
alter @vt[dc] = $vsns
alter @vt[sin] = [ $vsns 6e-3 149.3e6 0 0 0 ]
save v(TAP) v(TIN) v(xdut.vctl)
tran 0.20931n 0.6u 0 0.20931n
let vctl_start_v = v(xdut.vctl)[0]
print vctl_start_v
meas tran vctl_end_v find v(xdut.vctl) at=0.599u
* fundamentals over the last ten cycles: X_1 = (2/T) int x e^(-jwt) dt
let w = 2*pi*149.3e6
let c = cos(w*time)
let s = sin(w*time)
let tapc = v(TAP)*c
let taps = v(TAP)*s
let tinc = v(TIN)*c
let tins = v(TIN)*s
meas tran tap_a integ tapc from=0.53302u to=0.6u
meas tran tap_b integ taps from=0.53302u to=0.6u
meas tran tin_a integ tinc from=0.53302u to=0.6u
meas tran tin_b integ tins from=0.53302u to=0.6u
let ratio = sqrt((tap_a*tap_a + tap_b*tap_b)/(tin_a*tin_a + tin_b*tin_b))
let zt_tran_db = 20*log10(ratio*$rtdc)
print zt_tran_db
set ztt = $&zt_tran_db
let test_tran_error_db = $ztt - $ztn
print test_tran_error_db
.endc
.end
