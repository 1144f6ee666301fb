* power: supply power of tia_top at the mid code in normal mode, on transistors
* The supplies ramp from 0 over 1 us (no operating point is trusted: a failed one turns silently
* into a transient one); the mean currents of VDDA and VDDO over the last 1 us of 5 us are taken.
* The reference current is drawn from the VDDA supply and so is counted.
.param code_c=8 code_f=8 test=0 ramp=1
.include fixtures/tia_fixture.inc
.include fixtures/pads_idle.inc

.control
set num_threads=1
tran 2n 5u 0 2n
let pa = -v(vdda_b)*i(vsa)
let po = -v(vddo_b)*i(vso)
meas tran ia_avg avg i(vsa) from=4u to=5u
meas tran io_avg avg i(vso) from=4u to=5u
meas tran pa_avg avg pa from=4u to=5u
meas tran po_avg avg po from=4u to=5u
let idda_ma = -ia_avg*1e3
let iddo_ma = -io_avg*1e3
let power_mw = (pa_avg + po_avg)*1e3
print idda_ma
print iddo_ma
print power_mw
.endc
.end
