"""Loop bench of the regulator: a Newton operating point, then double-injection probes at three cuts.

Signoff runs it once for each corner, sample and combination of the phase-margin row, with the
kit header and the netlist of the cells in $SIGNOFF_HEADER and $SIGNOFF_NETLIST. It cuts the net
from the gate driver to the pass array's gates, which breaks the main loop and the lift loop
together, and prints the worse margin of trim codes 0 and 7. The cut at VSNS, which leaves the
lift loop closed, and the lift loop's own gain are printed beside it and judged by no row.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from wadrel import margin, ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "loop.sp"
CELL = "ldo"
CODES = (0, 7)
SWEEP = "ac dec 20 10m 100meg"
TIMEOUT = 600

# The AC runs need a DC solution. Gmin and source stepping end in one, but ngspice's last fallback,
# a transient, does not, so a log that mentions it fails the run.
FALLBACKS = re.compile(r"transient op", re.I)
# Vout window of the specification: a DC solution outside it is not the regulating one
VOUT_WINDOW = (3.234, 3.366)
VOIDING = re.compile(r"^\s*(error|fatal)\b|failed\s*$|no such vector|singular matrix|could not find", re.I | re.M)
# The fast runs find their no-load points by ngspice's own op, which may warn of a singular matrix and step
# gmin on the way; the checks of the points they reach judge them instead
FAST_VOIDING = re.compile(r"^\s*(error|fatal)\b|^(?!.*gmin stepping failed).*failed\s*$|no such vector|could not find",
                          re.I | re.M)


class LoopError(Exception):
    pass


@dataclass(frozen=True)
class Cut:
    """A probe on net NET of CELL; the instances listed move to the forward net NET_cut.

    In a flat extracted CELL, where none of the instances is found, the gates of the kit's PMOS
    devices whose gate alone lies on NET move instead, and exactly DEVICES of them must be found.
    """
    name: str
    net: str
    instances: tuple
    devices: int
    about: str

    @property
    def forward(self):
        return f"{self.net}_cut"


# Pass array with its sense unit on the forward side; the driver, its diode unit and the current
# limit stay on the return side. The lift filter's output PMOS XPM2 is cut at its gate.
# In the extracted netlist mirror_p191 is 382 pass devices and 2 sense devices of w=5 (two to a unit),
# and XPM2 one device.
GATE = Cut("gate", "gate", ("Xpass",), 384, "the 191 pass units and the sense unit of mirror_p191, two w=5 devices each")
LIFT = Cut("lift", "pmf", ("XPM2",), 1, "the lift filter's output PMOS XPM2")

PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def on_net(node, net):
    """True for the node NET itself and for the pieces NET__label<n>xt<k> and NET__label<n>xn<k> of it."""
    return node == net or re.fullmatch(rf"{re.escape(net)}__label\d+x[tn]\d+", node) is not None


def device_terminals(line):
    """Name, terminals and model of a device line X..., or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    plain = next((k for k, word in enumerate(words) if "=" in word or "'" in word), len(words))
    if plain < 3:
        return None
    return words[0], words[1:plain - 1], words[plain - 1]


def move_gates(lines, cut, cell):
    """Move the gates of CUT's devices in the flat cell body LINES to the forward net; returns the names moved.

    A device counts when it is a kit PMOS whose gate lies on the net and whose drain, source and
    body do not, which leaves the diode unit XDIO, XLIM and XRB (drains on gate) on the return side.
    Only the gate terminals move, so the pieces of the net keep their Rw and Cw on the return side.
    """
    moved = []
    for k, line in enumerate(lines):
        device = device_terminals(line)
        if device is None:
            continue
        name, terminals, model = device
        if model != PFET or len(terminals) != 4:
            continue
        drain, gate, source, body = terminals
        if on_net(gate, cut.net) and not any(on_net(node, cut.net) for node in (drain, source, body)):
            words = line.split()
            words[2] = cut.forward
            lines[k] = " ".join(words)
            moved.append(name)
    expected = f"expected {cut.devices}, {cut.about}"
    if not moved:
        raise LoopError(f"{cut.name} cut: no instance {' or '.join(cut.instances)} in {cell}, and no {PFET} "
                        f"with its gate alone on net {cut.net}; {expected}")
    if len(moved) != cut.devices:
        raise LoopError(f"{cut.name} cut: {len(moved)} devices {PFET} with their gate alone on net {cut.net} "
                        f"in {cell}, {expected}")
    if not any(cut.net in line.split()[1:] for line in lines):
        raise LoopError(f"{cut.name} cut: {cell} has no node named {cut.net} for the probe, only pieces of the net")
    return moved


