"""The bias_mirror bench, run in ngspice on a behavioural stand-in for mirror_n8."""

import pytest

from deckrun import run_deck


@pytest.mark.parametrize("gain, error", [(8.0, 0.0), (7.92, -1.0), (7.9, -1.25), (8.1, 1.25)])
def test_ratio_error(tmp_path, gain, error):
    code, figures, output = run_deck(tmp_path, "bias_mirror.sp", "mirror_n8_behavioural.sp", gain=gain)
    assert code == 0, output
    assert figures["ratio"] == pytest.approx(gain, rel=1e-6)
    assert figures["ratio_err_pct"] == pytest.approx(error, abs=1e-4)
    assert figures["gate_v"] == pytest.approx(1.1, abs=1e-6)


def test_wrong_ports_give_no_figure(tmp_path):
    code, figures, output = run_deck(tmp_path, "bias_mirror.sp", "mirror_p150_three_ports.sp")
    assert "ratio_err_pct" not in figures, output
    assert code != 0 or "error" in output.lower(), output
