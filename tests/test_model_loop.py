"""Known-answer tests of the model's fit, loop closure and drive (model/fit.py, loop.py, drive.py).

Hand values (resonator of the specification, Lx 1.136 H, Cx 1 aF):
  f0 = 1/(2 pi sqrt(1.136e-18)) = 1/(2 pi * 1.0658330e-9) = 1/6.6968263e-9 = 149.32446 MHz
  Q  = w0 Lx / Rx = 9.3823328e8 * 1.136 / 140e3 = 1.0658330e9 / 140e3 = 7613.09 (Rx 140 kOhm)
"""
import math

import numpy as np
import pytest

from model import CX, F_SPEC, LX, ModelError, drive, fit, loop


def synthetic(f):
    """A band-pass of known form: a zero at DC, two real poles (2 and 20 MHz), a lightly damped pair at
    600 MHz (zeta 0.4), a real pole at 1.5 GHz and a zero at 300 MHz: about 113 dBOhm at 150 MHz."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    w = lambda hz: 2 * math.pi * hz
    wp = w(600e6)
    num = 4e5 * s * (1 + s / w(300e6)) * w(20e6) * w(2e6) / w(2e6)
    den = (s + w(2e6)) * (s + w(20e6)) / w(20e6) * (s * s + 2 * 0.4 * wp * s + wp * wp) / wp ** 2 * (1 + s / w(1.5e9))
    return num / den


F_SWEEP = 10 ** np.arange(6, 9.5 + 1e-9, 1 / 40)


def test_fit_predicts_inside_the_gap():
    z = synthetic(F_SWEEP)
    n, model = fit.choose_zt(F_SWEEP, z)
    assert n <= 6
    exact = synthetic(F_SPEC)
    assert abs(model(F_SPEC) / exact - 1) < 1e-6


def test_fit_never_sees_the_gap():
    z = synthetic(F_SWEEP)
    spoiled = z.copy()
    inside = ~fit.outside_gap(F_SWEEP)
    assert inside.sum() >= 2
    spoiled[inside] *= -3.0                                     # nonsense inside 130-170 MHz
    a = fit.fit_zt(F_SWEEP, z, poles=5)
    b = fit.fit_zt(F_SWEEP, spoiled, poles=5)
    assert b(F_SPEC) == a(F_SPEC)


def test_fit_polynomials_and_dc_zero():
    z = synthetic(F_SWEEP)
    model = fit.fit_zt(F_SWEEP, z, poles=5)
    num, den = model.polynomials()
    assert np.all(np.isreal(num)) and np.all(np.isreal(den))
    assert num[-1] == pytest.approx(0, abs=1e-12 * np.max(np.abs(num)))  # N(0) = 0: the zero at DC
    s = 2j * math.pi * F_SPEC / model.wn
    assert np.polyval(num, s) / np.polyval(den, s) == pytest.approx(model(F_SPEC), rel=1e-9)
    assert all(p.real < 0 for p in model.poles())


def test_garbled_fit_inputs_fail():
    z = synthetic(F_SWEEP)
    with pytest.raises(ModelError):
        fit.fit_zt(F_SWEEP[:-1], z)                             # lengths differ
    bad = z.copy()
    bad[3] = np.nan
    with pytest.raises(ModelError):
        fit.fit_zt(F_SWEEP, bad)
    with pytest.raises(ModelError):
        fit.choose_zt(F_SWEEP, np.random.default_rng(1).normal(size=len(F_SWEEP)) + 0j)  # noise fits nothing
    with pytest.raises(ModelError):
        fit.fit_density(F_SWEEP, -np.ones(len(F_SWEEP)))


def test_density_fit_predicts_inside_the_gap():
    """i_n^2 = a/f^2 + b + c f^2, exactly a ratio of polynomials in f^2 with one pole at x = 0-."""
    f = 10 ** np.arange(6, 9.5 + 1e-9, 1 / 20)
    s = 2e-22 * (1 + (10e6 / f) ** 2 + (f / 1e9) ** 2)
    n, model = fit.choose_density(f, s)
    assert model(F_SPEC) == pytest.approx(2e-22 * (1 + (10e6 / F_SPEC) ** 2 + (F_SPEC / 1e9) ** 2), rel=1e-4)


def test_resonator_hand_values():
    assert loop.series_frequency() == pytest.approx(149.32446e6, rel=1e-7)
    assert loop.unloaded_q(140e3) == pytest.approx(7613.09, rel=1e-6)
    assert loop.reactance(loop.series_frequency()) == pytest.approx(0, abs=1e-3)


def test_real_tia_margin_and_no_pulling():
    # Z_T = 420 kOhm, 0 deg; Zin 100, Zout 500 ohm: Rtot = 140600, margin = 420000/140600 = 2.987198
    zt = lambda f: 420e3 + 0j * np.asarray(f)
    rtot = loop.total_resistance(140e3, 100, 500)
    assert rtot == 140600
    assert abs(zt(0)) / rtot == pytest.approx(2.987198, rel=1e-6)
    f_osc = loop.oscillation(zt, 140e3, 100, 500)
    assert f_osc == pytest.approx(loop.series_frequency(), rel=1e-12)
    assert loop.pulling(0.0, loop.loaded_q(140e3, rtot)) == 0


@pytest.mark.parametrize("phi_deg", [-10.0, 15.0])
def test_phase_pulls_the_loop(phi_deg):
    """A TIA of constant phase phi: the loop runs where X(f) = Rtot tan(phi), the root of
    Lx w^2 - X w - 1/Cx = 0, w = (X + sqrt(X^2 + 4 Lx/Cx)) / (2 Lx). Small-angle form: tan(phi)/(2 Q_l),
    Q_l = w0 Lx / Rtot. At -10 deg: tan = -0.176327, Q_l = 7613.09 * 140/140.6 = 7580.60,
    df/f0 = -0.176327 / 15161.2 = -11.630 ppm (a lag pulls the loop down)."""
    phi = math.radians(phi_deg)
    zt = lambda f: 420e3 * np.exp(1j * phi) + 0j * np.asarray(f)
    rtot = 140600.0
    x = rtot * math.tan(phi)
    w = (x + math.sqrt(x * x + 4 * LX / CX)) / (2 * LX)
    f_exact = w / (2 * math.pi)
    f_osc = loop.oscillation(zt, 140e3, 100, 500)
    assert f_osc == pytest.approx(f_exact, rel=1e-9)
    q_l = loop.loaded_q(140e3, rtot)
    pull = loop.pulling(phi, q_l)
    assert pull == pytest.approx(f_exact / loop.series_frequency() - 1, rel=1e-3)
    assert math.copysign(1, pull) == math.copysign(1, phi_deg)
    if phi_deg == -10.0:
        assert q_l == pytest.approx(7580.60, rel=1e-5)
        assert pull * 1e6 == pytest.approx(-11.630, abs=1e-3)


def test_leeson_hand_values():
    """T 300 K, F 1000, P_o 1 uW, Rtot 140.6 k, Rx 140 k, Q_l 7580, f0 149.3 MHz:
    2kT(1+F)/P_o = 2 * 1.380649e-23 * 300 * 1001 / 1e-6 = 8.292178e-12; times Rtot/Rx = 1.0042857:
    8.327716e-12. At 1 MHz: (149.3e6/(2*7580*1e6))^2 = 0.00984828^2 = 9.6989e-5, so
    8.328523e-12, and 10 log10(8.328523e-12) = -120 + 9.205680 = -110.7943 dBc/Hz. At 1 kHz:
    9.84828^2 + 1 = 97.9887, 8.160222e-10 = -100 + 9.117020 = -90.8830 dBc/Hz."""
    args = dict(f0=149.3e6, t=300.0, excess=1000.0, p_o=1e-6, rtot=140.6e3, rx=140e3, q_l=7580.0)
    assert loop.leeson(1e6, **args) == pytest.approx(-110.7943, abs=1e-4)
    assert loop.leeson(1e3, **args) == pytest.approx(-90.8830, abs=1e-4)
    # P_o = i_o^2 Rtot / 2: 3 uA in 140.6 kOhm gives 0.5 * 9e-12 * 140600 = 6.327e-7 W
    assert loop.output_power(3e-6, 140.6e3) == pytest.approx(6.327e-7, rel=1e-9)
    with pytest.raises(ModelError):
        loop.leeson(1e3, **{**args, "p_o": 0.0})
    with pytest.raises(ModelError):
        loop.pulling(math.radians(95), 7580.0)


def test_fundamental_of_a_distorted_wave():
    f = 149.3e6
    t = np.linspace(0, 4 / f, 4001)
    x = 0.3 + 0.5 * np.cos(2 * math.pi * f * t - 0.4) + 0.2 * np.cos(6 * math.pi * f * t + 1.0)
    a = drive.fundamental(t, x, f, 1 / f)
    assert a == pytest.approx(0.5 * np.exp(-0.4j), rel=1e-4)


def test_settled_amplitude_of_a_known_compression():
    """Z_1(a) = Z0 / (1 + (a/a_s)^2), real: Z_1 = Rtot where (a/a_s)^2 = Z0/Rtot - 1; with Z0 = 4 Rtot,
    a = sqrt(3) a_s."""
    rtot, z0, a_s = 140e3, 560e3, 1e-6
    amps = 0.1e-6 * 1.125 ** np.arange(40)
    gains = z0 / (1 + (amps / a_s) ** 2) + 0j
    i_o, z_o = drive.settled_amplitude(amps, gains, rtot)
    assert i_o == pytest.approx(math.sqrt(3) * a_s, rel=2e-3)
    assert z_o == pytest.approx(rtot, rel=1e-9)
    with pytest.raises(ModelError):
        drive.settled_amplitude(amps[:5], gains[:5], rtot)      # never falls to Rtot
    with pytest.raises(ModelError):
        drive.settled_amplitude(amps, gains, 600e3)             # already below Rtot at the start


def test_growth_correction_undoes_a_growing_drive():
    """For a linear Z_T, a drive growing by g a cycle reads Z_T(theta + jw); the correction returns Z_T(jw)."""
    z = synthetic(F_SWEEP)
    model = fit.fit_zt(F_SWEEP, z, poles=5)
    f = 149.3e6
    theta = math.log(1.125) * f
    seen = model.at(theta + 2j * math.pi * f)
    assert seen * drive.growth_correction(model, f, 1.125) == pytest.approx(model(f), rel=1e-12)
    assert abs(20 * math.log10(abs(seen / model(f)))) > 0.01    # the effect is there to correct