def cut_netlist(text, cuts, cell=CELL):
    """TEXT with each cut's instances moved to their own net inside CELL, and both probe sources added.

    Fails when the cell, an instance or the net on an instance is missing, so that a renamed
    schematic cannot leave a loop closed without a word. A cut whose instances are all missing is
    taken as a flat extracted cell and moved device by device (move_gates).
    """
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(starts) != 1:
        raise LoopError(f"the netlist holds {len(starts)} definitions of subcircuit {cell}, expected one")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise LoopError(f"subcircuit {cell} is never closed")
    if any(lines[k].lstrip().startswith("+") for k in range(start + 1, end)):
        raise LoopError(f"subcircuit {cell} has continuation lines, which the cut does not follow")

    probes = []
    for cut in cuts:
        present = [k for k in range(start + 1, end) if lines[k].split()[:1] and lines[k].split()[0] in cut.instances]
        if not present:
            body = lines[start + 1:end]
            move_gates(body, cut, cell)
            lines[start + 1:end] = body
        else:
            for instance in cut.instances:
                found = [k for k in range(start + 1, end) if lines[k].split()[:1] == [instance]]
                if len(found) != 1:
                    raise LoopError(f"{cut.name} cut: {len(found)} instances {instance} in {cell}, expected one")
                words = lines[found[0]].split()
                nodes = [k for k, word in enumerate(words[1:], 1) if word == cut.net]
                if not nodes:
                    raise LoopError(f"{cut.name} cut: instance {instance} is not on net {cut.net}")
                for k in nodes:
                    words[k] = cut.forward
                lines[found[0]] = " ".join(words)
        probes += [f"Vprobe_{cut.name} {cut.forward} {cut.net} 0 ac 0", f"Iprobe_{cut.name} 0 {cut.net} 0 ac 0"]
    lines[end:end] = probes
    return "\n".join(lines) + "\n"


def bench_text(header, netlist, code, deck=DECK):
    """The bench deck with the corner's header, the cut netlist and the trim code; .end is left to the caller."""
    text = Path(deck).read_text()
    body = re.sub(r"(?im)^\.end\s*$", "", text).rstrip("\n")
    title, rest = body.split("\n", 1)
    bits = "\n".join(f".param bit{k}={(code >> k) & 1}" for k in range(3))
    return f"{title}\n.include {header}\n.include {netlist}\n{bits}\n{rest}\n"


def probe_vectors(cut):
    """Return-side voltage, forward-side voltage and probe current of a cut, as ngspice names them."""
    if cut == "vsns":
        return "v(vout)", "v(vsns)", "i(vprobe_vsns)"
    return f"v(xdut.{cut.net})", f"v(xdut.{cut.forward})", f"i(v.xdut.vprobe_{cut.name})"


def source(cut, kind):
    return f"@{kind}probe_vsns[acmag]" if cut == "vsns" else f"@{kind}.xdut.{kind}probe_{cut.name}[acmag]"


CUTS = {"gate": GATE, "vsns": "vsns", "lift": LIFT}


# First steps of the transient operating point, tried in turn: 200 us, whose 50 ms transient has a quarter
# of the points of 50 us steps, then 50 us and 10 us. With 50 us the transient can end on a
# false point that has nodes of the lift filter mega-volts outside the supplies, which the kit's
# res_xhigh_po allows because its body resistance falls below zero at some hundreds of volts a unit.
# A point with any node more than RAIL_MARGIN below GND or above VIN is settled again with the next step.
SETTLE_STEPS = ("200u", "50u", "10u")
RAIL_MARGIN = 1.0


def settle_control(step=SETTLE_STEPS[0]):
    """The benches' transient operating point, every node printed."""
    return f".control\noptran 0 0 0 {step} 50m 0\nop\nprint all\n.endc\n.end\n"


