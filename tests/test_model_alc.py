"""Known-answer tests of the amplitude loop's envelope model (model/alc.py).

Hand values (Lx 1.136 H, Rtot 140.6 kOhm, T 300 K):
  A(0) = sqrt(kT/Lx) = sqrt(1.380649e-23 * 300 / 1.136) = sqrt(3.646080e-21) = 6.03828e-11 A
  r    = (m - 1) Rtot / (2 Lx) = 2.08 * 140600 / 2.272 = 128718.3 /s at m = 3.08 (one e-fold in 7.77 us)
The synthetic chain of the loop cases: Re{Z_T} 433, 250 and 100 kOhm at u = 0.4, 0.7 and 1.0 V, each
row a limiter Re{Z_T,1}(A) = R / sqrt(1 + (A R / 0.5 V)^2) sampled 12.5 % apart from 0.1 uA; V2 at
20 kOhm per ampere into a detector of slope 1 and a 30 kHz pole; set point 1 uA.
"""
import math

import numpy as np
import pytest

from model import LX, ModelError, alc, loop

RTOT = 140.6e3
T = 300.0
V_LIM = 0.5
U = np.array([0.4, 0.7, 1.0])
SMALL = np.array([433e3, 250e3, 100e3])
PHASE = np.radians([-10.0, -12.0, -15.0])
AMPS = 0.1e-6 * 1.125 ** np.arange(30)          # 0.1 to 3.0 uA


def limiter(r, amps=AMPS):
    return r / np.sqrt(1 + (amps * r / V_LIM) ** 2)


def flat_chain(value, u=(0.4, 1.0)):
    """Re{Z_T,1} = value at every A and u: rows from 1 pA to 1 A, so that no run leaves them."""
    amps = np.array([1e-12, 1.0])
    return alc.Chain(u, [value + 0j] * len(u), [amps] * len(u), [np.full(2, value)] * len(u))


def off(u):
    """The controller off: no proportional, integral or fast-attack path, x and u stay at u."""
    return alc.Controller(k_p=0.0, k_i=0.0, d_set=1.0, u_min=u, u_max=u + 0.6)


def loop_case():
    chain = alc.Chain(U, SMALL * np.exp(1j * PHASE) / np.cos(PHASE), [AMPS] * 3, [limiter(r) for r in SMALL])
    det = alc.Detector(k_d=1.0, f_d=30e3, d_off=0.0, zv2=2e4)
    d_set = det.output(1e-6)
    ctl = alc.Controller(k_p=3.5, k_i=3.3e4, d_set=d_set, u_min=0.4, u_max=1.0,
                         d_fa=alc.fast_attack_threshold(d_set, 0.0), k_fa=1e8)
    return chain, det, ctl


def test_thermal_start():
    assert alc.thermal_current(300.0) == pytest.approx(6.03828e-11, rel=1e-5)


@pytest.mark.parametrize("m", [3.08, 0.5])
def test_open_loop_growth_is_exponential(m):
    """Controller off, Re{Z_T} = m Rtot: A(t) = A(0) exp(r t), r = (m - 1) Rtot / (2 Lx)."""
    env = alc.startup(flat_chain(m * RTOT), alc.Detector(1.0, 30e3, 0.0, 2e4), off(0.4), RTOT, T, t_end=50e-6)
    r = (m - 1) * RTOT / (2 * LX)
    if m == 3.08:
        assert r == pytest.approx(128718.3, rel=1e-6)
    expected = alc.thermal_current(T) * np.exp(r * env.t)
    assert np.max(np.abs(env.a / expected - 1)) < 1e-4
    assert np.all(env.u == 0.4) and np.all(env.x == 0.4)


