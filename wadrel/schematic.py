"""xschem schematic of a SPICE subcircuit, its netlisting by xschem, and the check that the two agree."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

XSCHEM_PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem"
KIT_PREFIX = "sky130_fd_pr__"
COLUMNS = 6
PITCH = 320
PORT_X = -320

# SPICE parameter to symbol attribute, all but m and nf required
FET = {"w": "W", "l": "L", "nf": "nf", "m": "mult"}
KIT = {
    "nfet_g5v0d10v5": FET,
    "pfet_g5v0d10v5": FET,
    "cap_mim_m3_1": {"w": "W", "l": "L", "m": "MF"},
    **{f"res_xhigh_po_{size}": {"l": "L", "m": "mult"} for size in ("0p35", "0p69", "1p41", "2p85", "5p73")},
}
OPTIONAL = {"m", "nf"}

TOKEN = re.compile(r"""[^\s=]+=(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S+)|\S+""")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SchematicError(Exception):
    """The SPICE, the schematic or its netlist cannot be used; the message says why."""


@dataclass
class Element:
    name: str
    nets: list
    model: str
    params: dict
    line: int


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)


# SPICE reading

def logical_lines(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(f"{path}: cannot read ({error})")
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SchematicError(f"{path} line {number}: continuation of nothing")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def tokens(text):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", text))


def read_subckt(path, cell):
    lines = logical_lines(path)
    starts = [index for index, (_, text) in enumerate(lines)
              if [word.lower() for word in text.split()[:2]] == [".subckt", cell.lower()]]
    if not starts:
        raise SchematicError(f"{path}: no .subckt {cell}")
    if len(starts) > 1:
        raise SchematicError(f"{path}: .subckt {cell} is defined {len(starts)} times")
    number, header = lines[starts[0]]
    subckt = Subckt(header.split()[1], tokens(header)[2:])
    if any("=" in port or port.lower() == "params:" for port in subckt.ports):
        raise SchematicError(f"{path} line {number}: parameters on .subckt {cell} are not supported")

    names = set()
    for number, text in lines[starts[0] + 1:]:
        where = f"{path} line {number}"
        words = tokens(text)
        head = words[0].lower()
        if head == ".ends":
            return subckt
        if head.startswith("."):
            raise SchematicError(f"{where}: {words[0]} inside .subckt {cell} is not supported")
        if head[0] != "x":
            raise SchematicError(f"{where}: ideal element {words[0]} refused, only kit devices and project cells may be drawn")
        positional = [word for word in words if "=" not in word]
        if len(positional) < 3:
            raise SchematicError(f"{where}: {words[0]} has no nets or no model")
        if head in names:
            raise SchematicError(f"{where}: {words[0]} appears twice")
        names.add(head)
        params = dict(word.split("=", 1) for word in words if "=" in word)
        subckt.elements.append(Element(words[0], positional[1:-1], positional[-1],
                                       {key.lower(): value for key, value in params.items()}, number))
    raise SchematicError(f"{path}: .subckt {cell} has no .ends")


def read_cells(paths):
    """Port lists of every .subckt in the files, keyed by lower-case name."""
    cells = {}
    for path in paths:
        for _, text in logical_lines(path):
            words = tokens(text)
            if words[0].lower() == ".subckt" and len(words) > 1:
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                cells[words[1].lower()] = (words[1], ports)
    return cells


# Symbols

def symbol_pins(path):
    """(name, x, y) of every pin, in the order xschem netlists them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SchematicError(f"{path}: cannot read the symbol ({error})")
    pins = []
    for line in text.splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*?name=(\S+)", line)
        if match:
            x1, y1, x2, y2 = map(float, match.groups()[:4])
            pins.append((match[5], (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def box_pins(ports):
    left = math.ceil(len(ports) / 2)
    return [(port, -80 if index < left else 80, 20 * (index if index < left else index - left) - 10 * (left - 1))
            for index, port in enumerate(ports)]


def header(note):
    return f"v {{xschem version=3.4.7 file_version=1.2\n* {escape(note)}\n}}\nG {{}}"


def escape(text):
    return re.sub(r"([{}\\])", r"\\\1", text)


def box_symbol(ports, kind, format, note, black_box=False):
    pins = box_pins(ports)
    half = max((abs(y) for _, _, y in pins), default=0) + 20
    primitive = "spice_primitive=true\n" if black_box else ""
    lines = [header(note), f'K {{type={kind}\n{primitive}format="{format}"\ntemplate="name=X1"\n}}',
             "V {}", "S {}", "E {}",
             f"P 4 5 -60 {-half} 60 {-half} 60 {half} -60 {half} -60 {-half} {{}}"]
    for pin, x, y in pins:
        inner = 60 if x > 0 else -60
        lines += [f"L 4 {x} {y} {inner} {y} {{}}",
                  f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir=inout}}",
                  f"T {{{pin}}} {inner - 5 if x > 0 else inner + 5} {y - 6} 0 {int(x > 0)} 0.2 0.2 {{}}"]
    lines += [f"T {{@symname}} -60 {-half - 25} 0 0 0.25 0.25 {{}}", f"T {{@name}} -60 {half + 5} 0 0 0.25 0.25 {{}}"]
    return "\n".join(lines) + "\n"


# Schematic writing

def drawing(subckt, cells, path):
    """(element, symbol reference, pins, attributes) of every element, or SchematicError naming its line."""
    drawn = []
    for element in subckt.elements:
        where = f"{path} line {element.line}: {element.name}"
        model = element.model.lower()
        kit = model[len(KIT_PREFIX):] if model.startswith(KIT_PREFIX) else None
        if kit in KIT:
            mapping = KIT[kit]
            unknown = sorted(set(element.params) - set(mapping))
            missing = sorted(set(mapping) - OPTIONAL - set(element.params))
            if unknown or missing:
                raise SchematicError(f"{where}: {element.model} takes {', '.join(mapping)}"
                                     f"{'; unknown ' + ', '.join(unknown) if unknown else ''}"
                                     f"{'; missing ' + ', '.join(missing) if missing else ''}")
            bad = [value for value in element.params.values() if not NUMBER.fullmatch(value.lower())]
            if bad:
                raise SchematicError(f"{where}: value {bad[0]} is not a plain number")
            reference = f"sky130_fd_pr/{kit}.sym"
            pins = symbol_pins(XSCHEM_PDK / reference)
            attributes = {"name": element.name[1:], "model": kit, "spiceprefix": "X", mapping["m"]: "1"}
            attributes.update({mapping[key]: value for key, value in element.params.items()})
        elif model in cells and not model.startswith(KIT_PREFIX):
            if element.params:
                raise SchematicError(f"{where}: project cell {element.model} takes no parameters")
            reference = f"{cells[model][0]}.sym"
            pins = box_pins(cells[model][1])
            attributes = {"name": element.name}
        else:
            raise SchematicError(f"{where}: unknown model or subcircuit {element.model}")
        if len(pins) != len(element.nets):
            raise SchematicError(f"{where}: {len(element.nets)} nets for the {len(pins)} pins of {element.model}")
        drawn.append((element, reference, pins, attributes))
    return drawn


def write_schematic(spice, cell, out_dir, cell_files=()):
    """Write OUT_DIR/CELL.sch, CELL.sym and a symbol per project cell used; return the schematic path."""
    subckt = read_subckt(spice, cell)
    cells = read_cells(cell_files)
    drawn = drawing(subckt, cells, spice)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    note = f"Generated by python3 -m wadrel.schematic from {spice}, .subckt {subckt.name}"

    lines = [header(note), "K {}", "V {}", "S {}", "E {}", f"T {{{escape(note)}}} {PORT_X} -160 0 0 0.4 0.4 {{}}"]
    for index, port in enumerate(subckt.ports):
        lines.append(f"C {{iopin.sym}} {PORT_X} {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")

    # Instances on a grid, rows aligned at their tops
    labels = 0
    row_top = row_height = 0
    for index, (element, reference, pins, attributes) in enumerate(drawn):
        if index and index % COLUMNS == 0:
            row_top += row_height + 120
            row_height = 0
        top = min(y for _, _, y in pins) - 20
        row_height = max(row_height, max(y for _, _, y in pins) + 20 - top)
        x, y = index % COLUMNS * PITCH, row_top - top
        properties = " ".join(f"{key}={value}" for key, value in attributes.items())
        lines.append(f"C {{{reference}}} {x:g} {y:g} 0 0 {{{properties}}}")
        for (_, pin_x, pin_y), net in zip(pins, element.nets):
            labels += 1
            lines.append(f"C {{lab_pin.sym}} {x + pin_x:g} {y + pin_y:g} 0 {int(pin_x >= 0)} {{name=l{labels} lab={net}}}")
    schematic = out_dir / f"{subckt.name}.sch"
    schematic.write_text("\n".join(lines) + "\n")

    # Every run brings the cell's own netlist (signoff's library, the loop bench's cut netlist), so a
    # testbench netlists the symbol as a black box and never writes a second .subckt of it
    (out_dir / f"{subckt.name}.sym").write_text(box_symbol(subckt.ports, "subcircuit", "@name @pinlist @symname", note,
                                                           black_box=True))
    for model in sorted({reference for _, reference, _, _ in drawn if not reference.startswith("sky130_fd_pr/")}):
        name, ports = cells[model[:-4].lower()]
        (out_dir / model).write_text(box_symbol(ports, "primitive", f"@name @pinlist {name}", note))
    return schematic


# Netlisting and comparison

def netlist(schematic, out, bench=False):
    """Netlist SCH into OUT with xschem in batch mode, as a subcircuit or, with bench, as a testbench deck."""
    schematic, out = Path(schematic).resolve(), Path(out).resolve()
    out.unlink(missing_ok=True)
    if not schematic.is_file():
        raise SchematicError(f"{schematic}: no such schematic")
    out.parent.mkdir(parents=True, exist_ok=True)

    # The PDK rc opens a TCP port for bespice, and xschem finds symbols only on its library path
    settings = (f"set top_is_subckt {int(not bench)}; set bespice_listen_port {{}}; "
                f"append XSCHEM_LIBRARY_PATH {{:{schematic.parent}}}")
    command = ["xschem", "--netlist", "--spice", "--quit", "--no_x", "--no_readline",
               "--rcfile", str(XSCHEM_PDK / "xschemrc"), "--tcl", settings,
               "--netlist_path", str(out.parent), "--netlist_filename", out.name, str(schematic)]
    try:
        run = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SchematicError(f"xschem did not run: {error}")

    # xschem exits 0 with a missing symbol, which leaves only a comment in the netlist, and with a
    # garbled file, which it skips or cuts short
    text = out.read_text() if out.is_file() else ""
    problems = [line for line in run.stderr.splitlines()
                if re.search(r"not found|unable|error|malformed|skip record", line, re.I)]
    problems += [line for line in text.splitlines() if "IS MISSING" in line]
    try:
        if run.returncode or not text or problems:
            raise SchematicError(f"xschem failed on {schematic} (exit {run.returncode}): "
                                 + ("; ".join(dict.fromkeys(problems)) or "no netlist written"))
        if bench:
            check_deck(out)
    except SchematicError:
        # A netlist left behind would be run by whatever reads the build folder next
        out.unlink(missing_ok=True)
        raise
    return out


def check_deck(path):
    """Raise SchematicError unless PATH is a testbench deck that ngspice and signoff can take.

    xschem's first line serves as the title. The rest must hold elements, one .end at its end and no
    .subckt, because the regulator and its cells come with each run and a second definition would clash.
    """
    lines = [line.strip() for line in Path(path).read_text().splitlines()[1:]]
    body = [line for line in lines if line and not line.startswith("*")]
    if not body or body[-1].lower() != ".end" or [line.lower() for line in body].count(".end") != 1:
        raise SchematicError(f"{path}: no single .end at the end of the deck")
    if not [line for line in body if not line.startswith(".")]:
        raise SchematicError(f"{path}: the deck holds no element")
    for line in body:
        if line.lower().startswith(".subckt"):
            raise SchematicError(f"{path}: the deck defines {' '.join(line.split()[:2])}; "
                                 "a testbench's cells must be black boxes (spice_primitive=true on the symbol)")
        if line.count("{") != line.count("}"):
            raise SchematicError(f"{path}: unbalanced braces in {line}")


def value(text):
    match = NUMBER.fullmatch(text.lower())
    return float(match[1]) * SCALE.get(match[2], 1) if match else text.lower()


def same(first, second):
    first, second = value(first), value(second)
    if isinstance(first, float) and isinstance(second, float):
        return math.isclose(first, second, rel_tol=1e-9)
    return first == second


def compare(source, drawn):
    """Raise SchematicError listing every difference between two Subckts.

    Names of nets and ports must match exactly, element names and models in any case. Parameters of
    drawn that source does not give (nf, ad, as and the like) are ignored, but m and mult never are.
    """
    differences = []
    if source.ports != drawn.ports:
        differences.append(f"ports {' '.join(source.ports)} against {' '.join(drawn.ports)}")

    def key(element):
        return element.name.lower()[1:]

    theirs = {key(element): element for element in drawn.elements}
    for element in source.elements:
        other = theirs.pop(key(element), None)
        if other is None:
            differences.append(f"{element.name} is missing")
            continue
        if element.model.lower() != other.model.lower():
            differences.append(f"{element.name}: model {element.model} against {other.model}")
        if element.nets != other.nets:
            differences.append(f"{element.name}: nets {' '.join(element.nets)} against {' '.join(other.nets)}")
        for name, given in element.params.items():
            if name != "m" and not same(given, other.params.get(name, "")):
                differences.append(f"{element.name}: {name}={given} against {other.params.get(name, 'none')}")
        multiplier = element.params.get("m", "1")
        for name in ("m", "mult"):
            if (name == "m" or name in other.params) and not same(multiplier, other.params.get(name, "1")):
                differences.append(f"{element.name}: m={multiplier} against {name}={other.params.get(name, '1')}")
    differences += [f"{element.name} is extra" for element in theirs.values()]
    if differences:
        raise SchematicError(f".subckt {source.name} differs: " + "; ".join(differences))


# Command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["netlist"]:
            parser = argparse.ArgumentParser(prog="python3 -m wadrel.schematic netlist",
                                             description="Netlist an xschem schematic as a subcircuit or a testbench.")
            parser.add_argument("schematic")
            parser.add_argument("out", help="netlist to write")
            parser.add_argument("--against", metavar="SPICE", help="compare with the .subckt of the same name here")
            parser.add_argument("--bench", action="store_true",
                                help="netlist a top-level testbench into a deck, its cells left as black boxes")
            args = parser.parse_args(argv[1:])
            if args.bench and args.against:
                parser.error("--against compares a subcircuit, and --bench writes none")
            out = netlist(args.schematic, args.out, bench=args.bench)
            if args.bench:
                print(f"{out}: netlisted from {args.schematic}")
            elif args.against:
                cell = Path(args.schematic).stem
                compare(read_subckt(args.against, cell), read_subckt(out, cell))
                print(f"{out}: matches .subckt {cell} of {args.against}")
        else:
            parser = argparse.ArgumentParser(prog="python3 -m wadrel.schematic",
                                             description="Draw a SPICE subcircuit as an xschem schematic and symbol.")
            parser.add_argument("spice")
            parser.add_argument("cell")
            parser.add_argument("out_dir")
            parser.add_argument("--cells", nargs="+", default=[], metavar="FILE",
                                help="SPICE files with the project cells' .subckt lines")
            args = parser.parse_args(argv)
            print(f"wrote {write_schematic(args.spice, args.cell, args.out_dir, args.cells)}")
    except SchematicError as error:
        sys.exit(f"schematic: {error}")


if __name__ == "__main__":
    main()