def outside_rails(nodes, margin=RAIL_MARGIN):
    """Names of the nodes more than margin below GND or above VIN, in name order."""
    if "vin" not in nodes:
        raise LoopError("the operating point printed no voltage of vin")
    return sorted(name for name, value in nodes.items() if not -margin <= value <= nodes["vin"] + margin)


# A start-up in long steps can leave the loop held off, the pass array's gate pulled to VIN and VOUT high,
# which no load discharges only slowly. A point whose gate lies less than GATE_MARGIN below VIN is
# settled again with the next step.
GATE_NODE = "xdut.gate"
GATE_MARGIN = 0.1


def held_off(nodes, margin=GATE_MARGIN):
    """Whether the pass array's gate lies less than margin below VIN."""
    if GATE_NODE not in nodes or "vin" not in nodes:
        raise LoopError(f"the operating point printed no voltage of vin or {GATE_NODE}")
    return nodes[GATE_NODE] > nodes["vin"] - margin


def fault(nodes):
    """Where an operating point is not the regulating one (a node outside the supplies, the gate held off), or None."""
    stray = outside_rails(nodes)
    if stray:
        return f"{stray[0]} at {nodes[stray[0]]:.4g} V"
    if held_off(nodes):
        return f"{GATE_NODE} at {nodes[GATE_NODE]:.4g} V, less than {GATE_MARGIN:g} V below VIN"
    return None


def node_voltages(output, point="the settled operating point"):
    """Node voltages that a 'print all' of an operating point printed; branch currents and newton_ figures are left out."""
    found = {}
    for name, value in re.findall(r"^\s*([^\s=#]+)\s*=\s*(\S+)\s*$", output, re.M):
        if name.startswith(("@", "temper", "newton_")) or name.endswith("#branch"):
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise LoopError(f"{point} prints {name} = {value}, which is not a number") from None
    if "vout" not in found or not any(name.startswith("xdut.") for name in found):
        raise LoopError(f"{point} printed no voltage of vout and the regulator's nodes")
    return found


# Good runs move no node more than 0.14 V (the lift filter's pm at no load on the schematic), half this bound
NEWTON_MOVE = 0.3


def largest_move(settled, newton, run):
    """Name, settled value and Newton value of the node that moved most; both points must hold the same nodes."""
    missing = sorted(set(settled) - set(newton))
    if missing:
        raise LoopError(f"{run}: the Newton operating point printed no voltage of {missing[0]}")
    extra = sorted(set(newton) - set(settled))
    if extra:
        raise LoopError(f"{run}: the Newton operating point printed {extra[0]}, a node the settled point lacks")
    name = max(sorted(settled), key=lambda name: abs(newton[name] - settled[name]))
    return name, settled[name], newton[name]


def probe_control(nodes, extra=(), cuts=tuple(CUTS)):
    """Nodesets from the settled point, a Newton operating point, and two AC runs for each cut named in CUTS.

    Vectors named in EXTRA are also written from each cut's voltage run, to NAME_extra.dat.
    """
    lines = [f".nodeset v({name})={value:.9g}" for name, value in sorted(nodes.items())]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op", "print all", "let newton_vout_v = v(vout)", "let newton_ivin_a = -i(vsupply)",
              "print newton_vout_v newton_ivin_a"]
    lines += sweeps(cuts, SWEEP, "", extra)
    return "\n".join(lines) + "\n.endc\n.end\n"


def sweeps(cuts, sweep, prefix, extra=()):
    """The two AC runs of each cut named in CUTS, each written to PREFIX + NAME_v.dat and _i.dat."""
    lines = []
    for name in cuts:
        cut = CUTS[name]
        ret, forward, current = probe_vectors(cut)
        vectors = f"{ret} {forward} {current}"
        lines += [f"alter {source(cut, 'v')} = 1", sweep, f"wrdata {prefix}{name}_v.dat {vectors}"]
        if extra:
            lines.append(f"wrdata {prefix}{name}_extra.dat {' '.join(extra)}")
        lines += [f"alter {source(cut, 'v')} = 0", f"alter {source(cut, 'i')} = 1", sweep,
                  f"wrdata {prefix}{name}_i.dat {vectors}", f"alter {source(cut, 'i')} = 0"]
    return lines


