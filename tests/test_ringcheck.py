"""The stand-in check for the guard-ring-alone cells."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cut_ring import cut
from wadrel.layout.ringcheck import FLAT, RingCheckError, check_netlist, check_pieces

ROOT = Path(__file__).resolve().parents[1]
RINGS = [("ring_n_vin", "VIN"), ("ring_p_gnd", "GND")]
NWELL = (64, 20)  # the kit's n-well in GDS

GOOD = """* NGSPICE file created from ring_p_gnd.ext - technology: sky130A

.subckt ring_p_gnd GND
.ends
"""


def ringcheck(*args, env=None):
    return subprocess.run([sys.executable, "-m", "wadrel.layout.ringcheck", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300, env=env)


def pieces(joined, left):
    return f"Loading ...\nRINGCHECK-JOINED {joined}\nRINGCHECK-LEFT {left}\n"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    result = subprocess.run([sys.executable, "-m", "wadrel.layout", "--out", str(out), *(cell for cell, _ in RINGS)],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return out / "gds"


@pytest.fixture(scope="module")
def gds(built):
    return built / "ring_p_gnd.gds"


@pytest.mark.parametrize("cell,net", RINGS)
def test_built_ring_passes(built, cell, net):
    result = ringcheck(built / f"{cell}.gds", cell, net)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == f"ring {cell} {net}: pass"
    assert sorted(p.name for p in built.iterdir()) == sorted(f"{name}.gds" for name, _ in RINGS)  # no scratch left


@pytest.mark.parametrize("cell,net", RINGS)
def test_cut_ring_fails(built, tmp_path, cell, net):
    cut_gds = tmp_path / f"{cell}.gds"
    result = subprocess.run([sys.executable, str(ROOT / "tests" / "cut_ring.py"), built / f"{cell}.gds", cut_gds],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    result = ringcheck(cut_gds, cell, net)
    assert result.returncode != 0
    assert result.stdout.startswith(f"ring {cell} {net}: FAIL the ring is in more than one piece: "), result.stdout
    assert f"not connected to port {net}" in result.stdout


def test_cut_leaves_nothing_in_the_slots(built, tmp_path):
    cut_gds = tmp_path / "ring_n_vin.gds"
    slots = db.Region(cut(built / "ring_n_vin.gds", cut_gds))
    layout = db.Layout()
    layout.read(str(cut_gds))
    top = layout.top_cell()
    for layer in layout.layer_indexes():
        assert (db.Region(top.shapes(layer)) & slots).is_empty(), layout.get_info(layer)


def test_ring_joined_only_through_its_well_fails(built, tmp_path):
    cut_gds = tmp_path / "ring_n_vin.gds"
    cut(built / "ring_n_vin.gds", cut_gds, keep=[NWELL])
    result = ringcheck(cut_gds, "ring_n_vin", "VIN")
    assert result.returncode != 0
    assert result.stdout.startswith("ring ring_n_vin VIN: FAIL the ring is in more than one piece"), result.stdout


def test_cell_named_like_the_flat_copy_fails(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built / "ring_p_gnd.gds"))
    layout.create_cell(FLAT)
    clashing = tmp_path / "ring_p_gnd.gds"
    layout.write(str(clashing))
    result = ringcheck(clashing, "ring_p_gnd", "GND")
    assert result.returncode != 0
    assert result.stdout.startswith("ring ring_p_gnd GND: FAIL magic stopped") and FLAT in result.stdout


def test_other_net_fails(gds):
    result = ringcheck(gds, "ring_p_gnd", "VIN")
    assert result.returncode != 0
    assert result.stdout.startswith("ring ring_p_gnd VIN: FAIL ") and "GND" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = ringcheck(tmp_path / "none.gds", "ring_p_gnd", "GND")
    assert result.returncode != 0
    assert result.stdout.startswith("ring ring_p_gnd GND: FAIL no GDS file")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "ring_p_gnd.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 200)
    result = ringcheck(garbled, "ring_p_gnd", "GND")
    assert result.returncode != 0
    assert result.stdout.startswith("ring ring_p_gnd GND: FAIL "), result.stdout


def test_missing_magic_fails(gds, tmp_path):
    result = ringcheck(gds, "ring_p_gnd", "GND", env={**os.environ, "PATH": str(tmp_path)})
    assert result.returncode != 0
    assert result.stdout.startswith("ring ring_p_gnd GND: FAIL ") and "magic" in result.stdout


def test_missing_kit_fails(gds):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = ringcheck(gds, "ring_p_gnd", "GND", env=env)
    assert result.returncode != 0
    assert result.stdout.strip() == "ring ring_p_gnd GND: FAIL PDK_ROOT is not set"


def test_good_text_passes():
    check_netlist(GOOD, "ring_p_gnd", "GND")
    check_netlist(GOOD.replace("GND\n", "\n+ GND\n"), "ring_p_gnd", "GND")


@pytest.mark.parametrize("text,words", [
    ("\x00\x01\x7fELF", "cannot parse"),
    (".subckt ring_p_gnd GND\n", "cannot parse"),
    (".ends\n", "cannot parse"),
    ("{garbage}\n.subckt ring_p_gnd GND\n.ends\n", "cannot parse"),
    (".subckt\n.ends\n", "cannot parse"),
    ("", "no subcircuit ring_p_gnd"),
    (GOOD.replace("ring_p_gnd", "ring_n_vin"), "no subcircuit ring_p_gnd"),
], ids=["binary", "unclosed", "stray-ends", "bad-line", "no-name", "empty", "other-cell"])
def test_garbled_text_fails(text, words):
    with pytest.raises(RingCheckError, match=words):
        check_netlist(text, "ring_p_gnd", "GND")


@pytest.mark.parametrize("device", [
    "X0 GND GND GND sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=0.15",
    "M1 GND GND GND GND nfet w=1 l=1",
    "R0 GND a sky130_fd_pr__res_generic_m1 w=1 l=1",
    "C0 GND a 1f",
    "D0 GND a sky130_fd_pr__diode_pw2nd_05v5 pj=4 area=1",
    "Q0 GND a b pnp",
])
def test_one_device_line_fails(device):
    with pytest.raises(RingCheckError, match="holds a device"):
        check_netlist(GOOD.replace(".ends", device + "\n.ends"), "ring_p_gnd", "GND")


def test_two_ports_fail():
    with pytest.raises(RingCheckError, match="2 ports"):
        check_netlist(GOOD.replace("GND\n", "GND VSUBS\n"), "ring_p_gnd", "GND")


def test_no_port_fails():
    with pytest.raises(RingCheckError, match="no port"):
        check_netlist(GOOD.replace(" GND\n", "\n"), "ring_p_gnd", "GND")


def test_one_piece_passes():
    check_pieces(pieces("mvpsubdiff mvpsubdiffcont locali viali metal1", ""), "GND")


@pytest.mark.parametrize("left", ["metal1", "mvnsubdiff mvnsubdiffcont locali viali metal1"])
def test_paint_left_apart_fails(left):
    with pytest.raises(RingCheckError, match=f"more than one piece: paint on {left} is not connected to port VIN"):
        check_pieces(pieces("mvnsubdiff mvnsubdiffcont locali viali metal1", left), "VIN")


def test_port_on_no_paint_fails():
    with pytest.raises(RingCheckError, match="port GND sits on no paint"):
        check_pieces(pieces("", "metal1"), "GND")


@pytest.mark.parametrize("output,words", [
    ("", "0 RINGCHECK-JOINED lines"),
    ("RINGCHECK-JOINED metal1\n", "0 RINGCHECK-LEFT lines"),
    ("RINGCHECK-LEFT\n", "0 RINGCHECK-JOINED lines"),
    (pieces("metal1", "") + "RINGCHECK-LEFT\n", "2 RINGCHECK-LEFT lines"),
    (pieces("metal1", "") + "RINGCHECK-JOINED metal1\n", "2 RINGCHECK-JOINED lines"),
    (pieces("{metal1 locali}", ""), "cannot read"),
    (pieces("metal1", "\x00\x7fELF"), "cannot read"),
], ids=["empty", "no-left", "no-joined", "two-left", "two-joined", "braces", "binary"])
def test_garbled_pieces_fail(output, words):
    with pytest.raises(RingCheckError, match=words):
        check_pieces(output, "GND")
