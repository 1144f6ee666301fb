"""Known-answer tests of the alc bench's own arithmetic (model/alc_bench.py): the growth correction
from three AC points, the crossings of the coarse pass and the choice of the forced VCTL values.

Hand values: for Z(s) = R / (1 + s tau) the correction is exact, Z(jw)/Z(theta + jw) =
(1 + (theta + jw) tau)/(1 + jw tau); at f = 149.3 MHz, tau = 1.6 ns, growth 1.25 a cycle
(theta = 149.3e6 ln 1.25 = 3.3316e7 /s, w tau = 1.501) it is 1 + theta tau/(1 + jw tau) = 1.0164 - 0.0246j,
+0.14 dB and -1.4 deg; the second-order expansion leaves the third-order term, |theta tau/(1 + jw tau)|^3
= 2.6e-5 of it (3.8e-6 at 1.125 a cycle).
"""
import math

import numpy as np
import pytest

from model import ModelError, alc_bench

F = 149.3e6


def single_pole(tau, r=1e5):
    return lambda s: r / (1 + s * tau)


@pytest.mark.parametrize("growth", [1.125, 1.25])
def test_growth_correction_single_pole(growth):
    tau = 1.6e-9
    z = single_pole(tau)
    f3 = np.array([F * (1 - alc_bench.SPREAD), F, F * (1 + alc_bench.SPREAD)])
    values = np.array([z(2j * math.pi * f) for f in f3])
    c = alc_bench.growth_correction(f3, values, growth)
    w, theta = 2 * math.pi * F, math.log(growth) * F
    exact = z(1j * w) / z(theta + 1j * w)
    third = abs(theta * tau / (1 + 1j * w * tau)) ** 3
    assert abs(c / exact - 1) < 1.5 * third
    assert abs(c - 1) > 100 * third                  # the correction itself is not small


def test_growth_correction_needs_even_points():
    f3 = np.array([F * 0.99, F, F * 1.02])
    with pytest.raises(ModelError):
        alc_bench.growth_correction(f3, np.ones(3, dtype=complex), 1.25)


def test_crossing_interpolates_in_ln():
    us = [0.2, 0.3, 0.4]
    ratio = [2.0, 1.0, 0.5]
    # between 0.3 and 0.4 the ratio halves: 0.8 lies ln(1/0.8)/ln 2 = 0.3219 of the way
    assert alc_bench.crossing(us, ratio, 0.8) == pytest.approx(0.3 + 0.1 * math.log(1.25) / math.log(2), rel=1e-12)
    assert alc_bench.crossing(us, ratio, 0.4) is None


def test_choose_forced_brackets_each_rx():
    """Re{Z_T} falling as exp(-3 u) from 430 kOhm at 0.23 V; Rtot 140.7 kOhm and 400.7 kOhm. At 140 kOhm
    the ratio at VPRE (3.06) exceeds 1.12, so the values sit at ratios 1.12 and 0.95 (0.564 and 0.619 V);
    at 400 kOhm it is 1.073, so the lower one sits half way, at 1.037 (0.242 V), the upper at 0.271 V."""
    us = list(0.23 + 0.05 * np.arange(13)) + [1.2]
    re = 430e3 * np.exp(-3 * (np.array(us) - 0.23))
    rtot_of = lambda rx: rx + 700.0 + 0 * re
    picks = alc_bench.choose_forced(us, re, rtot_of, [("", 140e3), ("_400k", 400e3)])
    assert picks[0] == us[0] and picks[-1] == us[-1] and len(picks) == 6
    ratio = lambda u, rx: 430e3 * math.exp(-3 * (u - 0.23)) / (rx + 700)
    inner = picks[1:-1]
    assert ratio(inner[0], 400e3) == pytest.approx((1 + 430e3 / 400.7e3) / 2, rel=1e-9)
    assert ratio(inner[1], 400e3) == pytest.approx(0.95, rel=1e-9)
    assert ratio(inner[2], 140e3) == pytest.approx(1.12, rel=1e-9)
    assert ratio(inner[3], 140e3) == pytest.approx(0.95, rel=1e-9)


def test_choose_forced_fails_without_a_crossing():
    us = [0.2, 0.4, 0.6]
    with pytest.raises(ModelError):
        alc_bench.choose_forced(us, [500e3, 450e3, 400e3], lambda rx: rx + 0 * np.ones(3), [("", 140e3)])


def test_drive_cycles_cover_the_span():
    n = alc_bench.drive_cycles(10.0)
    read = n - alc_bench.DRIVE_SKIP
    assert alc_bench.DRIVE_GROWTH ** (read - 1) >= 10.0 > alc_bench.DRIVE_GROWTH ** (read - 2)
