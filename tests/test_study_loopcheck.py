"""The loop check study's ring-down, tap and netlist arithmetic on closed-form waveforms, without ngspice."""

import math
from pathlib import Path

import pytest

from wadrel.study import loopcheck
from wadrel.study.droop import StudyError

ROOT = Path(__file__).resolve().parents[1]

START = 10e-6
SPACING = 2e-9


def damped(zeta, sign=-1, ring_hz=240e3, amplitude=700e-6, drift=0.0, end=60e-6, level=3.3):
    """A step response whose ring has damping ZETA: flat until START, then level + sign·A·e^(-σt)·sin(ω_d t)."""
    natural = 2 * math.pi * ring_hz / math.sqrt(1 - zeta ** 2)
    times = [k * SPACING for k in range(round(end / SPACING) + 1)]
    values = []
    for moment in times:
        after = max(moment - START, 0.0)
        values.append(level + sign * amplitude * math.exp(-zeta * natural * after) *
                      math.sin(2 * math.pi * ring_hz * after) + drift * after)
    return times, values


def ratio_of(zeta):
    return math.exp(-2 * math.pi * zeta / math.sqrt(1 - zeta ** 2))


def zeta_of(ratio):
    decrement = -math.log(ratio)
    return decrement / math.sqrt(4 * math.pi ** 2 + decrement ** 2)


# Ring-down

@pytest.mark.parametrize("sign", [-1, 1], ids=["load-up", "load-down"])
def test_ring_of_a_known_damping_in_either_direction(sign):
    times, values = damped(0.25, sign)
    ring = loopcheck.ring_down(times, values, START)
    assert ring.frequency_hz == pytest.approx(240e3, rel=1e-3)
    assert ring.ratio == pytest.approx(ratio_of(0.25), rel=1e-3)
    assert loopcheck.damping(ring.ratio) == pytest.approx(0.25, rel=1e-3)


def test_ring_on_a_steady_drift():
    times, values = damped(0.25, drift=4.0)
    ring = loopcheck.ring_down(times, values, START)
    assert loopcheck.damping(ring.ratio) == pytest.approx(0.25, rel=0.01)
    assert ring.frequency_hz == pytest.approx(240e3, rel=0.005)


# A height a period later must be at least 5 % of the first for the waveform to count as ringing
@pytest.mark.parametrize("ratio, rings", [(0.051, True), (0.049, False)])
def test_ratio_either_side_of_the_least(ratio, rings):
    times, values = damped(zeta_of(ratio))
    ring = loopcheck.ring_down(times, values, START)
    assert (ring is not None) == rings
    if rings:
        assert ring.ratio == pytest.approx(ratio, rel=1e-3)
        assert len(ring.heights) == 3


# The third height must stand at least 1 uV, the floor, for the waveform to count as ringing
@pytest.mark.parametrize("scale, rings", [(1.01, True), (0.99, False)])
def test_third_height_either_side_of_the_floor(scale, rings):
    times, values = damped(0.25, amplitude=1e-3)
    found = loopcheck.heights(loopcheck.turning_points(*loopcheck.samples(times, values, START)))
    amplitude = 1e-3 * loopcheck.FLOOR / found[2] * scale
    times, values = damped(0.25, amplitude=amplitude)
    assert (loopcheck.ring_down(times, values, START) is not None) == rings


def test_recovery_without_a_ring():
    slow, fast = 5e-6, 0.4e-6
    times = [k * SPACING for k in range(30001)]
    values = [3.3 - 1e-3 * (math.exp(-max(t - START, 0) / slow) - math.exp(-max(t - START, 0) / fast)) for t in times]
    assert loopcheck.ring_down(times, values, START) is None
    found = loopcheck.dip(times, values, START)
    assert found.turns == 0 and found.overshoot == 0.0

    # The difference of two exponentials turns at ln(slow/fast)·slow·fast/(slow - fast)
    turn = math.log(slow / fast) * slow * fast / (slow - fast)
    assert found.after_s == pytest.approx(turn, abs=2 * SPACING)
    assert found.depth_v == pytest.approx(1e-3 * (math.exp(-turn / slow) - math.exp(-turn / fast)), rel=1e-4)