def test_limiting_table_settles_where_gain_meets_loss():
    """Controller off at u = 0.4 V (433 kOhm): A settles where the table's Re{Z_T,1}(A), linear in ln A
    between its points, falls to Rtot, worked here from the two points around it. The continuous
    limiter puts it at (0.5 V / 433 kOhm) sqrt(3.0797^2 - 1) = 3.3636 uA; the table lies within 0.1 %."""
    amps = 0.1e-6 * 1.125 ** np.arange(36)                      # to 6.2 uA, beyond the crossing
    re = limiter(433e3, amps)
    chain = alc.Chain([0.4, 1.0], [433e3 + 0j, 433e3 + 0j], [amps, amps], [re, re])
    k = int(np.nonzero(re <= RTOT)[0][0]) - 1
    lna = math.log(amps[k]) + (re[k] - RTOT) / (re[k] - re[k + 1]) * math.log(amps[k + 1] / amps[k])
    a_star = math.exp(lna)
    assert a_star == pytest.approx(V_LIM / 433e3 * math.sqrt((433e3 / RTOT) ** 2 - 1), rel=1e-3)
    env = alc.startup(chain, alc.Detector(1.0, 30e3, 0.0, 2e4), off(0.4), RTOT, T, t_end=1e-3)
    assert env.a_final == pytest.approx(a_star, rel=1e-4)
    assert alc.limited_amplitude(chain, 0.4, RTOT) == pytest.approx(a_star, rel=1e-10)
    assert env.drift < 1e-4


def hand_loop():
    """k_a = 0, w_c = 2 pi 2 kHz = 12566.37 /s, the zero at w_c/2 (k_i = k_p w_c/2), f_d = 20 kHz
    (w_d = 10 w_c). |L(j w_c)| = K k_p sqrt(w_c^2 + (w_c/2)^2) / (w_c^2 sqrt(1 + 0.01)) = 1 gives
    K k_p = w_c sqrt(1.01/1.25) = 12566.37 * 0.8988882 = 11295.76; with K = -k_r K_d' = 0.25 * 2e4
    = 5000 /s: k_p = 2.259152, k_i = 14194.67 /s. Phase margin: 180 - 90 - 90 + atan(w_c k_p/k_i)
    - atan(w_c/w_d) = atan(2) - atan(0.1) = 63.43495 - 5.71059 = 57.72436 deg."""
    w_c = 2 * math.pi * 2e3
    k_p = w_c * math.sqrt(1.01 / 1.25) / 5000
    assert k_p == pytest.approx(2.259152, rel=1e-6)
    return k_p, k_p * w_c / 2


def test_linear_loop_hand_worked():
    """The chain at A0 = 1 uA lies below its drive rows (no compression, k_a = 0) and falls by
    568 kOhm/V, so k_r = 1e-6 * (-568000) / 2.272 = -0.25 A/s per V; Re{Z_T} = Rtot at u0 = 0.7 V
    (between the nodes 0.5 and 0.8). K_d' = 1 * 20 kOhm."""
    k_p, k_i = hand_loop()
    u = np.array([0.5, 0.8, 0.9])
    small = RTOT + 568e3 * (0.7 - u)
    amps = np.array([1e-5, 2e-5])
    chain = alc.Chain(u, small + 0j, [amps] * 3, [small_j * np.array([0.9, 0.8]) for small_j in small])
    det = alc.Detector(k_d=1.0, f_d=20e3, d_off=0.05, zv2=2e4)
    ctl = alc.Controller(k_p=k_p, k_i=k_i, d_set=0.07, u_min=0.5, u_max=0.9)
    a0, u0, regulated = alc.equilibrium(chain, det, ctl, RTOT)
    assert regulated and a0 == pytest.approx(1e-6, rel=1e-10) and u0 == pytest.approx(0.7, abs=1e-12)
    lin = alc.linear_loop(chain, det, ctl, a0, u0)
    assert lin.k_r == pytest.approx(-0.25, rel=1e-9) and lin.k_a == 0 and lin.k_dp == pytest.approx(2e4)
    fc, pm = lin.crossover()
    assert fc == pytest.approx(2e3, rel=1e-3)
    assert pm == pytest.approx(57.72436, abs=1e-3)
    for p in lin.closed_loop_poles():
        assert abs(1 + lin.at(p)) < 1e-9
        assert p.real < 0