def checked(output, code, run, voiding=VOIDING):
    """Fail on a non-zero exit or an ngspice error; newton_checked looks for the transient fallback."""
    if code != 0:
        raise LoopError(f"{run}: ngspice exited with {code}")
    bad = voiding.search(output)
    if bad:
        raise LoopError(f"{run}: ngspice says {bad.group(0).strip()!r}")
    return output


def newton_checked(output, run):
    fallback = FALLBACKS.search(output)
    if fallback:
        raise LoopError(f"{run}: no DC solution from the settled nodesets, only a transient "
                        f"(the log mentions {fallback.group(0)!r})")
    return output


def figure(output, name, run):
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.M)
    if len(values) != 1:
        raise LoopError(f"{run}: {len(values)} values of {name} in the log, expected one")
    try:
        return float(values[0])
    except ValueError:
        raise LoopError(f"{run}: {name} = {values[0]} is not a number") from None


# Far below 0 dB the probe's figures carry little. On the schematic a feed-through notch near -140 dB
# turns the phase by 150 deg between two points. On the extracted netlist notches between 32 and 79 MHz,
# at -74 to -84 dB, turn it by up to 162 deg, and above them the gain comes back to a plateau of
# feed-through at up to -56.7 dB, with the phase near 0 deg (page "Regulator schematic", section "Loop
# stability"). Each loop gain is cut after the last point at or above this floor, so every point dropped
# lies below it, and a gain margin found nowhere before the cut is at least the floor, which is 40 dB
# above the gain_margin row's 10 dB.
FLOOR_DB = -50.0


def above_floor(frequencies, ratios, floor_db=FLOOR_DB):
    """The points up to the last one whose gain is at or above floor_db; the rest all lie below it."""
    kept = [k for k, value in enumerate(ratios) if value != 0 and 20 * math.log10(abs(value)) >= floor_db]
    if not kept:
        raise LoopError(f"the loop gain is below {floor_db:g} dB at every frequency")
    last = kept[-1] + 1
    return frequencies[:last], ratios[:last]


def return_ratio(folder, name):
    ret, forward, current = probe_vectors(CUTS[name])
    return margin.loop_gain(Path(folder) / f"{name}_v.dat", Path(folder) / f"{name}_i.dat", ret, forward, current)


@dataclass
class CodeResult:
    code: int
    gate: object
    vsns: object
    lift_db: float
    shift_vout_v: float
    shift_ivin_a: float


def measure(folder, header, netlist, code, deck=DECK, extra=(), cuts=tuple(CUTS)):
    """Settle, find the Newton point, probe; returns a CodeResult for one trim code.

    Only the cuts named in CUTS are probed; the gate cut, which gives the rows, is always among them, and
    a cut left out gives None in its field.
    """
    if "gate" not in cuts or set(cuts) - set(CUTS):
        raise LoopError(f"the cuts {list(cuts)} must hold the gate cut and no cut but {', '.join(CUTS)}")
    folder = Path(folder) / f"code{code}"
    folder.mkdir(parents=True, exist_ok=True)
    bench = bench_text(header, netlist, code, deck)

    for step in SETTLE_STEPS:
        (folder / "settle.sp").write_text(bench + settle_control(step))
        output = checked(*ngspice.run(folder, "settle.sp", TIMEOUT, "settle.log"), f"code {code} settle")
        nodes = node_voltages(output)
        where = fault(nodes)
        if where is None:
            break
    else:
        raise LoopError(f"code {code} settle: no transient operating point is inside the supplies with the loop "
                        f"regulating, {where} with the {step}s step")
    settled_ivin = -figure(output, "vsupply#branch", f"code {code} settle")

    (folder / "probe.sp").write_text(bench + probe_control(nodes, extra, cuts))
    output = checked(*ngspice.run(folder, "probe.sp", TIMEOUT, "probe.log"), f"code {code} probe")
    return probed(folder, code, output, nodes, settled_ivin, cuts, NEWTON_MOVE)


