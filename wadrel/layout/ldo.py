"""The regulator's top cell ldo, placed and routed from xschem/ldo.spice and the built primitives."""

import argparse
import math
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from wadrel.layout import channel as routing
from wadrel.layout import mirror
from wadrel.layout import rows as devrows
from wadrel.layout.guard_ring import METAL_HALF, TAP_HALF, WELL_ENCLOSURE, draw_ring, ring_metal
from wadrel.layout.magic import Rect, Script, probe_gencell, read_cell, write_gds
from wadrel.layout.params import GRID_UM, ParameterError
from wadrel.schematic import read_cells, read_subckt

NETLIST = Path("xschem/ldo.spice")
PINS = ["VIN", "GND", "VOUT", "VSNS", "VREF", "REFGND", "IBIAS", "TRIM0", "TRIM1", "TRIM2"]
EDGE_PINS = ["VREF", "REFGND", "IBIAS", "TRIM0", "TRIM1", "TRIM2"]

# R_low and the lift filter's resistor, side by side in one p-ring at GND; the filter is turned upside down,
# so that the heads of its string face the channel
RLOW = ["Xrlow", "Xrf"]
UPSIDE_DOWN = {"Xrf"}

# Mirrors drawn as banks by the mirror generator, one row of fingers each, the diode first
BANKS = {
    "ldo_load": ["XLB", "XLA"],
    "ldo_bias_p": ["XBP", "XT", "XPL"],
    "ldo_bias_n": ["XB0", "XB1", "XB2"],
    "ldo_divide": ["XND", "XNO", "XNL"],
}
BANK_DUMMIES = 1

# Fingers of each row where a device of a bank is split into several
SPLIT = {"XT": (4, 4, 4, 4, 4), "XPL": (4, 3, 3, 3), "XND": (20, 20)}

# Stacks of rows of the other devices, nearest the channel first; each row has one polarity
STACKS = {
    "drive": [["XDIO", "XEQ", "XLIM"], ["XRB", "XPR"]],
    "driver": [["XD"]],
    "clamp": [["XPC"]],
    "filtered": [["XPM1", "XPM2"]],
    "trim": [["XI0P", "XI1P", "XI2P"], ["XI0N", "XI1N", "XI2N"], ["XRP"]],
}

# Columns of the lower row inside their p-rings, nearest the channel first: cells by instance or bank, and stacks
COLUMNS = {
    "amplifier": ["Xea", "ldo_load", "driver"],
    "bias": ["ldo_bias_p", "ldo_bias_n", "clamp"],
    "divide": ["ldo_divide", "filtered"],
}

# The columns side by side after the pass array, each of its groups over the next. A group under another is
# moved right by its offset, so that its trunks run up clear of those of the group above.
LOWER = [["amplifier"], ["bias", "divide"]]
OFFSET = {"divide": 600}


def strap_um(current_ma, density_ma_um):
    """Width of a strap in whole um for a current at a current density."""
    if current_ma <= 0 or density_ma_um <= 0:
        raise ParameterError(f"strap: current {current_ma} mA and density {density_ma_um} mA/um must be positive")
    return math.ceil(round(current_ma / density_ma_um, 9))


# Internal units (5 nm)
UM = 200
ROW_GAP = 400           # between the outer edges of two rows, over the n-well spacing of 1.27 um
GROUP_MARGIN = 400      # a group's ring centre line from what it guards
BLOCK_GAP = 600         # between blocks side by side
CHANNEL_MARGIN = 300    # channel to the blocks above and below it

# VIN, VOUT and GND straps for the 150 mA that the current limit lets through with the output shorted at
# fast_cold, at the 6.8 mA/um of metal3 and metal4 in the kit's technology LEF
SHORT_MA = 150.0
METAL34_MA_UM = 6.8
STRAP = strap_um(SHORT_MA, METAL34_MA_UM) * UM
STRAP_GAP = 200
EDGE = 1200             # left edge to the pass array's outer ring
PIN = 800               # width of the GND pin on metal3, room for over 313 via3 of 0.48 mA
MIM_TOP_OUT = 440       # metal4 of a MIM's TOP out past its plate, to a via3 and a stub


@dataclass
class Block:
    """A placed part of the floorplan: its outer box, the ports its stubs leave from and its metal3."""
    name: str
    box: Rect
    ports: list = field(default_factory=list)
    obstacles: list = field(default_factory=list)


