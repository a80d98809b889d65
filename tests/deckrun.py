"""Run a bench deck in ngspice on a behavioural stand-in for its cell."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NETLISTED = ROOT / "build" / "benches"


def deck_path(deck_name):
    """The hand deck benches/NAME, or the deck that make benches netlisted from the testbench xschem/tb_NAME.sch."""
    if (ROOT / "xschem" / f"tb_{Path(deck_name).stem}.sch").is_file():
        path = NETLISTED / deck_name
        assert path.is_file(), f"{path} is missing: run make benches"
        return path
    return ROOT / "benches" / deck_name


def inline(text, depth=0):
    """TEXT with each line .include $ROOT/PATH replaced by that file, and its own such lines in turn, as signoff
    writes a run's deck."""
    assert depth < 8, "included files include each other"

    def body(match):
        path = ROOT / match.group(1)
        assert path.is_file(), f"included file {path} is missing"
        return inline(path.read_text().rstrip("\n"), depth + 1)
    return re.sub(r"(?im)^[ \t]*\.include\s+\$ROOT/(\S+)\s*$", body, text)


def run_deck(tmp_path, deck_name, fixture, vdd=5.0, temp=None, edits=(), **params):
    deck = inline(deck_path(deck_name).read_text()).replace("{vdd}", str(vdd))
    # each edit replaces one line of the inlined deck
    for old, new in edits:
        deck, count = re.subn(rf"(?m)^[ \t]*{re.escape(old)}[ \t]*$", new, deck)
        assert count == 1, f"{old!r} is not a single line of {deck_name}"
    netlist = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", deck)
    assert not re.search(r"(?im)^\.subckt\b", netlist), "bench defines a subcircuit, which clashes with the stand-in"
    own = set(re.findall(r"(?im)^\.param\s+(\w+)\s*=", netlist))
    unknown = set(re.findall(r"\{(\w+)\}", netlist)) - own
    assert "{" not in re.sub(r"\{\w+\}", "", netlist) and not unknown, "bench has a placeholder other than {vdd} and its own .param"

    # fixture and its parameters go in just before .end, with the corner's temperature, 27 C unless given, on a
    # .temp line as signoff writes it
    lines = [f".param {name}={value}" for name, value in params.items()]
    lines.append(f".temp {27 if temp is None else temp}")
    lines.append((CASES / fixture).read_text())
    deck, count = re.subn(r"^\.end\s*$", "\n".join(lines) + "\n.end", deck, flags=re.M | re.I)
    assert count == 1, "bench has no single .end line"
    (tmp_path / "bench.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", output, flags=re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return result.returncode, figures, output