def probed(folder, code, output, settled, settled_ivin, cuts, bound, every_node=True):
    """Checks of the Newton point that OUTPUT printed against the settled point SETTLED, then the margins of
    the AC runs written into FOLDER.

    No node of SETTLED may have moved more than BOUND volts. With EVERY_NODE both points must hold the
    same nodes; without it SETTLED may hold only some of the Newton point's nodes.
    """
    newton_checked(output, f"code {code} probe")
    newton = node_voltages(output, f"code {code} probe: the Newton operating point")
    where = fault(newton)
    if where is not None:
        raise LoopError(f"code {code} probe: the DC solution has {where}, so it is not the regulating one")
    vout = figure(output, "newton_vout_v", f"code {code}")
    if not VOUT_WINDOW[0] <= vout <= VOUT_WINDOW[1]:
        raise LoopError(f"code {code}: the DC solution has VOUT at {vout:.4f} V, outside {VOUT_WINDOW[0]} to "
                        f"{VOUT_WINDOW[1]} V, so it is not the regulating one")
    compared = newton if every_node else {name: newton[name] for name in settled if name in newton}
    name, before, after = largest_move(settled, compared, f"code {code} probe")
    if abs(after - before) > bound:
        raise LoopError(f"code {code} probe: {name} moved from {before:.6g} V at the settled point to {after:.6g} V "
                        f"at the DC solution, more than {bound:g} V")
    ivin = figure(output, "newton_ivin_a", f"code {code}")

    frequencies, gate = return_ratio(folder, "gate")
    gate_margins = margin.margins(*above_floor(frequencies, gate))
    vsns_margins = lift_db = None
    if "vsns" in cuts:
        try:
            frequencies, vsns = return_ratio(folder, "vsns")
            vsns_margins = margin.margins(*above_floor(frequencies, vsns))
        except ValueError as error:
            vsns_margins = error
    if "lift" in cuts:
        frequencies, lift = return_ratio(folder, "lift")
        lift_db = max(20 * math.log10(abs(value)) for value in lift)
    return CodeResult(code, gate_margins, vsns_margins, lift_db, vout - settled["vout"], ivin - settled_ivin)


# Fast form. A settle run finds each code's no-load Newton point, steps the load and lets it settle for
# FAST_SETTLE. A probe run then finds each code's Newton point from nodesets of its settled nets, set by
# alterparam and reset for the second code, and makes the AC runs. Neither run needs a transient
# operating point from power-up.
FAST_SETTLE = 5e-3
FAST_STEP = "100u"
LOAD_RISE = 10e-6
FAST_SWEEP = "ac dec 10 10m 100meg"
# A settled transient leaves every labelled net within microvolts of the Newton point
FAST_MOVE = 5e-3


def replaced(text, old, new):
    """TEXT with the one line OLD replaced by NEW; fails unless OLD is there exactly once."""
    lines = text.split("\n")
    found = [k for k, line in enumerate(lines) if line.strip() == old]
    if len(found) != 1:
        raise LoopError(f"the bench deck holds the line {old!r} {len(found)} times, expected once")
    lines[found[0]] = new
    return "\n".join(lines)


def held_nets(text, cell=CELL):
    """Names of the nets on CELL's own level in a netlist, lower case, without its ports.

    Pieces of an extracted net (NAME__...) and unnamed extracted nets (net_...) are left out, so the
    schematic and the extracted netlist give the same labelled nets.
    """
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(starts) != 1:
        raise LoopError(f"the netlist holds {len(starts)} definitions of subcircuit {cell}, expected one")
    ports = {word.lower() for word in lines[starts[0]].split()[2:] if "=" not in word}
    nets = set()
    for line in lines[starts[0] + 1:]:
        if re.match(r"\s*\.ends\b", line, re.I):
            break
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        device = device_terminals(line)
        nodes = device[1] if device else words[1:3] if words[0][0] in "RrCc" else []
        nets.update(node.lower() for node in nodes)
    named = sorted(net for net in nets - ports
                   if re.fullmatch(r"[a-z][a-z0-9_]*", net) and "__" not in net and not net.startswith("net_"))
    gate = GATE_NODE.split(".", 1)[1]
    if gate not in named:
        raise LoopError(f"subcircuit {cell} has no net {gate} among its labelled nets")
    return named


