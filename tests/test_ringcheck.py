"""The stand-in check for the guard-ring-alone cells."""

import subprocess
import sys
from pathlib import Path

import pytest

from wadrel.layout.ringcheck import RingCheckError, check_netlist

ROOT = Path(__file__).resolve().parents[1]

GOOD = """* NGSPICE file created from ring_p_gnd.ext - technology: sky130A

.subckt ring_p_gnd GND
.ends
"""


def ringcheck(*args):
    return subprocess.run([sys.executable, "-m", "wadrel.layout.ringcheck", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    result = subprocess.run([sys.executable, "-m", "wadrel.layout", "--out", str(out), "ring_p_gnd"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return out / "gds" / "ring_p_gnd.gds"


def test_built_ring_passes(gds):
    result = ringcheck(gds, "ring_p_gnd", "GND")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == "ring ring_p_gnd GND: pass"
    assert sorted(p.name for p in gds.parent.iterdir()) == ["ring_p_gnd.gds"]  # no scratch left


def test_other_net_fails(gds):
    result = ringcheck(gds, "ring_p_gnd", "VIN")
    assert result.returncode != 0
    assert result.stdout.startswith("ring ring_p_gnd VIN: FAIL ") and "GND" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = ringcheck(tmp_path / "none.gds", "ring_p_gnd", "GND")
    assert result.returncode != 0
    assert result.stdout.startswith("ring ring_p_gnd GND: FAIL no GDS file")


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
