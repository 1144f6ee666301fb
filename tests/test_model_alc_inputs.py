"""Known-answer tests of the envelope model's readers (model/alc_inputs.py) on small synthetic tables.

The forced-VCTL AC runs are the six one-row tables of tests/cases/alc (ngspice's wrdata layout: the
frequency before each vector's real and imaginary parts), at 149.3 MHz:

    u (V)   Z_T (ohm)          Zin            Z_V2           Zout          Z12
    0.40    410000 - 72000j    98.0 - 12.0j   20000 - 3000j  541.7 + 30j   12 - 3j
    0.55    260000 - 51000j    98.2 - 12.1j   20050 - 3000j  545.0 + 31j   11.5 - 3j
    0.70    120000 - 29000j    98.5 - 12.2j   20100 - 3000j  550.0 + 32j   11 - 3j

Rtot at Rx 140 kOhm: 140639.7, 140643.2, 140648.5 ohm. |Z_V2| 20223.748 to 20322.647 ohm: a spread of
0.48902 %. The drives are written by the tests from a closed form (a waveform is not kept).
"""
import math
import os

import numpy as np
import pytest

from model import ModelError, alc, alc_inputs

CASES = os.path.join(os.path.dirname(__file__), "cases", "alc")
F = 149.3e6
U = [0.40, 0.55, 0.70]


def runs(folder=CASES):
    return [(u, os.path.join(folder, f"ac_in_u{k}.txt"), os.path.join(folder, f"ac_out_u{k}.txt"))
            for k, u in zip((1, 2, 3), U)]


def test_forced_ac_hand_values():
    ac = alc_inputs.read_forced_ac(runs(), F)
    assert list(ac.u) == U
    assert ac.zt[0] == 4.1e5 - 7.2e4j and ac.zt[2] == 1.2e5 - 2.9e4j
    assert ac.zin[1] == pytest.approx(98.2 - 12.1j) and ac.zv2[1] == pytest.approx(20050 - 3000j)
    assert ac.zout[2] == pytest.approx(550 + 32j) and ac.z12[0] == pytest.approx(12 - 3j)
    assert np.allclose(ac.rtot(140e3), [140639.7, 140643.2, 140648.5], rtol=1e-12, atol=0)
    assert ac.v2_spread() == pytest.approx(0.0048902, rel=1e-4)


def test_forced_ac_garbled(tmp_path):
    with pytest.raises(ModelError):
        alc_inputs.read_forced_ac(runs()[:2], F)                 # fewer than three forced values
    with pytest.raises(ModelError):
        alc_inputs.read_forced_ac(runs()[::-1], F)               # not rising
    with pytest.raises(ModelError):
        alc_inputs.read_forced_ac(runs(), 150e6)                 # another frequency
    text = {name: open(os.path.join(CASES, name)).read() for name in os.listdir(CASES)}
    for name, body in text.items():
        (tmp_path / name).write_text(body)
    (tmp_path / "ac_in_u2.txt").write_text(text["ac_in_u2.txt"] * 2)                  # two rows
    with pytest.raises(ModelError):
        alc_inputs.read_forced_ac(runs(tmp_path), F)
    second = text["ac_in_u2.txt"].split()
    second[3] = "1.5e+08"
    (tmp_path / "ac_in_u2.txt").write_text(" ".join(second) + "\n")
    with pytest.raises(ModelError):                               # a vector on another frequency
        alc_inputs.read_forced_ac(runs(tmp_path), F)
    (tmp_path / "ac_in_u2.txt").write_text(text["ac_out_u2.txt"])                     # two vectors, not three
    with pytest.raises(ModelError):
        alc_inputs.read_forced_ac(runs(tmp_path), F)
    (tmp_path / "ac_in_u2.txt").write_text("")
    with pytest.raises(ModelError):
        alc_inputs.read_forced_ac(runs(tmp_path), F)


A0, GROWTH, CYCLES, POINTS = 1e-7, 1.125, 20, 512
R0, ZV2 = 4e5, 2e4


def gain(k):
    """The chain's gain in cycle k: 400 kOhm / (1 + 0.05 k), falling as the drive grows."""
    return R0 / (1 + 0.05 * k)


def write_drive(path, with_v2=True, scale=1.0):
    """i(t) = A0 exp(theta t) sin(w t), theta = ln(1.125) f; v(ELOUT) = gain(k) i in cycle k (i is zero at
    the cycles' edges, so the steps of gain leave v continuous); v(V2) = 20 kOhm i."""
    t = np.arange(CYCLES * POINTS + 1) / (POINTS * F)
    i = A0 * np.exp(math.log(GROWTH) * F * t) * np.sin(2 * math.pi * F * t)
    k = np.minimum(np.floor(t * F + 1e-9), CYCLES - 1)
    vectors = [gain(k) * i, i] + ([ZV2 * i] if with_v2 else [])
    rows = np.column_stack([c for v in vectors for c in (t, v)])
    rows[:, 1] *= scale
    np.savetxt(path, rows, fmt="% .12e")


