"""Loop-gain margins from the double-injection probe, on loops whose margins follow in closed form."""

import cmath
import math
import re

import pytest

from deckrun import CASES
from wadrel import margin, ngspice


def grid(start, stop, per_decade=100):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def poles(gain, *corners):
    """gain / ((1 + jf/p1)(1 + jf/p2)...) as a function of f in Hz."""
    return lambda f: gain / math.prod(1 + 1j * f / corner for corner in corners)


def lags(f, *corners):
    return sum(math.degrees(math.atan(f / corner)) for corner in corners)


def measure(loop, frequencies):
    return margin.margins(frequencies, [loop(f) for f in frequencies])


def shaped(frequencies, decibels, degrees):
    """Ratios with |T| and phase given as functions of log10 f."""
    logs = [math.log10(f) for f in frequencies]
    return [10 ** (decibels(u) / 20) * cmath.exp(1j * math.radians(degrees(u))) for u in logs]


def through(*knots):
    """Piecewise-linear function of log10 f through (u, value) knots."""
    pieces = list(zip(knots, knots[1:]))

    def value(u):
        (u0, v0), (u1, v1) = next((piece for piece in pieces if u <= piece[1][0]), pieces[-1])
        return v0 + (v1 - v0) * (u - u0) / (u1 - u0)
    return value


# Phase margin

def two_pole_gain(pm, low, high):
    """DC gain and 0 dB frequency of A0 / ((1 + jf/low)(1 + jf/high)) with a phase margin of PM degrees.

    The two lags add to theta = 180 - PM at the crossing f, so with t = tan(theta)
    t * f^2 / (low * high) + f * (1 / low + 1 / high) - t = 0, and A0 is |(1 + jf/low)(1 + jf/high)|.
    """
    t = math.tan(math.radians(180 - pm))
    a, b = 1 / low + 1 / high, 1 / (low * high)
    f = (-a - math.sqrt(a * a + 4 * b * t * t)) / (2 * b * t)
    return math.hypot(1, f / low) * math.hypot(1, f / high), f


@pytest.mark.parametrize("pm", [44.9, 45.1])
def test_two_poles_either_side_of_45_deg(pm):
    gain, ugf = two_pole_gain(pm, 100, 1e5)

    # |T| = 1 solved as a quadratic in f^2 gives the same crossing
    b, a, c = 1 / (100 * 1e5) ** 2, 1 / 100 ** 2 + 1 / 1e5 ** 2, 1 - gain * gain
    assert math.sqrt((-a + math.sqrt(a * a - 4 * b * c)) / (2 * b)) == pytest.approx(ugf, rel=1e-9)

    result = measure(poles(gain, 100, 1e5), grid(1, 1e8))
    assert result.pm_deg == pytest.approx(pm, abs=0.05)
    assert (result.pm_deg > 45) == (pm > 45)
    assert result.ugf_hz == pytest.approx(ugf, rel=1e-3)
    assert result.gm_lower_bound


# Three equal poles at 1 kHz lag 200 deg where tan(200/3 deg) = f / 1 kHz
def test_negative_margin_through_180_deg():
    corner = 1e3
    angle = math.radians(200 / 3)
    gain = math.cos(angle) ** -3
    result = measure(poles(gain, corner, corner, corner), grid(10, 1e6))
    assert result.pm_deg == pytest.approx(-20, abs=0.05)
    assert result.ugf_hz == pytest.approx(corner * math.tan(angle), rel=1e-3)
    assert result.gm_db == pytest.approx(-20 * math.log10(gain / 8), abs=0.01)
    assert not result.gm_lower_bound


# The resonance 0.5 / (1 - x^2 + jx/5), x = f / 1 kHz, crosses 0 dB where
# (1 - y)^2 + y / 25 = 0.25 with y = x^2, rising below 1 kHz and falling above
def test_resonance_rising_then_falling():
    def loop(f):
        x = f / 1e3
        return 0.5 / (1 - x * x + 1j * x / 5)

    roots = [(1.96 + sign * math.sqrt(1.96 ** 2 - 3)) / 2 for sign in (-1, 1)]
    rising, falling = (1e3 * math.sqrt(y) for y in roots)
    phase = -math.degrees(cmath.phase(1 - falling ** 2 / 1e6 + 1j * falling / 5e3))
    result = measure(loop, grid(10, 1e5, 1000))
    assert rising < 1e3 < falling
    assert result.ugf_hz == pytest.approx(falling, rel=1e-4)
    assert result.pm_deg == pytest.approx(180 + phase, abs=0.05)


