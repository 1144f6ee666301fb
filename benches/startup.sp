* startup: start-up of tia_top from a 1 us supply ramp, at trim codes 0000, 1000 and 1111, and a
* mode change at code 1000 (architecture, Benches and figures: startup; second review of the stage,
* S1; design review N5).
* For each case the deck first solves the operating point that the AC benches use (an operating
* point takes the supplies' DC values, the transient their ramps from 0), keeps V1, V2, AOUT and VCTL
* (the amplitude loop's control, at its start state with no signal) from it, then ramps both supplies
* from 0 over 1 us and follows the circuit to tstop, 60 us. The fourth case (code 1000) also takes
* ALCEN from 1 to 0 at 10 us and back to 1 at 15 us (HOLD presets VCTL, then releases it), with 5 ns
* edges: the mode change must start from, and return to, the start state. A node has settled at the last time it was more than 10 mV away
* from its operating-point value, provided it also moves less than 1 mV over the last 20 us; a
* node that is outside the band at the end, or still moving, is given the run's length. The end
* is judged against the operating point, never against the run's own last value, since a latched
* or slowly drifting node also stops moving.
* Figures: settle_us, the latest settle time over the four nodes and the four cases; settle_c0_us,
* settle_c8_us, settle_c15_us, settle_alcen_us, the same for each case; vdda_v, vddo_v, the
* supplies at the end.
.param code_c=8 code_f=8 test=0 ramp=1
.include fixtures/tia_fixture.inc
.include fixtures/pads_idle.inc

* KLU solves the extracted core's matrix (about 3,000 equations, 3,000 wiring capacitors) some 20
* times faster than Sparse 1.3 (design notes, Benches); the noise bench alone keeps Sparse (KLU
* breaks .noise).
.options klu
.control
set num_threads=1
* 60 us: a node that never settles prints 60, over the row's 50 us; the drift window is the last
* 20 us, 40 to 60 us
let tstop = 60u
let settle_us = 0
let settle_c0_us = 0
let settle_c8_us = 0
let settle_c15_us = 0
let settle_alcen_us = 0
let codes = vector(4)
let codes[0] = 0
let codes[1] = 8
let codes[2] = 15
let codes[3] = 8
* the code pins are driven at VDDO's DC value; the codes are set on the sources themselves, so the
* netlist is parsed once (alterparam would need a reset, a second parse, for each code)
let vo = @vso[dc]
let k = 0
while k < 4
  let code = codes[k]
  let b3 = vo*(floor(code/8) - 2*floor(code/16))
  let b2 = vo*(floor(code/4) - 2*floor(code/8))
  let b1 = vo*(floor(code/2) - 2*floor(code/4))
  let b0 = vo*(floor(code) - 2*floor(code/2))
  alter vtc3 dc = $&b3
  alter vtc2 dc = $&b2
  alter vtc1 dc = $&b1
  alter vtc0 dc = $&b0
  alter vtf3 dc = $&b3
  alter vtf2 dc = $&b2
  alter vtf1 dc = $&b1
  alter vtf0 dc = $&b0
  op
  let x = v(xdut.xcore.v1)
  set op1 = $&x
  let x = v(xdut.v2)
  set op2 = $&x
  let x = v(xdut.aout)
  set op3 = $&x
  let x = v(xdut.vctl)
  set op4 = $&x
* the fourth case: ALCEN 1 -> 0 -> 1 (the op above is the start state's, ALCEN = 1 at t = 0)
  if k eq 3
    let ah = vo
    alter @valcen[pwl] = [ 0 $&ah 10u $&ah 10.005u 0 15u 0 15.005u $&ah ]
  end
* steps of at most 200 ns: 100 ns moved no settle time by more than 0.1 us (design notes, Benches)
* uic: the transient starts from rest, every node at 0 V with the supplies, which the ramp brings up
* from 0: a power-up, with no operating point of its own to solve (the one that ngspice solved at the
* DC supplies before ramping from 0 failed every method at ss_cold_highrc, code 1111, with the amplitude
* loop in place: design notes, Benches)
  tran 200n 60u 0 200n uic
  let t1 = vecmax((abs(v(xdut.xcore.v1) - $op1) gt 0.01)*time)
  let t2 = vecmax((abs(v(xdut.v2) - $op2) gt 0.01)*time)
  let t3 = vecmax((abs(v(xdut.aout) - $op3) gt 0.01)*time)
  let t4 = vecmax((abs(v(xdut.vctl) - $op4) gt 0.01)*time)
  meas tran v1max max v(xdut.xcore.v1) from=40u to=60u
  meas tran v1min min v(xdut.xcore.v1) from=40u to=60u
  meas tran v2max max v(xdut.v2) from=40u to=60u
  meas tran v2min min v(xdut.v2) from=40u to=60u
  meas tran v3max max v(xdut.aout) from=40u to=60u
  meas tran v3min min v(xdut.aout) from=40u to=60u
  meas tran v4max max v(xdut.vctl) from=40u to=60u
  meas tran v4min min v(xdut.vctl) from=40u to=60u
  if (v1max - v1min) ge 1m
    let t1 = tstop
  end
  if (v2max - v2min) ge 1m
    let t2 = tstop
  end
  if (v3max - v3min) ge 1m
    let t3 = tstop
  end
  if (v4max - v4min) ge 1m
    let t4 = tstop
  end
  let worst = t1
  if t2 gt worst
    let worst = t2
  end
  if t3 gt worst
    let worst = t3
  end
  if t4 gt worst
    let worst = t4
  end
  if worst gt settle_us
    let settle_us = worst
  end
  if k eq 0
    let settle_c0_us = worst*1e6
  end
  if k eq 1
    let settle_c8_us = worst*1e6
  end
  if k eq 2
    let settle_c15_us = worst*1e6
  end
  if k eq 3
    let settle_alcen_us = worst*1e6
  end
  let k = k + 1
end
let settle_us = settle_us*1e6
meas tran vdda_v find v(vdda_b) at=60u
meas tran vddo_v find v(vddo_b) at=60u
print settle_c0_us
print settle_c8_us
print settle_c15_us
print settle_alcen_us
print settle_us
.endc
.end