def closed_amplitude(k):
    """|I_1| of cycle k of a0 exp(theta t) sin(w t): with sin(ws) e^(-jws) = (1 - e^(-2jws))/(2j),
    (2/T) int_0^T a0 e^(theta (kT + s)) sin(w s) e^(-jws) ds = a0 e^(theta k T) (e^(theta T) - 1)/(jT)
    (1/theta - 1/(theta - 2jw)), with e^(theta T) = 1.125 and e^(-2jwT) = 1."""
    period, theta, w = 1 / F, math.log(GROWTH) * F, 2 * math.pi * F
    return A0 * GROWTH ** k * (GROWTH - 1) / period * abs(1 / theta - 1 / (theta - 2j * w))


def test_drive_row_hand_values(tmp_path):
    path = tmp_path / "drive.txt"
    write_drive(path)
    c = 1.003 * np.exp(0.005j)
    zt_ac = gain(2) * 1.001
    row = alc_inputs.read_drive(path, 0.40, F, c, zt_ac, with_v2=True)
    k = np.arange(2, CYCLES)                                       # cycles 0 and 1 are skipped
    assert np.allclose(row.amps, closed_amplitude(k), rtol=1e-6, atol=0)
    assert np.allclose(row.zt1, gain(k) * c, rtol=1e-9, atol=0)
    assert np.allclose(row.zv2, ZV2, rtol=1e-9, atol=0)
    # the first cycle against the AC run: 20 log10(1.003 / 1.001) = 0.017337 dB, 0.005 rad = 0.28648 deg
    assert row.small_db == pytest.approx(0.017337, abs=1e-6)
    assert row.small_deg == pytest.approx(0.28648, abs=1e-5)


def test_chain_from_runs(tmp_path):
    """Three drives (the same synthetic chain scaled by u's Re{Z_T}/400 kOhm) and the case AC runs make
    the Chain the model integrates: below the least drive the AC run's Re{Z_T}, on a drive point its
    corrected value."""
    ac = alc_inputs.read_forced_ac(runs(), F)
    rows = []
    for j, u in enumerate(U):
        path = tmp_path / f"drive_{j}.txt"
        write_drive(path, with_v2=False, scale=ac.zt[j].real / R0)
        rows.append(alc_inputs.read_drive(path, u, F, 1.0, ac.zt[j]))
    chain = alc_inputs.chain(ac, rows)
    assert chain.small(0.55) == 2.6e5
    assert chain.re1(0.5 * rows[1].amps[0], 0.55) == 2.6e5
    assert chain.re1(rows[2].amps[5], 0.70) == pytest.approx(rows[2].zt1[5].real, rel=1e-12)
    assert chain.phase(0.40)[0] == pytest.approx(math.atan2(-7.2e4, 4.1e5), rel=1e-12)
    with pytest.raises(ModelError):
        alc_inputs.chain(ac, rows[:2])
    with pytest.raises(ModelError):
        alc_inputs.chain(ac, [rows[1], rows[0], rows[2]])          # a drive at the wrong u
    with pytest.raises(ModelError):
        alc_inputs.v2_table(rows[0])                               # this drive did not read V2


def test_detector_from_a_drive(tmp_path):
    path = tmp_path / "drive.txt"
    write_drive(path)
    row = alc_inputs.read_drive(path, 0.40, F, 1.0, gain(2), with_v2=True)
    det = alc.Detector(k_d=1.0, f_d=30e3, d_off=0.0, zv2=alc_inputs.v2_table(row))
    assert det.amplitude(1e-6) == pytest.approx(1e-6 * ZV2, rel=1e-6)


def test_drive_garbled(tmp_path):
    path = tmp_path / "drive.txt"
    write_drive(path, with_v2=False)
    with pytest.raises(ModelError):
        alc_inputs.read_drive(path, 0.40, F, 1.0, gain(2), with_v2=True)      # two vectors, not three
    rows = np.loadtxt(path)
    rows[:, 2] += 1e-12                                                        # a second time axis
    np.savetxt(path, rows, fmt="% .12e")
    with pytest.raises(ModelError):
        alc_inputs.read_drive(path, 0.40, F, 1.0, gain(2))
    write_drive(path, with_v2=False)
    rows = np.loadtxt(path)
    rows[:, 3] = rows[::-1, 3]                                                 # a falling drive
    rows[:, 1] = rows[:, 3] * R0
    np.savetxt(path, rows, fmt="% .12e")
    with pytest.raises(ModelError):
        alc_inputs.read_drive(path, 0.40, F, 1.0, gain(2))
