* noise: input-referred noise current of tia_top at 149.3 MHz, mid code, normal mode
* .noise on V(ELOUT) over the input current source; in_pa in pA/sqrt(Hz). KLU stays off (it breaks .noise).
.param code_c=8 code_f=8 test=0 ramp=0
.include fixtures/tia_fixture.inc
.include fixtures/pads_idle.inc
iin 0 ELIN dc 0 ac 1

.control
set num_threads=1
* Three points around 149.3 MHz (a one-point sweep gives ngspice nothing to index); the middle one is 149.3 MHz exactly.
noise v(ELOUT) iin lin 3 149.2e6 149.4e6
setplot noise1
let in_pa = inoise_spectrum[1]*1e12
let out_nv = onoise_spectrum[1]*1e9
print in_pa
print out_nv
.endc
.end
