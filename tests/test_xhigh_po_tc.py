"""The res_xhigh_po temperature check: coefficients from model text, the comparison, and the kit itself."""

import itertools
import os
import re
from pathlib import Path

import pytest

from wadrel import tc

TESTS = Path(__file__).resolve().parent

# tc1 = -2.5e-3, tc2 = 1e-5, tnom = 27 C
# -40 C: 1 + 0.1675 + 0.04489 = 1.21239
# 125 C: 1 - 0.245 + 0.09604 = 0.85104
HAND = tc.Coefficients(-2.5e-3, 1e-5)


def ohms(m40, at27, at125):
    return {"r_m40_ohm": m40, "r_27_ohm": at27, "r_125_ohm": at125}


def failures(m40, at27=10000, at125=8510.4):
    return tc.compare(ohms(m40, at27, at125), HAND)[1]


# Comparison

def test_hand_worked_ratios():
    assert HAND.ratio(-40) == pytest.approx(1.21239, abs=1e-9)
    assert HAND.ratio(125) == pytest.approx(0.85104, abs=1e-9)
    assert HAND.ratio(27) == 1


def test_exact_result_passes():
    result, wrong = tc.compare(ohms(12123.9, 10000, 8510.4), HAND)
    assert wrong == []
    assert result["ratio_m40"] == pytest.approx(result["ratio_m40_expected"])
    assert result["ratio_125"] == pytest.approx(result["ratio_125_expected"])


def test_text_figures_as_ngspice_prints_them():
    assert tc.compare(ohms("1.21239e+04", "1.0e+04", "8.5104e+03"), HAND)[1] == []


@pytest.mark.parametrize("order", list(itertools.permutations((9995, 10000, 10004))))
def test_flat_fails(order):
    wrong = tc.compare(ohms(*order), HAND)[1]
    assert len(wrong) == 1 and "flat with temperature" in wrong[0]


def test_just_past_flat_is_judged_on_the_ratios():
    # 10011 / 10000 is 0.11 % apart
    wrong = tc.compare(ohms(10011, 10000, 10000), HAND)[1]
    assert wrong and not any("flat" in text for text in wrong)


def test_swapped_sign_of_tc1_fails():
    # 1 - 0.1675 + 0.04489 = 0.87739 and 1 + 0.245 + 0.09604 = 1.34104
    assert len(tc.compare(ohms(8773.9, 10000, 13410.4), HAND)[1]) == 2


def test_twice_the_change_fails():
    # 1 + 2 * 0.21239 and 1 - 2 * 0.14896
    assert len(tc.compare(ohms(14247.8, 10000, 7020.8), HAND)[1]) == 2


# Allowed: 2 % of 0.21239 is 0.0042478 at -40 C, 2 % of 0.14896 is 0.0029792 at 125 C
@pytest.mark.parametrize("m40,at125,passes", [
    (12083.9, 8510.4, True),    # -0.0040
    (12079.9, 8510.4, False),   # -0.0044
    (12164.9, 8510.4, True),    # +0.0041
    (12168.9, 8510.4, False),   # +0.0045
    (12123.9, 8538.7, True),    # +0.00283
    (12123.9, 8541.7, False),   # +0.00313
    (12123.9, 8482.1, True),    # -0.00283
    (12123.9, 8479.1, False),   # -0.00313
])
def test_tolerance(m40, at125, passes):
    assert (failures(m40, at125=at125) == []) is passes


@pytest.mark.parametrize("name", list(tc.FIGURES))
def test_missing_temperature_fails(name):
    resistances = ohms(12123.9, 10000, 8510.4)
    del resistances[name]
    with pytest.raises(ValueError, match=name):
        tc.compare(resistances, HAND)


@pytest.mark.parametrize("value", ["nan", "inf", "ohm", "", None, "-10000", "0"])
def test_garbled_value_fails(value):
    with pytest.raises(ValueError):
        tc.compare(ohms(12123.9, value, 8510.4), HAND)


# Model text

INSTANCE = """
.subckt unit r1 r2 b w=1 l=1
.param rsheet = 2000.0
rbody ra r2 r = {rsheet*l/w*(1+abs(v(r1,r2))*vc1)}
+ tc1 = -1.47e-3
* tnom is left to the circuit
+ tc2 = 2.7e-6
rend r1 ra r = {rcon}
.ends unit
"""

MODEL = """
.subckt unit r0 r1 sub mult=1
rend1 r0 t1 reshead r = {rhead}
rbody t1 t2 resbody r = {rbody*(1+abs(v(t1,t2)))}
.model resbody r tc1 = {-1.47e-3-5e-7*sw_rs} tc2 = 2.7e-6 tnom = 25 ; fitted at 25 C
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends unit
"""


