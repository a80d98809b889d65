"""Whether ngspice applies the kit's temperature coefficients to res_xhigh_po."""

import argparse
import ast
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from wadrel import ngspice

DECK = Path(__file__).resolve().parents[1] / "benches" / "xhigh_po_tc.sp"
FIGURES = {"r_m40_ohm": -40.0, "r_27_ohm": 27.0, "r_125_ohm": 125.0}

# Allowed error of a ratio, as a share of the expected change from 27 C. The head (at most 0.2 % of
# the unit) moves the ratio by 0.2 % of the change, and a dropped tc2 would move it by 11 % at -40 C.
TOLERANCE = 0.02
FLAT = 1e-3
NOMINAL = 27.0


@dataclass(frozen=True)
class Library:
    model: str
    subcircuit: str
    parameters: tuple = ()


# Where the body of sky130_fd_pr__res_xhigh_po_0p35 is written, relative to libs.tech/NAME
LIBRARIES = {
    "combined": Library("continuous/models_resistors.spice", "sky130_fd_pr__res_xhigh_po",
                        ("continuous/parameters_res_nom.spice",)),
    "ngspice": Library("../../libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po__base.model.spice",
                       "sky130_fd_pr__res_xhigh_po__base"),
}


@dataclass(frozen=True)
class Coefficients:
    tc1: float
    tc2: float
    tnom: float = NOMINAL

    def ratio(self, temperature):
        """R(temperature) / R(27 C)."""
        def factor(celsius):
            step = celsius - self.tnom
            return 1 + self.tc1 * step + self.tc2 * step * step
        return factor(temperature) / factor(NOMINAL)


# Model text