def fast_nodes(nets):
    """The nodes of a settled point: the supply, VOUT, REFGND and the regulator's labelled nets."""
    return ["vin", "vout", "refgnd"] + [f"xdut.{net}" for net in nets]


def bits(code):
    return [f"alterparam bit{k} = {(code >> k) & 1}" for k in range(3)]


def settle_text(header, netlist, codes, nets, deck=DECK):
    """The fast settle run: for each code a no-load Newton point, a load step and FAST_SETTLE of transient."""
    bench = bench_text(header, netlist, codes[0], deck)
    bench = replaced(bench, "Iload vout 0 {iload}", f"Iload vout 0 dc {{iload}} pwl(0 0 {LOAD_RISE:g} {{iload}})")
    lines = [".control"]
    for order, code in enumerate(codes):
        if order:
            lines += bits(code) + ["reset"]
        lines += [f"tran 10u {FAST_SETTLE:g} 0 {FAST_STEP}", "let last = length(time) - 1"]
        for index, node in enumerate(fast_nodes(nets)):
            lines += [f"let settled{order}_{index} = v({node})[last]", f"print settled{order}_{index}"]
        lines += [f"let settled{order}_ivin = -i(vsupply)[last]", f"print settled{order}_ivin"]
    return bench + "\n".join(lines) + "\n.endc\n.end\n"


def settled_points(output, nets, codes):
    """The settled node voltages and VIN current of each code, as the settle run printed them."""
    points = []
    for order, code in enumerate(codes):
        values = {node: figure(output, f"settled{order}_{index}", f"code {code} settle")
                  for index, node in enumerate(fast_nodes(nets))}
        points.append((values, figure(output, f"settled{order}_ivin", f"code {code} settle")))
    return points


def fast_probe_text(header, netlist, codes, points, deck=DECK, extra=(), cuts=tuple(CUTS)):
    """The fast probe run: each code's Newton point from nodesets of its settled point, then its AC runs."""
    bench = bench_text(header, netlist, codes[0], deck)
    nodes = list(points[0][0])
    params = "\n".join(f".param ns{index}={points[0][0][node]:.9g}" for index, node in enumerate(nodes))
    nodesets = "\n".join(f".nodeset v({node})={{ns{index}}}" for index, node in enumerate(nodes))
    bench = replaced(bench, ".nodeset v(vout)=3.3 v(refgnd)=0", f"{params}\n{nodesets}")
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for order, code in enumerate(codes):
        if order:
            lines += bits(code)
            lines += [f"alterparam ns{index} = {points[order][0][node]:.9g}" for index, node in enumerate(nodes)]
            lines.append("reset")
        lines += ["op", f"echo newton point of code {code}", "print all", "let newton_vout_v = v(vout)",
                  "let newton_ivin_a = -i(vsupply)", "print newton_vout_v newton_ivin_a"]
        lines += sweeps(cuts, FAST_SWEEP, f"code{code}/", extra)
        lines.append(f"echo end of code {code}")
    return bench + "\n".join(lines) + "\n.endc\n.end\n"


def newton_part(output, code):
    """What the probe run printed from the Newton point of CODE to the end of its AC runs."""
    start = f"newton point of code {code}"
    end = f"end of code {code}"
    found = re.search(rf"^{re.escape(start)}\s*$(.*?)^{re.escape(end)}\s*$", output, re.M | re.S)
    if found is None:
        raise LoopError(f"code {code}: the probe run's log has no part from {start!r} to {end!r}")
    return found.group(1)


