* rin: input resistance of tia_top at the ELIN pad, through the closed TG_in, mid code, normal mode
* rin_ohm = Re{V(ELIN)/I(ELIN)} at exactly 149.3 MHz, with C0 = 200 fF on the pad as for every figure;
* rin_min_ohm, the least Re{Zin} from 1 MHz to 10 GHz (no negative input resistance anywhere).
.param code_c=8 code_f=8 test=0 ramp=0
.include fixtures/tia_fixture.inc
.include fixtures/pads_idle.inc
iin 0 ELIN dc 0 ac 1

.control
set num_threads=1
ac lin 1 149.3e6 149.3e6
let rin_ohm = real(v(ELIN))
let xin_ohm = imag(v(ELIN))
print rin_ohm
print xin_ohm
ac dec 100 1e6 1e10
let rin_min_ohm = vecmin(real(v(ELIN)))
print rin_min_ohm
.endc
.end