class Cell:
    """A built primitive or bank: its box, labels and layers, read from its .mag."""

    def __init__(self, name, build):
        self.name = name
        self.box, self.labels, self.layers = read_cell(Path(build) / "layout" / name / f"{name}.mag")
        self.gds = (Path(build) / "gds" / f"{name}.gds").resolve()
        if not self.gds.is_file():
            raise RuntimeError(f"{self.gds} is not built; run python3 -m wadrel.layout first")


def assign(elements, cells, banks=None, stacks=None):
    """Instances of the project's cells and the parts of the devices that the stacks draw.

    Every element of the schematic must be exactly one of: an instance of a
    built cell, a member of a bank, or a part of a stack's row. Anything left
    out or named twice is refused.
    """
    banks = BANKS if banks is None else banks
    stacks = STACKS if stacks is None else stacks
    banked = [name for members in banks.values() for name in members]
    twice = sorted({name for name in banked if banked.count(name) > 1})
    if twice:
        raise ParameterError(f"{', '.join(twice)} banked twice")
    instances = {}
    parts = {}
    for name, element in elements.items():
        if name in banked:
            continue
        if element.model.lower() in cells:
            instances[name] = element
        else:
            for part in devrows.parts_of(element, SPLIT.get(name)):
                parts[part.name] = part
    stacked = [part for stack in stacks.values() for row in stack for part in row]
    missing = sorted(set(parts) - set(stacked))
    unknown = sorted(set(stacked) - set(parts))
    doubled = sorted({part for part in stacked if stacked.count(part) > 1})
    absent = sorted(set(banked) - set(elements))
    if missing or unknown or doubled or absent:
        raise ParameterError(f"the floorplan leaves out {missing}, names unknown parts {unknown + absent} "
                             f"and places {doubled} twice")
    return instances, parts


def bank_parameters(name, members, elements):
    """Mirror bank parameters of a group of schematic devices, and the net of each of its ports.

    The members must be one kit device of one size, with one gate, one
    source and the body on the source, and exactly one of them a diode.
    """
    found = [elements[m] for m in members if m in elements]
    if len(found) != len(members):
        raise ParameterError(f"{name}: {sorted(set(members) - set(elements))} not in the schematic")
    first = found[0]
    for element in found:
        d, g, s, b = element.nets
        same = (element.model, element.params.get("w"), element.params.get("l"), g, s) == \
            (first.model, first.params.get("w"), first.params.get("l"), first.nets[1], first.nets[2])
        if not same:
            raise ParameterError(f"{name}: {element.name} differs from {first.name} in device, size, gate or source")
        if b != s:
            raise ParameterError(f"{name}: {element.name} has its body on {b}, not on its source {s}")
    diodes = [e for e in found if e.nets[0] == e.nets[1]]
    if len(diodes) != 1:
        raise ParameterError(f"{name}: {len(diodes)} diodes among {members}, a bank needs one")
    rows = []
    nets = {"G": first.nets[1], "S": first.nets[2]}
    outputs = 0
    for element in diodes + [e for e in found if e is not diodes[0]]:
        port = "G"
        if element is not diodes[0]:
            outputs += 1
            port = f"D{outputs}"
            nets[port] = element.nets[0]
        for part in devrows.parts_of(element, SPLIT.get(element.name)):
            rows.append([port, part.fingers])
    model = first.model[len("sky130_fd_pr__"):]
    parameters = {"name": name, "device": model, "w": float(first.params["w"]), "l": float(first.params["l"]),
                  "rows": rows, "dummies": BANK_DUMMIES, "trunk": 0.5}
    return parameters, nets


def build_banks(build_dir, elements):
    """Build every bank into build_dir like a primitive; returns their nets by bank."""
    nets = {}
    for name, members in BANKS.items():
        parameters, nets[name] = bank_parameters(name, members, elements)
        folder = Path(build_dir) / "layout" / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        script, spice = mirror.build_bank(parameters, workdir=folder)
        (folder / f"{name}.spice").write_text(spice)
        gds = (Path(build_dir) / "gds" / f"{name}.gds").resolve()
        gds.parent.mkdir(parents=True, exist_ok=True)
        write_gds(script, name, folder, gds)
    return nets


def stack_via(script, x, y, direction):
    """via1 on metal1 at (x, y) and a via2 one step towards the channel; returns the via2's y."""
    up = y + 120 * direction
    script.via("via1", x, y)
    script.via("via2", x, up)
    low, high = (y - 36, up + 38) if direction > 0 else (up - 38, y + 36)
    script.paint("metal2", Rect(x - 28, low, x + 28, high))
    return up


