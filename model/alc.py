"""The amplitude loop (ALC) as an envelope model: from a resonator at rest to equilibrium, its
linearisation there, and the figures the loop adds (architecture, Beyond the first specification,
envelope model; design review, N1 and N4).

Resonator. With the motional current i = A(t) cos(w t + theta(t)) and the branch's energy
W = Lx A^2 / 2, the TIA delivers Re{Z_T,1} A^2 / 2 a cycle on average and the loop loses Rtot A^2 / 2
(Rtot = Rx + Re{Zin} + Re{Zout}), so Lx A dA/dt = (Re{Z_T,1} - Rtot) A^2 / 2:

    dA/dt = A (Re{Z_T,1}(A, u) - Rtot) / (2 Lx)                                     (1)

u = VCTL, Z_T,1(A, u) the chain's fundamental transimpedance at amplitude A. (1) is linear in ln A,
and A spans five decades from rest, so ln A is the state that is integrated. Near jw0 the branch is
Rx + 2 Lx (s - jw0), and the loop's condition Z_T = Rtot + 2 Lx (s - jw0) gives, with s = sigma + jw,
sigma = (Re{Z_T} - Rtot)/(2 Lx) (that is (1)) and w - w0 = Im{Z_T}/(2 Lx): while the envelope grows
the loop runs at f0 + Im{Z_T}/(4 pi Lx) of the start state (pulling_start_ppm); at equilibrium
Re{Z_T} = Rtot and the same offset is f0 tan(phi_T)/(2 Q_l), the pulling of loop.pulling.

Re{Z_T,1}(A, u) is measured (class Chain): rows of drive runs at a few forced u; in a row linear in
ln A between the measured A, the small-signal Re{Z_T}(u) of the AC run below the least measured A,
and above the largest a hard limiter's Re_K A_K / A (the chain's fundamental output held at its last
measured value: the drive runs stop about twice the set amplitude, while a loop from rest can run on
to the chain's own limit); linear in u between the rows, never extrapolated beyond them.

Detector (class Detector). V2 lies ahead of the gain control, so its amplitude a = A |Z_V2| follows
the drive current A alone (|Z_V2| a constant, or a table in A if V2 compresses); one pole:

    dd/dt = 2 pi f_d (K_d a + d_off - d)                                             (2)

PI filter with clamps (class Controller), d_set the set point in the detector's output units:

    dx/dt = k_i (d - d_set) [+ fast attack],  x held in [u_min, u_max]               (3)
    (the clamps stop x over their last millivolt, CLAMP_BAND, so that dx/dt stays continuous in x)
    u     = clamp(x + k_p (d - d_set) + t_fa r_fa, u_min, u_max)                     (4)

More amplitude gives more u and less gain: k_p, k_i >= 0 and dRe{Z_T,1}/du < 0. Fast attack: while
d > d_fa (the detector's output at r_fa times the set amplitude, fast_attack_threshold), x rises at
an extra rate r_fa = min(k_fa (d - d_fa), s_fa), s_fa the block's largest slew, and u stands t_fa r_fa
above x: the fast attack's current flows through a resistor RZ into the integrator's capacitance C_t,
so that it is a PI of its own, k_fa = g_fa / C_t and t_fa = RZ C_t its zero's time constant (0 for a
fast attack straight into the capacitance). HOLD (mode changes, N5)
presets VCTL to u_min (= VPRE, the maximum gain): x = u = u_min while it lasts.

Start. A resonator at rest is in thermal equilibrium with its own loss: equipartition puts kT/2 of
energy in Lx on average, Lx <i^2>/2 = kT/2, so the motional current's rms value is sqrt(kT/Lx),
6.0e-11 A at 300 K with Lx = 1.136 H; the loop grows from that noise (thermal_current). The
amplitude of narrow-band noise is Rayleigh distributed, its rms sqrt(2) times this; taking one for
the other moves the start-up time by ln(sqrt 2)/r, 2.7 us at r = 1/(7.8 us). x(0) = u_min (the start
state, maximum gain), d(0) = d_off (no signal).

Linearisation at the equilibrium (A0, u0), x0 = u0, d0 = d_set (linear_loop):

    s dA = k_a dA + k_r du,   k_r = A0 dRe{Z_T,1}/du / (2 Lx),  k_a = A0 dRe{Z_T,1}/dA / (2 Lx)
    dd   = K_d' dA / (1 + s/(2 pi f_d)),   K_d' = K_d da/dA  (= K_d |Z_V2| for a constant |Z_V2|)
    du   = F(s) dd,   F(s) = k_p + k_i/s

(the term (Re{Z_T,1} - Rtot)/(2 Lx) of d(dA/dt)/dA vanishes at equilibrium; k_a < 0 is the chain's
compression, a stabilising pole of the envelope). The loop closes as 1 + L(s) = 0 with

    L(s) = -k_r K_d' F(s) / ((s - k_a)(1 + s/(2 pi f_d)))                            (5)

which for k_a = 0 is the plan's k_r K_d F(s) / (s (1 + s/(2 pi f_d))), the minus sign taking
k_r < 0 into the negative feedback. |L(jw)| falls monotonically with w (d ln|L|/d(w^2) =
k_p^2/(k_p^2 w^2 + k_i^2) - 1/w^2 - ... < 0), so the crossover is one root, found on the exact L(jw).

Figures at equilibrium: ripple_pct = 100 |d ln|Z_T|/du| v_ripple (the 2 f0 ripple on VCTL);
compression_db = 20 log10(Re{Z_T,1}(A0, u0) / Re{Z_T}(small signal, u0)); pulling tan(phi_T(u0))/(2 Q_l);
the phase noise of VCTL's noise (vctl_phase_noise) and Leeson's at P_o = A0^2 Rtot / 2 (loop.leeson).
"""
import bisect
import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from . import CX, K_B, LX, ModelError, loop