def test_linear_loop_with_compression_closed_form():
    """With k_a < 0: |L(jw)|^2 = 1 is the cubic in z = w^2, z (z + k_a^2)(1 + z/w_d^2) = K^2 (k_p^2 z + k_i^2),
    solved by numpy; the phase margin from the complex value of L there."""
    lin = alc.LinearLoop(k_r=-0.3, k_a=-4000.0, k_dp=2e4, k_p=3.0, k_i=2e4, f_d=40e3)
    k, w_d = 0.3 * 2e4, 2 * math.pi * 40e3
    cubic = np.polymul(np.polymul([1, 0], [1, lin.k_a ** 2]), [1 / w_d ** 2, 1])
    cubic = np.polysub(cubic, [0, 0, k * k * lin.k_p ** 2, k * k * lin.k_i ** 2])
    z = [r.real for r in np.roots(cubic) if abs(r.imag) < 1e-6 * abs(r) and r.real > 0]
    assert len(z) == 1
    w_c = math.sqrt(z[0])
    fc, pm = lin.crossover()
    assert fc == pytest.approx(w_c / (2 * math.pi), rel=1e-6)
    value = k * (lin.k_p + lin.k_i / (1j * w_c)) / ((1j * w_c - lin.k_a) * (1 + 1j * w_c / w_d))
    assert -math.pi < np.angle(value) < 0                      # within one turn: no unwrapping needed
    assert pm == pytest.approx(180 + math.degrees(np.angle(value)), abs=1e-6)
    with pytest.raises(ModelError):
        alc.LinearLoop(k_r=+0.3, k_a=0.0, k_dp=2e4, k_p=3.0, k_i=2e4, f_d=40e3).crossover()


def test_clamps_hold_u_and_x():
    """The loop case without its fast-attack path winds its integrator from u_min; u and x stay within
    [0.4, 1.0] V, and u rests on u_min until A nears the set point."""
    chain, det, ctl = loop_case()
    env = alc.startup(chain, det, ctl.without_fast_attack(), RTOT, T)
    assert env.u.min() >= 0.4 and env.u.max() <= 1.0
    assert env.x.min() >= 0.4 - 1e-8 and env.x.max() <= 1.0 + 1e-8
    early = env.a < 0.5e-6
    assert np.all(env.u[early] == 0.4)


def test_upper_clamp_leaves_the_chain_limiting():
    """A chain whose least gain (u_max) still exceeds Rtot at the set amplitude: x and u rest on u_max,
    the loop is not regulated and A is where Re{Z_T,1}(A, u_max) = Rtot."""
    chain = alc.Chain(U, 3 * SMALL * np.exp(1j * PHASE), [AMPS] * 3, [limiter(3 * r) for r in SMALL])
    _, det, ctl = loop_case()
    env = alc.startup(chain, det, ctl, RTOT, T)
    a0, u0, regulated = alc.equilibrium(chain, det, ctl, RTOT)
    assert not regulated and u0 == 1.0
    assert env.u.max() <= 1.0 and env.x.max() <= 1.0 + 1e-8 and env.u_final == 1.0
    assert env.a_final == pytest.approx(alc.limited_amplitude(chain, 1.0, RTOT), rel=1e-4)
    figures, _ = alc.figures(chain, det, ctl, RTOT, 140e3, temperature=T, excess=1500, ripple_v=1e-4, s_u=1e-14)
    assert figures["regulated"] == 0 and "pm_deg" not in figures


def test_hold_presets_the_start_state():
    """HOLD from 1.5 to 1.6 ms: x and u sit at u_min throughout, A grows at the start state's gain,
    and after it the loop returns to its set amplitude."""
    chain, det, ctl = loop_case()
    env = alc.startup(chain, det, ctl, RTOT, T, t_end=3e-3, hold=[(1.5e-3, 1.6e-3)])
    during = env.held
    assert during.sum() > 4000
    assert np.all(env.x[during] == 0.4) and np.all(env.u[during] == 0.4)
    before = np.searchsorted(env.t, 1.5e-3) - 1
    assert abs(env.a[before] / 1e-6 - 1) < 1e-3          # settled before HOLD
    assert env.a[during].max() > 1.5e-6                  # the start state's gain takes it up
    assert env.a_final == pytest.approx(1e-6, rel=1e-3)
    with pytest.raises(ModelError):
        alc.startup(chain, det, ctl, RTOT, T, hold=[(2e-4, 1e-4)])


