* rin: input resistance of tia_top at the ELIN pad, through the closed TG_in, mid code, normal mode
* rin_ohm = Re{V(ELIN)/I(ELIN)} at exactly 149.3 MHz, with C0 = 200 fF on the pad as for every figure;
* rin_min_ohm, the least Re{Zin} from 1 MHz to 10 GHz (no negative input resistance anywhere).
.param code_c=8 code_f=8 test=0 ramp=0
.include fixtures/tia_fixture.inc
.include fixtures/pads_idle.inc
iin 0 ELIN dc 0 ac 1

* KLU solves the extracted core's matrix (about 3,000 equations, 3,000 wiring capacitors) some 20
* times faster than Sparse 1.3 (design notes, Benches); the noise bench alone keeps Sparse (KLU
* breaks .noise).
.options klu
.control
set num_threads=1
* both supplies as this run sets them: the sources' values (a crossing may set VDDA and VDDO apart),
* so that no operating point is solved for them alone (each analysis solves its own, about 3 s on
* the extracted core). The point stays an analysis of its own: no sweep of 100 points a decade can
* hold both 149.3 MHz and the grid from 1 MHz on which rin_min_ohm and its frequency are read.
let vdda_v = @vsa[dc]
let vddo_v = @vso[dc]
print vdda_v
print vddo_v
ac lin 1 149.3e6 149.3e6
let rin_ohm = real(v(ELIN))
let xin_ohm = imag(v(ELIN))
print rin_ohm
print xin_ohm
ac dec 100 1e6 1e10
let rin_all = real(v(ELIN))
let rin_min_ohm = vecmin(rin_all)
let f = mag(frequency)
let i = 0
let fmin = 0
while i < length(f)
  if rin_all[i] eq rin_min_ohm
    let fmin = f[i]
  end
  let i = i + 1
end
let rin_min_f_mhz = fmin/1e6
print rin_min_ohm
print rin_min_f_mhz
.endc
.end