# The integration (fixed, so that a figure never depends on a run's own choices): LSODA switches to
# BDF where the fast-attack path makes the envelope stiff.
RTOL = 1e-9
ATOL = (1e-9, 1e-9, 1e-9)        # ln A, d (V), x (V)
MAX_STEP = 0.2e-6                # s: under a tenth of the fastest time constant (a fast-attack path
                                 # of 3 r, r = 1/(2.5 us) from a raised start state)
SAMPLE = 0.02e-6                 # s: the grid the result is read on (the solver's dense output)
T_END = 3e-3                     # s: three times the 1 ms settling budget
BAND = 0.05                      # settle_us: the last time A leaves +-5 % of A_final
STARTED = 0.9                    # startup_us: the first time A reaches 90 % of A_final
SETTLED = 1e-3                   # the end agrees with the equilibrium (and drifts no more) within this
CLAMP_BAND = 1e-3                # V: the clamps stop x softly over the last millivolt (see startup)


def thermal_current(temperature, lx=LX):
    """sqrt(kT/Lx): the rms motional current of a resonator at rest (equipartition, Lx <i^2>/2 = kT/2)."""
    if not (temperature > 0 and lx > 0):
        raise ModelError("thermal_current: the temperature and Lx must be positive")
    return math.sqrt(K_B * temperature / lx)


def _rising(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ModelError(f"{what}: not a rising sequence of finite numbers")
    return values


def _segment(xs, x):
    """k with xs[k] <= x <= xs[k+1] (xs rising, x within them): the right-hand segment at a node,
    the last one at the top end."""
    return min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)


