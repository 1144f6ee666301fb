"""The TIA closed with the resonator: oscillation condition, start-up margin, pulling, Leeson estimate.

Thesis "Design and Implementation of a Transimpedance Amplifier for Disc-Like MEMS Oscillators",
section 2.2, and the plan (architecture, Model). The resonator's motional branch joins the two
electrodes, each loaded by C0 (inside the benches' Z_T, Zin and Zout):

    Y_res(f) = 1 / (Rx + j(w Lx - 1/(w Cx)))                    the motional branch
    Rtot     = Rx + Re{Zin} + Re{Zout}                          eq. 2-3, the loop's loss
    margin   = |Z_T| / Rtot  (>= 1.3, specification)            eq. 2-3, the start-up gain
    the loop runs where arg Z_T + arg Y = 0 (Y with Zin, Zout in series), so the reactance of the
    branch cancels Z_T's phase; its gain is then Re{Z_T}/Rtot (re_margin), the true start-up test
    Q        = w0 Lx / Rx,   Q_l = Q Rx / Rtot                  eq. 2-5
    df/f0    = tan(phi_T) / (2 Q_l)                             pulling by the TIA's phase
    L(fm)    = (2kT(1+F)/P_o) (Rtot/Rx) [1 + (f0/(2 Q_l fm))^2],   P_o = i_o^2 Rtot / 2     eqs. 2-4, 2-6

With the TIA as a two-port (Z11 = Zin, Z21 = Z_T, Z12 its reverse transmission, Z22 = Zout, each with
C0 on both electrodes), the motional current i_m leaves ELOUT and enters ELIN, and the loop closes where
Z_T + Z12 - Zin - Zout = Rx + jX(f): the exact condition that oscillation() solves.
"""
import math

import numpy as np
from scipy.optimize import brentq

from . import CX, K_B, LX, ModelError


def series_frequency(lx=LX, cx=CX):
    """f0 = 1/(2 pi sqrt(Lx Cx)) of the motional branch."""
    return 1 / (2 * math.pi * math.sqrt(lx * cx))


def reactance(f, lx=LX, cx=CX):
    """X(f) = w Lx - 1/(w Cx) of the motional branch."""
    w = 2 * math.pi * np.asarray(f, dtype=float)
    return w * lx - 1 / (w * cx)


def resonator_admittance(f, rx, lx=LX, cx=CX):
    """Y_res = 1/(Rx + jX) of the motional branch."""
    return 1 / (rx + 1j * reactance(f, lx, cx))


def total_resistance(rx, zin, zout):
    """Rtot = Rx + Re{Zin} + Re{Zout} (thesis, eq. 2-3)."""
    rtot = rx + complex(zin).real + complex(zout).real
    if not rtot > 0:
        raise ModelError(f"Rtot = {rtot} ohm is not positive")
    return rtot


def unloaded_q(rx, lx=LX, cx=CX):
    """Q = w0 Lx / Rx."""
    return 2 * math.pi * series_frequency(lx, cx) * lx / rx


def loaded_q(rx, rtot, lx=LX, cx=CX):
    """Q_l = Q Rx / Rtot (thesis, eq. 2-5)."""
    return unloaded_q(rx, lx, cx) * rx / rtot


def pulling(phi_t, q_l):
    """df/f0 = tan(phi_T) / (2 Q_l): where the branch's reactance, 2 Lx dw near f0, cancels the TIA's
    phase phi_T (radians) against Rtot. A lagging TIA (phi_T < 0) pulls the loop below f0."""
    if not abs(phi_t) < math.pi / 2:
        raise ModelError(f"pulling: a TIA phase of {math.degrees(phi_t):.1f} deg cannot sustain the loop")
    return math.tan(phi_t) / (2 * q_l)


def oscillation(zt, rx, zin, zout, z12=0.0, lx=LX, cx=CX, span=0.05):
    """The frequency where the loop's phase is zero, arg(Z_T + Z12) = arg(Rx + Zin + Zout + jX(f)),
    searched within f0*(1 +- span). zt is a function of f (the fitted model); zin, zout, z12 are taken
    as constant over the few ppm the loop moves. Raises ModelError if no such frequency exists."""
    f0 = series_frequency(lx, cx)
    loss = rx + complex(zin) + complex(zout)

    def phase(f):
        return np.angle((zt(f) + z12) / (loss + 1j * reactance(f, lx, cx)))

    lo, hi = f0 * (1 - span), f0 * (1 + span)
    if not (phase(lo) > 0 > phase(hi)):
        raise ModelError(f"oscillation: the loop's phase does not pass through zero within +-{span:.0%} of f0")
    return brentq(phase, lo, hi, xtol=1e-9 * f0, rtol=1e-15, maxiter=200)


def output_power(i_o, rtot):
    """P_o = i_o^2 Rtot / 2 (thesis, eq. 2-6), i_o the motional current's amplitude."""
    if not (i_o > 0 and rtot > 0):
        raise ModelError("output_power: the amplitude and Rtot must be positive")
    return 0.5 * i_o ** 2 * rtot


def leeson(fm, f0, t, excess, p_o, rtot, rx, q_l):
    """L(fm) in dBc/Hz: (2kT(1+F)/P_o) (Rtot/Rx) [1 + (f0/(2 Q_l fm))^2] (thesis, eq. 2-4). An
    estimate from .noise: white noise at f0 only, no flicker noise turned up to the carrier."""
    if not (fm > 0 and f0 > 0 and t > 0 and excess >= 0 and p_o > 0 and rtot > 0 and rx > 0 and q_l > 0):
        raise ModelError("leeson: every quantity must be positive")
    value = (2 * K_B * t * (1 + excess) / p_o) * (rtot / rx) * (1 + (f0 / (2 * q_l * fm)) ** 2)
    return 10 * math.log10(value)