def trunk_ports(cell, origin, nets, facing):
    """Ports on the metal3 trunks of a mirror, bank or pair, and its metal3 as obstacles."""
    ox, oy = origin
    ports = []
    obstacles = []
    columns = {}
    for port, (layer, label) in cell.labels.items():
        if layer == "metal3":
            columns[port] = label
    for layer in ("metal3", "via2"):
        for rect in cell.layers.get(layer, []):
            owner = None
            for port, label in columns.items():
                # Labels stand 10 units inside their trunk's sides
                if rect.x1 < label.x2 + 10 and rect.x2 > label.x1 - 10:
                    owner = nets[port]
            obstacles.append((rect.moved(ox, oy), owner))
    for port, label in columns.items():
        rects = [r for r in cell.layers["metal3"] if r.x1 < label.x2 and r.x2 > label.x1]
        trunk = rects[0]
        for rect in rects[1:]:
            trunk = trunk.union(rect)
        trunk = trunk.moved(ox, oy)
        y = trunk.y2 - 100 if facing == "up" else trunk.y1 + 100
        ports.append(routing.Port(nets[port], trunk.cx, trunk.cx, y, facing, f"{cell.name} {port}"))
    return ports, obstacles


def use_name(instance):
    """The name of a cell's use: the schematic's instance name without its X."""
    return instance[1:] if instance[:1] in ("X", "x") and len(instance) > 1 else instance


def place_cell(script, cell, x, y, upside_down=False, use=None):
    """Place a built cell with its box's lower left corner at (x, y), naming its use if given; returns its origin.

    A cell turned upside down takes its point (u, v) to (u + ox, oy - v).
    """
    if upside_down:
        ox, oy = x - cell.box.x1, y + cell.box.y2
        flip = "v "
    else:
        ox, oy = x - cell.box.x1, y - cell.box.y1
        flip = ""
    script.lines += ["box values 0 0 0 0", f"getcell {cell.name} {flip}child 0 0 parent {ox} {oy}"]
    if use:
        script.lines.append(f"identify {use}")
    script.lines.append("select clear")
    return ox, oy


def track_label(net, lanes, track):
    """A label of net on its track, away from the via2s at its lanes."""
    low, high = track
    lanes = sorted(set(lanes))
    for left, right in zip(lanes, lanes[1:]):
        # Half the label and half a via2 either side
        if right - left >= 2 * (20 + 28):
            x = (left + right) // 2
            return Rect(x - 20, low + 20, x + 20, high - 20)
    raise RuntimeError(f"the track of {net} has no room for its label between the via2s at {lanes}")


def placed(rect, origin, upside_down=False):
    """A rectangle of a cell where place_cell put the cell."""
    ox, oy = origin
    if upside_down:
        return Rect(rect.x1 + ox, oy - rect.y2, rect.x2 + ox, oy - rect.y1)
    return rect.moved(ox, oy)


def pieces(rects):
    """The rectangles grouped into pieces that touch."""
    groups = []
    for rect in rects:
        joined = [group for group in groups if any(routing.touching(rect, other) for other in group)]
        piece = [rect]
        for group in joined:
            groups.remove(group)
            piece += group
        groups.append(piece)
    return groups


def overlaps(rect, rects):
    return any(rect.x1 < r.x2 and rect.x2 > r.x1 and rect.y1 < r.y2 and rect.y2 > r.y1 for r in rects)