# |T| peaks at 10 dB on 1 kHz and crosses 0 dB at 100 Hz and 10 kHz, where the phase is -150 and -100 deg
# in either order, linear in log f between knots at 50 Hz and 20 kHz
@pytest.mark.parametrize("phases, worst", [((-150, -100), 0), ((-100, -150), 1)])
def test_worst_of_two_crossings(phases, worst):
    low, high = phases
    slope = (high - low) / 2
    frequencies = grid(1, 1e6)
    start, end = math.log10(50), math.log10(2e4)
    knots = [(0, -10), (start, low + slope * (start - 2)), (end, low + slope * (end - 2)), (6, -120)]
    ratios = shaped(frequencies, lambda u: 10 - 10 * (u - 3) ** 2, through(*knots))
    result = margin.margins(frequencies, ratios)
    assert result.pm_deg == pytest.approx(180 + phases[worst], abs=0.05)
    assert result.ugf_hz == pytest.approx((100, 1e4)[worst], rel=1e-3)


@pytest.mark.parametrize("loop, frequencies", [
    (poles(1000, 1e3), grid(1, 1e4)),
    (poles(0.5, 1e3, 1e4), grid(1, 1e6)),
])
def test_no_crossing_gives_no_margin(loop, frequencies):
    with pytest.raises(ValueError, match="does not cross 0 dB"):
        measure(loop, frequencies)


# Right-half-plane poles and the limits of the sign and lead checks

@pytest.mark.parametrize("loop, message", [
    (lambda f: 10 / (1j * f / 100 - 1), "real part is not positive"),
    (lambda f: 100 / (1 - 1j * f / 100) ** 2, "leads by"),
])
def test_right_half_plane_poles_give_no_margin(loop, message):
    with pytest.raises(ValueError, match=message):
        measure(loop, grid(1, 1e6))


# |T| falls 20 dB per decade through 0 dB at 10 kHz. The phase starts at the lowest point's angle and falls
# linearly to -120 deg at the crossing.
@pytest.mark.parametrize("first, passes", [(-89.5, True), (-90.5, False), (89.5, True)])
def test_sign_at_the_lowest_point(first, passes):
    frequencies = grid(1, 1e6)
    ratios = shaped(frequencies, lambda u: 20 * (4 - u), through((0, first), (4, -120), (6, -150)))
    if passes:
        assert margin.margins(frequencies, ratios).pm_deg == pytest.approx(60, abs=1e-6)
    else:
        with pytest.raises(ValueError, match="real part is not positive"):
            margin.margins(frequencies, ratios)


# The phase rises from 0 to a peak at 100 Hz and falls to -120 deg at the 0 dB crossing at 10 kHz
@pytest.mark.parametrize("peak, passes", [(89.5, True), (90.5, False)])
def test_lead_below_the_crossing(peak, passes):
    frequencies = grid(1, 1e6)
    ratios = shaped(frequencies, lambda u: 20 * (4 - u), through((0, 0), (2, peak), (4, -120), (6, -150)))
    if passes:
        assert margin.margins(frequencies, ratios).pm_deg == pytest.approx(60, abs=1e-6)
    else:
        with pytest.raises(ValueError, match="leads by 90.5 deg"):
            margin.margins(frequencies, ratios)


# A lead of 30 deg at the crossing is given as a margin of -150 deg, not 210 deg
def test_lead_at_the_crossing_reads_as_a_negative_margin():
    frequencies = grid(1, 1e6)
    ratios = shaped(frequencies, lambda u: 20 * (4 - u), through((0, 0), (4, 30), (6, -150)))
    assert margin.margins(frequencies, ratios).pm_deg == pytest.approx(-150, abs=1e-6)