def test_fast_attack_cuts_the_overshoot():
    """The PI alone (crossover about 2.2 kHz) lets A run from rest to 3.07 uA, the chain's own limit
    at u_min (the hard limiter's range of the table), 207 % over the 1 uA set point; the fast-attack
    path above 1.1 uA cuts it. A slew limit on that path lies between the two."""
    chain, det, ctl = loop_case()
    with_fa, env_fa = alc.figures(chain, det, ctl, RTOT, 140e3, temperature=T, excess=1500, ripple_v=1e-4,
                                  s_u=1e-14)
    without, env = alc.figures(chain, det, ctl.without_fast_attack(), RTOT, 140e3, temperature=T, excess=1500,
                               ripple_v=1e-4, s_u=1e-14)
    assert without["overshoot_pct"] > 150 and env.extrapolated
    assert with_fa["overshoot_pct"] < 0.5 * without["overshoot_pct"]
    slewed = alc.Controller(ctl.k_p, ctl.k_i, ctl.d_set, ctl.u_min, ctl.u_max, ctl.d_fa, ctl.k_fa, s_fa=2e3)
    middle = alc.startup(chain, det, slewed, RTOT, T).overshoot_pct
    assert with_fa["overshoot_pct"] < middle < without["overshoot_pct"]
    for f in (with_fa, without):
        assert f["regulated"] == 1 and f["settled"] == 1
        assert f["amplitude_ua"] == pytest.approx(1.0, rel=1e-9)
        assert f["settle_us"] < 1e3 and 0 < f["startup_us"] < f["settle_us"]


def test_fast_attack_zero_is_a_step_of_u():
    """t_fa puts u at x + k_p e + t_fa r_fa while the fast attack acts (its current through RZ into the
    integrator's capacitance). A chain at Re{Z_T,1} = Rtot holds A at its thermal start, and a detector
    offset of 0.51 V holds d 10 mV past d_fa = 0.5 V: with k_p = k_i = 0 and k_fa = 50 /s, r_fa = 0.5 V/s,
    so x ramps at 0.5 V/s from u_min and u stands t_fa r_fa = 0.1 V above it."""
    chain = flat_chain(100e3)
    det = alc.Detector(k_d=1.0, f_d=1e6, d_off=0.51, zv2=1.0)
    ctl = alc.Controller(k_p=0.0, k_i=0.0, d_set=0.4, u_min=0.4, u_max=1.0, d_fa=0.5, k_fa=50.0, s_fa=10.0,
                         t_fa=0.2)
    env = alc.startup(chain, det, ctl, 100e3, T, t_end=2e-4)
    assert env.x[-1] == pytest.approx(0.4 + 0.5 * 2e-4, abs=1e-9)
    assert np.allclose(env.u - env.x, 0.1, atol=1e-6)
    with pytest.raises(ModelError):         # a zero needs a finite slew
        alc.Controller(k_p=0.0, k_i=0.0, d_set=0.4, u_min=0.4, u_max=1.0, d_fa=0.5, k_fa=50.0, t_fa=0.2)
    with pytest.raises(ModelError):
        alc.Controller(k_p=0.0, k_i=0.0, d_set=0.4, u_min=0.4, u_max=1.0, d_fa=0.5, k_fa=50.0, s_fa=10.0,
                       t_fa=-1e-6)


