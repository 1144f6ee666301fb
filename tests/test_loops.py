"""Known-answer test of the loops bench's return ratio (benches/loops.py, return_ratio).

A toy loop whose return ratio is worked by hand: an amplifier of gain -A with one pole at fp drives
node n, which reaches node a through its output resistance Ro; the load at b is Rl || Cl; a and b
are joined by the probe. Broken at the amplifier's input (the probe's b side is the input: a gate
break), the return ratio is T = A(s) * Zl / (Zl + Ro). Broken at its output instead (b on the
amplifier's side, a on the load's: a drain break), the same loop must give the same T. Each case
runs ngspice twice, as the bench does, and must agree within 1e-4 from 1 kHz to 10 GHz; the test
fails if ngspice is missing or writes nothing.
"""
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loops  # noqa: E402

A, FP, RO, RL, CL = 100.0, 1e6, 1e3, 10e3, 1e-12


def toy(v_ac, i_ac, at_output, out):
    # amplifier: a one-pole voltage amplifier from node "in" to node "n" (gain -A)
    if at_output:
        # b is the amplifier's side (n -> Ro -> b), a is the load's (a: Rl || Cl, and the input)
        wiring = f"Ro n b {RO}\nVlp b a dc 0 ac {v_ac}\nIlp 0 b dc 0 ac {i_ac}\nRl a 0 {RL}\nCl a 0 {CL}\nEin in 0 a 0 1"
    else:
        # b is the amplifier's input side (b: Rl || Cl), a is the output's (n -> Ro -> a)
        wiring = f"Ro n a {RO}\nVlp b a dc 0 ac {v_ac}\nIlp 0 b dc 0 ac {i_ac}\nRl b 0 {RL}\nCl b 0 {CL}\nEin in 0 b 0 1"
    return f"""toy loop
Gp 0 p in 0 {A}
Rp p 0 1
Cp p 0 {1 / (2 * np.pi * FP)}
En n 0 0 p 1
{wiring}
.control
ac dec 10 1e3 1e10
wrdata {out} v(b) i(vlp)
.endc
.end
"""


def simulate(tmp_path, at_output):
    results = []
    for name, v_ac, i_ac in (("v", 1, 0), ("i", 0, 1)):
        out = tmp_path / f"{name}.txt"
        deck = tmp_path / f"{name}.sp"
        deck.write_text(toy(v_ac, i_ac, at_output, out))
        subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True)
        f, (vb, il) = loops.complex_columns(str(out), 2)
        results.append((f, vb, il))
    (f, vb1, _), (_, _, il2) = results
    return f, loops.return_ratio(vb1, il2, at_output)


@pytest.mark.parametrize("at_output", [False, True], ids=["gate_break", "drain_break"])
def test_return_ratio_of_a_toy_loop(tmp_path, at_output):
    f, t = simulate(tmp_path, at_output)
    s = 2j * np.pi * f
    zl = 1 / (1 / RL + s * CL)
    expected = A / (1 + s / (2 * np.pi * FP)) * zl / (zl + RO)
    assert len(f) > 50
    assert np.max(np.abs(t / expected - 1)) < 1e-4


def test_a_swapped_orientation_is_caught(tmp_path):
    # the drain break read with the gate break's ratios gives a wrong T (about -1/2 at DC)
    f, _ = simulate(tmp_path, True)
    results = []
    for name, v_ac, i_ac in (("v", 1, 0), ("i", 0, 1)):
        f, (vb, il) = loops.complex_columns(str(tmp_path / f"{name}.txt"), 2)
        results.append((vb, il))
    wrong = loops.return_ratio(results[0][0], results[1][1], False)
    assert abs(wrong[0] - A * RL / (RL + RO)) > 10
