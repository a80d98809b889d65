"""The mirror_ratio bench, run in ngspice on behavioural stand-ins for mirror_p150."""

import math

import pytest

from deckrun import run_deck

FIGURES = ("ratio", "ratio_err_pct", "isense_ua", "vgate_v")


def run_bench(tmp_path, fixture, **params):
    return run_deck(tmp_path, "mirror_ratio.sp", fixture, **params)


def measured(tmp_path, sense_ratio, pass_gain=0.01):
    code, figures, output = run_bench(tmp_path, "mirror_p150_square_law.sp",
                                      pass_gain=pass_gain, sense_ratio=sense_ratio)
    assert code == 0, output
    missing = [name for name in FIGURES if name not in figures]
    assert not missing, f"no figure for {missing}\n{output}"
    return figures


# 148.5 sits on the lower limit, 148.4 and 151.6 are just past the limits
@pytest.mark.parametrize("sense_ratio,error", [
    (148.5, -1.0), (148.4, -1.0667), (151.4, 0.9333), (151.6, 1.0667)])
def test_ratio_error(tmp_path, sense_ratio, error):
    figures = measured(tmp_path, sense_ratio)
    assert figures["ratio"] == pytest.approx(sense_ratio, abs=1e-3)
    assert figures["ratio_err_pct"] == pytest.approx(error, abs=0.01)


# pass current is pass_gain * (Vsg - 1)^2, so Vsg = 1 + sqrt(20 mA / pass_gain)
@pytest.mark.parametrize("pass_gain", [0.01, 0.0125])
def test_read_at_20ma(tmp_path, pass_gain):
    figures = measured(tmp_path, 148.5, pass_gain)
    assert figures["vgate_v"] == pytest.approx(5.0 - 1.0 - math.sqrt(0.02 / pass_gain), abs=5e-3)
    assert figures["isense_ua"] == pytest.approx(20000 / 148.5, rel=5e-3)


def test_wrong_port_count_gives_no_figure(tmp_path):
    code, figures, output = run_bench(tmp_path, "mirror_p150_three_ports.sp")
    assert "ratio_err_pct" not in figures, output
    assert code != 0 or "error" in output.lower(), output


def test_pass_current_short_of_20ma_gives_no_figure(tmp_path):
    # about 2.3 mA at the bottom of the gate sweep
    code, figures, output = run_bench(tmp_path, "mirror_p150_square_law.sp",
                                      pass_gain=0.001, sense_ratio=150)
    assert "ratio_err_pct" not in figures, output
    assert "failed" in output, output