# The phase falls linearly to its value at the 0 dB crossing at 1 kHz
@pytest.mark.parametrize("phase, passes", [(-359.5, True), (-360.5, False)])
def test_phase_past_360_deg_at_a_crossing(phase, passes):
    frequencies = grid(1, 1e6)
    ratios = shaped(frequencies, lambda u: 20 * (3 - u), through((0, 0), (3, phase), (6, phase - 10)))
    if passes:
        assert margin.margins(frequencies, ratios).pm_deg == pytest.approx(180 + phase, abs=1e-6)
    else:
        with pytest.raises(ValueError, match="past -360 deg"):
            margin.margins(frequencies, ratios)


# One step of the phase between 100 Hz and the next point, of 89.5 or 90.5 deg
@pytest.mark.parametrize("step, passes", [(89.5, True), (90.5, False)])
def test_phase_step_the_sweep_can_follow(step, passes):
    frequencies = grid(1, 1e6)
    after = 2 + 1 / 100
    ratios = shaped(frequencies, lambda u: 20 * (4 - u),
                    through((0, 0), (2, -10), (after, -10 - step), (4, -10 - step - 10), (6, -150)))
    if passes:
        assert margin.margins(frequencies, ratios).pm_deg == pytest.approx(180 - 10 - step - 10, abs=1e-6)
    else:
        with pytest.raises(ValueError, match="too coarse"):
            margin.margins(frequencies, ratios)


# Gain margin

# Three equal poles reach -180 deg at sqrt(3) times the corner, where |T| is A0 / 8
@pytest.mark.parametrize("gm", [9.9, 10.1])
def test_gain_margin_of_three_poles(gm):
    gain = 8 * 10 ** (-gm / 20)
    result = measure(poles(gain, 1e3, 1e3, 1e3), grid(1, 1e6))
    assert result.gm_db == pytest.approx(gm, abs=0.01)
    assert (result.gm_db > 10) == (gm > 10)
    assert result.gm_hz == pytest.approx(math.sqrt(3) * 1e3, rel=1e-3)
    assert not result.gm_lower_bound


# A conditionally stable shape. Its phase falls from -10 deg at 1 Hz to -200 deg at 10^3.5 Hz, passing
# -180 deg at 10^(3.5 * 170 / 190) Hz, and rises toward -40 deg at 1 MHz, passing it again at
# 10^(3.5 + 2.5 * 20 / 160) Hz. |T| in dB is linear in log f, at -6 and -12 dB there in either order.
@pytest.mark.parametrize("gains, least", [((6, 12), 0), ((12, 6), 1)])
def test_least_of_two_phase_crossings(gains, least):
    frequencies = grid(1, 1e6)
    where = (3.5 * 170 / 190, 3.5 + 2.5 * 20 / 160)
    decibels = through((where[0], -gains[0]), (where[1], -gains[1]))
    ratios = shaped(frequencies, decibels, through((0, -10), (3.5, -200), (6, -40)))
    result = margin.margins(frequencies, ratios)
    assert result.gm_db == pytest.approx(min(gains), abs=1e-6)
    assert result.gm_hz == pytest.approx(10 ** where[least], rel=1e-6)
    assert not result.gm_lower_bound


# Two poles never reach -180 deg, so the gain margin is read at the top of the sweep as a lower bound
def test_gain_margin_lower_bound():
    loop = poles(100, 100, 1e4)
    result = measure(loop, grid(1, 1e6))
    assert result.gm_lower_bound
    assert result.gm_hz == 1e6
    assert result.gm_db == pytest.approx(-20 * math.log10(abs(loop(1e6))), abs=1e-9)
    assert result.pm_deg == pytest.approx(180 - lags(result.ugf_hz, 100, 1e4), abs=1e-3)


def test_figures():
    text = margin.figures(margin.Margins(44.9, 1.25e5, 12.5, 3e5, False))
    assert text == "pm_deg = 44.9\ngm_db = 12.5\nugf_hz = 125000\n"


# Reading wrdata files

NAMES = ("v(xdut.a)", "v(xdut.b)", "i(v.xdut.vprobe)")
HEADER = " " + " ".join(f"{word:<15}" for word in ["frequency", *(name for name in NAMES for _ in "ri")])


