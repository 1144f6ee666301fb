"""The conversions the model applies to a .noise run.

ngspice's .noise gives the output noise density e_out(f) (V/sqrt(Hz)) at ELOUT for the whole circuit,
with the input current source as the reference. The input-referred current noise is the output noise
over the transimpedance (architecture, Model):

    i_n^2(f) = e_out^2(f) / |Z_T(j 2 pi f)|^2                    [A^2/Hz]

A resistor R alone gives 4kT/R; the voltage across a shunt C integrates to kT/C (known-answer tests).
"""
import math

import numpy as np

from . import K_B, ModelError


def kelvin(celsius):
    """Absolute temperature of a corner's temperature in degrees Celsius."""
    t = float(celsius) + 273.15
    if not t > 0:
        raise ModelError(f"temperature {celsius} C is below absolute zero")
    return t


def thermal_current_density(r, t):
    """4kT/R: the one-sided noise current density of a resistor R at T kelvin, A^2/Hz."""
    if not (r > 0 and t > 0):
        raise ModelError("thermal_current_density: R and T must be positive")
    return 4 * K_B * t / r


def input_referred(e_out, zt):
    """i_n^2 = e_out^2/|Z_T|^2 from the output noise density e_out (V/sqrt(Hz)) and Z_T (ohm) at the
    same frequencies. Returns A^2/Hz."""
    e_out, zt = np.asarray(e_out, dtype=float), np.asarray(zt)
    if e_out.shape != zt.shape:
        raise ModelError(f"input_referred: {e_out.shape} noise samples against {zt.shape} of Z_T")
    if not (np.all(np.isfinite(e_out)) and np.all(np.isfinite(zt))):
        raise ModelError("input_referred: a sample is not finite")
    if np.any(e_out < 0):
        raise ModelError("input_referred: a noise density (V/sqrt(Hz)) is negative")
    if np.any(np.abs(zt) == 0):
        raise ModelError("input_referred: Z_T is zero at a sample")
    return e_out ** 2 / np.abs(zt) ** 2


def integrate(f, density):
    """The integral of a one-sided density over f (trapezoids in log f, as the sweeps are
    logarithmic: the integral of S(f) df = S(f) f d(ln f))."""
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or len(f) < 2:
        raise ModelError("integrate: frequencies and densities must be vectors of one length, two or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise ModelError("integrate: a sample is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ModelError("integrate: frequencies must be positive and rising")
    return float(np.trapezoid(density * f, np.log(f)))


def excess_noise(i_n2, rx, t):
    """F = i_n^2 / (4kT/Rx): the TIA's input noise over the resonator's own at its input, so that
    1 + F is the noise factor of the TIA with the motional resistance Rx as its source. This is the
    F_Ramp of the Leeson form (thesis, section 2.2, eq. 2-4), which names it the amplifier's noise
    factor without saying what it is referred to; this reading is the model's."""
    if not i_n2 > 0:
        raise ModelError("excess_noise: the input noise density must be positive")
    return i_n2 / thermal_current_density(rx, t)


def db10(x):
    return 10 * math.log10(x)