def cards(text):
    """SPICE cards with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("model text starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subcircuit(text, name):
    body = None
    for card in cards(text):
        words = card.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            body = []
        elif body is not None and words[0] == ".ends":
            return body
        elif body is not None:
            body.append(card)
    raise ValueError(f"no subcircuit {name} in the model text")


ASSIGNMENT = re.compile(r"(?<![\w.])(\w+)\s*=\s*(\{[^}]*\}|[^\s{}=]+)")


def parameters(text, section=None):
    """The .param assignments of a file, or of one .lib section of it, as text."""
    if section is not None:
        found = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.S | re.M | re.I)
        if not found:
            raise ValueError(f"no .lib section {section}")
        text = found[1]

    # Only the braced value is taken. A Monte Carlo term may trail it, and is zero outside Monte Carlo.
    names = {}
    for card in cards(text):
        if card.lower().startswith(".param"):
            names.update((name.lower(), value) for name, value in ASSIGNMENT.findall(card[6:]))
    return names


def evaluate(text, names, seen=()):
    """A number, or a braced expression of numbers, parameters, + - * / and parentheses."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        tree = ast.parse(text.strip(), mode="eval").body
    except SyntaxError:
        raise ValueError(f"'{text}' is not a number or a plain expression") from None

    def walk(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name not in names or name in seen:
                raise ValueError(f"'{text}' uses {node.id}, which has no value")
            return evaluate(names[name], names, seen + (name,))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -walk(node.operand) if isinstance(node.op, ast.USub) else walk(node.operand)
        if isinstance(node, ast.BinOp):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if isinstance(node.op, ast.Div) and right:
                return left / right
        raise ValueError(f"'{text}' is not a number or a plain expression")

    value = walk(tree)
    if not math.isfinite(value):
        raise ValueError(f"'{text}' is not a finite number")
    return value


def coefficients(text, name, names=None):
    """tc1, tc2 and tnom of the resistor rbody in subcircuit NAME, from its own card or its .model card."""
    body = subcircuit(text, name)
    resistors = [card for card in body if card.split()[0].lower() == "rbody"]
    if len(resistors) != 1:
        raise ValueError(f"{name} has {len(resistors)} resistors named rbody")
    card = resistors[0]

    # The fourth word names a model unless it is the value itself
    words = re.sub(r"\s*=\s*", "=", re.sub(r"\{[^}]*\}", "{}", card)).split()
    given = {}
    if len(words) > 3 and "=" not in words[3] and re.fullmatch(r"[A-Za-z_]\w*", words[3]):
        models = [model for model in body if model.lower().split()[:2] == [".model", words[3].lower()]]
        if len(models) != 1:
            raise ValueError(f"rbody of {name} uses model {words[3]}, which {name} does not define once")
        given.update((key.lower(), value) for key, value in ASSIGNMENT.findall(models[0]))
    given.update((key.lower(), value) for key, value in ASSIGNMENT.findall(card))

    for key in ("tc1", "tc2"):
        if key not in given:
            raise ValueError(f"rbody of {name} has no {key}")
    names = names or {}
    tnom = evaluate(given["tnom"], names) if "tnom" in given else NOMINAL
    return Coefficients(evaluate(given["tc1"], names), evaluate(given["tc2"], names), tnom)


def kit_coefficients(library, pdk_root):
    if library not in LIBRARIES:
        raise ValueError(f"no library {library}; known: {', '.join(sorted(LIBRARIES))}")
    where, folder = LIBRARIES[library], Path(pdk_root, "sky130A", "libs.tech", library)
    names = parameters((folder / "sky130.lib.spice").read_text(), "tt")
    for path in where.parameters:
        names.update(parameters((folder / path).read_text()))
    return coefficients((folder / where.model).read_text(), where.subcircuit, names)


# Simulation

def figures(output):
    return dict(re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", output, flags=re.M))


def simulate(library, pdk_root, folder):
    """The deck's printed figures, as text."""
    deck = DECK.read_text().replace("{PDK_ROOT}", str(pdk_root)).replace("{LIBRARY}", library)
    if "{" in deck:
        raise ValueError(f"{DECK.name} has a placeholder other than PDK_ROOT and LIBRARY")
    folder = Path(folder)
    (folder / DECK.name).write_text(deck)

    output, code = ngspice.run(folder, DECK.name, 600, "xhigh_po_tc.log")
    if code != 0:
        raise RuntimeError(f"ngspice stopped with code {code}:\n{output[-2000:]}")
    return figures(output)


# Comparison

def compare(resistances, expected, tolerance=TOLERANCE):
    """Figures and failures of the three resistances against the coefficients."""
    ohms = {}
    for name in FIGURES:
        if name not in resistances:
            raise ValueError(f"no figure {name}")
        try:
            ohms[name] = float(resistances[name])
        except (TypeError, ValueError):
            raise ValueError(f"{name} = {resistances[name]!r} is not a number") from None
        if not math.isfinite(ohms[name]) or ohms[name] <= 0:
            raise ValueError(f"{name} = {resistances[name]!r} is not a resistance")

    result = {"tc1_per_k": expected.tc1, "tc2_per_k2": expected.tc2, "tnom_c": expected.tnom, **ohms}
    spread = max(ohms.values()) / min(ohms.values()) - 1
    result["spread_pct"] = 100 * spread
    failures = []
    flat = spread <= FLAT
    if flat:
        failures.append(f"res_xhigh_po is flat with temperature: -40, 27 and 125 C lie within {100 * spread:.3g} % "
                        f"where tc1 = {expected.tc1:g} and tc2 = {expected.tc2:g} ask for "
                        f"{100 * (expected.ratio(125) - 1):+.1f} % at 125 C")

    for name in ("r_m40_ohm", "r_125_ohm"):
        label, temperature = name[2:-4], FIGURES[name]
        ratio, wanted = ohms[name] / ohms["r_27_ohm"], expected.ratio(temperature)
        result[f"ratio_{label}"], result[f"ratio_{label}_expected"] = ratio, wanted
        if not flat and abs(ratio - wanted) > tolerance * abs(wanted - 1):
            failures.append(f"R({temperature:g} C) / R(27 C) is {ratio:.5f} where the coefficients give {wanted:.5f}, "
                            f"{abs(ratio - wanted) / abs(wanted - 1) * 100:.1f} % of the change against {100 * tolerance:g} %")
    return result, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wadrel.tc", description=__doc__)
    parser.add_argument("--library", default="combined", choices=sorted(LIBRARIES),
                        help="model library under libs.tech (sign-off loads combined)")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise ValueError("PDK_ROOT is not set")
        expected = kit_coefficients(args.library, pdk_root)
        with tempfile.TemporaryDirectory() as folder:
            resistances = simulate(args.library, pdk_root, folder)
        result, failures = compare(resistances, expected)
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"xhigh_po_tc: the check cannot run: {error}", file=sys.stderr)
        return 2

    print(f"library = {args.library}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"xhigh_po_tc: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
