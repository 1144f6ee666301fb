"""The amplitude the oscillator settles at, from a transient of the TIA alone.

The loop's gain falls as its amplitude grows, and the amplitude settles where the TIA's gain at the
fundamental, taken at the oscillation frequency, has fallen to the loop's loss: Re{Z_T,1(i_o)} = Rtot
(the real part, since the branch's reactance cancels the rest; thesis, section 2.2: "the loop gain
falls as the amplitude builds, until it equals one"). The transient drives ELIN from a sine source
through a resistor equal to Rx (the motional branch at series resonance is its resistance alone) and a
DC block, beside C0, with an amplitude that grows by a constant ratio each cycle; each cycle's
fundamental gives Z_T,1 = V_1(ELOUT)/I_1(ELIN) at that cycle's drive.

A drive that grows as exp(theta t) is a signal at the complex frequency s = theta + jw, and in the
linear range the TIA answers it with Z_T(theta + jw), not Z_T(jw): with 12.5 % a cycle that reads
about 0.26 dB low and 0.3 deg late at 149.3 MHz (the chain's group delay is near 1.6 ns). Each cycle's
gain is therefore corrected by Z_T(jw)/Z_T(theta + jw) from the fitted model (growth_correction); the
first cycle, still linear, must then agree with the AC run, which the bench prints (drive_small_db).

This amplitude assumes the TIA limits the loop. The disc resonator's own nonlinearity may limit it
first (thesis, section 2.2); then the amplitude, and P_o, are smaller.
"""
import math

import numpy as np

from . import ModelError


def fundamental(t, x, f, t0):
    """The complex amplitude of x(t) at f over one period from t0: (2/T) int x e^(-j w t) dt, on a
    uniform resampling of the simulator's time points."""
    period = 1 / f
    if t0 < t[0] - 1e-6 * period or t0 + period > t[-1] + 1e-6 * period:
        raise ModelError(f"fundamental: the window {t0:.4g} s + 1 period lies outside the run")
    grid = np.linspace(t0, t0 + period, 257)
    values = np.interp(grid, t, x)
    return 2 * np.trapezoid(values * np.exp(-2j * math.pi * f * grid), grid) / period


def cycle_gains(t, v_out, i_in, f, skip=2):
    """Per cycle from `skip` on: (|I_1|, Z_T,1 = V_1/I_1)."""
    t, v_out, i_in = (np.asarray(a, dtype=float) for a in (t, v_out, i_in))
    if not (t.shape == v_out.shape == i_in.shape) or len(t) < 10 or np.any(np.diff(t) <= 0):
        raise ModelError("cycle_gains: a transient needs rising times and one sample of each signal at each")
    cycles = int(math.floor(t[-1] * f + 1e-6))
    if cycles <= skip + 1:
        raise ModelError(f"cycle_gains: the run holds {cycles} cycles, too few")
    amps, gains = [], []
    for k in range(skip, cycles):
        v1 = fundamental(t, v_out, f, k / f)
        i1 = fundamental(t, i_in, f, k / f)
        if abs(i1) == 0:
            raise ModelError(f"cycle_gains: no drive current in cycle {k}")
        amps.append(abs(i1))
        gains.append(v1 / i1)
    return np.array(amps), np.array(gains)


def growth_correction(model, f, growth):
    """Z_T(jw)/Z_T(theta + jw), theta = ln(growth) f: the factor that takes a cycle's gain under a
    drive growing by `growth` a cycle back to a steady drive (model: a fit with .at(s))."""
    if not growth > 1:
        raise ModelError("growth_correction: the drive must grow")
    w = 2 * math.pi * f
    return model.at(1j * w) / model.at(math.log(growth) * f + 1j * w)


def settled_amplitude(amps, gains, rtot):
    """The drive i_o where Re{Z_T,1} falls through Rtot (log interpolation between the two cycles
    around it), and |Z_T,1| there. The first cycle must still lie above Rtot and the last below."""
    re = gains.real
    if np.any(np.diff(amps) <= 0):
        raise ModelError("settled_amplitude: the drive does not grow from cycle to cycle")
    if re[0] <= rtot:
        raise ModelError(f"settled_amplitude: Re{{Z_T,1}} = {re[0]:.4g} ohm at the least drive is already "
                         f"at or below Rtot = {rtot:.4g} ohm")
    below = np.nonzero(re <= rtot)[0]
    if len(below) == 0:
        raise ModelError(f"settled_amplitude: Re{{Z_T,1}} stays above Rtot = {rtot:.4g} ohm up to "
                         f"{amps[-1]:.4g} A (the drive's range is too short)")
    k = below[0]
    w = (re[k - 1] - rtot) / (re[k - 1] - re[k])
    i_o = math.exp(math.log(amps[k - 1]) + w * (math.log(amps[k]) - math.log(amps[k - 1])))
    z = gains[k - 1] + w * (gains[k] - gains[k - 1])
    return i_o, abs(z)
