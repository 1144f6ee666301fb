* zt: transimpedance Z_T = V(ELOUT)/I(ELIN) of tia_top at exactly 149.3 MHz, mid code 1000/1000,
* normal mode. Figures (architecture, Benches and figures): zt_db and zt_phase_deg, and both
* supplies as the run sets them. The wideband figures of the plan's zt bench (peak_db, f_3db_mhz,
* feedthrough_loop, coupling_allowed_af) are the sweep bench's: the 150 mismatch samples of this
* bench then cost one operating point and one frequency each (design notes, Benches).
.param code_c=8 code_f=8 test=0 ramp=0
.include fixtures/tia_fixture.inc
.include fixtures/pads_idle.inc
* 1 A of AC current into the input electrode.
iin 0 ELIN dc 0 ac 1

* KLU solves the extracted core's matrix (about 3,000 equations, 3,000 wiring capacitors) some 20
* times faster than Sparse 1.3 (design notes, Benches); the noise bench alone keeps Sparse (KLU
* breaks .noise).
.options klu
* The operating point at ngspice's default reltol (1e-3, in place of the sign-off's 1e-4): with the
* routed logic in the IP, one mismatch sample at ss_cold_highrc (sample 18) failed every method at
* 1e-4 and solved at 1e-3 (design notes, Benches). The deck runs one small-signal point, which
* reltol does not touch; the operating point moves by 0.1 % of a node's voltage at most.
.options reltol=1e-3
.control
set num_threads=1
* the supplies as this run sets them: the sources' values (a crossing may set VDDA and VDDO apart)
let vdda_v = @vsa[dc]
let vddo_v = @vso[dc]
print vdda_v
print vddo_v
ac lin 1 149.3e6 149.3e6
let zt_db = vdb(ELOUT)
let zt_phase_deg = vp(ELOUT)*180/pi
print zt_db
print zt_phase_deg
.endc
.end