class Chain:
    """The chain's transimpedance against the control u, from runs at forced u:

        u      the forced values, rising, at least two
        zt     the small-signal Z_T at each (complex, AC at the loop's frequency)
        amps   per u, the drive's amplitudes A_k (rising, at least two)
        re1    per u, Re{Z_T,1}(A_k) (the drive's fundamental, ohm)

    Re{Z_T,1}(A, u): in row j, Re{Z_T}(u_j) below A_1, linear in ln A between the A_k, Re_K A_K / A
    above A_K (a hard limiter); linear in u between the rows. |Z_T|(u) and arg Z_T(u) (unwrapped)
    are linear in u between the rows too. Slopes are the segments' (the right-hand one at a node).
    A u outside [u_1, u_N] raises ModelError."""

    def __init__(self, u, zt, amps, re1):
        self.u = _rising(u, "Chain: u")
        zt = np.asarray(zt, dtype=complex)
        if len(self.u) < 2:
            raise ModelError("Chain: at least two forced u are needed for a slope in u")
        if zt.shape != self.u.shape or not np.all(np.isfinite(zt)) or np.any(zt == 0):
            raise ModelError("Chain: one finite, non-zero small-signal Z_T per u is needed")
        if len(amps) != len(self.u) or len(re1) != len(self.u):
            raise ModelError("Chain: one drive row per u is needed")
        self.zt = zt
        self._uu = list(self.u)
        self._small = list(zt.real)
        self._mag = list(np.abs(zt))
        self._phase = list(np.unwrap(np.angle(zt)))
        self._lna, self._re = [], []
        for j, (a, r) in enumerate(zip(amps, re1)):
            a = _rising(a, f"Chain: the drive amplitudes at u = {self.u[j]:.4g} V")
            r = np.asarray(r, dtype=float)
            if len(a) < 2 or r.shape != a.shape or not np.all(np.isfinite(r)) or not np.all(a > 0):
                raise ModelError(f"Chain: the drive row at u = {self.u[j]:.4g} V needs two or more positive "
                                 "amplitudes and one finite Re{Z_T,1} each")
            if not r[-1] > 0:
                raise ModelError(f"Chain: Re{{Z_T,1}} at the largest drive (u = {self.u[j]:.4g} V) is not positive")
            self._lna.append(list(np.log(a)))
            self._re.append(list(r))

    @property
    def span(self):
        return self._uu[0], self._uu[-1]

    @property
    def largest_amplitude(self):
        """The least of the rows' largest measured A: above it, some row is the hard limiter's."""
        return math.exp(min(row[-1] for row in self._lna))

    def _bracket(self, u):
        if not (self._uu[0] - 1e-12 <= u <= self._uu[-1] + 1e-12):
            raise ModelError(f"Chain: u = {u:.6g} V lies outside the forced values "
                             f"{self._uu[0]:.4g} to {self._uu[-1]:.4g} V")
        j = _segment(self._uu, u)
        return j, (u - self._uu[j]) / (self._uu[j + 1] - self._uu[j])

    def _row(self, j, lna):
        """Row j's Re{Z_T,1} and its slope in ln A at ln A = lna."""
        xs, ys = self._lna[j], self._re[j]
        if lna < xs[0]:
            return self._small[j], 0.0
        if lna >= xs[-1]:
            value = ys[-1] * math.exp(xs[-1] - lna)
            return value, -value
        k = _segment(xs, lna)
        slope = (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k])
        return ys[k] + slope * (lna - xs[k]), slope

    def re1_ln(self, lna, u):
        """Re{Z_T,1} at ln A = lna and u (the integration's form)."""
        j, w = self._bracket(u)
        return (1 - w) * self._row(j, lna)[0] + w * self._row(j + 1, lna)[0]

    def re1(self, a, u):
        if not a > 0:
            raise ModelError("Chain: the amplitude must be positive")
        return self.re1_ln(math.log(a), u)

    def re1_slopes(self, a, u):
        """(dRe{Z_T,1}/du, dRe{Z_T,1}/d ln A) at (A, u)."""
        j, w = self._bracket(u)
        lna = math.log(a)
        (r0, s0), (r1, s1) = self._row(j, lna), self._row(j + 1, lna)
        return (r1 - r0) / (self._uu[j + 1] - self._uu[j]), (1 - w) * s0 + w * s1

    def _linear(self, values, u):
        j, w = self._bracket(u)
        du = self._uu[j + 1] - self._uu[j]
        return (1 - w) * values[j] + w * values[j + 1], (values[j + 1] - values[j]) / du

    def small(self, u):
        """Re{Z_T}(u), small signal."""
        return self._linear(self._small, u)[0]

    def magnitude(self, u):
        """(|Z_T|(u), d|Z_T|/du), small signal."""
        return self._linear(self._mag, u)

    def phase(self, u):
        """(arg Z_T(u), d arg Z_T/du) in radians, small signal."""
        return self._linear(self._phase, u)

    def imag(self, u):
        """Im{Z_T}(u) from the interpolated magnitude and phase."""
        return self.magnitude(u)[0] * math.sin(self.phase(u)[0])


