import re
import subprocess
import sys
from pathlib import Path

import pytest

from wadrel.sizing import equations

ROOT = Path(__file__).resolve().parents[1]

# Hand calculation of the letter's example, A = 100, beta = 1, R_o = 10 Ohm, C = 1000, R_low = 100 Ohm
EXPECTED = {
    "eq3_droop_ohm": 0.0990,
    "eq3_lift_ohm": 0.1000,
    "eq3_residual_ohm": -0.00099,
    "eq3_overcancel_pct": 1.0,
    "eq3_exact_rlow_ohm": 99.01,
    "full_residual_ohm": 0.0,
    "full_exact_rlow_ohm": 100.0,
    "eq3_rlow_error_factor": 2.75,
    # 100/(1 + 100*1.2/3.3) = 100/37.36
    "eq3_rlow_error_factor_at_gain": 2.676,
}


def run_sizing(*args):
    return subprocess.run(
        [sys.executable, "-m", "wadrel.sizing", "worked-example", *args],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def parse(stdout):
    values = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"line does not parse: {line!r}"
        values[match[1]] = float(match[2])
    return values


def test_worked_example_matches_hand_calculation():
    result = run_sizing()
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)

    assert list(values) == list(EXPECTED)
    for name, expected in EXPECTED.items():
        assert values[name] == pytest.approx(expected, rel=1e-3, abs=1e-12), name

    # Negative residual is over-cancellation
    assert values["eq3_residual_ohm"] < 0
    assert values["eq3_overcancel_pct"] > 0


@pytest.mark.parametrize(
    "args, name",
    [
        (["--ratio", "0"], "ratio"),
        (["--gain", "-5"], "gain"),
        (["--ro"], "ro"),
        (["--rlow", "abc"], "rlow"),
        (["--beta", "0"], "beta"),
        (["--beta", "1.5"], "beta"),
    ],
)
def test_bad_input_fails_naming_the_parameter(args, name):
    result = run_sizing(*args)
    assert result.returncode != 0
    assert result.stdout == ""

    # The usage above the error lists every option, so only the error line counts
    error_line = result.stderr.strip().splitlines()[-1]
    assert "error:" in error_line
    assert re.search(rf"\b{name}\b", error_line), error_line


# Unequal values, so that swapped arguments give a different answer
@pytest.mark.parametrize(
    "function, args, expected",
    [
        (equations.droop_resistance, (50, 0.5, 20), 20 / 26),
        (equations.eq3_lift_resistance, (300, 2000), 0.15),
        (equations.full_lift_resistance, (50, 0.5, 300, 2000), 7.5 / 26),
        (equations.eq3_exact_rlow, (50, 0.5, 20, 2000), 40000 / 26),
        (equations.full_exact_rlow, (50, 20, 2000), 800),
        (equations.rlow_error_factor, (50, 0.5), 50 / 26),
        (equations.rlow_error_factor_large_gain, (0.25,), 4),
    ],
)
def test_functions_with_unequal_values(function, args, expected):
    assert function(*args) == pytest.approx(expected, rel=1e-9)


def test_full_exact_rlow_cancels_full_droop():
    rlow = equations.full_exact_rlow(50, 20, 2000)
    lift = equations.full_lift_resistance(50, 0.5, rlow, 2000)
    assert lift == pytest.approx(equations.droop_resistance(50, 0.5, 20), rel=1e-12)