def measure_fast(folder, header, netlist, codes=CODES, deck=DECK, extra=(), cuts=tuple(CUTS)):
    """The fast form for both codes; a code whose fast point fails a check is measured again by measure().

    Returns the CodeResults and, for each code that needed the slow form, the code and the reason.
    """
    if "gate" not in cuts or set(cuts) - set(CUTS):
        raise LoopError(f"the cuts {list(cuts)} must hold the gate cut and no cut but {', '.join(CUTS)}")
    folder = Path(folder)
    fast = folder / "fast"
    for code in codes:
        (fast / f"code{code}").mkdir(parents=True, exist_ok=True)
    nets = held_nets(Path(netlist).read_text())

    (fast / "settle.sp").write_text(settle_text(header, netlist, codes, nets, deck))
    try:
        output = checked(*ngspice.run(fast, "settle.sp", TIMEOUT, "settle.log"), "fast settle", FAST_VOIDING)
    except LoopError as error:
        return [measure(folder, header, netlist, code, deck, extra, cuts) for code in codes], \
            [(code, str(error)) for code in codes]
    points = settled_points(output, nets, codes)
    faults = {code: fault(settled) for code, (settled, _) in zip(codes, points)}

    sane = [code for code in codes if faults[code] is None]
    failed = None
    if sane:
        kept = [point for code, point in zip(codes, points) if code in sane]
        (fast / "probe.sp").write_text(fast_probe_text(header, netlist, sane, kept, deck, extra, cuts))
        try:
            output = checked(*ngspice.run(fast, "probe.sp", TIMEOUT, "probe.log"), "fast probe", FAST_VOIDING)
        except LoopError as error:
            failed = str(error)

    results, slow = [], []
    for code, (settled, settled_ivin) in zip(codes, points):
        try:
            if faults[code] is not None:
                raise LoopError(f"code {code} settle: the settled point has {faults[code]}")
            if failed:
                raise LoopError(failed)
            part = newton_part(output, code)
            results.append(probed(fast / f"code{code}", code, part, settled, settled_ivin, cuts, FAST_MOVE,
                                  every_node=False))
        except (LoopError, ValueError) as error:
            slow.append((code, str(error)))
            results.append(measure(folder, header, netlist, code, deck, extra, cuts))
    return results, slow


def report(results):
    """The figures of the worse code, as name = value lines, and the other cuts beside them."""
    worst = min(results, key=lambda result: result.gate.pm_deg)
    least_gain = min(results, key=lambda result: result.gate.gm_db)
    lines = [f"pm_deg = {worst.gate.pm_deg:.6g}", f"ugf_hz = {worst.gate.ugf_hz:.6g}",
             f"gm_db = {least_gain.gate.gm_db:.6g}", f"gm_lower_bound = {int(least_gain.gate.gm_lower_bound)}",
             f"pm_code = {worst.code}"]
    lifts = [result.lift_db for result in results if result.lift_db is not None]
    if lifts:
        lines.append(f"lift_gain_db = {max(lifts):.6g}")
    for result in results:
        lines.append(f"pm_code{result.code}_deg = {result.gate.pm_deg:.6g}")
        if isinstance(result.vsns, Exception):
            lines.append(f"* code {result.code}: the VSNS cut gives no margin: {result.vsns}")
        elif result.vsns is not None:
            lines += [f"pm_vsns_code{result.code}_deg = {result.vsns.pm_deg:.6g}",
                      f"ugf_vsns_code{result.code}_hz = {result.vsns.ugf_hz:.6g}"]
        lines += [f"settle_vout_shift_code{result.code}_uv = {1e6 * result.shift_vout_v:.6g}",
                  f"settle_ivin_shift_code{result.code}_ua = {1e6 * result.shift_ivin_a:.6g}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wadrel.loop", description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="kit header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist of the cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--cuts", default=",".join(CUTS),
                        help=f"cuts to probe, the gate cut among them (default {','.join(CUTS)})")
    args = parser.parse_args(argv)
    try:
        for name in ("folder", "header", "netlist"):
            if not getattr(args, name):
                raise LoopError(f"no {name}: give --{name} or run under signoff")
        folder = Path(args.folder)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = Path(args.netlist)
        if not netlist.is_file() or not Path(args.header).is_file():
            raise LoopError(f"missing header {args.header} or netlist {netlist}")
        cut = folder / "cut.spice"
        cut.write_text(cut_netlist(netlist.read_text(), [GATE, LIFT]))
        cuts = tuple(name.strip() for name in args.cuts.split(","))
        results, slow = measure_fast(folder, Path(args.header).resolve(), cut.resolve(), cuts=cuts)
    except (LoopError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(results)))
    print(f"slow_codes = {len(slow)}")
    for code, reason in slow:
        print(f"* code {code} was measured in the slow form, because the fast one gave: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
