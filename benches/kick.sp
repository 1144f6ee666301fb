* kick: supply- and bias-loop stability of tia_top with no resonator (review R4)
* Run 1 (the plan's figure): a 1 uA, 1 ns current pulse into ELIN at 20 ns; ring_ratio is
*   |v(ELOUT) - its DC| 100 ns after the peak of the response, over that peak.
* Run 2 (second review of the plan, case 2: a mode that grows slowly can pass one instant's ratio):
*   a 10 uA, 0.1 ns pulse (its spectrum is flat to several GHz, with no null at 1 GHz), run to 2.5 us;
*   the peak-to-peak of v(ELOUT) in the windows 0.5-0.9 us and 2.1-2.5 us. kick_late_ratio is the last
*   window's peak-to-peak over the response's peak; kick_trend is the last window's over the first
*   late window's, each floored at 1e-6 of the peak so that two windows at the numerical floor read 1.
*   A decaying response gives kick_trend < 1; a growing one > 1.
.param code_c=8 code_f=8 test=0 ramp=0
.include fixtures/tia_fixture.inc
.include fixtures/pads_idle.inc
iin 0 ELIN dc 0 pulse(0 1u 20n 10p 10p 1n 1)

* KLU solves the extracted core's matrix (about 3,000 equations, 3,000 wiring capacitors) some 20
* times faster than Sparse 1.3 (design notes, Benches); the noise bench alone keeps Sparse (KLU
* breaks .noise).
.options klu
* v(ELOUT) alone is read: the run keeps no other node (a whole-circuit save is some 300 MB)
.save v(ELOUT)
.control
set num_threads=1
* steps of at most 100 ps (17 a 1.75 ns cycle of the booster's 570 MHz loop; 50 ps moved ring_ratio
* by 0.2 %, design notes, Benches) to 110 ns after the pulse: the ring is read 100 ns after the
* peak, so a peak later than 30 ns leaves no figure and the row fails. The pulse at 20 ns: the
* operating point needs no settling time before it
tran 100p 130n 0 100p
meas tran vdc find v(ELOUT) at=19n
let dv = abs(v(ELOUT) - vdc)
* the peak and its time, found by walking the run from the pulse on (a 'when' at a maximum
* touches and need not cross, and an equality test against a measured maximum can miss)
let tt = time
let i = 0
let tpk = 0
let pk = 0
while i < length(tt)
  if (tt[i] ge 20n) and (dv[i] gt pk)
    let pk = dv[i]
    let tpk = tt[i]
  end
  let i = i + 1
end
let tring = tpk + 100n
meas tran ring find dv at=$&tring
let ring_ratio = ring/pk
* no figure if the walk found no peak: the row then fails as unmeasured, never passes on a wrong instant
if tpk eq 0
  echo kick: the peak of the response was not found
else
  print ring_ratio
end
alter @iin[pulse] = [ 0 10u 20n 10p 10p 100p 1 ]
* run 2 looks for slow growth in the late windows: the servos' loops, whose unity-gain frequencies
* are 43 MHz at most (loops bench), at 1 ns steps (23 a cycle at 43 MHz; the error control takes
* shorter ones while the kick rings); the fast loops' margins are the loops bench's
tran 1n 2.5u 0 1n
meas tran vdc2 find v(ELOUT) at=19n
let dv2 = abs(v(ELOUT) - vdc2)
meas tran pk2 max dv2 from=20n to=500n
meas tran pp1 pp v(ELOUT) from=0.5u to=0.9u
meas tran pp5 pp v(ELOUT) from=2.1u to=2.5u
let pfloor = 1e-6*pk2
let kick_late_ratio = pp5/pk2
let late = pp5
let early = pp1
if pp5 < pfloor
  let late = pfloor
end
if pp1 < pfloor
  let early = pfloor
end
let kick_trend = late/early
print kick_late_ratio
print kick_trend
.endc
.end