def test_dip_and_overshoot_of_a_ring():
    times, values = damped(0.25, end=200e-6)
    found = loopcheck.dip(times, values, START)
    assert found.overshoot == pytest.approx(math.sqrt(ratio_of(0.25)), rel=1e-3)
    assert found.turns > 3


def test_a_growing_ring_fails():
    times, values = damped(-0.05, amplitude=100e-6)
    with pytest.raises(StudyError, match="grows"):
        loopcheck.ring_down(times, values, START)


@pytest.mark.parametrize("change", ["nan", "short", "backwards", "lengths", "late"])
def test_garbled_or_missing_waveform_fails(change):
    times, values = damped(0.25)
    start = START
    if change == "nan":
        values[5000] = math.nan
    elif change == "short":
        times, values = times[:2], values[:2]
    elif change == "backwards":
        times[100], times[101] = times[101], times[100]
    elif change == "lengths":
        values = values[:-1]
    else:
        start = times[-1] + 1e-9
    with pytest.raises(StudyError):
        loopcheck.ring_down(times, values, start)
    with pytest.raises(StudyError):
        loopcheck.dip(times, values, start)


def test_dip_of_a_flat_waveform_fails():
    times = [k * 1e-6 for k in range(40)]
    with pytest.raises(StudyError, match="does not turn"):
        loopcheck.dip(times, [3.3] * 40, START)


# Damping and margin of a second-order loop

@pytest.mark.parametrize("zeta, degrees", [(0.5, 51.83), (0.2, 22.60)])
def test_margin_of_textbook_dampings(zeta, degrees):
    assert loopcheck.phase_margin(zeta) == pytest.approx(degrees, abs=0.01)


def test_damping_from_a_decrement():
    assert loopcheck.damping(ratio_of(0.3)) == pytest.approx(0.3)


@pytest.mark.parametrize("ratio", [0.0, 1.0, 1.2, -0.1])
def test_ratio_that_is_no_ring_down_fails(ratio):
    with pytest.raises(StudyError):
        loopcheck.damping(ratio)


@pytest.mark.parametrize("zeta", [0.3, 0.7])
def test_margin_and_crossover_against_the_loop_gain_itself(zeta):
    # T = wn²/(s(s + 2·zeta·wn)) closes into a loop that rings at wn·sqrt(1 - zeta²)
    natural = 2 * math.pi * 100e3
    gain = lambda w: abs(natural ** 2 / (1j * w * (1j * w + 2 * zeta * natural)))
    low, high = natural / 100, natural * 100
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    ring_hz = natural * math.sqrt(1 - zeta ** 2) / (2 * math.pi)
    assert loopcheck.crossover(ring_hz, zeta) == pytest.approx(unity / (2 * math.pi), rel=1e-9)
    assert loopcheck.phase_margin(zeta) == pytest.approx(90 - math.degrees(math.atan(unity / (2 * zeta * natural))))


def test_crossover_of_no_ring_fails():
    with pytest.raises(StudyError):
        loopcheck.crossover(100e3, 1.0)


# Tap response

def grid(start=1.0, stop=100e6, per_decade=20):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def one_pole(frequencies, pole, gain=4 / 11):
    return [gain / (1 + 1j * f / pole) for f in frequencies]


def test_one_pole_reaches_45_deg_and_3_db_where_the_closed_form_says():
    frequencies = grid()
    response = one_pole(frequencies, 142.5e3)
    assert loopcheck.phase_point(frequencies, response) == pytest.approx(142.5e3, rel=2e-3)
    assert loopcheck.corner_point(frequencies, response) == pytest.approx(
        142.5e3 * math.sqrt(10 ** 0.3 - 1), rel=2e-3)


