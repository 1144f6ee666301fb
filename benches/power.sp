* power: supply power of tia_top at the mid code in normal mode, on transistors
* The operating point (supplies at their DC values, as the AC benches use) gives the supply
* currents idda_op_ma and iddo_op_ma. Then both supplies ramp from 0 over 1 us and the circuit
* is followed to 70 us; the startup bench holds every node settled by 50 us (locked row startup),
* so the mean supply currents and power are read over 60-70 us, after every servo has settled
* (the first cut read at 4-5 us, before the Cherry-Hooper's servo had released V2).
* power_change_pct is the change of the mean power from the window 50-60 us to 60-70 us (a circuit
* still settling moves it). The reference current is drawn from the VDDA supply and so is counted.
.param code_c=8 code_f=8 test=0 ramp=1
.include fixtures/tia_fixture.inc
.include fixtures/pads_idle.inc

* KLU solves the extracted core's matrix (about 3,000 equations, 3,000 wiring capacitors) some 20
* times faster than Sparse 1.3 (design notes, Benches); the noise bench alone keeps Sparse (KLU
* breaks .noise).
.options klu
.control
set num_threads=1
* ramp = 1 throughout: an operating point takes the supplies' DC values, the transient their
* ramps from 0, so the netlist is parsed once (alterparam would need a reset, a second parse)
op
let idda_op_ma = -i(vsa)*1e3
let iddo_op_ma = -i(vso)*1e3
set ia_op = $&idda_op_ma
set io_op = $&iddo_op_ma
* steps of at most 200 ns: the settled circuit draws DC; 20 ns steps moved power_mw by less than
* 0.01 % (design notes, Benches)
tran 200n 70u 0 200n
let pa = -v(vdda_b)*i(vsa)
let po = -v(vddo_b)*i(vso)
let ptot = pa + po
meas tran ia_avg avg i(vsa) from=60u to=70u
meas tran io_avg avg i(vso) from=60u to=70u
meas tran p_last avg ptot from=60u to=70u
meas tran p_prev avg ptot from=50u to=60u
meas tran vdda_v find v(vdda_b) at=70u
meas tran vddo_v find v(vddo_b) at=70u
let idda_ma = -ia_avg*1e3
let iddo_ma = -io_avg*1e3
let power_mw = p_last*1e3
let power_change_pct = abs(p_last - p_prev)/p_last*100
let idda_op_ma = $ia_op
let iddo_op_ma = $io_op
print idda_op_ma
print iddo_op_ma
print idda_ma
print iddo_ma
print power_mw
print power_change_pct
.endc
.end