class Detector:
    """The detector on V2: a = A |Z_V2(A)| volts of V2 amplitude, output K_d a + d_off through one pole
    at f_d (equation 2). zv2 is a constant (ohm) or a table (amps, |Z_V2|): linear in ln A between its
    points, its end values beyond them."""

    def __init__(self, k_d, f_d, d_off, zv2):
        if not (k_d > 0 and f_d > 0 and math.isfinite(d_off)):
            raise ModelError("Detector: K_d and f_d must be positive and d_off finite")
        self.k_d, self.f_d, self.d_off = float(k_d), float(f_d), float(d_off)
        if np.ndim(zv2) == 0:
            if not zv2 > 0:
                raise ModelError("Detector: |Z_V2| must be positive")
            self._lna, self._mag = None, float(zv2)
        else:
            if len(zv2) != 2:
                raise ModelError("Detector: a |Z_V2| table is (amps, magnitudes)")
            amps = _rising(zv2[0], "Detector: the table's amplitudes")
            mag = np.asarray(zv2[1], dtype=float)
            if len(amps) < 2 or mag.shape != amps.shape or not np.all(mag > 0) or not np.all(amps > 0):
                raise ModelError("Detector: the |Z_V2| table needs two or more positive amplitudes and magnitudes")
            self._lna, self._mag = list(np.log(amps)), list(mag)
            # a(A) must rise with A for the set point to name one amplitude
            grid = np.exp(np.linspace(self._lna[0], self._lna[-1], 200))
            if np.any(np.diff([self.amplitude(g) for g in grid]) <= 0):
                raise ModelError("Detector: V2's amplitude does not rise with A over the table")

    def _zv2(self, lna):
        """(|Z_V2|, d|Z_V2|/d ln A) at ln A."""
        if self._lna is None:
            return self._mag, 0.0
        xs, ys = self._lna, self._mag
        if lna <= xs[0]:
            return ys[0], 0.0
        if lna >= xs[-1]:
            return ys[-1], 0.0
        k = _segment(xs, lna)
        slope = (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k])
        return ys[k] + slope * (lna - xs[k]), slope

    def amplitude(self, a):
        """V2's amplitude a(A) = A |Z_V2(A)|."""
        return a * self._zv2(math.log(a))[0]

    def slope(self, a):
        """da/dA = |Z_V2| + d|Z_V2|/d ln A."""
        mag, dmag = self._zv2(math.log(a))
        return mag + dmag

    def output(self, a):
        """The settled output K_d a(A) + d_off."""
        return self.k_d * self.amplitude(a) + self.d_off

    def current(self, d):
        """The A whose settled output is d (the inverse of output)."""
        target = (d - self.d_off) / self.k_d
        if not target > 0:
            raise ModelError(f"Detector: the output {d:.6g} V lies at or below the offset {self.d_off:.6g} V")
        f = lambda lna: math.log(self.amplitude(math.exp(lna)) / target)
        lo, hi = math.log(1e-15), math.log(1.0)
        if not f(lo) < 0 < f(hi):
            raise ModelError(f"Detector: no amplitude between 1 fA and 1 A gives the output {d:.6g} V")
        return math.exp(brentq(f, lo, hi, xtol=1e-14, rtol=1e-14, maxiter=200))


def fast_attack_threshold(d_set, d_off, r_fa=1.1):
    """d_fa = d_off + r_fa (d_set - d_off): the detector's output at r_fa times the set amplitude
    (architecture: the fast attack acts above about 1.1 times it); d_fa = r_fa d_set when d_off = 0."""
    if not r_fa > 1:
        raise ModelError("fast_attack_threshold: r_fa must exceed 1")
    return d_off + r_fa * (d_set - d_off)


@dataclass(frozen=True)
class Controller:
    """The PI filter with clamps and the fast-attack path (equations 3 and 4). k_p in V/V, k_i and k_fa
    in 1/s, s_fa in V/s, t_fa in s; d_fa None: no fast-attack path."""
    k_p: float
    k_i: float
    d_set: float
    u_min: float
    u_max: float
    d_fa: float = None
    k_fa: float = 0.0
    s_fa: float = math.inf
    t_fa: float = 0.0

    def __post_init__(self):
        if not (math.isfinite(self.u_min) and math.isfinite(self.u_max) and self.u_min < self.u_max):
            raise ModelError("Controller: the clamps need u_min < u_max")
        if not (self.k_p >= 0 and self.k_i >= 0 and self.k_fa >= 0 and self.s_fa > 0 and self.t_fa >= 0):
            raise ModelError("Controller: k_p, k_i, k_fa and t_fa must not be negative, s_fa must be positive")
        if self.t_fa > 0 and not math.isfinite(self.s_fa):
            raise ModelError("Controller: a fast attack with a zero (t_fa > 0) needs a finite slew s_fa")
        if not math.isfinite(self.d_set):
            raise ModelError("Controller: d_set must be finite")
        if self.d_fa is not None and not self.d_fa > self.d_set:
            raise ModelError("Controller: the fast attack must act above the set point (d_fa > d_set)")

    def without_fast_attack(self):
        return Controller(self.k_p, self.k_i, self.d_set, self.u_min, self.u_max)


