"""The rlow_trim bench, run in ngspice on a behavioural stand-in for rlow_0p35."""

import pytest

from deckrun import run_deck


def figures(tmp_path, ron0, ron1, ron2):
    code, values, output = run_deck(tmp_path, "rlow_trim.sp", "rlow_0p35_switches.sp", ron0=ron0, ron1=ron1, ron2=ron2)
    assert code == 0, output
    return values


# A segment dR shunted by ron steps by dR^2 / (dR + ron); the expected steps below follow from it
@pytest.mark.parametrize("ron, lsb, bit1, bit2", [
    ((100, 200, 400), 0.909091, 2.0, 4.0),
    ((100, 100, 100), 0.909091, 2.095238, 4.292683),
    ((280, 280, 280), 0.78125, 2.245614, 4.785047),
    ((290, 290, 290), 0.775194, 2.253275, 4.811189),
    ((400, 100, 100), 0.714286, 2.666667, 5.463415),
    ((100, 400, 100), 0.909091, 1.833333, 4.292683),
])
def test_steps_and_weights(tmp_path, ron, lsb, bit1, bit2):
    values = figures(tmp_path, *ron)
    assert values["total_kohm"] == pytest.approx(17.0, rel=1e-4)
    assert values["lsb_kohm"] == pytest.approx(lsb, rel=1e-4)
    assert values["bit1_weight"] == pytest.approx(bit1, rel=1e-4)
    assert values["bit2_weight"] == pytest.approx(bit2, rel=1e-4)


def test_wrong_ports_give_no_figure(tmp_path):
    code, values, output = run_deck(tmp_path, "rlow_trim.sp", "mirror_p150_three_ports.sp")
    assert "bit1_weight" not in values, output
    assert code != 0 or "error" in output.lower(), output
