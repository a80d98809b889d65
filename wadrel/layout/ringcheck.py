"""Stand-in for LVS on the guard-ring-alone cells: one port, no device, one piece."""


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
JOINED = "RINGCHECK-JOINED"
LEFT = "RINGCHECK-LEFT"
EXTRACTED = "extracted.spice"
FLAT = "ringcheck_flat"

# Erased before the port's net is traced. Magic connects every tap to its well,
# which would join the two halves of a cut ring through the n-well or the p-well.
WELLS = "nwell,pwell,dnwell,isosub"
MAGIC_TYPE = re.compile(r"[A-Za-z0-9_]+")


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


def check_pieces(output, net):
    """Raise RingCheckError unless Magic's JOINED and LEFT lines show the port's net holding all the paint.

    JOINED lists the paint types of the net selected from the port, LEFT those
    still there once that net is deleted.
    """
    found = {JOINED: [], LEFT: []}
    for line in output.splitlines():
        words = line.split()
        if words and words[0] in found:
            found[words[0]].append(words[1:])
    for marker, lines in found.items():
        if len(lines) != 1:
            raise RingCheckError(f"magic printed {len(lines)} {marker} lines, expected one")
        for word in lines[0]:
            if not MAGIC_TYPE.fullmatch(word):
                raise RingCheckError(f"cannot read magic's {marker} line: {word!r} is not a layer")
    joined, left = found[JOINED][0], found[LEFT][0]
    if not joined:
        raise RingCheckError(f"port {net} sits on no paint")
    if left:
        raise RingCheckError(f"the ring is in more than one piece: paint on {' '.join(left)} is not connected to "
                             f"port {net} (joins through a well or the substrate do not count)")


def extract(gds, cell, net, workdir):
    """Extract cell from gds with Magic in workdir and trace the port's net.

    Returns the SPICE text and Magic's output, which holds the JOINED and LEFT lines.
    """
    script = "\n".join([
        "crashbackups stop",
        "drc off",
        "snap internal",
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
        "",
        "        # flat copy without wells",
        f"        if {{[lsearch -exact [cellname list allcells] {FLAT}] >= 0}} {{",
        f"            error \"the GDS already holds a cell {FLAT}\"",
        "        }",
        f"        flatten {FLAT}",
        f"        load {FLAT}",
        "        select top cell",
        "        set whole [box values]",
        f"        erase {WELLS}",
        "",
        "        # port's net, then what is left",
        f"        findlabel {_braced(net, 'net')}",
        "        select area",
        "        set layer {}",
        "        foreach label [lindex [what -list] 1] {",
        f"            if {{[lindex $label 0] eq {_braced(net, 'net')}}} {{ set layer [lindex $label 1] }}",
        "        }",
        "        select clear",
        "        if {$layer ne {}} { select net $layer }",
        f"        puts \"{JOINED} [lindex [what -list] 0]\"",
        "        delete",
        "        box values {*}$whole",
        "        select area",
        f"        puts \"{LEFT} [lindex [what -list] 0]\"",
        "        select clear",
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
    return spice.read_text(errors="replace"), output


def check(gds, cell, net, workdir=None):
    """Raise RingCheckError unless cell in gds extracts to one port net and no device, in one piece.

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
        text, output = extract(gds, cell, net, folder)
    check_netlist(text, cell, net)
    check_pieces(output, net)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wadrel.layout.ringcheck",
                                     description="Check that a guard-ring-alone cell extracts to one port and no device, in one piece.")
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