def row(f, *values):
    return " " + " ".join(f"{value: .8e}" for value in (f, *values))


def written(tmp_path, lines, name="run.txt"):
    path = tmp_path / name
    path.write_text("".join(line + " \n" for line in lines))
    return path


ROWS = [row(10 ** k, 1 + k, -k, 2, 0.5, -1e-3, 1e-4 * k) for k in range(5)]


def test_reader(tmp_path):
    frequencies, vectors = margin.read_wrdata(written(tmp_path, [HEADER, *ROWS]), ["V(xdut.b)", "v(xdut.a)"])
    assert frequencies == [1, 10, 100, 1000, 10000]
    assert vectors["v(xdut.a)"] == [complex(1 + k, -k) for k in range(5)]
    assert vectors["V(xdut.b)"] == [complex(2, 0.5)] * 5


@pytest.mark.parametrize("lines, line, message", [
    ([], None, "is empty"),
    ([""], None, "is empty"),
    ([HEADER.replace("xdut.b", "xdut.c"), *ROWS], 1, "names v.xdut.b. 0 times"),
    ([HEADER.replace("xdut.b", "xdut.a"), *ROWS], 1, "names v.xdut.a. 2 times"),
    ([HEADER + "extra", *ROWS], 1, "header is not"),
    ([HEADER.replace("frequency", "time"), *ROWS], 1, "header is not"),
    (ROWS, 1, "header is not"),
    ([HEADER, *ROWS[:2], ROWS[2].replace("e+00", "e+0x", 1), *ROWS[3:]], 4, "not a number"),
    ([HEADER, *ROWS[:2], ROWS[2] + " 0.0", *ROWS[3:]], 4, "8 columns"),
    ([HEADER, *ROWS[:2], ROWS[2].rsplit(" ", 1)[0], *ROWS[3:]], 4, "6 columns"),
    ([HEADER, *ROWS[:3], row(1000, float("nan"), 0, 2, 0, 0, 0), ROWS[4]], 5, "not finite"),
    ([HEADER, *ROWS[:3], row(1000, 1, 0, float("inf"), 0, 0, 0), ROWS[4]], 5, "not finite"),
    ([HEADER, ROWS[0], ROWS[2], ROWS[1], *ROWS[3:]], 4, "not positive and above"),
    ([HEADER, ROWS[0], ROWS[0], *ROWS[1:]], 3, "not positive and above"),
    ([HEADER, row(0, 1, 0, 2, 0, 0, 0), *ROWS[1:]], 2, "not positive and above"),
    ([HEADER, *ROWS[:4]], None, "4 frequency points"),
])
def test_reader_refuses(tmp_path, lines, line, message):
    path = written(tmp_path, lines)
    where = re.escape(f"{path}:{line}:" if line else f"{path}:")
    with pytest.raises(ValueError, match=f"{where}.*{message}"):
        margin.read_wrdata(path, NAMES)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match=re.escape(str(tmp_path / "none.txt"))):
        margin.read_wrdata(tmp_path / "none.txt", NAMES)


# A loop with Tv = 3 and Ti = 5 at every point, in runs that each show their own source alone
def probe_files(tmp_path, current_rows=None, frequencies=(1, 10, 100, 1000, 10000)):
    voltage = [row(f, -0.75, 0, 0.25, 0, -1 / 6, 0) for f in frequencies]
    current = [row(f, 2, 0, 2, 0, -1 / 6, 0) for f in frequencies]
    return (written(tmp_path, [HEADER, *voltage], "voltage.txt"),
            written(tmp_path, [HEADER, *(current_rows or current)], "current.txt"))


def test_loop_gain_from_files(tmp_path):
    frequencies, ratios = margin.loop_gain(*probe_files(tmp_path), *NAMES)
    assert frequencies == [1, 10, 100, 1000, 10000]
    assert ratios == [pytest.approx((3 * 5 - 1) / (3 + 5 + 2))] * 5


