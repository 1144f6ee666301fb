* testmode: production test conversion of tia_top against its normal-mode transimpedance
* The tester procedure of the plan (architecture, Benches and figures; review R7), with the tester modelled:
*  1. test mode; force +5 uA and -5 uA of DC into TIN: Rt,DC = delta(V(TIN) - V(TSNS)) / delta(I);
*  2. TIN's DC set to V(TSNS) (no DC current through Rt), 6 mV of AC at TIN through the tester's 50 ohm
*     (about 0.3 uA into TN through Rt: below the chain's linear limit, issue of the amplitude loop, N5):
*     Z_T,test = V(TAP) * Rt,DC / V(TIN) at 149.3 MHz;
*  3. normal mode, 1 A AC into ELIN: Z_T = V(ELOUT);  test_error_db = |Z_T,test| - |Z_T| in dB.
* Tester loads: 50 ohm source on TIN, a 50 pF meter on TSNS, TAP probed like the electrode (200 fF).
.param code_c=8 code_f=8 test=1 ramp=0
.include fixtures/tia_fixture.inc
iin   0 ELIN dc 0 ac 0
vt    vt_s 0 dc 0 ac 0
rts   vt_s TIN 50
ift   0 TIN dc 0
cmeter TSNS 0 50p
rmeter TSNS 0 1e12
cprobe TAP 0 200f
rprobe TAP 0 1e9

* KLU solves the extracted core's matrix (about 3,000 equations, 3,000 wiring capacitors) some 20
* times faster than Sparse 1.3 (design notes, Benches); the noise bench alone keeps Sparse (KLU
* breaks .noise).
.options klu
* The operating points at ngspice's default reltol (1e-3, in place of the sign-off's 1e-4), as in the
* zt deck: on the core drawn with the tee's CF at 24 x 12 um, the first point of the DC sense failed
* every method at ss_cold_highrc at 1e-4 (gmin and source stepping, the transient op). At the four
* other corners both settings print the same Rt,DC and conversion to every digit (design notes,
* Crossings, The phase at slow, hot MOS with wcs passives).
.options reltol=1e-3
.control
set num_threads=1
* both supplies as this run sets them: the sources' values (a crossing may set VDDA and VDDO apart),
* so that no operating point is solved for them alone (about 3 s each on the extracted core)
let vdda_v = @vsa[dc]
let vddo_v = @vso[dc]
print vdda_v
print vddo_v
* 1. DC sense of Rt: the 50 ohm source lifted, a current forced. One DC sweep of the forced current
*    over -5, 0 and +5 uA: its first point solves the operating point, the next two start at the one
*    before (three operating points in one).
alter rts resistance=1e12
dc ift -5e-6 5e-6 5e-6
let vm5 = v(TIN)[0] - v(TSNS)[0]
let vp5 = v(TIN)[2] - v(TSNS)[2]
let rt_dc = (vp5 - vm5)/10e-6
set rtdc = $&rt_dc
let rt_dc_kohm = rt_dc/1e3
print rt_dc_kohm
* 2. TIN's DC set to the sensed level (the sweep's middle point, no current forced), then 6 mV of AC
*    through 50 ohm (the procedure's drive; the small-signal analysis is linear, so the figure is the
*    same at any level, and test mode holds the amplitude loop at maximum gain: HOLD = !ALCEN | TEST).
let vsense = v(TSNS)[1]
alter vt dc=$&vsense
alter vt acmag=6e-3
alter rts resistance=50
ac lin 1 149.3e6 149.3e6
let ztest = v(TAP)*$rtdc/v(TIN)
let zt_test_db = db(ztest)
let zt_test_phase_deg = cph(ztest)*180/pi
print zt_test_db
print zt_test_phase_deg
set ztt = $&zt_test_db
* 3. Normal mode: the tester stays on its pads, the gates change over.
alter vtest dc=0
alter vt acmag=0
alter iin acmag=1
ac lin 1 149.3e6 149.3e6
let zt_norm_db = vdb(ELOUT)
print zt_norm_db
let test_error_db = $ztt - zt_norm_db
print test_error_db
.endc
.end