def test_equilibrium_figures_hand_values():
    """At A0 = 1 uA the loop case's u0 solves Re{Z_T,1}(1 uA, u) = Rtot between 0.7 and 1.0 V; then
    compression, ripple, pulling at the start state and the Leeson figures by hand from the table."""
    chain, det, ctl = loop_case()
    figures, _ = alc.figures(chain, det, ctl, RTOT, 140e3, temperature=T, excess=1500, ripple_v=1e-4, s_u=1e-14)
    # 1 uA lies between the rows' points: the table's values there, linear in ln A
    lna, grid = math.log(1e-6), np.log(AMPS)
    r7, r10 = np.interp(lna, grid, limiter(250e3)), np.interp(lna, grid, limiter(100e3))
    u0 = 0.7 + 0.3 * (r7 - RTOT) / (r7 - r10)
    assert figures["control_v"] == pytest.approx(u0, abs=1e-12)
    w = (u0 - 0.7) / 0.3
    small = 250e3 * (1 - w) + 100e3 * w
    assert figures["compression_db"] == pytest.approx(20 * math.log10(RTOT / small), abs=1e-9)
    # the table's Z_T is Re/cos(phi) e^(j phi): |Z_T| = 250/cos(12 deg) and 100/cos(15 deg) kOhm
    m7, m10 = 250e3 / math.cos(PHASE[1]), 100e3 / math.cos(PHASE[2])
    mag = m7 * (1 - w) + m10 * w
    assert figures["ripple_pct"] == pytest.approx(100 * abs((m10 - m7) / 0.3 / mag) * 1e-4, rel=1e-9)
    # the envelope's pole: the rows' slopes in ln A on the segment around 1 uA, k_a = dRe/d ln A / (2 Lx)
    k = int(np.searchsorted(grid, lna)) - 1
    slope = lambda r: (limiter(r)[k + 1] - limiter(r)[k]) / (grid[k + 1] - grid[k])
    k_a = ((1 - w) * slope(250e3) + w * slope(100e3)) / (2 * LX)
    assert figures["envelope_pole_hz"] == pytest.approx(-k_a / (2 * math.pi), rel=1e-9)
    # start state: Im{Z_T} = 433 kOhm tan(-10 deg) = -76.349 kOhm; / (4 pi Lx f0) with f0 = 149.32446 MHz
    im = 433e3 * math.tan(PHASE[0])
    assert figures["pulling_start_ppm"] == pytest.approx(im / (4 * math.pi * LX * 149.32446e6) * 1e6, rel=1e-6)
    q_l = loop.loaded_q(140e3, RTOT)
    phi = PHASE[1] * (1 - w) + PHASE[2] * w
    assert figures["pulling_ppm"] == pytest.approx(math.tan(phi) / (2 * q_l) * 1e6, rel=1e-9)
    p_o = 0.5 * 1e-12 * RTOT
    f0 = loop.series_frequency()
    assert figures["pn_1k_dbc"] == pytest.approx(loop.leeson(1e3, f0, T, 1500, p_o, RTOT, 140e3, q_l), abs=1e-9)
    assert figures["swing_mv"] == pytest.approx(140.6, rel=1e-9)


def test_vctl_phase_noise_hand_value():
    """f0 149.3 MHz, Q_l 7580, d phi/du 0.1 rad/V, S_u 1e-14 V^2/Hz, fm 1 kHz, phi_T = 0:
    f0 dphi/du / (2 Q_l) = 1.493e7 / 15160 = 984.8285 Hz/V; squared 969887.2; times S_u 9.698872e-9;
    over 2 fm^2 = 2e6: 4.849436e-15, so -143.1431 dBc/Hz. At phi_T = -10 deg, sec^2 = 1.0310912:
    0.26594 dB more."""
    args = dict(f0=149.3e6, q_l=7580.0, dphi_du=0.1, s_u=1e-14)
    assert alc.vctl_phase_noise(1e3, phi=0.0, **args) == pytest.approx(-143.1431, abs=1e-4)
    assert (alc.vctl_phase_noise(1e3, phi=math.radians(-10), **args)
            - alc.vctl_phase_noise(1e3, phi=0.0, **args)) == pytest.approx(0.26594, abs=1e-4)
    # 20 dB a decade of fm
    assert (alc.vctl_phase_noise(1e4, phi=0.0, **args)
            - alc.vctl_phase_noise(1e3, phi=0.0, **args)) == pytest.approx(-20, abs=1e-9)
    with pytest.raises(ModelError):
        alc.vctl_phase_noise(1e3, phi=0.0, f0=149.3e6, q_l=7580.0, dphi_du=0.0, s_u=1e-14)


