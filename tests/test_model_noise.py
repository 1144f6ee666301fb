"""Known-answer tests of the model's noise arithmetic (model/noise.py, model/spice.py).

1. A bare resistor R at the input gives 4kT/R of spot noise current: ngspice's .noise on an ideal R
   fed by a current source, converted by the model (i_n^2 = e_out^2/|Z_T|^2 with Z_T from an AC run of
   the same deck), at 300.15 K (ngspice's 27 C). The same for the kit's rppd (SG13G2, r3_cmc), which
   also shows that the kit's poly resistor makes noise in .noise (known traps).
2. The noise voltage across a shunt C integrates to kT/C, whatever the R beside it: analytically
   (a Lorentzian) and from ngspice's .noise of R || C.
3. Garbled or missing inputs fail.
Each tolerance is far inside a factor of 2 (3 dB) or a lost sign. ngspice must be on PATH: without it
the ngspice tests fail, they are never skipped.
"""
import math
import os
import subprocess

import numpy as np
import pytest

from model import K_B, ModelError, noise, spice

T_NGSPICE = 300.15   # ngspice's default 27 C


def run(tmp_path, name, deck):
    path = tmp_path / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def noise_deck(element, out, sweep):
    return f"""bare element
iin 0 n dc 0 ac 1
{element}
.control
ac {sweep}
wrdata {out}_ac.txt v(n)
noise v(n) iin {sweep}
setplot noise1
wrdata {out}_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
"""


@pytest.mark.parametrize("r", [1e3, 140e3])
def test_bare_resistor_gives_4kt_over_r(tmp_path, r):
    out = tmp_path / "r"
    run(tmp_path, "r", noise_deck(f"r1 n 0 {r}", out, "dec 5 1e3 1e6"))
    f, (z,) = spice.complex_table(f"{out}_ac.txt", 1)
    fn, (e_out, _) = spice.real_table(f"{out}_noise.txt", 2)
    assert np.allclose(f, fn, rtol=1e-9)
    i_n2 = noise.input_referred(e_out, z)
    expected = noise.thermal_current_density(r, T_NGSPICE)
    assert expected == pytest.approx(4 * 1.380649e-23 * 300.15 / r, rel=1e-12)
    assert np.allclose(i_n2, expected, rtol=1e-3, atol=0)


def test_kit_rppd_gives_4kt_over_r(tmp_path):
    """rppd of 5 um by 0.5 um (about 2.6 kOhm): at 1-100 kHz its noise current is 4kT/Re{Z}."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice"
    assert os.path.isfile(f"{models}/osdi/r3_cmc.osdi"), "the kit's r3_cmc model is missing"
    (tmp_path / ".spiceinit").write_text(f"osdi {models}/osdi/r3_cmc.osdi\n")
    out = tmp_path / "rppd"
    element = (f".lib {models}/models/cornerRES.lib res_typ\n"
               "xr n 0 0 rppd w=0.5e-6 l=5e-6 b=0 m=1")
    run(tmp_path, "rppd", noise_deck(element, out, "dec 5 1e3 1e5"))
    f, (z,) = spice.complex_table(f"{out}_ac.txt", 1)
    _, (e_out, _) = spice.real_table(f"{out}_noise.txt", 2)
    assert 1e3 < z[0].real < 1e4, "rppd's resistance is not near 2.6 kOhm"
    i_n2 = noise.input_referred(e_out, z)
    assert np.allclose(i_n2, 4 * K_B * T_NGSPICE / z.real, rtol=0.01, atol=0)


def test_shunt_capacitor_integrates_to_kt_over_c_analytically():
    """S(f) = 4kTR / (1 + (f/fc)^2), fc = 1/(2 pi R C): its integral is kT/C. Over fc/1e4 to fc*1e4
    the two missing tails hold (2/pi)(1e-4 + 1e-4) = 1.3e-4 of it."""
    t, c = 300.0, 1e-12
    for r in (1e3, 1e6):
        fc = 1 / (2 * math.pi * r * c)
        f = np.geomspace(fc / 1e4, fc * 1e4, 801)
        s = 4 * K_B * t * r / (1 + (f / fc) ** 2)
        assert noise.integrate(f, s) == pytest.approx(K_B * t / c, rel=5e-4)


@pytest.mark.parametrize("r", [1e3, 1e5])
def test_shunt_capacitor_integrates_to_kt_over_c_in_ngspice(tmp_path, r):
    c = 1e-12
    fc = 1 / (2 * math.pi * r * c)
    out = tmp_path / "rc"
    run(tmp_path, "rc", noise_deck(f"r1 n 0 {r}\nc1 n 0 {c}", out, f"dec 50 {fc / 1e4:.6g} {fc * 1e4:.6g}"))
    f, (e_out, _) = spice.real_table(f"{out}_noise.txt", 2)
    assert noise.integrate(f, e_out ** 2) == pytest.approx(K_B * T_NGSPICE / c, rel=1e-3)


def test_excess_noise_and_temperature():
    # F = i_n^2 Rx / (4kT): 13.34 pA/rtHz against Rx = 140 kOhm at 27 C
    #   4kT = 4 * 1.380649e-23 * 300.15 = 1.6576072e-20 J;  4kT/Rx = 1.6576072e-20 / 140e3 = 1.1840051e-25 A^2/Hz
    #   i_n^2 = (13.34e-12)^2 = 1.779556e-22 A^2/Hz;  F = 1.779556e-22 / 1.1840051e-25 = 1503.00
    assert noise.kelvin(27) == pytest.approx(300.15)
    assert noise.excess_noise((13.34e-12) ** 2, 140e3, 300.15) == pytest.approx(1503.00, rel=1e-5)


def test_garbled_noise_inputs_fail():
    with pytest.raises(ModelError):
        noise.input_referred([1e-9, 2e-9], [1e3])              # lengths differ
    with pytest.raises(ModelError):
        noise.input_referred([1e-9], [0.0])                     # Z_T of zero
    with pytest.raises(ModelError):
        noise.input_referred([-1e-9], [1e3])                    # a negative density
    with pytest.raises(ModelError):
        noise.input_referred([float("nan")], [1e3])
    with pytest.raises(ModelError):
        noise.integrate([2.0, 1.0], [1.0, 1.0])                 # frequencies falling
    with pytest.raises(ModelError):
        noise.integrate([1.0], [1.0])
    with pytest.raises(ModelError):
        noise.thermal_current_density(0.0, 300.0)
    with pytest.raises(ModelError):
        noise.kelvin(-300)


def test_garbled_or_missing_simulator_output_fails(tmp_path):
    with pytest.raises(ModelError):
        spice.table(str(tmp_path / "absent.txt"), 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("1e3 2e-9\n2e3 nan\n")
    with pytest.raises(ModelError):
        spice.real_table(str(bad), 1)
    bad.write_text("1e3 2e-9 5\n")
    with pytest.raises(ModelError):
        spice.real_table(str(bad), 1)                           # three columns for one vector
    bad.write_text("frequency onoise\n1e3 oops\n")
    with pytest.raises(ModelError):
        spice.real_table(str(bad), 1)
    bad.write_text("")
    with pytest.raises(ModelError):
        spice.real_table(str(bad), 1)
    bad.write_text("2e3 1 0 2e3 1 0\n1e3 1 0 1e3 1 0\n")
    with pytest.raises(ModelError):
        spice.complex_table(str(bad), 1)                        # frequencies not rising
    op = tmp_path / "op.txt"
    op.write_text("elin = 0.89\n")
    with pytest.raises(ModelError):
        spice.operating_point(str(op))                          # too few nodes to be a circuit