def metal1_ports(script, cell, origin, nets, upside_down=False, skip=("GND",)):
    """Ports on the metal1 labels of a placed cell, each with a metal3 stub up from it, and its metal3.

    A port whose net the cell already runs on metal3 goes on up from that
    line. A port on a bar of the cell's own metal1 gets a via1 and via2 stack
    on the bar, and one on a strip with a metal2 band gets a via2 on the band,
    each where a stub rises clear of the cell's metal2 and metal3. Any other
    port gets the stack on its label. Returns the ports and the cell's metal3
    as obstacles, the lines that ports go on from owned by their nets.
    """
    box = placed(cell.box, origin, upside_down)
    layers = {name: [placed(r, origin, upside_down) for r in rects] for name, rects in cell.layers.items()}
    metal3 = pieces(layers.get("metal3", []) + layers.get("via2", []))
    metal2 = [r for piece in pieces(layers.get("metal2", []) + layers.get("via1", []) + layers.get("via2", []))
              for r in piece]
    flat3 = [r for piece in metal3 for r in piece]
    owners = [None] * len(metal3)

    def rises_clear(x, y, net):
        stub = Rect(x - routing.STUB // 2, y - 40, x + routing.STUB // 2, box.y2 + routing.WIDE_SPACE)
        apart = all(abs(x - p.x1) >= routing.STUB + routing.SPACE for p in ports if p.net != net)
        return apart and not overlaps(stub.grown(routing.WIDE_SPACE), flat3)

    def lanes(x1, x2, middle):
        return [x for x in sorted(range(x1, x2 + 1, routing.LANE_STEP), key=lambda x: abs(x - middle))]

    ports = []
    wanted = []
    for port, (layer, label) in sorted(cell.labels.items()):
        if layer != "metal1" or port in skip:
            continue
        net = nets[port]
        label = placed(label, origin, upside_down)
        where = f"{cell.name} {port}"
        line = next((i for i, piece in enumerate(metal3) if any(routing.touching(label, r) for r in piece)), None)
        if line is not None:
            owners[line] = net
            top = max(metal3[line], key=lambda r: r.y2)
            ports.append(routing.Port(net, top.cx, top.cx, top.y2 - 40, "up", where))
            continue
        bars = [r for r in layers.get("metal1", []) if r.x1 <= label.cx <= r.x2 and r.y1 <= label.cy <= r.y2]
        vias = [r for r in layers.get("via1", []) if r.x1 < label.x2 and r.x2 > label.x1
                and abs(r.cy - label.cy) < 400]
        band = []
        if bars:
            bar = bars[0]
            choices = [(x, bar.cy, "stack") for x in lanes(bar.x1 + 40, bar.x2 - 40, label.cx)]
        elif vias:
            band = next(piece for piece in pieces(layers["metal2"] + layers["via1"] + layers.get("via2", []))
                        if any(routing.touching(vias[0], r) for r in piece))
            extent = band[0]
            for rect in band[1:]:
                extent = extent.union(rect)
            choices = [(x, extent.cy, "via2") for x in lanes(extent.x1 + 40, extent.x2 - 40, label.cx)]
        else:
            choices = [(label.cx, label.cy, "stack")]
        wanted.append((net, where, choices, band))

    # The ports with the fewest places choose first
    for net, where, choices, band in sorted(wanted, key=lambda item: len(item[2])):
        others = [r for r in metal2 if not any(r is m for m in band)]
        for x, y, kind in choices:
            up = y + 120 if kind == "stack" else y
            if kind == "stack":
                metal = Rect(x - 28, y - 36, x + 28, up + 38)
            else:
                metal = Rect(x - 28, y - 38, x + 28, y + 38)
            if rises_clear(x, up, net) and not overlaps(metal.grown(28), others):
                break
        else:
            raise RuntimeError(f"{where}: no place for a via stack with a clear way up")
        if kind == "stack":
            up = stack_via(script, x, y, 1)
        else:
            script.via("via2", x, y)
        ports.append(routing.Port(net, x, x, up, "up", where))
    obstacles = [(r, owners[i]) for i, piece in enumerate(metal3) for r in piece]
    return ports, obstacles


def tie_port(band, facing, where):
    return routing.Port(band.net, band.rect.x1 + 40, band.rect.x2 - 40, band.cy, facing, where, landing=True)


def group_ring(script, kind, net, box, facing, name):
    """A guard ring round box with its tie band on the channel side; returns the outer box and the tie's port."""
    ring_box = box.grown(GROUP_MARGIN)
    outer = draw_ring(script, kind, ring_box)
    side = ring_metal(ring_box)[1 if facing == "up" else 0]
    tie = Rect(ring_box.x1 + 80, side.cy - 38, ring_box.x2 - 80, side.cy + 38)
    script.paint("metal2", tie)
    script.via("via1", tie.x1 + 60, side.cy)
    return outer, tie_port(devrows.Band(net, tie), facing, f"{name} ring")


class Floorplan:
    """Everything of the block, placed in order, with the ports that the channel joins."""

    def __init__(self, build, workdir):
        self.build = Path(build)
        subckt = read_subckt(NETLIST, "ldo")
        self.ports_order = subckt.ports
        if self.ports_order != PINS:
            raise ParameterError(f"ldo ports {self.ports_order} differ from the pins {PINS}")
        self.elements = {e.name: e for e in subckt.elements}
        self.cell_ports = read_cells(sorted((self.build / "spice").glob("*.spice")))
        self.instances, self.parts = assign(self.elements, set(self.cell_ports))
        self.bank_nets = build_banks(self.build, self.elements)
        self.shapes = {}
        for part in self.parts.values():
            if part.key not in self.shapes:
                layers = probe_gencell(part.model.gencell, part.gencell_params(), workdir)
                self.shapes[part.key] = devrows.DeviceShape(layers)
        self.cells = {}
        for element in self.instances.values():
            model = element.model.lower()
            if model not in self.cells:
                self.cells[model] = Cell(model, self.build)
        for name in BANKS:
            self.cells[name] = Cell(name, self.build)

    def cell_of(self, name):
        """The cell and its nets by port of an instance or a bank."""
        if name in BANKS:
            return self.cells[name], self.bank_nets[name]
        return self.cells[self.instances[name].model.lower()], self.nets_of(name)

    def item_width(self, name):
        if name in STACKS:
            return self.stack_width(name)
        return self.cell_of(name)[0].box.width

    def draw_column(self, script, name, x, edge):
        """A column of the lower row in its p-ring, from its edge at the channel downwards; returns its Block."""
        items = COLUMNS[name]
        width = max(self.item_width(item) for item in items)
        left = x + GROUP_MARGIN + TAP_HALF
        top = edge - GROUP_MARGIN - TAP_HALF
        ports = []
        obstacles = []
        box = None
        for item in items:
            start = left + (width - self.item_width(item)) // 2
            if item in STACKS:
                placed, more = self.draw_stack(script, item, left, top, "up", width)
            else:
                cell, nets = self.cell_of(item)
                use = item[len("ldo_"):] if item in BANKS else use_name(item)
                origin = place_cell(script, cell, start, top - cell.box.height, use=use)
                more, blocked = trunk_ports(cell, origin, nets, "up")
                obstacles += blocked
                if "B" in nets:
                    more.append(pair_body(script, cell, origin, nets["B"]))
                placed = cell.box.moved(*origin)
            ports += more
            box = placed if box is None else box.union(placed)
            top = placed.y1 - ROW_GAP
        outer, tie = group_ring(script, "p", "GND", box, "up", name)
        return Block(name, outer, ports + [tie], obstacles)

    def nets_of(self, name):
        element = self.instances[name]
        _, ports = self.cell_ports[element.model.lower()]
        return dict(zip(ports, element.nets))

    def stack_width(self, name):
        return max(devrows.row_width([self.parts[p] for p in row], self.shapes) for row in STACKS[name])

    def draw_stack(self, script, name, x, edge, facing, width=None):
        """Rows of a stack from its edge on the channel's side away from the channel; returns its box and ports.

        The rows spread over width, if given, so that their stubs have more lanes to choose from.
        """
        ports = []
        box = None
        width = max(width or 0, self.stack_width(name))
        for row_names in STACKS[name]:
            row = devrows.draw_row(script, [self.parts[p] for p in row_names], self.shapes, x, edge, facing, width)
            for band in row.bands:
                ports.append(tie_port(band, facing, f"{name} {' '.join(row_names)}"))
            box = row.outer if box is None else box.union(row.outer)
            edge = row.outer.y1 - ROW_GAP if facing == "up" else row.outer.y2 + ROW_GAP
        return box, ports


def build(build_dir="build", workdir=None):
    """Return the Script of ldo and a summary of its floorplan."""
    plan = Floorplan(build_dir, workdir)
    script = Script("ldo")
    cells = plan.cells
    for cell in cells.values():
        script.lines.append(f"gds read {cell.gds}")
    script.lines += [f"load ldo", "box values 0 0 0 0"]
    blocks = []
    top_of_bottom = -CHANNEL_MARGIN

    # Bottom row, hanging below the channel, from the left
    passcell = cells["mirror_p191"]
    nets = plan.nets_of("Xpass")
    ring_pad = GROUP_MARGIN + TAP_HALF + WELL_ENCLOSURE
    x = EDGE + ring_pad
    origin = place_cell(script, passcell, x, top_of_bottom - ring_pad - passcell.box.height, use=use_name("Xpass"))
    ports, obstacles = trunk_ports(passcell, origin, nets, "up")
    inner = passcell.box.moved(*origin)
    outer, tie = group_ring(script, "n", "VIN", inner, "up", "pass")
    blocks.append(Block("pass", outer, ports + [tie], obstacles))
    pass_box = outer
    trunks = {port: rect for port, rect in ((p, passcell.labels[p][1].moved(*origin)) for p in ("S", "DP"))}

    # VSNS leaves the bottom edge beside VOUT and runs straight to the channel
    vsns_x = outer.x2 + 400
    x = vsns_x + 400

    for column in LOWER:
        edge = top_of_bottom
        right = x
        for name in column:
            block = plan.draw_column(script, name, x + OFFSET.get(name, 0), edge)
            blocks.append(block)
            edge = block.box.y1 - ROW_GAP
            right = max(right, block.box.x2)
        x = right + BLOCK_GAP

    # R_low and the filter's resistor in their p-ring, each cell's own ring tied to it on metal1
    left = x + GROUP_MARGIN + TAP_HALF
    top = top_of_bottom - GROUP_MARGIN - TAP_HALF
    inner = None
    ports = []
    obstacles = []
    boxes = []
    for name in RLOW:
        cell, nets = plan.cell_of(name)
        flip = name in UPSIDE_DOWN
        origin = place_cell(script, cell, left, top - cell.box.height, flip, use_name(name))
        more, blocked = metal1_ports(script, cell, origin, nets, flip)
        ports += more
        obstacles += blocked
        box = placed(cell.box, origin, flip)
        boxes.append(box)
        inner = box if inner is None else inner.union(box)
        left = box.x2 + ROW_GAP
    outer, tie = group_ring(script, "p", "GND", inner, "up", "rlow")
    ring_top = inner.y2 + GROUP_MARGIN
    for box in boxes:
        script.paint("metal1", Rect(box.cx - 40, box.y2 - TAP_HALF - METAL_HALF, box.cx + 40, ring_top + METAL_HALF))
    blocks.append(Block("rlow", outer, ports + [tie], obstacles))
    bottom_right = outer.x2

    # Channel
    ports = [p for block in blocks for p in block.ports]
    ports.append(routing.Port("VSNS", vsns_x, vsns_x, 0, "up", "VSNS pin"))
    bottom_edge = min(block.box.y1 for block in blocks) - STRAP_GAP - 600
    ports[-1].y = bottom_edge + 40

    # The upper row's ports decide the order of the tracks, and the tracks its height
    _, top_ports = top_row(Script("scratch"), plan, 0)
    nets = routing.order_tracks(ports + top_ports)
    for pin in EDGE_PINS:
        if pin not in nets:
            raise ParameterError(f"pin {pin} reaches no stub")
    chan = routing.Channel(0, nets)
    top_blocks, top_ports = top_row(script, plan, chan.y2)
    blocks += top_blocks
    ports += top_ports

    right_edge = max(max(b.box.x2 for b in blocks), bottom_right) + 400 + PIN
    obstacles = [o for block in blocks for o in block.obstacles]
    fixed = [p for p in ports if p.x1 == p.x2]
    # The narrowest ranges choose first, and of those the longest stubs
    free = sorted((p for p in ports if p.x1 != p.x2),
                  key=lambda p: (p.x2 - p.x1 > 2000, p.x2 - p.x1, p.y if p.facing == "up" else -p.y))
    ordered = fixed + free
    ordered, stubs = routing.route(ordered, chan, obstacles)
    ends = {pin: [right_edge - 100] for pin in EDGE_PINS}
    routing.draw(script, chan, ordered, stubs, ends)

    # Every internal net named on its own track, so that extraction keeps the schematic's names
    internal = sorted({net for element in plan.elements.values() for net in element.nets} - set(PINS))
    for net in internal:
        lanes = [lane for _, owner, lane in stubs if owner == net]
        if net not in chan.tracks or not lanes:
            raise RuntimeError(f"net {net} of the schematic has no track to name")
        script.label(net, "metal2", track_label(net, lanes, chan.tracks[net]))

    # Pins at the right end of the channel
    for pin in EDGE_PINS:
        low, high = chan.tracks[pin]
        cy = (low + high) // 2
        script.via("via2", right_edge - 100, cy)
        script.paint("metal3", Rect(right_edge - 200, cy - 38, right_edge, cy + 38))

    # Power. VIN comes in on metal3 straight into the pass array's S trunk. VOUT leaves on metal4 over the
    # array's DP trunk, tied to it by via3 all along, and down to its pin. GND runs on metal4 over the
    # other blocks of the lower row, tied to every GND stub that passes under it.
    left_edge = 0
    source = Rect(left_edge, top_of_bottom - STRAP, trunks["S"].x2 + 10, top_of_bottom)
    script.paint("metal3", source)
    gnd = Rect(pass_box.x2 + BLOCK_GAP, top_of_bottom - STRAP, right_edge, top_of_bottom)
    script.paint("metal4", gnd)
    script.paint("metal3", Rect(right_edge - PIN, gnd.y1, right_edge, gnd.y2))
    script.via_area("via3", Rect(right_edge - PIN + 40, gnd.y1 + 40, right_edge - 40, gnd.y2 - 40))
    for rect, net, lane in stubs:
        if net != "GND":
            continue
        low, high = max(rect.y1, gnd.y1) + 40, min(rect.y2, gnd.y2) - 40
        if high - low >= 100:
            script.via_area("via3", Rect(lane - 32, low, lane + 32, high))
    dp = trunks["DP"]
    drain = routing.merged([(r, net) for r, net in obstacles if net == "VOUT"])
    if len(drain) != 1:
        raise RuntimeError(f"the pass array's DP trunk reads as {len(drain)} pieces")
    drain = drain[0][0]
    vout = Rect(dp.x2 + 10 - STRAP, bottom_edge, dp.x2 + 10, drain.y2)
    script.paint("metal4", vout)
    script.via_area("via3", Rect(drain.x1 + 30, drain.y1 + 40, drain.x2 - 30, drain.y2 - 40))
    pad = Rect(vout.x1, bottom_edge, vout.x2, bottom_edge + 600)
    script.paint("metal3", pad)
    script.via_area("via3", Rect(pad.x1 + 40, pad.y1 + 40, pad.x2 - 40, pad.y2 - 40))
    script.paint("metal3", Rect(drain.x1, pad.y2 - 10, drain.x2, drain.y1 + 10))

    # Pin labels, all on metal3 at the edge
    pins = {
        "VIN": Rect(left_edge, source.y1, left_edge + 200, source.y2),
        "GND": Rect(right_edge - 200, gnd.y1, right_edge, gnd.y2),
        "VOUT": Rect(pad.x1, pad.y1, pad.x2, pad.y1 + 200),
        "VSNS": Rect(vsns_x - 40, bottom_edge, vsns_x + 40, bottom_edge + 200),
    }
    script.paint("metal3", Rect(vsns_x - 40, bottom_edge, vsns_x + 40, bottom_edge + 240))
    for pin in EDGE_PINS:
        low, high = chan.tracks[pin]
        cy = (low + high) // 2
        pins[pin] = Rect(right_edge - 200, cy - 38, right_edge, cy + 38)
    for index, pin in enumerate(PINS, start=1):
        script.port(pin, "metal3", pins[pin], index)

    top_edge = max(b.box.y2 for b in blocks)
    box = Rect(left_edge, bottom_edge, right_edge, top_edge)
    parts = {b.name: b.box for b in blocks}
    parts["channel"] = Rect(left_edge, chan.y1, right_edge, chan.y2)
    summary = {"box": box, "blocks": parts, "tracks": nets, "stubs": len(stubs)}
    return script, summary


def floorplan_csv(summary):
    """The block and each part's box and area in um, lower left corner of the block at the origin."""
    box = summary["box"]
    lines = ["part,x1_um,y1_um,x2_um,y2_um,area_um2"]
    for name, rect in [("ldo", box)] + sorted(summary["blocks"].items()):
        x1, y1 = (rect.x1 - box.x1) * GRID_UM, (rect.y1 - box.y1) * GRID_UM
        x2, y2 = (rect.x2 - box.x1) * GRID_UM, (rect.y2 - box.y1) * GRID_UM
        lines.append(f"{name},{x1:.2f},{y1:.2f},{x2:.2f},{y2:.2f},{(x2 - x1) * (y2 - y1):.0f}")
    return "\n".join(lines) + "\n"


def pair_body(script, pair, origin, net):
    """B of the pair: a via stack on its ring's top side, clear of the pair's metal2."""
    ox, oy = origin
    side = pair.labels["B"][1]
    cy = max(r.y2 for r in pair.layers["metal1"]) - METAL_HALF
    right = max(r.x2 for r in pair.layers["metal1"] if r.y2 == cy + METAL_HALF)
    metal2 = pair.layers.get("metal2", [])
    x = side.cx + 400
    while x < right - 400:
        keep = Rect(x - 100, cy - 100, x + 100, cy + 300)
        if not any(keep.x1 < m.x2 and keep.x2 > m.x1 and keep.y1 < m.y2 and keep.y2 > m.y1 for m in metal2):
            break
        x += 100
    else:
        raise RuntimeError("no place on the pair's ring for the B via stack")
    y = stack_via(script, x + ox, cy + oy, 1)
    return routing.Port(net, x + ox, x + ox, y, "up", "pair_p320 B")


def top_row(script, plan, bottom):
    """mim_10p, then mim_5p over the divider and the trim and drive rows, hanging above the channel from bottom."""
    blocks = []
    ports = []
    base = bottom + CHANNEL_MARGIN
    x = EDGE

    def mim(name, x, y):
        cell = plan.cells[plan.instances[name].model.lower()]
        nets = plan.nets_of(name)
        origin = place_cell(script, cell, x, y, use=use_name(name))
        box = cell.box.moved(*origin)
        top = cell.labels["TOP"][1].moved(*origin)
        bot = cell.labels["BOT"][1].moved(*origin)
        script.paint("metal4", Rect(top.x1 - MIM_TOP_OUT, top.y1, top.x1 + 10, top.y2))
        lane = top.x1 - MIM_TOP_OUT + 60
        script.via_area("via3", Rect(lane - 32, top.cy - 32, lane + 32, top.cy + 32))
        out = [routing.Port(nets["TOP"], lane, lane, top.cy, "down", f"{name} TOP"),
               routing.Port(nets["BOT"], bot.x1 + 200, bot.x1 + 200, box.y1 + 100, "down", f"{name} BOT")]
        return Block(cell.name, box.grown(0, 0, MIM_TOP_OUT, 0), out, [(box, nets["BOT"])])

    big = mim("Xcf", x + MIM_TOP_OUT, base)
    blocks.append(big)
    x = big.box.x2 + BLOCK_GAP

    # Under mim_5p, clear of its two stubs at its left side
    small_x = x + MIM_TOP_OUT
    x = small_x + 600
    divider = plan.cells["divider_11"]
    origin = place_cell(script, divider, x, base, use=use_name("Xdiv"))
    nets = plan.nets_of("Xdiv")
    div_ports = []
    for port in ("TOP", "TAP", "BOT", "GND"):
        label = divider.labels[port][1].moved(*origin)
        y = stack_via(script, label.cx, label.cy, -1)
        div_ports.append(routing.Port(nets[port], label.cx, label.cx, y, "down", f"divider_11 {port}"))
    div_box = divider.box.moved(*origin)
    blocks.append(Block("divider", div_box, div_ports))
    x = div_box.x2 + BLOCK_GAP
    under = div_box
    for name in ("trim", "drive"):
        box, stack_ports = plan.draw_stack(script, name, x, base, "down")
        blocks.append(Block(name, box, stack_ports))
        under = under.union(box)
        x = box.x2 + BLOCK_GAP
    small = mim("Xff", small_x, under.y2 + ROW_GAP)
    blocks.append(small)
    for block in blocks:
        ports += block.ports
    return blocks, ports


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wadrel.layout.ldo")
    parser.add_argument("--out", default="build", help="build folder, holding the built primitives")
    args = parser.parse_args(argv)
    out = Path(args.out)
    folder = out / "layout" / "ldo"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        script, summary = build(out, folder)
    except (ParameterError, routing.RoutingError, RuntimeError) as error:
        print(f"ldo: {error}", file=sys.stderr)
        sys.exit(1)
    try:
        write_gds(script, "ldo", folder, (out / "gds" / "ldo.gds").resolve())
    except RuntimeError as error:
        print(f"ldo: {error}", file=sys.stderr)
        sys.exit(1)
    (folder / "floorplan.csv").write_text(floorplan_csv(summary))
    box = summary["box"]
    print(f"built ldo: {box.width * GRID_UM:.1f} um x {box.height * GRID_UM:.1f} um, "
          f"{box.width * box.height * GRID_UM ** 2:.0f} um2, {len(summary['tracks'])} tracks, "
          f"{summary['stubs']} stubs")


if __name__ == "__main__":
    main()