@pytest.mark.parametrize("current_rows, message", [
    ([row(f, 2, 0, 2, 0, -1 / 6, 0) for f in (1, 10, 100, 1000, 20000)], "not at the same frequencies"),
    ([row(f, -0.75, 0, 0.25, 0, -1 / 6, 0) for f in (1, 10, 100, 1000, 10000)], "the probe sets 0 V"),
])
def test_loop_gain_refuses_mismatched_runs(tmp_path, current_rows, message):
    with pytest.raises(ValueError, match=message):
        margin.loop_gain(*probe_files(tmp_path, current_rows), *NAMES)


# The whole probe path in ngspice

# Forward gain g1 r1 g2 r2 = 100 with poles at 1/(2 pi r1 c1) and 1/(2 pi r2 c2). The driver's 1 kOhm into
# the load of 10 kOhm and 1 nF divides by 11/10 and adds a pole at 11 kOhm / (2 pi 10 kOhm 1 kOhm 1 nF).
LOOP = dict(rl=10e3, cl=1e-9, rd=1e3, g1=1e-3, r1=100e3, c1=1e-9, g2=1e-3, r2=1e3, c2=10e-12)


def loaded(values=LOOP):
    v = values
    corners = (1 / (2 * math.pi * v["r1"] * v["c1"]), 1 / (2 * math.pi * v["r2"] * v["c2"]),
               (v["rl"] + v["rd"]) / (2 * math.pi * v["rl"] * v["rd"] * v["cl"]))
    gain = v["g1"] * v["r1"] * v["g2"] * v["r2"] * v["rl"] / (v["rl"] + v["rd"])
    return poles(gain, *corners), corners


def simulated(tmp_path, deck=None):
    deck = deck or (CASES / "margin_loop.sp").read_text()
    lines = "\n".join(f".param {name}={value!r}" for name, value in LOOP.items())
    deck, count = re.subn(r"(?m)^\.end\s*$", lines + "\n.end", deck)
    assert count == 1
    (tmp_path / "loop.sp").write_text(deck)
    output, code = ngspice.run(tmp_path, "loop.sp", 60, "loop.log")
    assert code == 0, output
    return tmp_path / "voltage.txt", tmp_path / "current.txt"


def test_probe_in_ngspice(tmp_path):
    voltage, current = simulated(tmp_path)
    frequencies, ratios = margin.loop_gain(voltage, current, *NAMES)
    loop, corners = loaded()
    for index in range(0, len(frequencies), 100):
        assert abs(ratios[index] - loop(frequencies[index])) < 1e-3 * abs(loop(frequencies[index]))

    # Closed-form 0 dB and -180 deg frequencies by bisection in log f
    def solve(above):
        low, high = 10.0, 1e8
        for _ in range(100):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if above(middle) else (low, middle)
        return low

    ugf = solve(lambda f: abs(loop(f)) > 1)
    turn = solve(lambda f: lags(f, *corners) < 180)
    result = margin.margins(frequencies, ratios)
    assert result.ugf_hz == pytest.approx(ugf, rel=1e-3)
    assert result.pm_deg == pytest.approx(180 - lags(ugf, *corners), abs=0.05)
    assert result.gm_hz == pytest.approx(turn, rel=1e-3)
    assert result.gm_db == pytest.approx(-20 * math.log10(abs(loop(turn))), abs=0.01)

    # The nodes swapped, or the probe current's sign, give a wrong loop
    with pytest.raises(ValueError, match="the probe sets 1 V"):
        margin.loop_gain(voltage, current, NAMES[1], NAMES[0], NAMES[2])
    _, volts = margin.read_wrdata(voltage, NAMES)
    _, amps = margin.read_wrdata(current, NAMES)
    flipped = margin.return_ratio(volts[NAMES[0]][0], volts[NAMES[1]][0], -amps[NAMES[2]][0])
    assert abs(flipped - loop(frequencies[0])) > 0.1 * abs(loop(frequencies[0]))


def test_reversed_probe_in_ngspice_is_refused(tmp_path):
    deck = (CASES / "margin_loop.sp").read_text().replace("Vprobe b a 0", "Vprobe a b 0")
    voltage, current = simulated(tmp_path, deck)
    with pytest.raises(ValueError, match="the probe sets 1 V"):
        margin.loop_gain(voltage, current, *NAMES)