@dataclass
class Envelope:
    """An integrated start-up: t, A, d, x, u on a uniform grid, held marking the HOLD samples."""
    t: np.ndarray
    a: np.ndarray
    d: np.ndarray
    x: np.ndarray
    u: np.ndarray
    held: np.ndarray
    largest_measured: float

    @property
    def a_final(self):
        return float(self.a[-1])

    @property
    def u_final(self):
        return float(self.u[-1])

    @property
    def drift(self):
        """The largest |A/A_final - 1| over the last tenth of the run: near zero once settled."""
        tail = self.t >= 0.9 * self.t[-1]
        return float(np.max(np.abs(self.a[tail] / self.a_final - 1)))

    @property
    def extrapolated(self):
        """Whether A ran beyond some row's largest measured amplitude (the hard limiter's range)."""
        return bool(np.max(self.a) > self.largest_measured)

    @property
    def overshoot_pct(self):
        """100 (A_peak - A_final)/A_final, zero if A never passes A_final."""
        return max(0.0, 100 * (float(np.max(self.a)) / self.a_final - 1))

    def _first_at(self, level):
        above = np.nonzero(self.a >= level)[0]
        if len(above) == 0:
            raise ModelError(f"the envelope never reaches {level:.4g} A")
        k = above[0]
        if k == 0:
            return float(self.t[0])
        # A grows exponentially between samples: interpolate in ln A
        la, lb = math.log(self.a[k - 1]), math.log(self.a[k])
        return float(self.t[k - 1] + (self.t[k] - self.t[k - 1]) * (math.log(level) - la) / (lb - la))

    @property
    def startup_us(self):
        """The first time A reaches 90 % of A_final, us."""
        return 1e6 * self._first_at(STARTED * self.a_final)

    @property
    def settle_us(self):
        """The last time A leaves +-5 % of A_final, us (by linear interpolation to the band's edge)."""
        error = np.abs(self.a / self.a_final - 1)
        outside = np.nonzero(error > BAND)[0]
        if len(outside) == 0:
            return 0.0
        k = outside[-1]
        if k == len(self.t) - 1:
            raise ModelError("the envelope ends outside +-5 % of its own end value")
        e0, e1 = error[k], error[k + 1]
        return 1e6 * float(self.t[k] + (self.t[k + 1] - self.t[k]) * (e0 - BAND) / (e0 - e1))


def _segments(hold, t_end):
    """[(t0, t1, held)] covering 0 to t_end, HOLD on over the given (start, stop) intervals."""
    edges, spans = [0.0], []
    for start, stop in sorted(hold):
        if not (0 <= start < stop) or start < edges[-1]:
            raise ModelError("HOLD: intervals must be (start, stop) with 0 <= start < stop, not overlapping")
        start, stop = min(start, t_end), min(stop, t_end)
        if start > edges[-1]:
            spans.append((edges[-1], start, False))
        if stop > start:
            spans.append((start, stop, True))
        edges.append(stop)
    if t_end > edges[-1]:
        spans.append((edges[-1], t_end, False))
    return spans