def test_response_that_never_reaches_45_deg_fails():
    frequencies = grid()
    response = [(1 + 1j * f / 120e3) / (1 + 1j * f / 100e3) for f in frequencies]
    with pytest.raises(StudyError, match="-45 deg"):
        loopcheck.phase_point(frequencies, response)


def test_value_at_a_frequency():
    frequencies = grid()
    decibels, degrees = loopcheck.at(frequencies, one_pole(frequencies, 1e5, gain=1), 1e5)
    assert decibels == pytest.approx(-3.0103, abs=0.01)
    assert degrees == pytest.approx(-45.0, abs=0.2)
    with pytest.raises(StudyError, match="outside"):
        loopcheck.at(frequencies, one_pole(frequencies, 1e5), 0.5)


@pytest.mark.parametrize("change", ["nan", "zero", "lengths", "order", "empty"])
def test_garbled_response_fails(change):
    frequencies = grid()
    response = one_pole(frequencies, 142.5e3)
    if change == "nan":
        response[3] = complex(math.nan, 0)
    elif change == "zero":
        response[3] = 0j
    elif change == "lengths":
        response = response[:-1]
    elif change == "order":
        frequencies[4], frequencies[5] = frequencies[5], frequencies[4]
    else:
        frequencies, response = [], []
    for finder in (loopcheck.phase_point, loopcheck.corner_point):
        with pytest.raises(StudyError):
            finder(frequencies, response)


# Netlists

LDO = """.subckt mim_5p TOP BOT
XC TOP BOT cap w=7 l=7
.ends mim_5p
.subckt other A B
Xff A B mim_5p
.ends other
.subckt ldo VIN GND VOUT VSNS
XB0 IBIAS IBIAS GND GND nfet L=4 W=2
+ mult=1 m=1
Xdiv VSNS fb GND GND divider_11
Xff fb VSNS mim_5p
.ends
"""


def test_without_removes_only_the_regulator_s_feedforward():
    text = loopcheck.without(loopcheck.joined(LDO))
    assert "Xff fb VSNS mim_5p" not in text
    assert "Xff A B mim_5p" in text
    assert "XB0 IBIAS IBIAS GND GND nfet L=4 W=2 mult=1 m=1" in text


@pytest.mark.parametrize("text", [LDO.replace("Xff fb", "Xcf fb"), LDO.replace("Xdiv", "Xff"), ""],
                         ids=["missing", "two", "empty"])
def test_without_of_a_changed_netlist_fails(text):
    with pytest.raises(StudyError, match="instances Xff"):
        loopcheck.without(text)


def test_without_on_a_continued_card_fails():
    with pytest.raises(StudyError, match="continuation"):
        loopcheck.without(LDO.replace("Xff fb VSNS mim_5p", "Xff fb VSNS\n+ mim_5p"))


def test_joined_of_a_leading_continuation_fails():
    with pytest.raises(StudyError, match="continuation"):
        loopcheck.joined("+ l=1\n")


def test_header_sets_the_point(tmp_path):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(".lib tt\n.param mc=0\n.endl\n")
    text = loopcheck.header_text(tmp_path, 0.019)
    assert ".param iload=0.019\n.param cload=1e-06\n.param esr=0.005\n" in text
    assert ".param vdd=5\n" in text and ".temp 27\n" in text


def test_hand_pole_is_the_tap_resistance_against_the_input_capacitance():
    figures = loopcheck.hand()
    assert figures["pole_hz"] == pytest.approx(1 / (2 * math.pi * figures["rth_ohm"] * figures["cin_f"]), rel=1e-5)
    assert figures["r_top"] * figures["r_bot"] / (figures["r_top"] + figures["r_bot"]) == pytest.approx(
        figures["rth_ohm"], rel=1e-6)


def test_page_holds_every_marker_once():
    text = (ROOT / "doc" / "regulator.rst").read_text()
    for name in loopcheck.BLOCKS:
        assert text.count(f".. begin generated {name}\n") == 1 and text.count(f".. end generated {name}\n") == 1
