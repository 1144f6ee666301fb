* sweep: Z_T = V(ELOUT)/I(ELIN) of tia_top from 1 MHz to 10 GHz, mid code 1000/1000, normal mode.
* The wideband figures of the zt bench of the plan (architecture, Benches and figures), run apart
* so that the mismatch samples of zt read 149.3 MHz alone (design notes, Benches: the sign-off's
* CPU time). Figures:
* peak_db, how far |Z_T| rises above its 149.3 MHz value anywhere from 1 MHz to 10 GHz;
* f_3db_mhz, the first frequency above 149.3 MHz where |Z_T| is 3 dB below that value;
* feedthrough_loop, the largest |Z_T * j*w * 2 fF| where arg Z_T is within 30 deg of -90 deg
* (review R9: a 2 fF ELOUT-to-ELIN coupling closes a loop there), and the frequency of it;
* coupling_allowed_af, the ELOUT-to-ELIN coupling that would give that loop a gain of 0.5:
* 2 fF * 0.5 / feedthrough_loop, in aF, for the datasheet's integration rules.
.param code_c=8 code_f=8 test=0 ramp=0
.include fixtures/tia_fixture.inc
.include fixtures/pads_idle.inc
* 1 A of AC current into the input electrode.
iin 0 ELIN dc 0 ac 1

* KLU solves the extracted core's matrix (about 3,000 equations, 3,000 wiring capacitors) some 20
* times faster than Sparse 1.3 (design notes, Benches); the noise bench alone keeps Sparse (KLU
* breaks .noise).
.options klu
.control
set num_threads=1
* both supplies as this run sets them (the sources' values; a crossing may set VDDA and VDDO apart)
let vdda_v = @vsa[dc]
let vddo_v = @vso[dc]
print vdda_v
print vddo_v
* one sweep (each analysis solves its own operating point, about 3 s on the extracted core) of 100
* points a decade. ngspice spreads a decade sweep's points evenly from its start to its stop, so
* both ends sit on the grid through 149.3 MHz: 149.3e6 / 10^2.18 = 0.98642 MHz to
* 149.3e6 * 10^1.83 = 10.094 GHz, 402 points, the 219th (index 218) on 149.3 MHz, whose value is
* the reference of peak_db and f_3db_mhz. The maxima are taken from 1 MHz to 10 GHz alone.
ac dec 100 986415.3178753405 10093918822.60229
meas ac zt0db find vdb(ELOUT) at=149.3e6
set zt0 = $&zt0db
let f = mag(frequency)
let zdb = vdb(ELOUT)
let inband = (f ge 1e6) and (f le 1e10)
let peak_db = vecmax(zdb*inband - 1000*(1 - inband)) - $zt0
print peak_db
let f3 = 0
let i = 0
let n = length(f)
while i < n
  if (f[i] > 149.3e6) and (zdb[i] < $zt0 - 3) and (f3 eq 0)
    let f3 = f[i]
  end
  let i = i + 1
end
let f_3db_mhz = f3/1e6
print f_3db_mhz
let ph = vp(ELOUT)*180/pi
let near = abs(ph + 90) le 30
let loop2ff = mag(v(ELOUT))*2*pi*f*2e-15*near*inband
let feedthrough_loop = vecmax(loop2ff)
let i = 0
let ff = 0
while i < n
  if loop2ff[i] eq feedthrough_loop
    let ff = f[i]
  end
  let i = i + 1
end
let feedthrough_f_mhz = ff/1e6
print feedthrough_loop
print feedthrough_f_mhz
let coupling_allowed_af = 2000*0.5/feedthrough_loop
print coupling_allowed_af
.endc
.end
