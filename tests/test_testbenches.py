"""The regulator's xschem testbenches, netlisted into decks and held to their lists of elements."""

import collections
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wadrel.schematic import SchematicError, netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
XSCHEM = ROOT / "xschem"
BENCHES = ("regulation", "trim", "iq", "dropout", "release", "loop")
LOOP = (XSCHEM / "tb_loop.sch").read_text()


def deck_lines(text):
    """Every line after the first but comments and blank lines, continuations joined and spaces collapsed."""
    lines = []
    for raw in text.splitlines()[1:]:
        line = " ".join(raw.split())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            assert lines, "continuation of nothing"
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def expected(bench):
    return deck_lines((CASES / f"tb_{bench}_elements.txt").read_text())


def differences(lines, wanted):
    """Lines that are extra and lines that are missing against the wanted ones, order aside."""
    found, wanted = collections.Counter(lines), collections.Counter(wanted)
    return sorted((found - wanted).elements()), sorted((wanted - found).elements())


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    return {bench: netlist(XSCHEM / f"tb_{bench}.sch", folder / f"{bench}.sp", bench=True) for bench in BENCHES}


def copied(folder, bench, old=None, new=""):
    """A copy of the testbench with old replaced by new, beside copies of the project's symbols."""
    for path in [*XSCHEM.glob("*.sym"), XSCHEM / "ldo.sch"]:
        shutil.copy(path, folder)
    text = (XSCHEM / f"tb_{bench}.sch").read_text()
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = folder / f"tb_{bench}.sch"
    path.write_text(text)
    return path


# Decks as drawn

@pytest.mark.parametrize("bench", BENCHES)
def test_deck_holds_exactly_the_listed_lines(decks, bench):
    extra, missing = differences(deck_lines(decks[bench].read_text()), expected(bench))
    assert not extra and not missing, f"extra {extra}, missing {missing}"


@pytest.mark.parametrize("bench", BENCHES)
def test_deck_opens_with_a_title_and_leaves_ldo_a_black_box(decks, bench):
    text = decks[bench].read_text()
    assert text.splitlines()[0] == f"** sch_path: {XSCHEM / f'tb_{bench}.sch'}"
    assert not re.search(r"(?im)^\.subckt", text)
    assert "Xdut vin 0 vout" in text


def test_make_netlists_every_testbench():
    listed = re.search(r"^BENCHES := (.*)$", (ROOT / "Makefile").read_text(), re.M)[1].split()
    drawn = [path.stem.removeprefix("tb_") for path in XSCHEM.glob("tb_*.sch")]
    assert sorted(listed) == sorted(drawn) == sorted(BENCHES)


# A testbench that lost or changed an element

@pytest.mark.parametrize("old, new, extra, missing", [
    ("C {res.sym} 240 280 0 0 {name=Resr value=5m m=1}\n", "", [], ["Resr esr 0 5m m=1"]),
    ("{name=l22 lab=esr}", "{name=l22 lab=vsns}", ["Cout vout vsns 1u m=1"], ["Cout vout esr 1u m=1"]),
    ("{name=Etrim1 value=1}", "{name=Etrim1 value=0}", ["Etrim1 trim1 0 vin 0 0"], ["Etrim1 trim1 0 vin 0 1"]),
    ("vt=0.5 vh=0.1", "vt=0.4 vh=0.1", [".model short_switch sw vt=0.4 vh=0.1 ron=0.1 roff=1e12"],
     [".model short_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12"]),
], ids=["lost", "moved-pin", "changed-value", "changed-model"])
def test_changed_testbench_differs_from_its_list(tmp_path, old, new, extra, missing):
    deck = netlist(copied(tmp_path, "release", old, new), tmp_path / "release.sp", bench=True)
    assert differences(deck_lines(deck.read_text()), expected("release")) == (extra, missing)


# Testbenches that cannot be netlisted

@pytest.mark.parametrize("old, new, words", [
    (None, "this is not a schematic\n", "SKIP RECORD"),
    (None, "", "holds no element"),
    ("C {capa.sym}", "C {capx.sym}", "capx.sym"),
    ("{name=Cout value=\\{cload\\} m=1}", "{name=Cout value=\\{cload m=1}", "unbalanced braces"),
    (None, LOOP[:LOOP.index("savecurrent")], "malformed"),
], ids=["garbage", "empty", "missing-symbol", "unbalanced", "cut-short"])
def test_garbled_testbench_fails(tmp_path, old, new, words):
    path = copied(tmp_path, "loop", old, new)
    if old is None:
        path.write_text(new)
    with pytest.raises(SchematicError, match=words):
        netlist(path, tmp_path / "loop.sp", bench=True)
    assert not (tmp_path / "loop.sp").exists()


def test_regulator_drawn_open_fails(tmp_path):
    """Without spice_primitive on its symbol, xschem writes a .subckt ldo into the deck."""
    path = copied(tmp_path, "iq")
    symbol = tmp_path / "ldo.sym"
    symbol.write_text(symbol.read_text().replace("spice_primitive=true\n", ""))
    with pytest.raises(SchematicError, match="defines .subckt ldo"):
        netlist(path, tmp_path / "iq.sp", bench=True)


def test_command_fails_on_a_missing_testbench_and_drops_its_old_deck(tmp_path):
    (tmp_path / "none.sp").write_text("deck of an earlier run\n.end\n")
    command = [sys.executable, "-m", "wadrel.schematic", "netlist", "--bench", str(tmp_path / "tb_none.sch"),
               str(tmp_path / "none.sp")]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1 and "tb_none.sch: no such schematic" in run.stderr
    assert not (tmp_path / "none.sp").exists()
