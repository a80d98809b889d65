"""Resistor string: trim weights against hand numbers, refused parameters, nets and SPICE. The tests marked so run Magic."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from wadrel.layout.cells import CELLS
from wadrel.layout.params import ParameterError
from wadrel.layout.rstring import (
    bit_weights, build_trim, divider_nominal, divider_plan, head_ohms, parse_divider, parse_series, parse_trim,
    series_nominal, series_plan, spice, switch_ohms, triode_rows, triode_plan, triode_spice, trim_nominal, trim_plan,
    unit_ohms, worst_weight,
)
from wadrel.layout.magic import probe_gencell
from wadrel.layout.rstring import SWITCH, SwitchShape
from paramcase import changed, refused

ROOT = Path(__file__).resolve().parents[1]
TRIM = CELLS["rlow_0p35"][1]
TRIM_FINGERS = CELLS["rlow_0p69"][1]
DIVIDER = CELLS["divider_11"][1]
TRIODE = CELLS["rlow_triode"][1]
SERIES = CELLS["rfilter_750"][1]
SEGMENTS = [1000.0, 2000.0, 4000.0]


def unscaled(r):
    """Weights with every switch equal to the bit-0 switch, r * 1000 ohms."""
    return bit_weights(SEGMENTS, [1000.0 * r] * 3)


# Bit weights

def test_weights_unscaled_by_hand():
    # Steps dR**2/(dR + s) with s = 100 for every bit:
    # 1e6/1100 = 909.0909, 4e6/2100 = 1904.7619, 16e6/4100 = 3902.4390
    lsb, (bit1, bit2) = bit_weights(SEGMENTS, [100.0, 100.0, 100.0])
    assert lsb == pytest.approx(909.0909, abs=1e-4)
    assert bit1 == pytest.approx(1904.7619 / 909.0909, abs=1e-6)
    assert bit1 == pytest.approx(2.095238, abs=1e-6)
    assert bit2 == pytest.approx(4.292683, abs=1e-6)


def test_weights_scaled_by_hand():
    # s = 100, 200, 400 is r = 0.1 on every bit: 1e6/1100, 4e6/2200 = 1818.1818, 16e6/4400 = 3636.3636
    lsb, (bit1, bit2) = bit_weights(SEGMENTS, [100.0, 200.0, 400.0])
    assert lsb == pytest.approx(1000.0 / 1.1)
    assert bit1 == pytest.approx(2.0, abs=1e-12)
    assert bit2 == pytest.approx(4.0, abs=1e-12)


@pytest.mark.parametrize("r", [0.01, 0.1, 0.286, 1.0, 5.0])
def test_scaled_switches_keep_binary_weights(r):
    lsb, weights = bit_weights(SEGMENTS, [r * segment for segment in SEGMENTS])
    assert lsb == pytest.approx(1000.0 / (1 + r))
    assert weights == pytest.approx([2.0, 4.0])


def test_unscaled_bit2_leaves_its_window_just_past_0p286():
    # Unscaled, bit 1 weighs 4(1 + r)/(2 + r) and bit 2 weighs 16(1 + r)/(4 + r).
    # Bit 2 reaches 4.8 where 16 + 16r = 19.2 + 4.8r, r = 3.2/11.2 = 2/7 = 0.2857;
    # bit 1 reaches 2.4 only at r = 0.5.
    # r = 0.28: 4(1.28)/2.28 = 2.245614 and 16(1.28)/4.28 = 4.785047, both inside
    # r = 0.29: 4(1.29)/2.29 = 2.253275 and 16(1.29)/4.29 = 4.811189, bit 2 outside
    _, inside = unscaled(0.28)
    assert inside == pytest.approx([2.245614, 4.785047], abs=1e-6)
    assert worst_weight(inside) == (2, pytest.approx((4.8 - 4.785047) / 4, abs=1e-6))

    _, outside = unscaled(0.29)
    assert outside == pytest.approx([2.253275, 4.811189], abs=1e-6)
    bit, margin = worst_weight(outside)
    assert bit == 2 and margin < 0


def test_unscaled_limit_found_by_bisection():
    low, high = 0.2, 0.4
    assert worst_weight(unscaled(low)[1])[1] > 0 > worst_weight(unscaled(high)[1])[1]
    for _ in range(60):
        middle = (low + high) / 2
        if worst_weight(unscaled(middle)[1])[1] >= 0:
            low = middle
        else:
            high = middle
    assert low == pytest.approx(2 / 7, abs=1e-9)
    assert worst_weight(unscaled(low + 1e-6)[1])[0] == 2


def test_unscaled_bit1_leaves_at_one_half():
    # 4(1.49)/2.49 = 2.393574 inside, 4(1.51)/2.51 = 2.406375 outside
    assert unscaled(0.49)[1][0] == pytest.approx(2.393574, abs=1e-6)
    assert unscaled(0.51)[1][0] == pytest.approx(2.406375, abs=1e-6)


@pytest.mark.parametrize("switches,bit", [
    # bit 1 unscaled (2.095238, margin 0.152), bit 2 scaled (4.0, margin 0.2)
    ([100.0, 100.0, 400.0], 1),
    # bit 1 scaled (2.0, margin 0.2), bit 2 unscaled (4.292683, margin 0.127)
    ([100.0, 200.0, 100.0], 2),
])
def test_worst_of_two_unequal_weights_both_orders(switches, bit):
    assert worst_weight(bit_weights(SEGMENTS, switches)[1])[0] == bit


@pytest.mark.parametrize("weights,bit,margin", [
    ([2.5, 4.0], 1, -0.05),
    ([2.0, 5.0], 2, -0.05),
    ([1.5, 4.4], 1, -0.05),
    ([2.2, 3.0], 2, -0.05),
    ([2.2, 4.4], 1, 0.1),
])
def test_worst_weight_picks_the_least_margin(weights, bit, margin):
    assert worst_weight(weights) == (bit, pytest.approx(margin))


@pytest.mark.parametrize("segments,switches,name", [
    ([1000.0], [100.0], "segment_ohms"),
    (SEGMENTS, [100.0, 100.0], "switch_ohms"),
    (SEGMENTS, [100.0, 0.0, 100.0], "switch_ohms"),
    (SEGMENTS, [100.0, float("nan"), 100.0], "switch_ohms"),
    ([1000.0, -2000.0, 4000.0], [100.0] * 3, "segment_ohms"),
    ([1000.0, "2k", 4000.0], [100.0] * 3, "segment_ohms"),
    (None, [100.0] * 3, "segment_ohms"),
])
def test_weights_garbled_input(segments, switches, name):
    refused(lambda _: bit_weights(segments, switches), None, name)


@pytest.mark.parametrize("weights", [[2.0], [2.0, 4.0, 8.0], [2.0, None], "2 4"])
def test_worst_weight_garbled_input(weights):
    refused(worst_weight, weights, "weights")


# Model figures

def test_unit_resistance_by_hand():
    # rcon = -46.62/w**2 + 331.73/w + 20.576 at w = 0.35: -380.571 + 947.800 + 20.576 = 587.805
    assert head_ohms(0.35) == pytest.approx(587.805, abs=1e-3)
    # 2000 * 0.51/0.35 = 2914.286
    assert unit_ohms(0.35, 0.51) == pytest.approx(3502.090, abs=1e-3)
    # 2000 * 26.27/1.41 = 37262.411, rcon = -23.449 + 235.270 + 20.576 = 232.397
    assert unit_ohms(1.41, 26.27) == pytest.approx(37494.808, abs=1e-3)


def test_switch_resistance_by_hand():
    # (2398 * 0.5 + 399)/1.2 = 1331.667, and a quarter of that with four fingers
    assert switch_ohms(1.2, 0.5, 1) == pytest.approx(1331.667, abs=1e-3)
    assert switch_ohms(1.2, 0.5, 4) == pytest.approx(332.917, abs=1e-3)
    # (2398 + 399)/2.1 = 1331.905
    assert switch_ohms(1.05, 1.0, 2) == pytest.approx(1331.905, abs=1e-3)


def test_trim_nominal_rlow_0p35():
    # R_u 3502.090; the bit-0 switch is four 1.2/0.5 fingers, 332.917, so
    # r = 332.917/3502.090 = 0.095062 and the LSB is 3502.090/1.095062 = 3198.074
    figures = trim_nominal(parse_trim(dict(TRIM)))
    assert figures["unit_ohm"] == pytest.approx(3502.090, abs=1e-3)
    assert figures["r"] == pytest.approx(0.095062, abs=1e-6)
    assert figures["lsb_ohm"] == pytest.approx(3198.074, abs=1e-3)
    assert figures["bit1_weight"] == pytest.approx(2.0)
    assert figures["bit2_weight"] == pytest.approx(4.0)
    assert figures["total_ohm"] == pytest.approx(37 * 3502.090, abs=0.1)


def test_divider_nominal():
    figures = divider_nominal(parse_divider(dict(DIVIDER)))
    assert figures["total_ohm"] == pytest.approx(11 * 37494.808, abs=1e-2)
    assert figures["tap_ratio"] == pytest.approx(4 / 11)


# Parameters

@pytest.mark.parametrize("good", [TRIM, TRIM_FINGERS], ids=["rlow_0p35", "rlow_0p69"])
def test_good_trim_parameters(good):
    assert parse_trim(dict(good))["base"] == good["base"]


def test_good_divider_parameters():
    assert parse_divider(dict(DIVIDER))["units"] == 11


@pytest.mark.parametrize("key", ["base", "bit0", "dummies", "bit2_fingers"])
def test_trim_count_under_one(key):
    assert "at least 1" in refused(parse_trim, changed(TRIM, **{key: 0}), key)
    parse_trim(changed(TRIM, **{key: 1}))


def test_divider_counts():
    refused(parse_divider, changed(DIVIDER, units=1), "units")
    refused(parse_divider, changed(DIVIDER, units=0), "units")
    refused(parse_divider, changed(DIVIDER, dummies=0), "dummies")
    refused(parse_divider, changed(DIVIDER, tap=0), "tap")
    refused(parse_divider, changed(DIVIDER, tap=11), "tap")
    assert parse_divider(changed(DIVIDER, tap=10))["tap"] == 10


@pytest.mark.parametrize("width", [0.3, 0.36, 0.7, 1.4, 6.0, 0])
def test_width_not_a_kit_width(width):
    refused(parse_trim, changed(TRIM, w=width), "w")
    refused(parse_divider, changed(DIVIDER, w=width), "w")


@pytest.mark.parametrize("width", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_every_kit_width(width):
    assert parse_trim(changed(TRIM, w=width))["w"] == width


def test_length_kit_minimum_and_body_rule():
    under = refused(parse_trim, changed(TRIM, l=0.495), "l")
    assert "minimum" in under
    # 0.5 is the kit's lmin, but Magic then draws a 0.34 um body
    body = refused(parse_trim, changed(TRIM, l=0.5), "l")
    assert "poly.1a" in body and body != under
    assert parse_trim(changed(TRIM, l=0.51))["l"] == 102


@pytest.mark.parametrize("call,good,key,value", [
    (parse_trim, TRIM, "l", 0.5125),
    (parse_divider, DIVIDER, "l", 26.272),
    (parse_trim, TRIM, "switch_w", 5.002),
    (parse_trim, TRIM, "switch_l", 0.5025),
])
def test_off_grid(call, good, key, value):
    assert "grid" in refused(call, changed(good, **{key: value}), key)


def test_switch_width_kit_minimum():
    under = refused(parse_trim, changed(TRIM, switch_w=0.415), "switch_w")
    assert "minimum" in under
    # 0.42 passes the kit, then fails the generator's own band rule
    bands = refused(parse_trim, changed(TRIM, switch_w=0.42), "switch_w")
    assert "bands" in bands
    parse_trim(changed(TRIM, switch_w=1.0))


def test_switch_length_kit_minimum():
    refused(parse_trim, changed(TRIM, switch_l=0.495), "switch_l")
    assert parse_trim(changed(TRIM, switch_l=0.5))["switch_l"] == 100


@pytest.mark.parametrize("key", sorted(TRIM))
def test_trim_missing_key(key):
    assert "missing" in refused(parse_trim, changed(TRIM, **{key: KeyError}), key)


@pytest.mark.parametrize("key", sorted(DIVIDER))
def test_divider_missing_key(key):
    assert "missing" in refused(parse_divider, changed(DIVIDER, **{key: KeyError}), key)


def test_unknown_key():
    refused(parse_trim, changed(TRIM, units=11), "units")
    refused(parse_divider, changed(DIVIDER, base=3), "base")
    refused(parse_series, changed(SERIES, tap=4), "tap")
    # the keys of one segment kind are unknown to the other
    refused(parse_trim, changed(TRIM, fingers=[4, 2, 1]), "fingers")
    refused(parse_trim, changed(TRIODE, bit0=1), "bit0")


@pytest.mark.parametrize("segment", ["nokind", "res_xhigh_po_0p35", "", None, 3])
def test_unknown_segment_kind(segment):
    refused(parse_trim, changed(TRIM, segment=segment), "segment")
    refused(parse_trim, changed(TRIODE, segment=segment), "segment")


@pytest.mark.parametrize("key,value", [("w", "wide"), ("base", 2.5), ("bit2_fingers", True), ("name", "r low")])
def test_garbled_value(key, value):
    refused(parse_trim, changed(TRIM, **{key: value}), key)


# Nets and SPICE

def test_trim_plan_with_two_units_a_bit():
    p = parse_trim(changed(TRIM, bit0=2, base=3, bit2_fingers=2))
    nets, switches = trim_plan(p)
    assert len(nets) == 7 * 2 + 3 + 1
    assert nets[0] == "BOT" and nets[-1] == "TOP"
    # Bit 2 from BOT over 8 units, then bit 1 over 4 and bit 0 over 2, then the base;
    # the widest switch shunts the shortest segment
    assert switches == [(0, 12, 14, 8), (1, 8, 12, 4), (2, 0, 8, 2)]


def test_trim_spice_rlow_0p69():
    p = parse_trim(dict(TRIM_FINGERS))
    nets, switches = trim_plan(p)
    text = spice(p, nets, switches, ["BOT", "TOP", "TRIM0", "TRIM1", "TRIM2", "GND"], "test")
    assert text.splitlines()[1] == ".subckt rlow_0p69 BOT TOP TRIM0 TRIM1 TRIM2 GND"
    units = re.findall(r"^XR\d+ (\S+) (\S+) GND sky130_fd_pr__res_xhigh_po_0p69 l=1$", text, re.M)
    assert len(units) == 31 and units[0][0] == "BOT" and units[-1][1] == "TOP"
    assert all(a[1] == b[0] for a, b in zip(units, units[1:]))
    assert len(re.findall(r"^XD\d+ GND GND GND sky130_fd_pr__res_xhigh_po_0p69 l=1$", text, re.M)) == 2
    fingers = re.findall(r"^XS(\d) \S+ TRIM(\d) \S+ GND sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=1 mult=(\d+) m=\3$", text, re.M)
    assert fingers == [("0", "0", "8"), ("1", "1", "4"), ("2", "2", "2")]
    # m= only on kit devices
    assert all("sky130_fd_pr__" in line for line in text.splitlines() if "m=" in line)


def test_divider_plan_taps_four_units_up():
    nets, switches = divider_plan(parse_divider(dict(DIVIDER)))
    assert switches == []
    assert nets.index("TAP") == 4 and len(nets) == 12


def report(*args):
    return subprocess.run([sys.executable, "-m", "wadrel.layout.rstring", "report", *args],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_report_command():
    result = report("rlow_0p35")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    for name in ("lsb_ohm", "bit1_weight", "bit2_weight", "r"):
        assert name in figures
    assert float(figures["lsb_ohm"]) == pytest.approx(3198.074, rel=1e-5)
    assert float(figures["bit2_weight"]) == pytest.approx(4.0)


def test_report_of_a_cell_that_is_no_string():
    assert report("mirror_n8").returncode != 0
    unknown = report("rlow_9p99")
    assert unknown.returncode != 0 and "rlow_9p99" in unknown.stderr


def test_build_ports_on_metal(tmp_path):
    names = ["rlow_0p69", "divider_11", "rlow_triode", "rfilter_750"]
    result = subprocess.run([sys.executable, "-m", "wadrel.layout", "--out", str(tmp_path), *names],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in names:
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        header = (tmp_path / "spice" / f"{name}.spice").read_text().splitlines()[1].split()
        mag = (tmp_path / "layout" / name / f"{name}.mag").read_text()
        labels = re.findall(r"^rlabel (metal\d) .* (\S+)\nport (\d+) ", mag, re.M)
        assert sorted((int(index), port) for _, port, index in labels) == list(enumerate(header[2:], start=1))


# Switch widths past the least (runs Magic)

SWITCH_GAP_CASE = CELLS["rlow_0p35_sw1p01"][1]


def switch_bands(tmp_path, width, fingers):
    device = {"w": f"{width:g}", "l": "0.5", "nf": fingers, "m": 1, "guard": 0, "topc": 1, "botc": 0}
    shape = SwitchShape(probe_gencell(SWITCH.gencell, device, tmp_path))
    return [high - low for low, high in shape.bands]


@pytest.mark.parametrize("width", [1.0, 1.005, 1.01, 1.015])
def test_switch_widths_from_the_least_build(tmp_path, width):
    # Magic saves a device whose every coordinate is on the 10 nm grid in 10 nm units (1.005 um is drawn
    # 1.01 um); the probe once read those as 5 nm and refused 1.005 and 1.01 for bands too short
    script, text = build_trim(changed(SWITCH_GAP_CASE, switch_w=width), tmp_path)
    assert f" w={width:g} l=0.5 mult=12 m=12" in text


def test_switch_bands_grow_with_the_width(tmp_path):
    # Bit 2 has 3 fingers and bit 0 12; the bands grow by 2 units with every 10 nm drawn
    for fingers in (3, 12):
        bands = [switch_bands(tmp_path, width, fingers)[0] for width in (1.0, 1.01, 1.02, 1.03)]
        assert bands == [84, 86, 86, 88]


# Triode segments

def test_good_triode_parameters():
    p = parse_trim(dict(TRIODE))
    assert (p["base_w"], p["base_l"], p["w"], p["l"], p["switch_w"], p["switch_l"]) == (528, 170, 1000, 270, 1000, 100)
    assert p["fingers"] == [4, 2, 1] and p["switch_fingers"] == [27, 14, 7]


@pytest.mark.parametrize("key", sorted(TRIODE))
def test_triode_missing_key(key):
    assert "missing" in refused(parse_trim, changed(TRIODE, **{key: KeyError}), key)


@pytest.mark.parametrize("key", ["base_w", "w", "switch_w"])
def test_triode_width_limits(key):
    assert "minimum" in refused(parse_trim, changed(TRIODE, **{key: 0.41}), key)
    # 0.99 um is on the 10 nm grid and passes the kit, then fails the band rule
    assert "bands" in refused(parse_trim, changed(TRIODE, **{key: 0.99}), key)
    assert parse_trim(changed(TRIODE, **{key: 1.0}))[key] == 200


@pytest.mark.parametrize("key", ["base_l", "l", "switch_l"])
def test_triode_length_kit_minimum(key):
    assert "minimum" in refused(parse_trim, changed(TRIODE, **{key: 0.49}), key)
    assert parse_trim(changed(TRIODE, **{key: 0.5}))[key] == 100


@pytest.mark.parametrize("key,value", [("base_w", 2.645), ("w", 5.005), ("switch_w", 4.995), ("base_l", 0.855),
                                       ("l", 1.345), ("switch_l", 0.505)])
def test_triode_odd_steps_refused(key, value):
    assert "10 nm grid" in refused(parse_trim, changed(TRIODE, **{key: value}), key)


@pytest.mark.parametrize("key,value", [("w", 5.002), ("base_l", 0.8525)])
def test_triode_off_grid(key, value):
    assert "grid" in refused(parse_trim, changed(TRIODE, **{key: value}), key)


@pytest.mark.parametrize("key", ["fingers", "switch_fingers"])
@pytest.mark.parametrize("value", [[4, 2], [4, 2, 1, 1], [4, 2, 0], [4, 2.0, 1], [4, True, 1], "421", 4])
def test_triode_garbled_fingers(key, value):
    refused(parse_trim, changed(TRIODE, **{key: value}), key)


def test_triode_one_finger_a_bit():
    p = parse_trim(changed(TRIODE, fingers=[1, 1, 1], switch_fingers=[1, 1, 1]))
    assert [device[-1] for device in triode_plan(p)] == [1] * 7


def test_triode_spice_is_the_regulators_r_low():
    # XR0 to XS3 of R_low in the regulator's netlist, with REFGND on TOP, VOUT on G, t0n to t2n on
    # TRIM0 to TRIM2 and the string's ground end on BOT
    assert triode_spice(parse_trim(dict(TRIODE))).splitlines() == [
        "* rlow_triode: triode nfet_g5v0d10v5 string with a 3-bit trim, generated by wadrel.layout.rstring",
        ".subckt rlow_triode BOT TOP TRIM0 TRIM1 TRIM2 GND G",
        "XR0 TOP G N1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2.64 l=0.85 mult=1 m=1",
        "XR1 N1 G N2 GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.35 mult=4 m=4",
        "XS1 N1 TRIM0 N2 GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 mult=27 m=27",
        "XR2 N2 G N3 GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.35 mult=2 m=2",
        "XS2 N2 TRIM1 N3 GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 mult=14 m=14",
        "XR3 N3 G BOT GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.35 mult=1 m=1",
        "XS3 N3 TRIM2 BOT GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 mult=7 m=7",
        ".ends rlow_triode",
    ]


class Box:
    def __init__(self, width):
        self.width = width


class Shape:
    def __init__(self, width):
        self.box = Box(width)


def rows_of(widths):
    """Rows of a base of width 100 and switches of the given widths, by name."""
    devices = [("XR0", "TOP", "G", "N1")] + [(f"XS{k + 1}", "N1", f"TRIM{k}", "N2") for k in range(len(widths))]
    shapes = dict(zip(devices, [Shape(100)] + [Shape(width) for width in widths]))
    top, bottom = triode_rows(devices, shapes)
    return [d[0] for d in top], [d[0] for d in bottom]


def test_triode_rows_balance_the_widths():
    # base 100 + gap 200 on top; XS1 of 1000 goes to the empty bottom row, then XS2 of 500 to the top
    # (300 against 1200) and XS3 of 300 to the top again (1000 against 1200)
    assert rows_of([1000, 500, 300]) == (["XR0", "XS2", "XS3"], ["XS1"])


@pytest.mark.parametrize("widths,top", [([400, 600], ["XR0", "XS1"]), ([600, 400], ["XR0", "XS2"])])
def test_triode_rows_narrower_row_either_order(widths, top):
    # the wider switch goes first, to the bottom row, and the other one joins the base
    assert rows_of(widths)[0] == top


def test_report_of_a_triode_string_fails():
    result = report("rlow_triode")
    assert result.returncode != 0 and "segment" in result.stderr


# Triode strings that once failed to route (runs Magic's probes)

def via2_gaps(script):
    """Every gap between two via2 areas of a script that neither overlap nor touch, in internal units."""
    areas = []
    for box, paint in zip(script.lines, script.lines[1:]):
        if paint == "paint via2":
            areas.append([int(v) for v in box.split()[2:6]])
    gaps = []
    for k, (ax1, ay1, ax2, ay2) in enumerate(areas):
        for bx1, by1, bx2, by2 in areas[k + 1:]:
            dx, dy = max(bx1 - ax2, ax1 - bx2), max(by1 - ay2, ay1 - by2)
            if dx > 0 or dy > 0:
                gaps.append(max(dx, dy))
    return gaps


def test_triode_review_case_builds(tmp_path):
    # Its segments of 5.29 um / 0.56 um and one finger are saved by Magic in 10 nm units; read as 5 nm,
    # their strips were misplaced and XR2 found no free metal3 line to its track
    script, text = build_trim(dict(CELLS["rlow_triode_w5p29"][1]), tmp_path)
    assert "XR2 N2 G N3 GND sky130_fd_pr__nfet_g5v0d10v5 w=5.29 l=0.56 mult=1 m=1" in text
    assert min(via2_gaps(script)) >= 40


def test_triode_lines_of_one_net_share_their_via2_or_keep_apart(tmp_path):
    # A random legal draw: XR2's line to N2 stood 0.37 um from XS1's, and their via2s on the track
    # 0.09 um apart, under the 0.2 um of via2.2
    parameters = changed(TRIODE, base_w=9.04, base_l=1.28, w=10.37, l=0.52, fingers=[3, 1, 6], switch_w=4.59,
                         switch_l=1.06, switch_fingers=[6, 1, 5])
    script, _ = build_trim(parameters, tmp_path)
    assert min(via2_gaps(script)) >= 40


# Series string

def test_good_series_parameters():
    assert parse_series(dict(SERIES))["l"] == 15000


@pytest.mark.parametrize("key", sorted(SERIES))
def test_series_missing_key(key):
    assert "missing" in refused(parse_series, changed(SERIES, **{key: KeyError}), key)


def test_series_limits():
    refused(parse_series, changed(SERIES, units=1), "units")
    assert parse_series(changed(SERIES, units=2))["units"] == 2
    refused(parse_series, changed(SERIES, dummies=0), "dummies")
    assert "poly.1a" in refused(parse_series, changed(SERIES, l=0.5), "l")
    refused(parse_series, changed(SERIES, w=0.36), "w")


def test_series_nominal_by_hand():
    # 2000 * 75/0.35 = 428571.429, plus one head of 587.805 a unit
    figures = series_nominal(parse_series(dict(SERIES)))
    assert figures["unit_ohm"] == pytest.approx(429159.234, abs=1e-3)
    assert figures["total_ohm"] == pytest.approx(4291592.34, abs=1e-2)
    result = report("rfilter_750")
    assert result.returncode == 0, result.stderr
    assert float(dict(line.split(" = ") for line in result.stdout.splitlines())["total_ohm"]) == \
        pytest.approx(4291592.34, rel=1e-5)


def test_series_spice_rfilter_750():
    p = parse_series(dict(SERIES))
    nets, switches = series_plan(p)
    text = spice(p, nets, switches, ["TOP", "BOT", "GND"], "test")
    assert text.splitlines()[1] == ".subckt rfilter_750 TOP BOT GND"
    units = re.findall(r"^XR\d+ (\S+) (\S+) GND sky130_fd_pr__res_xhigh_po_0p35 l=75$", text, re.M)
    assert len(units) == 10 and units[0][0] == "BOT" and units[-1][1] == "TOP"
    assert all(a[1] == b[0] for a, b in zip(units, units[1:]))
    assert len(re.findall(r"^XD\d+ GND GND GND sky130_fd_pr__res_xhigh_po_0p35 l=75$", text, re.M)) == 2


# Latch-up reach of the triode string's rows, found by building on the 10 nm grid (runs Magic)

# The switches' 14.37 um once built only because Magic saved that probe in 10 nm units, read as 5 nm
@pytest.mark.parametrize("key,drawn,refused_at", [("w", 18.26, 18.27), ("base_w", 18.26, 18.27),
                                                  ("switch_w", 13.52, 13.53), ("switch_w", 13.52, 14.37)])
def test_triode_latchup_reach(tmp_path, key, drawn, refused_at):
    build_trim(changed(TRIODE, **{key: drawn}), tmp_path)
    assert "LU.2" in refused(lambda p: build_trim(p, tmp_path), changed(TRIODE, **{key: refused_at}), key)