def startup(chain, detector, controller, rtot, temperature, lx=LX, t_end=T_END, hold=()):
    """Equations 1 to 4 from a resonator at rest, A(0) = sqrt(kT/Lx), d(0) = d_off, x(0) = u_min, over
    0 to t_end (LSODA, the fixed RTOL, ATOL and MAX_STEP), read on a grid of SAMPLE. hold: (start,
    stop) intervals of HOLD, which puts x and u at u_min. The chain must cover [u_min, u_max]."""
    lo, hi = chain.span
    c = controller
    if c.u_min < lo - 1e-12 or c.u_max > hi + 1e-12:
        raise ModelError(f"startup: the clamps {c.u_min:.4g} to {c.u_max:.4g} V reach beyond the forced u "
                         f"{lo:.4g} to {hi:.4g} V")
    if not (rtot > 0 and t_end > 0 and lx > 0):
        raise ModelError("startup: Rtot, Lx and the run's length must be positive")
    w_d = 2 * math.pi * detector.f_d
    k_d, d_off = detector.k_d, detector.d_off
    two_lx = 2 * lx
    fast = c.d_fa is not None

    def control(d, x):
        """(u, dx/dt) out of HOLD."""
        e = d - c.d_set
        r_fa = min(c.k_fa * (d - c.d_fa), c.s_fa) if fast and d > c.d_fa else 0.0
        u = min(max(x + c.k_p * e + c.t_fa * r_fa, c.u_min), c.u_max)
        rate = c.k_i * e + r_fa
        # a clamp stops x over its last CLAMP_BAND, so that the rate is continuous in x: a rate cut to
        # zero at the bound itself left the implicit solver no solution across it while x rested on a
        # clamp, and it crawled there in ever smaller steps
        if rate > 0:
            rate *= min(max((c.u_max - x) / CLAMP_BAND, 0.0), 1.0)
        elif rate < 0:
            rate *= min(max((x - c.u_min) / CLAMP_BAND, 0.0), 1.0)
        return u, rate

    def rhs(held):
        def f(t, y):
            lna, d, x = y
            u, rate = (c.u_min, 0.0) if held else control(d, x)
            return [(chain.re1_ln(lna, u) - rtot) / two_lx,
                    w_d * (k_d * detector.amplitude(math.exp(lna)) + d_off - d),
                    rate]
        return f

    grid = np.linspace(0.0, t_end, int(round(t_end / SAMPLE)) + 1)
    states = np.empty((3, len(grid)))
    held_mask = np.zeros(len(grid), dtype=bool)
    y = np.array([math.log(thermal_current(temperature, lx)), d_off, c.u_min])
    spans = _segments(hold, t_end)
    for n, (t0, t1, held) in enumerate(spans):
        if held:
            y[2] = c.u_min
        sol = solve_ivp(rhs(held), (t0, t1), y, method="LSODA", rtol=RTOL, atol=ATOL, max_step=MAX_STEP,
                        dense_output=True)
        if not sol.success:
            raise ModelError(f"startup: the integration failed at {sol.t[-1]:.4g} s ({sol.message})")
        last = n == len(spans) - 1
        inside = (grid >= t0) & ((grid <= t1) if last else (grid < t1))
        states[:, inside] = sol.sol(grid[inside])
        held_mask[inside] = held
        y = sol.y[:, -1].copy()
    lna, d, x = states
    # the clamp holds x's rate at zero at a bound; a solver step may carry it past by a few times ATOL
    u = np.array([c.u_min if h else control(dk, xk)[0] for dk, xk, h in zip(d, x, held_mask)])
    return Envelope(grid, np.exp(lna), d, x, u, held_mask, chain.largest_amplitude)


def _first_fall(f, lo, hi, points=400):
    """The first root of f from lo upward where f falls through zero (f(lo) > 0), on a scan of points."""
    xs = np.linspace(lo, hi, points)
    if not f(xs[0]) > 0:
        return None
    for a, b in zip(xs[:-1], xs[1:]):
        if f(b) <= 0:
            return brentq(f, a, b, xtol=1e-13, rtol=1e-13, maxiter=200)
    return None


def limited_amplitude(chain, u, rtot):
    """The A where Re{Z_T,1}(A, u) first falls to Rtot from small A: the loop's amplitude at a fixed u."""
    f = lambda lna: chain.re1_ln(lna, u) - rtot
    lo = math.log(chain.largest_amplitude) - 40
    if not f(lo) > 0:
        raise ModelError(f"limited_amplitude: Re{{Z_T}}/Rtot = {chain.small(u) / rtot:.4g} at u = {u:.4g} V: "
                         "the loop does not start")
    root = _first_fall(f, lo, math.log(chain.largest_amplitude) + 20)
    if root is None:
        raise ModelError(f"limited_amplitude: Re{{Z_T,1}} stays above Rtot at u = {u:.4g} V")
    return math.exp(root)