def test_coefficients_on_the_instance():
    assert tc.coefficients(INSTANCE, "unit") == tc.Coefficients(-1.47e-3, 2.7e-6, 27.0)


def test_coefficients_on_the_model_with_a_parameter():
    names = tc.parameters(".lib tt\n.param factor=1\n.endl tt\n", "tt")
    names.update(tc.parameters(".param sw_rs = {2000.0+factor*0.0} + 1*MC*GAUSS(0,0.04,1)\n"))
    assert tc.coefficients(MODEL, "unit", names) == tc.Coefficients(pytest.approx(-2.47e-3), 2.7e-6, 25.0)


def test_instance_overrides_the_model():
    text = MODEL.replace("{rbody*(1+abs(v(t1,t2)))}", "{rbody*(1+abs(v(t1,t2)))} tc1=-1e-3")
    assert tc.coefficients(text, "unit", {"sw_rs": "2000"}).tc1 == -1e-3


@pytest.mark.parametrize("text", [
    INSTANCE.replace("+ tc1 = -1.47e-3\n", ""),
    INSTANCE.replace("+ tc1", "*+ tc1"),
    MODEL.replace("tc1 = {-1.47e-3-5e-7*sw_rs} ", ""),
])
def test_text_without_tc1_fails(text):
    with pytest.raises(ValueError, match="tc1"):
        tc.coefficients(text, "unit", {"sw_rs": "2000"})


def test_text_without_tc2_fails():
    with pytest.raises(ValueError, match="tc2"):
        tc.coefficients(INSTANCE.replace("+ tc2 = 2.7e-6\n", ""), "unit")


@pytest.mark.parametrize("value", ["nan", "-1.47e-3x", "-1.47m", "{1/0}", "{-1.47e-3*undefined}", "{__import__('os')}"])
def test_garbled_tc1_fails(value):
    with pytest.raises(ValueError):
        tc.coefficients(INSTANCE.replace("-1.47e-3", value), "unit")


def test_parameter_without_value_fails():
    with pytest.raises(ValueError, match="sw_rs"):
        tc.coefficients(MODEL, "unit", {})


@pytest.mark.parametrize("text,name", [(INSTANCE, "nokit"), (INSTANCE.replace("rbody", "rmain"), "unit"),
                                       (MODEL.replace(".model resbody", ".model other"), "unit")])
def test_wrong_subcircuit_or_body_fails(text, name):
    with pytest.raises(ValueError):
        tc.coefficients(text, name, {"sw_rs": "2000"})


def test_unknown_library_fails(tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        tc.kit_coefficients("nokit", tmp_path)


# The kit

def pdk_root():
    return os.environ["PDK_ROOT"]


def test_kit_coefficients():
    assert tc.kit_coefficients("combined", pdk_root()) == tc.Coefficients(pytest.approx(-2.47e-3), 2.7e-6, 25.0)
    assert tc.kit_coefficients("ngspice", pdk_root()) == tc.Coefficients(-1.47e-3, 2.7e-6, 27.0)


def test_run_without_a_kit_fails(tmp_path):
    with pytest.raises((RuntimeError, ValueError)):
        tc.compare(tc.simulate("combined", tmp_path / "nokit", tmp_path), HAND)


def kit_case(library, folder):
    root = pdk_root()
    result, wrong = tc.compare(tc.simulate(library, root, folder), tc.kit_coefficients(library, root))
    assert wrong == [], f"{wrong}\n{result}"


# Only the comparison may fail here: a run that cannot be made is an error, not the listed miss
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="tests/known_misses.txt: ngspice ignores tc1 and tc2 on the .model card "
                          "of res_xhigh_po's voltage-dependent body, so it is flat with temperature")
def test_kit_signoff_library(tmp_path):
    kit_case("combined", tmp_path)


def test_kit_ngspice_library(tmp_path):
    kit_case("ngspice", tmp_path)


# Listed misses

def test_every_xfail_is_listed():
    marked = set()
    for path in sorted(TESTS.glob("test_*.py")):
        text = path.read_text()
        for found in re.finditer(r"^@pytest\.mark\.xfail\b.*?^def (\w+)", text, re.M | re.S):
            marked.add(f"tests/{path.name}::{found[1]}")
    lines = (TESTS / "known_misses.txt").read_text().splitlines()
    listed = {line.split()[0] for line in lines if line.strip()}
    assert all(len(line.split()) > 1 for line in lines if line.strip()), "a listed miss has no reason"
    assert marked == listed
