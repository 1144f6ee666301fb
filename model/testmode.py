"""The production test's conversion and its error terms (specification; architecture, Benches and
figures, testmode; review R7).

In test mode the tester drives TIN; Rt (rppd) carries the current into TN, which is loaded like ELIN,
and TG_t passes it into the amplifier; TAP is loaded like ELOUT. Rt's DC value is read at TSNS:

    Rt,DC     = delta(V_TIN - V_TSNS) / delta(I)          two forced DC currents
    Z_T,test  = V_TAP * Rt,DC / V_TIN                      the conversion (input current V_TIN/Rt,DC)

Rt is taken as a uniform RC line of total resistance Rt and capacitance C_rt (its chain matrix
[[cosh theta, Z_r], [sinh theta / Z_0, cosh theta]], theta^2 = jw Rt C_rt, Z_r = Rt sinh(theta)/theta),
driven from TIN into TN. The current that really enters TN is V_TIN / (Z_r + cosh(theta) Z_TN), so
against the normal-mode Z_T (the current into ELIN, shared between ELIN's shunt capacitance and the
amplifier):

    Z_T,test / Z_T = (Rt,DC / Z_r) * (Z_r / (Z_r + cosh(theta) Z_TN)) * ((Y_a + jwC_EL) / (Y_a + jwC_TN))
                      Rt's AC          the input resistance               TN's shunt capacitance
                      against DC                                          against ELIN's

with Y_a = 1/(Z_TG + Zin) the amplifier seen through the gate and Z_TN = 1/(Y_a + jwC_TN). (The
kit's rppd model lumps its capacitance at its two ends: then C_rt = 0 and the TN end's share belongs
in C_TN.)
"""
import cmath
import math

from . import ModelError


def rt_dc(v_plus, v_minus, i_plus, i_minus):
    """Rt,DC from two forced currents: each v is V_TIN - V_TSNS at the current i through Rt."""
    if i_plus == i_minus:
        raise ModelError("rt_dc: the two forced currents are equal")
    r = (v_plus - v_minus) / (i_plus - i_minus)
    if not (math.isfinite(r) and r > 0):
        raise ModelError(f"rt_dc: Rt,DC = {r} ohm is not a positive resistance")
    return r


def conversion(v_tap, v_tin, rt):
    """Z_T,test = V_TAP * Rt,DC / V_TIN (complex phasors at one frequency; Rt,DC in ohm)."""
    v_tap, v_tin = complex(v_tap), complex(v_tin)
    if not (cmath.isfinite(v_tap) and cmath.isfinite(v_tin) and math.isfinite(rt)):
        raise ModelError("conversion: a value is not finite")
    if v_tin == 0:
        raise ModelError("conversion: V_TIN is zero")
    if not rt > 0:
        raise ModelError(f"conversion: Rt,DC = {rt} ohm is not positive")
    return v_tap * rt / v_tin


def line(f, rt, c_rt):
    """(Z_r, cosh(theta)) of a uniform RC line: Z_r = Rt sinh(theta)/theta, theta^2 = jw Rt C_rt; Z_r
    is its short-circuit transfer impedance (the current out of its far end into a short)."""
    if not (f > 0 and rt > 0 and c_rt >= 0):
        raise ModelError("line: f and Rt must be positive and C_rt not negative")
    theta = cmath.sqrt(2j * math.pi * f * rt * c_rt)
    if theta == 0:
        return complex(rt), 1.0
    return rt * cmath.sinh(theta) / theta, cmath.cosh(theta)


def error_terms(f, rt, c_rt, z_amp, c_tn, c_el):
    """The three factors of Z_T,test/Z_T (complex) at f: 'rt_ac' (Rt,DC/Z_r, with Rt,DC = rt),
    'input' (Z_r/(Z_r + cosh(theta) Z_TN)), 'shunt' ((Y_a + jwC_EL)/(Y_a + jwC_TN)), and 'total', their product.
    z_amp is Z_TG + Zin, the amplifier's input seen through its gate."""
    z_amp = complex(z_amp)
    if z_amp == 0 or not cmath.isfinite(z_amp):
        raise ModelError("error_terms: the amplifier's input impedance must be finite and not zero")
    if c_tn < 0 or c_el < 0:
        raise ModelError("error_terms: a capacitance is negative")
    w = 2 * math.pi * f
    z_r, cosh = line(f, rt, c_rt)
    y_a = 1 / z_amp
    z_tn = 1 / (y_a + 1j * w * c_tn)
    terms = {"rt_ac": rt / z_r,
             "input": z_r / (z_r + cosh * z_tn),
             "shunt": (y_a + 1j * w * c_el) / (y_a + 1j * w * c_tn)}
    terms["total"] = terms["rt_ac"] * terms["input"] * terms["shunt"]
    return terms


def db(x):
    """20 log10 |x|."""
    return 20 * math.log10(abs(x))