def equilibrium(chain, detector, controller, rtot):
    """(A0, u0, regulated). Regulated: d = d_set, so A0 = the detector's inverse of d_set, and u0 in
    [u_min, u_max] where Re{Z_T,1}(A0, u0) = Rtot, the first such u from u_min (the integrator rises
    from there). Otherwise the integrator rests on a clamp and the chain limits the loop: at u_min if
    the maximum gain cannot reach the set amplitude, at u_max if the least gain still exceeds Rtot
    there; A0 = limited_amplitude at that clamp."""
    c = controller
    if not c.k_i > 0:
        raise ModelError("equilibrium: without an integrator (k_i = 0) the loop has no set-point equilibrium")
    a0 = detector.current(c.d_set)
    f = lambda u: chain.re1(a0, u) - rtot
    breaks = [c.u_min] + [v for v in chain.u if c.u_min < v < c.u_max] + [c.u_max]
    if f(c.u_min) <= 0:
        return limited_amplitude(chain, c.u_min, rtot), c.u_min, False
    for lo, hi in zip(breaks[:-1], breaks[1:]):
        f_lo, f_hi = f(lo), f(hi)
        if f_hi <= 0:                                   # linear in u between breaks: exact
            return a0, lo + (hi - lo) * f_lo / (f_lo - f_hi), True
    return limited_amplitude(chain, c.u_max, rtot), c.u_max, False


@dataclass(frozen=True)
class LinearLoop:
    """Equation 5 with its parts: k_r (A/s per V), k_a (1/s), K_d' (V/A), k_p, k_i, f_d."""
    k_r: float
    k_a: float
    k_dp: float
    k_p: float
    k_i: float
    f_d: float

    @property
    def gain(self):
        """-k_r K_d': positive for negative feedback."""
        return -self.k_r * self.k_dp

    def __call__(self, w):
        """L(jw)."""
        return self.at(1j * np.asarray(w, dtype=float))

    def at(self, s):
        """L(s)."""
        return self.gain * (self.k_p + self.k_i / s) / ((s - self.k_a) * (1 + s / (2 * math.pi * self.f_d)))

    def phase(self, w):
        """arg L(jw) in radians from its factors (no wrap): -atan2(k_i/w, k_p) - atan2(w, -k_a) - atan(w/w_d)."""
        return (-math.atan2(self.k_i / w, self.k_p) - math.atan2(w, -self.k_a)
                - math.atan(w / (2 * math.pi * self.f_d)))

    def crossover(self):
        """(f_c in Hz, phase margin in degrees): |L(j w_c)| = 1 (a root in ln w), pm = 180 + arg L."""
        if not self.gain > 0:
            raise ModelError(f"linear loop: -k_r K_d' = {self.gain:.4g}: more u does not cut the gain, the loop "
                             "is positive feedback")
        g = lambda lnw: math.log(abs(self(math.exp(lnw))))
        lo, hi = math.log(1e-3), math.log(1e12)
        if not g(lo) > 0 > g(hi):
            raise ModelError("linear loop: |L(jw)| does not pass through 1 between 1e-3 and 1e12 rad/s")
        w_c = math.exp(brentq(g, lo, hi, xtol=1e-14, rtol=1e-14, maxiter=300))
        return w_c / (2 * math.pi), 180 + math.degrees(self.phase(w_c))

    def closed_loop_poles(self):
        """The roots of (s - k_a)(1 + s/w_d) s + (-k_r K_d')(k_p s + k_i) = 0."""
        w_d = 2 * math.pi * self.f_d
        k = self.gain
        return np.roots([1 / w_d, 1 - self.k_a / w_d, -self.k_a + k * self.k_p, k * self.k_i])


def linear_loop(chain, detector, controller, a0, u0, lx=LX):
    """The linearisation at (A0, u0): k_r = A0 dRe/du / (2 Lx), k_a = dRe/d ln A / (2 Lx) (= A0 dRe/dA
    / (2 Lx)), K_d' = K_d da/dA, with the controller's k_p, k_i and the detector's f_d."""
    ds_du, ds_dlna = chain.re1_slopes(a0, u0)
    return LinearLoop(k_r=a0 * ds_du / (2 * lx), k_a=ds_dlna / (2 * lx), k_dp=detector.k_d * detector.slope(a0),
                      k_p=controller.k_p, k_i=controller.k_i, f_d=detector.f_d)


def ripple_pct(chain, u0, ripple_v):
    """100 |d ln|Z_T|/du| v_ripple: |Z_T| moved by the 2 f0 ripple on VCTL (amplitude ripple_v) at u0."""
    mag, slope = chain.magnitude(u0)
    return 100 * abs(slope / mag) * ripple_v


def compression_db(chain, a0, u0):
    """20 log10(Re{Z_T,1}(A0, u0) / Re{Z_T}(small signal, u0))."""
    return 20 * math.log10(chain.re1(a0, u0) / chain.small(u0))


