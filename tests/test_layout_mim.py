"""The MIM array generator: parameters, SPICE and nominal value without Magic, then one small build with Magic."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from wadrel.layout.cells import CELLS
from wadrel.layout.magic import Rect
from wadrel.layout.mim import BAR, WIDE_CLEAR, UnitShape, nominal_pf, parse, spice, unit_ff
from wadrel.layout.params import ParameterError
from paramcase import changed, refused

ROOT = Path(__file__).resolve().parents[1]
MIM_10P = CELLS["mim_10p"][1]
MIM_1P = CELLS["mim_1p"][1]
MIM_5P = CELLS["mim_5p"][1]


def refused(parameters, name):
    with pytest.raises(ParameterError) as caught:
        parse(parameters)
    assert str(caught.value).startswith(f"{name}:"), str(caught.value)
    return str(caught.value)


@pytest.mark.parametrize("good", [MIM_10P, MIM_5P, MIM_1P], ids=["mim_10p", "mim_5p", "mim_1p"])
def test_good_parameters_parse(good):
    p = parse(dict(good))
    assert (p["rows"], p["columns"], p["dummies"]) == (good["rows"], good["columns"], good["dummies"])


@pytest.mark.parametrize("key", ["rows", "columns"])
def test_count_under_one(key):
    refused(changed(MIM_1P, **{key: 0}), key)
    assert parse(changed(MIM_1P, **{key: 1}))[key] == 1


def test_dummy_ring():
    refused(changed(MIM_1P, dummies=-1), "dummies")
    assert parse(changed(MIM_1P, dummies=0))["dummies"] == 0


@pytest.mark.parametrize("key", ["w", "l"])
def test_unit_kit_limits(key):
    assert "minimum" in refused(changed(MIM_1P, **{key: 1.995}), key)
    assert parse(changed(MIM_1P, **{key: 2.0}))[key] == 400
    assert "maximum" in refused(changed(MIM_1P, **{key: 30.005}), key)
    assert parse(changed(MIM_1P, **{key: 30.0}))[key] == 6000


@pytest.mark.parametrize("key", ["w", "l"])
def test_unit_off_grid(key):
    assert "grid" in refused(changed(MIM_10P, **{key: 14.002}), key)


@pytest.mark.parametrize("key", sorted(MIM_10P))
def test_missing_key(key):
    assert "missing" in refused(changed(MIM_10P, **{key: KeyError}), key)


def test_unknown_key():
    refused(changed(MIM_10P, nx=2), "nx")


@pytest.mark.parametrize("key,value", [("w", "14"), ("rows", 2.5), ("dummies", True), ("name", "mim 10p")])
def test_garbled_value(key, value):
    refused(changed(MIM_10P, **{key: value}), key)


def test_spice_top_plate_first_and_dummies_left_out():
    text = spice(parse(dict(MIM_10P)))
    assert ".subckt mim_10p TOP BOT\n" in text
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert devices == ["XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mf=25 m=25"]
    assert text.rstrip().endswith(".ends mim_10p")


def test_unit_value_from_the_model():
    # 2.00 fF/um2 on the area and 0.19 fF/um on the perimeter, both sides 0.025 um short
    assert unit_ff(14, 14) == pytest.approx(2.00 * 13.975 ** 2 + 0.19 * 4 * 13.975)
    assert unit_ff(2, 30) == pytest.approx(2.00 * 1.975 * 29.975 + 0.19 * 2 * (1.975 + 29.975))
    assert unit_ff(2, 30) == pytest.approx(unit_ff(30, 2))


def test_unit_value_at_the_corners():
    # ll: 1.778 fF/um2 and 0.03 fF/um, sides 0.0455 um wider; hh: 2.231 fF/um2 and 0.35 fF/um, 0.0455 um narrower
    assert unit_ff(14, 14, "ll") == pytest.approx(1.778 * 14.0205 ** 2 + 0.03 * 4 * 14.0205)
    assert unit_ff(14, 14, "hh") == pytest.approx(2.231 * 13.9295 ** 2 + 0.35 * 4 * 13.9295)
    assert unit_ff(14, 14, "tt") == unit_ff(14, 14)
    assert unit_ff(14, 14, "ll") < unit_ff(14, 14) < unit_ff(14, 14, "hh")


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="corner"):
        unit_ff(14, 14, "zz")


def test_nominal_values_of_the_cells():
    assert nominal_pf(MIM_10P) == pytest.approx(10.031, abs=0.001)
    assert nominal_pf(MIM_5P) == pytest.approx(5.028, abs=0.001)
    assert nominal_pf(MIM_1P) == pytest.approx(0.997, abs=0.001)
    assert nominal_pf(changed(MIM_10P, dummies=3)) == nominal_pf(MIM_10P)
    assert nominal_pf(MIM_5P, "ll") == pytest.approx(4.335, abs=0.001)
    assert nominal_pf(MIM_5P, "hh") == pytest.approx(5.725, abs=0.001)


# Rectangles of one 14 um x 14 um unit as Magic's generator draws it, origin at the unit's centre
UNIT_14 = {
    "mimcap": [Rect(-1546, 1360, 1254, 1400), Rect(-1546, -1360, -1506, 1360),
               Rect(1214, -1360, 1254, 1360), Rect(-1546, -1400, 1254, -1360)],
    "mimcapcontact": [Rect(-1506, -1360, 1214, 1360)],
    "metal3": [Rect(-1586, 1412, 1586, 1440), Rect(-1586, -1412, 1502, 1412),
               Rect(1566, -1412, 1586, 1412), Rect(-1586, -1440, 1586, -1412)],
    "via3": [Rect(1502, -1412, 1566, 1412)],
    "metal4": [Rect(1486, 1412, 1582, 1428), Rect(-1507, 1360, 1215, 1361), Rect(-1507, -1360, -1506, 1360),
               Rect(1214, -1360, 1215, 1360), Rect(-1507, -1361, 1215, -1360), Rect(1486, -1412, 1502, 1412),
               Rect(1566, -1412, 1582, 1412), Rect(1486, -1428, 1582, -1412)],
}


def test_unit_shape_and_pitch():
    shape = UnitShape(UNIT_14)
    assert shape.cap == Rect(-1546, -1400, 1254, 1400)
    assert shape.top == Rect(-1507, -1361, 1215, 1361)
    assert shape.strip == Rect(1486, -1428, 1582, 1428)
    x, y = shape.pitch()
    # The bottom plate contact clears the next unit's top plate, and a bar fits between two contacts
    assert x - shape.strip.x2 + shape.top.x1 >= WIDE_CLEAR
    assert y - shape.strip.height >= BAR + 2 * WIDE_CLEAR
    assert y - shape.cap.height >= 240


def test_unit_shape_without_contact():
    layers = {key: list(rects) for key, rects in UNIT_14.items()}
    layers["via3"] = []
    layers["metal4"] = [r for r in layers["metal4"] if r.x2 <= 1254]
    with pytest.raises(RuntimeError):
        UnitShape(layers)


def test_build_mim_1p(tmp_path):
    result = subprocess.run([sys.executable, "-m", "wadrel.layout", "--out", str(tmp_path), "mim_1p"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    gds = tmp_path / "gds" / "mim_1p.gds"
    assert gds.is_file() and gds.stat().st_size > 0
    script = (tmp_path / "layout" / "mim_1p" / "mim_1p.tcl").read_text()
    ring = MIM_1P["rows"] + 2 * MIM_1P["dummies"], MIM_1P["columns"] + 2 * MIM_1P["dummies"]
    assert script.count("getcell $unit") == ring[0] * ring[1]
    assert script.count("gencell_makecell") == 1
    assert re.search(r"label TOP c metal4\nport make 1\n", script)
    assert re.search(r"label BOT c metal3\nport make 2\n", script)
