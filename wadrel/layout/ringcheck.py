"""Stand-in for LVS on the guard-ring-alone cells: one port, no device."""


import argparse
import re
import sys
import tempfile
from pathlib import Path

from wadrel.layout.magic import magicrc, run_magic

# Names that are safe inside a braced Tcl word and a SPICE line
NAME = re.compile(r"[A-Za-z0-9_.$<>\[\]:/-]+")
NO_CELL = "RINGCHECK-NO-CELL"
SCRIPT_ERROR = "RINGCHECK-ERROR"
EXTRACTED = "extracted.spice"


class RingCheckError(Exception):
    """The ring fails the check; the message says why."""


def parse_netlist(text):
    """Subcircuits of a SPICE text as {name: (ports, element lines)}.

    Raises RingCheckError on text this parser cannot follow: a continuation
    with nothing before it, a .subckt without a name, a subcircuit opened
    inside another or never closed, a .ends with none open, an element line
    outside every subcircuit, or a line that does not start like SPICE.
    """
    if "\x00" in text:
        raise RingCheckError("cannot parse the extracted netlist: it holds NUL bytes")
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RingCheckError(f"cannot parse the extracted netlist: line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))

    subcircuits = {}
    current = None
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise RingCheckError(f"cannot parse the extracted netlist: line {number} opens a subcircuit inside {current}")
            if len(words) < 2:
                raise RingCheckError(f"cannot parse the extracted netlist: line {number} is a .subckt without a name")
            current = words[1]
            if current in subcircuits:
                raise RingCheckError(f"cannot parse the extracted netlist: subcircuit {current} is defined twice")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            subcircuits[current] = (ports, [])
        elif head == ".ends":
            if current is None:
                raise RingCheckError(f"cannot parse the extracted netlist: line {number} ends no subcircuit")
            if len(words) > 1 and words[1] != current:
                raise RingCheckError(f"cannot parse the extracted netlist: line {number} ends {words[1]} inside {current}")
            current = None
        elif head.startswith("."):
            if current is not None:
                raise RingCheckError(f"cannot parse the extracted netlist: line {number} has {words[0]} inside {current}")
        elif head[0].isalpha():
            if current is None:
                raise RingCheckError(f"cannot parse the extracted netlist: line {number} is an element outside every subcircuit")
            subcircuits[current][1].append(line)
        else:
            raise RingCheckError(f"cannot parse the extracted netlist: line {number} starts with {line[:20]!r}")
    if current is not None:
        raise RingCheckError(f"cannot parse the extracted netlist: subcircuit {current} is never closed")
    return subcircuits


def check_netlist(text, cell, net):
    """Raise RingCheckError unless text holds subcircuit cell with the one port net and no device."""
    subcircuits = parse_netlist(text)
    if cell not in subcircuits:
        found = ", ".join(sorted(subcircuits)) or "none"
        raise RingCheckError(f"no subcircuit {cell} in the extracted netlist (found {found})")
    ports, elements = subcircuits[cell]
    if not ports:
        raise RingCheckError(f"{cell} has no port, expected {net}")
    if len(ports) > 1:
        raise RingCheckError(f"{cell} has {len(ports)} ports {' '.join(ports)}, expected only {net}")
    if ports[0] != net:
        raise RingCheckError(f"{cell} has port {ports[0]}, expected {net}")
    if elements:
        more = f" and {len(elements) - 1} more" if len(elements) > 1 else ""
        raise RingCheckError(f"{cell} holds a device: {elements[0]}{more}")


def _braced(value, what):
    if not value or any(c in value for c in "{}\\\n\r\""):
        raise RingCheckError(f"{what} {value!r} cannot be passed to Magic")
    return "{" + value + "}"


def extract(gds, cell, workdir):
    """Extract cell from gds with Magic in workdir; return the SPICE text."""
    script = "\n".join([
        "crashbackups stop",
        "drc off",
        "if {[catch {",
        f"    gds read {_braced(str(gds), 'GDS path')}",
        f"    if {{[lsearch -exact [cellname list allcells] {_braced(cell, 'cell')}] < 0}} {{",
        f"        puts {NO_CELL}",
        "    } else {",
        f"        load {_braced(cell, 'cell')}",
        "        select top cell",
        "        extract all",
        "        ext2spice lvs",
        "        ext2spice hierarchy off",
        "        ext2spice subcircuit top on",
        "        ext2spice cthresh infinite",
        f"        ext2spice -o {EXTRACTED}",
        "    }",
        "} problem]} {",
        f"    puts \"{SCRIPT_ERROR} $problem\"",
        "}",
        "exit 0",
    ]) + "\n"
    try:
        output = run_magic(script, workdir)
    except RuntimeError as error:
        raise RingCheckError(f"magic failed: {str(error).splitlines()[0]}") from None
    for line in output.splitlines():
        if line.startswith(SCRIPT_ERROR):
            raise RingCheckError(f"magic stopped: {line[len(SCRIPT_ERROR):].strip()}")
    if NO_CELL in output.split():
        raise RingCheckError(f"no cell {cell} in {gds}")
    spice = Path(workdir) / EXTRACTED
    if not spice.is_file():
        raise RingCheckError(f"magic wrote no extracted netlist for {cell}")
    return spice.read_text(errors="replace")


def check(gds, cell, net, workdir=None):
    """Raise RingCheckError unless cell in gds extracts to one port net and no device.

    Magic runs in a fresh temporary folder under workdir, by default the GDS's folder.
    """
    gds = Path(gds)
    if not NAME.fullmatch(cell):
        raise RingCheckError(f"cell name {cell!r} is not a plain name")
    if not NAME.fullmatch(net):
        raise RingCheckError(f"net name {net!r} is not a plain name")
    if not gds.is_file():
        raise RingCheckError(f"no GDS file {gds}")
    if gds.stat().st_size == 0:
        raise RingCheckError(f"GDS file {gds} is empty")
    gds = gds.resolve()
    magicrc()  # a missing PDK is reported before any folder is made
    parent = Path(workdir) if workdir is not None else gds.parent
    with tempfile.TemporaryDirectory(prefix=".ringcheck-", dir=parent) as folder:
        text = extract(gds, cell, folder)
    check_netlist(text, cell, net)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wadrel.layout.ringcheck",
                                     description="Check that a guard-ring-alone cell extracts to one port and no device.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="cell to check")
    parser.add_argument("net", help="the ring's one port")
    args = parser.parse_args(argv)
    try:
        check(args.gds, args.cell, args.net)
    except (RingCheckError, RuntimeError, OSError) as error:
        reason = " ".join(str(error).split())
        print(f"ring {args.cell} {args.net}: FAIL {reason}")
        return 1
    print(f"ring {args.cell} {args.net}: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
