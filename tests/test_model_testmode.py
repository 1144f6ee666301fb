"""Known-answer tests of the test-mode conversion (model/testmode.py) against the values worked by
hand in tests/cases/testmode.toml (the working is in that file's comments). Every key of a case is
required; a missing key, or a garbled value, fails."""
import cmath
import math
import os
import tomllib

import pytest

from model import ModelError, testmode

CASES = os.path.join(os.path.dirname(__file__), "cases", "testmode.toml")
KEYS = {
    "rt_dc": ["name", "v_plus", "v_minus", "i_plus", "i_minus", "rt_ohm"],
    "conversion": ["name", "v_tap", "v_tin", "rt_dc", "zt_ohm", "zt_db"],
    "terms": ["name", "f", "rt", "c_rt", "z_amp", "c_tn", "c_el", "rt_ac_db", "rt_ac_deg", "input_db",
              "input_deg", "shunt_db", "shunt_deg"],
}


def load(text):
    """The cases of each kind, every key present and every number finite."""
    data = tomllib.loads(text)
    for kind, keys in KEYS.items():
        if not data.get(kind):
            raise ModelError(f"no [[{kind}]] case")
        for case in data[kind]:
            missing = [k for k in keys if k not in case]
            if missing:
                raise ModelError(f"case {case.get('name', '?')} lacks {missing}")
            for k in keys[1:]:
                values = case[k] if isinstance(case[k], list) else [case[k]]
                if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
                    raise ModelError(f"case {case['name']}: {k} is not a number")
    return data


def phasor(pair):
    if len(pair) != 2:
        raise ModelError(f"a phasor is [real, imaginary], not {pair}")
    return complex(pair[0], pair[1])


DATA = load(open(CASES).read())


@pytest.mark.parametrize("case", DATA["rt_dc"], ids=lambda c: c["name"])
def test_rt_dc(case):
    r = testmode.rt_dc(case["v_plus"], case["v_minus"], case["i_plus"], case["i_minus"])
    assert r == pytest.approx(case["rt_ohm"], rel=1e-9)


@pytest.mark.parametrize("case", DATA["conversion"], ids=lambda c: c["name"])
def test_conversion(case):
    z = testmode.conversion(phasor(case["v_tap"]), phasor(case["v_tin"]), case["rt_dc"])
    assert abs(z - phasor(case["zt_ohm"])) <= 1e-9 * abs(z)
    assert testmode.db(z) == pytest.approx(case["zt_db"], abs=1e-6)


@pytest.mark.parametrize("case", DATA["terms"], ids=lambda c: c["name"])
def test_error_terms(case):
    terms = testmode.error_terms(case["f"], case["rt"], case["c_rt"], phasor(case["z_amp"]),
                                 case["c_tn"], case["c_el"])
    for name in ("rt_ac", "input", "shunt"):
        assert testmode.db(terms[name]) == pytest.approx(case[f"{name}_db"], abs=2e-6), name
        assert math.degrees(cmath.phase(terms[name])) == pytest.approx(case[f"{name}_deg"], abs=5e-6), name
    assert terms["total"] == pytest.approx(terms["rt_ac"] * terms["input"] * terms["shunt"], rel=1e-12)


def test_a_case_missing_a_key_fails():
    text = open(CASES).read().replace("zt_db = 112.041200\n", "", 1)
    with pytest.raises(ModelError):
        load(text)


def test_a_garbled_case_fails():
    text = open(CASES).read().replace("rt_dc = 20000.0", 'rt_dc = "20 k"', 1)
    with pytest.raises(ModelError):
        load(text)
    with pytest.raises(ModelError):
        phasor([1.0])


def test_garbled_conversion_inputs_fail():
    with pytest.raises(ModelError):
        testmode.conversion(1.0, 0.0, 20e3)                     # no drive at TIN
    with pytest.raises(ModelError):
        testmode.conversion(1.0, 0.1, -20e3)                    # a negative resistor
    with pytest.raises(ModelError):
        testmode.conversion(float("nan"), 0.1, 20e3)
    with pytest.raises(ModelError):
        testmode.rt_dc(0.1, -0.1, 5e-6, 5e-6)                   # one current twice
    with pytest.raises(ModelError):
        testmode.rt_dc(-0.1, 0.1, 5e-6, -5e-6)                  # the sense leads swapped: negative R
    with pytest.raises(ModelError):
        testmode.error_terms(149.3e6, 20e3, 0.0, 0.0, 200e-15, 200e-15)