@pytest.mark.parametrize("phi_deg", [0.0, -15.0])
def test_vctl_phase_noise_derivation(phi_deg):
    """The two steps of the derivation checked apart from the formula.
    1. df/d phi is the slope of loop.pulling: f0 sec^2(phi)/(2 Q_l), against a central difference.
    2. Narrow-band FM: a tone of peak U on VCTL in one bin B (one-sided S_u = U^2/2/B) moves the phase
       by beta sin(wm t), beta = (df/du) U / fm; the sideband over the carrier, J1(beta)^2/J0(beta)^2,
       read from an FFT of exp(j phi(t)) and divided by B, is L_u."""
    phi, q_l, f0, dphi_du, fm = math.radians(phi_deg), 7580.0, 149.3e6, 0.1, 1e3
    h = 1e-6
    slope = f0 * (loop.pulling(phi + h, q_l) - loop.pulling(phi - h, q_l)) / (2 * h)
    assert slope == pytest.approx(f0 / (2 * q_l * math.cos(phi) ** 2), rel=1e-8)
    n, cycles = 4096, 8
    t = np.arange(n) * cycles / (fm * n)
    bin_hz = fm / cycles
    u_peak = 1e-3
    beta = slope * dphi_du * u_peak / fm
    spectrum = np.fft.fft(np.exp(1j * beta * np.sin(2 * math.pi * fm * t)))
    measured = abs(spectrum[cycles]) ** 2 / abs(spectrum[0]) ** 2 / bin_hz
    s_u = u_peak ** 2 / 2 / bin_hz
    expected = 10 ** (alc.vctl_phase_noise(fm, f0, q_l, phi, dphi_du, s_u) / 10)
    assert measured == pytest.approx(expected, rel=1e-4)


def test_garbled_inputs_fail():
    amps = np.array([1e-7, 2e-7])
    good = dict(u=[0.4, 1.0], zt=[4e5 + 0j, 1e5 + 0j], amps=[amps, amps], re1=[[4e5, 3e5], [1e5, 0.9e5]])
    alc.Chain(**good)
    for key, bad in [("u", [1.0, 0.4]), ("u", [0.4]), ("zt", [4e5 + 0j, np.nan]), ("amps", [amps]),
                     ("re1", [[4e5, 3e5], [1e5, -1.0]]), ("amps", [amps[::-1], amps]),
                     ("re1", [[4e5], [1e5, 0.9e5]])]:
        with pytest.raises(ModelError):
            alc.Chain(**{**good, key: bad})
    chain = alc.Chain(**good)
    with pytest.raises(ModelError):
        chain.re1(1e-7, 1.2)                                  # never extrapolated in u
    with pytest.raises(ModelError):
        alc.Controller(k_p=1.0, k_i=1.0, d_set=0.1, u_min=1.0, u_max=0.4)
    with pytest.raises(ModelError):
        alc.Controller(k_p=1.0, k_i=1.0, d_set=0.1, u_min=0.4, u_max=1.0, d_fa=0.05)
    with pytest.raises(ModelError):
        alc.Detector(k_d=1.0, f_d=30e3, d_off=0.0, zv2=([1e-6, 2e-6], [2e4, 5e3]))   # a(A) falls
    with pytest.raises(ModelError):                           # the clamps reach beyond the forced u
        alc.startup(chain, alc.Detector(1.0, 30e3, 0.0, 2e4),
                    alc.Controller(k_p=0.0, k_i=1.0, d_set=0.02, u_min=0.3, u_max=1.0), RTOT, T)
    with pytest.raises(ModelError):
        alc.equilibrium(chain, alc.Detector(1.0, 30e3, 0.0, 2e4), off(0.4), RTOT)


def test_detector_table():
    """|Z_V2| from 20 kOhm at 1 uA to 18 kOhm at 2 uA, linear in ln A: at 1.5 uA,
    w = ln 1.5 / ln 2 = 0.5849625, |Z_V2| = 20000 - 2000 w = 18830.07; a = 28.24511 mV;
    da/dA = |Z_V2| + d|Z_V2|/d ln A = 18830.07 - 2000/ln 2 = 18830.07 - 2885.390 = 15944.68 ohm."""
    det = alc.Detector(k_d=2.0, f_d=30e3, d_off=0.01, zv2=([1e-6, 2e-6], [2e4, 1.8e4]))
    assert det.amplitude(1.5e-6) == pytest.approx(28.24511e-3, rel=1e-6)
    assert det.slope(1.5e-6) == pytest.approx(15944.68, rel=1e-6)
    assert det.current(det.output(1.5e-6)) == pytest.approx(1.5e-6, rel=1e-10)
    assert det.amplitude(0.5e-6) == pytest.approx(0.5e-6 * 2e4, rel=1e-12)     # the end value beyond
    assert alc.fast_attack_threshold(0.2, 0.0) == pytest.approx(0.22)
    assert alc.fast_attack_threshold(0.3, 0.1) == pytest.approx(0.32)        # 1.1 times the amplitude
