Cases from the second review of the plan
========================================

The second review of the plan read the plan and the specification and simulated nothing. Each case
below held for the plan; it is entered here in the project's own words, with what was run on it and
where it stands. The figures name the bench, corner and run that made them.

Case 1: the wideband chain cannot meet the 2 fF feedthrough figure
------------------------------------------------------------------

The plan's own row (feedthrough_loop: the largest |Z_T · jω · 2 fF| where arg Z_T lies within 30° of
−90°, at most 0.5) cannot hold for a transimpedance of 106 dBΩ or more at 149.3 MHz. By the
gain-phase relation of a minimum-phase chain, |Z_T| · f keeps rising above 149.3 MHz until the slope
reaches −20 dB per decade, which is where the phase nears −90°; so the figure there is at least its
value at 149.3 MHz, |Z_T| · ω0 · 2 fF = 0.375 at 106 dBΩ and 1.05 at 115 dBΩ, and in practice
several times that. The zt bench confirms it: 1.63 to 3.20 over the five corners in run S2 (limber-disc,
Results), against 0.5.

Status: still open, and listed. The row stays as written (no gate is eased) and stands in the pending
list with its worst figure. The remedy is the case's: derive the allowed ELOUT–ELIN and AOUT–AIN
coupling from the measured loop gain (about 0.1 fF at 115 dBΩ), reach it by shielding or
neutralisation in the drawn core and pad ring, and prove it by extracting the pads and the test path.
That belongs to the drawn core, which is not built yet.

Case 2: the kick bench can pass an unstable amplifier
-----------------------------------------------------

The plan's ring_ratio compares one instant, 100 ns after the peak, with the peak. A mode that grows
slowly from a weak start passes it, and a 1 ns pulse has a spectral null at 1 GHz.

Status: fixed in the bench. The kick bench keeps the plan's ring_ratio and adds a second run: a
10 µA, 0.1 ns pulse (flat to several GHz) followed to 2.5 µs, with the peak-to-peak of v(ELOUT) in the
windows 0.5–0.9 µs and 2.1–2.5 µs. Two project rows judge it: kick_late (the last window over the
response's peak, at most 0.01) and kick_decays (the last window over the first, at most 1; each
window is floored at 1e-6 of the peak, so two windows at the numerical floor read 1). On the first
whole chain the late windows showed a sustained oscillation with no resonator: v(ELOUT) still swung
0.37 V peak-to-peak 2 us after the short kick (kick_late_ratio 0.62, kick_trend 1.0). That run's
ring_ratio (3e-6) is void: the bench then read it at the pulse's start, a fault found and fixed later
(design notes, Benches), so it cannot be said whether the plan's figure alone would have passed that
circuit. The oscillation's cause was the Cherry-Hooper stage's underdamped feedback sub-stage (design
notes, Cherry-Hooper stage); after the fix all three kick rows hold at the five corners in run S2
(worst ring_ratio 8.1e-5, worst kick_trend 0.52, worst kick_late_ratio 6.1e-8).