def vctl_phase_noise(fm, f0, q_l, phi, dphi_du, s_u):
    """L_u(fm) in dBc/Hz: the close-in phase noise that VCTL's noise (one-sided S_u, V^2/Hz at fm, taken
    at VCTL itself) makes through the TIA's phase.

    The loop runs where f/f0 - 1 = tan(phi_T)/(2 Q_l) (loop.pulling), so a slow phase fluctuation
    d phi_T = (d phi_T/du) du moves it by df = f0 sec^2(phi_T) d phi_T / (2 Q_l) (for small phi_T the
    plan's df = f0 d phi / (2 Q_l); at -10 deg the factor sec^2 is 1.031, 0.27 dB). A frequency
    fluctuation of one-sided density S_f (Hz^2/Hz) is a phase of density S_phi = S_f / fm^2, and in
    the narrow-band FM regime L(fm) = S_phi / 2:

        L_u(fm) = 10 log10( (f0 sec^2(phi_T) dphi/du)^2 S_u / (2 Q_l)^2 / (2 fm^2) )"""
    if not (fm > 0 and f0 > 0 and q_l > 0 and s_u > 0 and abs(phi) < math.pi / 2 and math.isfinite(dphi_du)):
        raise ModelError("vctl_phase_noise: fm, f0, Q_l and S_u must be positive and |phi_T| under 90 deg")
    if dphi_du == 0:
        raise ModelError("vctl_phase_noise: d phi_T/du = 0 gives no term (log of zero)")
    slope = f0 * dphi_du / (2 * q_l * math.cos(phi) ** 2)      # Hz of frequency per V of VCTL
    return 10 * math.log10(slope ** 2 * s_u / (2 * fm ** 2))


def figures(chain, detector, controller, rtot, rx, *, temperature, excess, ripple_v, s_u, lx=LX, cx=CX,
            t_end=T_END):
    """The loop's figures at one Rx, and the integrated envelope. s_u: VCTL's noise density at 1 kHz
    (V^2/Hz); excess: F of the Leeson form; ripple_v: the 2 f0 ripple's amplitude on VCTL.

    regulated: 1 if the equilibrium lies inside the clamps (else fc_khz, pm_deg and ripple_pct are
    left out: there is no loop to judge). settled: 1 if the run's end lies within SETTLED of the
    equilibrium and drifts no more than that over its last tenth."""
    env = startup(chain, detector, controller, rtot, temperature, lx, t_end)
    a0, u0, regulated = equilibrium(chain, detector, controller, rtot)
    span = controller.u_max - controller.u_min
    settled = abs(env.a_final / a0 - 1) < SETTLED and abs(env.u_final - u0) < SETTLED * span and env.drift < SETTLED
    f0 = loop.series_frequency(lx, cx)
    q_l = loop.loaded_q(rx, rtot, lx, cx)
    phi, dphi_du = chain.phase(u0)
    p_o = loop.output_power(a0, rtot)
    out = {
        "regulated": int(regulated), "settled": int(settled), "extrapolated": int(env.extrapolated),
        "amplitude_ua": a0 * 1e6, "control_v": u0, "swing_mv": a0 * rtot * 1e3,
        "compression_db": compression_db(chain, a0, u0),
        "overshoot_pct": env.overshoot_pct, "settle_us": env.settle_us, "startup_us": env.startup_us,
        "pulling_ppm": loop.pulling(phi, q_l) * 1e6,
        "pulling_start_ppm": chain.imag(controller.u_min) / (4 * math.pi * lx * f0) * 1e6,
        "pn_1k_dbc": loop.leeson(1e3, f0, temperature, excess, p_o, rtot, rx, q_l),
        "pn_1m_dbc": loop.leeson(1e6, f0, temperature, excess, p_o, rtot, rx, q_l),
        "pn_vctl_1k_dbc": vctl_phase_noise(1e3, f0, q_l, phi, dphi_du, s_u),
    }
    if regulated:
        lin = linear_loop(chain, detector, controller, a0, u0, lx)
        fc, pm = lin.crossover()
        out.update({"fc_khz": fc / 1e3, "pm_deg": pm, "envelope_pole_hz": -lin.k_a / (2 * math.pi),
                    "closed_loop_stable": int(bool(np.all(lin.closed_loop_poles().real < 0))),
                    "ripple_pct": ripple_pct(chain, u0, ripple_v)})
    return out, env
