"""The pair_offset bench, run in ngspice on a behavioural stand-in for pair_p320."""

import pytest

from deckrun import run_deck


# With GA lowered by the offset inside the stand-in, the currents balance at GA = 2 V - offset
@pytest.mark.parametrize("offset, reading", [(0.0, 0.0), (0.0025, -2.5), (-0.0031, 3.1), (0.0029, -2.9)])
def test_offset_reading(tmp_path, offset, reading):
    code, figures, output = run_deck(tmp_path, "pair_offset.sp", "pair_p320_square_law.sp",
                                     gain=1e-4, offset=offset)
    assert code == 0, output
    assert figures["offset_mv"] == pytest.approx(reading, abs=0.05)


def test_offset_outside_the_sweep_gives_no_figure(tmp_path):
    code, figures, output = run_deck(tmp_path, "pair_offset.sp", "pair_p320_square_law.sp",
                                     gain=1e-4, offset=0.08)
    assert "offset_mv" not in figures, output
    assert "failed" in output, output


def test_wrong_ports_give_no_figure(tmp_path):
    code, figures, output = run_deck(tmp_path, "pair_offset.sp", "mirror_p150_three_ports.sp")
    assert "offset_mv" not in figures, output
    assert code != 0 or "error" in output.lower(), output
