"""Build cells with Magic into a scratch folder and check what comes out."""

import re
import subprocess
import sys
from pathlib import Path

from wadrel.layout import mirror, pair
from wadrel.layout.cells import CELLS
from wadrel.layout.params import GRID_UM

ROOT = Path(__file__).resolve().parents[1]


def layout(*args):
    return subprocess.run([sys.executable, "-m", "wadrel.layout", *args],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)


def test_build_mirror_n8_and_ring_p_gnd(tmp_path):
    result = layout("--out", str(tmp_path), "mirror_n8", "ring_p_gnd")
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("mirror_n8", "ring_p_gnd"):
        gds = tmp_path / "gds" / f"{name}.gds"
        assert gds.is_file() and gds.stat().st_size > 0, name

    p = CELLS["mirror_n8"][1]
    spice = (tmp_path / "spice" / "mirror_n8.spice").read_text()
    assert ".subckt mirror_n8 G S DP\n" in spice
    m = {name: int(count) for name, count in re.findall(r"^X(\w+) .* m=(\d+)$", spice, re.M)}
    fingers = 2 * p["dummies"] + 2 * p["columns"]
    rows = -(-(p["ratio"] + 1) // p["columns"])
    assert m["pass"] == 2 * p["ratio"] == 16
    assert m["sense"] == 2
    assert m["dummy"] == rows * fingers - 2 * (p["ratio"] + 1)
    assert sum(m.values()) == rows * fingers


def test_build_at_least_width(tmp_path):
    generators = {"mirror_n8_least": mirror, "mirror_p8_least": mirror, "pair_n8_least": pair, "pair_p8_least": pair}
    result = layout("--out", str(tmp_path), *generators)
    assert result.returncode == 0, result.stdout + result.stderr
    for name, generator in generators.items():
        p = CELLS[name][1]
        assert round(p["w"] / GRID_UM) == generator.LEAST_WIDTH[p["device"]], name
        gds = tmp_path / "gds" / f"{name}.gds"
        assert gds.is_file() and gds.stat().st_size > 0, name
        spice = (tmp_path / "spice" / f"{name}.spice").read_text()
        assert f" w={p['w']:g} l=" in spice, name


def test_unknown_cell(tmp_path):
    result = layout("--out", str(tmp_path), "mirror_n9")
    assert result.returncode != 0
    assert "mirror_n9" in result.stderr
    assert not (tmp_path / "gds").exists()


def test_rebuild_starts_from_nothing(tmp_path):
    # Magic would load the .mag of the first build and paint the second over it
    assert layout("--out", str(tmp_path), "ring_p_gnd").returncode == 0
    first = (tmp_path / "layout" / "ring_p_gnd" / "ring_p_gnd.mag").read_text()
    stale = tmp_path / "layout" / "ring_p_gnd" / "ring_p_gnd.mag"
    stale.write_text(first.replace("<< end >>", "<< metal5 >>\nrect 0 0 2000 2000\n<< end >>"))
    assert layout("--out", str(tmp_path), "ring_p_gnd").returncode == 0
    assert "metal5" not in stale.read_text()
