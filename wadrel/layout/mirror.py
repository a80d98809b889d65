"""Ratioed current mirror: a 1:N array of two-finger units with the sense unit inside and dummies at the row ends."""

import math
import re
from dataclasses import dataclass

from wadrel.layout import params as checks
from wadrel.layout.devices import unit_transistor
from wadrel.layout.guard_ring import (CONTACT_HALF, CORNER_PULL, LAYERS, METAL_HALF, TAP_HALF, WELL_ENCLOSURE,
                                      draw_ring, ring_metal)
from wadrel.layout.magic import Rect, Script, probe_gencell
from wadrel.layout.routing import Trunks

KNOWN = ["name", "device", "w", "l", "ratio", "dummies", "columns", "sense_row", "sense_column", "diode", "trunk"]

# Internal units (5 nm)
TRACK = 76          # signal track height on metal2, covers a via2's metal2
TRACK_GAP = 30
BAR = 62            # gate bar height, covers a via1's cut
ROW_GAP = 120
TRUNK = 100         # signal trunk width on metal3
TRUNK_GAP = 200
STRIP_CLEAR = 100   # first trunk from the outer strip's metal1
RING_MARGIN = 150   # ring centre line from the array's bounding box

# Least w in grid units, found by building 1:8 mirrors at l of 0.5 um and 4 um on the
# 5 nm grid. The NMOS gate bar sits closer to the strips and takes some of their length
# from the tracks. Magic's device generator draws a w of an odd number of grid units
# 5 nm wider, so each value is one unit under the drawn width the tracks need.
LEAST_WIDTH = {"nfet_g5v0d10v5": 293, "pfet_g5v0d10v5": 287}


def parse(parameters):
    checks.no_extra(parameters, KNOWN)
    values = unit_transistor(parameters)
    device = values["device"]
    values.update({
        "ratio": checks.integer(parameters, "ratio", 1),
        "dummies": checks.integer(parameters, "dummies", 0),
        "columns": checks.integer(parameters, "columns", 3),
        "sense_row": checks.integer(parameters, "sense_row", 0),
        "sense_column": checks.integer(parameters, "sense_column", 0),
        "diode": checks.flag(parameters, "diode"),
        "trunk": checks.on_grid(parameters, "trunk", TRUNK * checks.GRID_UM),
    })
    least = LEAST_WIDTH[device.name]
    if values["w"] < least:
        raise checks.ParameterError(
            f"w: {checks.um(values['w'])} um is under the least width of {checks.um(least)} um for a "
            f"{device.name} mirror, which leaves room for three metal2 tracks under the gate bar")
    return values


def plan_rows(ratio, columns, sense_row, sense_column):
    """Active units of every row as (left fillers, roles, right fillers); roles are 'pass' or 'sense'."""
    units = ratio + 1
    rows = math.ceil(units / columns)
    if rows < 3:
        raise checks.ParameterError(f"columns: {columns} units a row leaves {rows} rows, and the sense unit needs a row on each side")
    if not 0 < sense_row < rows - 1:
        raise checks.ParameterError(f"sense_row: row {sense_row} is at an edge of rows 0 to {rows - 1}")
    if not 0 < sense_column < columns - 1:
        raise checks.ParameterError(f"sense_column: column {sense_column} is at an edge of columns 0 to {columns - 1}")

    fillers = [0] * rows
    spare = rows * columns - units
    order = sorted((r for r in range(rows) if r != sense_row), key=lambda r: (-abs(r - sense_row), r))
    while spare:
        for r in order:
            if spare and fillers[r] < columns:
                fillers[r] += 1
                spare -= 1

    plan = []
    for r in range(rows):
        roles = ["pass"] * (columns - fillers[r])
        if r == sense_row:
            roles[sense_column] = "sense"
        plan.append((fillers[r] // 2, roles, fillers[r] - fillers[r] // 2))
    return plan


class RowShape:
    """Where the generator's device puts its strips and gate pads, from a probe of the device."""

    def __init__(self, layers):
        contacts = sorted(layers["viali"], key=lambda r: r.x1)
        tall = [r for r in contacts if r.height > 2 * r.width]
        pads = [r for r in contacts if r.height <= 2 * r.width]
        metal = layers["metal1"]

        def covering(rect):
            parts = [m for m in metal if m.x1 <= rect.x2 and m.x2 >= rect.x1 and m.y1 <= rect.y2 and m.y2 >= rect.y1]
            box = parts[0]
            for part in parts[1:]:
                box = box.union(part)
            return box

        self.strips = [covering(r) for r in tall]
        middle = (self.strips[0].y1 + self.strips[0].y2) // 2
        self.pads = [covering(r) for r in pads if r.cy > middle]
        self.bottom_pads = [covering(r) for r in pads if r.cy < middle]
        if len(self.pads) != len(self.strips) - 1 or len(self.bottom_pads) not in (0, len(self.pads)):
            raise RuntimeError(f"device probe found {len(self.strips)} strips, {len(self.pads)} gate pads above "
                               f"and {len(self.bottom_pads)} below")
        drawn = [r for name, rects in layers.items() if name != "checkpaint" for r in rects]
        box = drawn[0]
        for rect in drawn[1:]:
            box = box.union(rect)
        self.box = box

        # Lowest and highest y of each layer that a tap row beside the device must clear
        self.extents = {}
        for name, rects in layers.items():
            kind = layer_class(name)
            if kind:
                low = min(r.y1 for r in rects)
                high = max(r.y2 for r in rects)
                if kind in self.extents:
                    low, high = min(low, self.extents[kind][0]), max(high, self.extents[kind][1])
                self.extents[kind] = (low, high)


def layer_class(name):
    """The class of a Magic layer of a device for the tap rules, or None for a layer they leave alone."""
    if name in ("poly", "polycont", "locali", "metal1"):
        return name
    if "diff" in name or name.endswith("mos"):
        return "diffusion"
    return None


def dummy_comb(script, strips, pads, first, last):
    """Tie the dummy fingers left of first and from last on, strips and gates, to the S strips.

    The tie is a metal1 comb along the tops of the strips, never a solid block,
    because metal1 wider than 3 um needs 0.28 um to the first active gate pad.
    """
    top = strips[0].y2
    if first:
        script.paint("metal1", Rect(strips[0].x1, top - 30, strips[first].x2, top))
        script.paint("metal1", Rect(strips[0].x1, top - 30, pads[first - 1].x2, pads[first - 1].y2))
    if last < len(strips) - 1:
        script.paint("metal1", Rect(strips[last].x1, top - 30, strips[-1].x2, top))
        script.paint("metal1", Rect(pads[last].x1, top - 30, strips[-1].x2, pads[last].y2))


# Metal2 wider than 3 um needs 0.28 um to other metal2 (met2.3b in Magic's rules, m2.3ab in the KLayout deck),
# and the tracks keep TRACK_GAP, so S and DP stop at 2.8 um, as the pair's tracks do
WIDE_METAL = 600
TRACK_CAP = WIDE_METAL - 40


def track_bands(strip_y1, top):
    """Vertical extent of the S, DP and DS tracks over the strips, below top.

    S and DP share what DS leaves, up to TRACK_CAP each; the strip above DS
    is left bare when they reach it.
    """
    power = min((top - strip_y1 - TRACK - 2 * TRACK_GAP) // 4 * 2, TRACK_CAP)
    if power < TRACK:
        raise checks.ParameterError("w: the strips are too short for three metal2 tracks under the gate bar")
    s = (strip_y1, strip_y1 + power)
    dp = (s[1] + TRACK_GAP, s[1] + TRACK_GAP + power)
    ds = (dp[1] + TRACK_GAP, dp[1] + TRACK_GAP + TRACK)
    return {"S": s, "DP": dp, "DS": ds}


def trunk_columns(left, right, power, diode):
    """Horizontal extent of every metal3 trunk: S and G left of the rows, DP and DS right."""
    g = (left - STRIP_CLEAR - TRUNK, left - STRIP_CLEAR)
    s = (g[0] - TRUNK_GAP - power, g[0] - TRUNK_GAP)
    dp = (right + STRIP_CLEAR, right + STRIP_CLEAR + power)
    columns = {"G": g, "S": s, "DP": dp}
    if not diode:
        columns["DS"] = (dp[1] + TRUNK_GAP, dp[1] + TRUNK_GAP + TRUNK)
    return columns


# Inner tap rows. Magic's full rules (LU.2, LU.3) ask that every diffusion be under 15 um from the centre
# of a tap contact of the other type. A tap row is a bar of the ring's section across the array, between
# two rows, and it clears each layer of the rows by the kit's spacing to that layer.
LATCHUP_REACH = 3000
TAP_TO_DIFF = {"n": 54, "p": 74}    # P-diffusion to n+ tap 0.27 um (diff/tap.3), N-diffusion to p+ tap 0.37 um (diff/tap.15b)
TAP_TO_POLY = 11                    # 0.055 um (poly.5)
TAP_TO_POLYCONT = {"n": 38, "p": 47}  # poly contact to diffusion 0.19 um (licon.14), to P-diffusion 0.235 um (licon.9 + psdm.5a)
LI_SPACE = 34                       # 0.17 um (li.3)
M1_SPACE = 28                       # 0.14 um (met1.2)


def tap_clearance(extents, kind, bar_y2):
    """(above, below): how far a tap row's centre line must lie above a row's origin, and below the next row's.

    extents holds the lowest and highest y of each class of layer in a row;
    the gate bar reaches bar_y2 on metal1 above them.
    """
    rules = {
        "diffusion": (TAP_TO_DIFF[kind], TAP_HALF),
        "poly": (TAP_TO_POLY, TAP_HALF),
        "polycont": (TAP_TO_POLYCONT[kind], TAP_HALF),
        "locali": (LI_SPACE, CONTACT_HALF),
        "metal1": (M1_SPACE, METAL_HALF),
    }
    extent = dict(extents)
    low, high = extent.get("metal1", (bar_y2, bar_y2))
    extent["metal1"] = (low, max(high, bar_y2))
    above = max(extent[layer][1] + space + half for layer, (space, half) in rules.items() if layer in extent)
    below = max(space + half - extent[layer][0] for layer, (space, half) in rules.items() if layer in extent)
    return above, below


def beyond_reach(spans, lines, reach=LATCHUP_REACH):
    """The parts of the (low, high) spans that lie reach or more from every one of lines, in order."""
    out = []
    for low, high in spans:
        pieces = [(low, high)]
        for line in lines:
            kept = []
            for a, b in pieces:
                if b <= line - reach or a >= line + reach:
                    kept.append((a, b))
                    continue
                if a <= line - reach:
                    kept.append((a, line - reach))
                if b >= line + reach:
                    kept.append((line + reach, b))
            pieces = kept
        out += pieces
    return out


def needs_taps(span, rows, ring_low, ring_high):
    """Whether diffusion would lie LATCHUP_REACH or more from the ring alone.

    span is the distance between the centre lines of the ring's left and right
    sides, and rows are the (low, high) y of each row's diffusion. A row has
    diffusion at its middle, which is span / 2 from both sides, so only an
    array at least twice the reach wide can need taps, and then only where
    its rows lie that far from the ring's bottom and top too.
    """
    if span < 2 * LATCHUP_REACH:
        return False
    return bool(beyond_reach(rows, [ring_low, ring_high]))


def stack_rows(count, pitch, extents, kind, metal1_top, ring_round, w, advice):
    """(pitch, origins, ring box, tap rows) of count rows stacked from y = 0, at least pitch apart.

    extents are a row's layers about its origin (RowShape.extents), metal1_top the
    highest metal1 that the generator adds to a row, and ring_round(origins) the
    centre line of the ring round rows at origins. When the ring alone would leave
    diffusion LATCHUP_REACH or more from a tap, a tap row goes into every gap
    between rows, so that every row has the same surroundings, and the pitch
    grows only where the tap rows do not fit in it. Rows of width w that are too
    tall for the taps above and below to reach their middle are refused, naming
    w, and the message ends with advice.
    """
    diffusion = extents["diffusion"]
    origins = [r * pitch for r in range(count)]
    ring_box = ring_round(origins)
    rows = [(y + diffusion[0], y + diffusion[1]) for y in origins]
    taps = []
    if needs_taps(ring_box.width, rows, ring_box.y1, ring_box.y2):
        above, below = tap_clearance(extents, kind, metal1_top)
        pitch = max(pitch, above + below)
        tap_at = above + (pitch - above - below) // 2
        origins = [r * pitch for r in range(count)]
        ring_box = ring_round(origins)
        taps = [y + tap_at for y in origins[:-1]]
        rows = [(y + diffusion[0], y + diffusion[1]) for y in origins]
        if beyond_reach(rows, [ring_box.y1, ring_box.y2] + taps):
            raise checks.ParameterError(
                f"w: rows of {checks.um(w)} um are too tall for the tap rows above and below them to come "
                f"within {checks.um(LATCHUP_REACH)} um of all their diffusion, which the kit's latch-up rules "
                f"(LU.2, LU.3) ask of an array {checks.um(ring_box.width)} um wide; {advice}")
    return pitch, origins, ring_box, taps


@dataclass
class Layout:
    """Where everything of one mirror goes, before it is drawn."""
    gencell_params: dict
    fingers: int
    plan: list
    shape: RowShape
    pad_y1: int
    bar_y2: int
    room: int           # height of the strips under the gate bar that the tracks share
    bands: dict
    pitch: int
    origins: list
    ring_box: Rect
    taps: list          # centre lines of the inner tap rows, one in every gap between rows, or none


def layout(p, workdir=None):
    """The layout of one mirror from parsed parameters: a probe of the device, then rows, tracks, taps and ring.

    When the ring alone would leave diffusion 15 um or more from a tap, a tap
    row goes into every gap between rows, so that every row has the same
    surroundings; it fits in the rows' own pitch at the kit's sizes, and the
    pitch grows only where it would not. Parameters whose rows are too tall for
    taps above and below to reach their middle are refused.
    """
    device = p["device"]
    plan = plan_rows(p["ratio"], p["columns"], p["sense_row"], p["sense_column"])
    fingers = 2 * p["dummies"] + 2 * p["columns"]
    gencell_params = {
        "w": checks.um(p["w"]), "l": checks.um(p["l"]), "nf": fingers, "m": 1,
        "guard": 0, "topc": 1, "botc": 0,
    }
    shape = RowShape(probe_gencell(device.gencell, gencell_params, workdir))
    strip_y1 = shape.strips[0].y1
    strip_y2 = shape.strips[0].y2
    pad_y1 = shape.pads[0].y1
    bar_y2 = max(shape.pads[0].y2, pad_y1 + BAR)
    pitch = max(shape.box.y2, bar_y2 + TRACK // 2) - shape.box.y1 + ROW_GAP
    bar_cy = (pad_y1 + bar_y2) // 2
    track_top = min(strip_y2, bar_cy - TRACK // 2 - TRACK_GAP)
    bands = track_bands(strip_y1, track_top)
    kind = "n" if device.polarity == "p" else "p"

    def ring_round(origins):
        # The ring hugs the rows, so that no diffusion is far from a tap, and the trunks lie outside it
        rows_box = shape.box.union(shape.box.moved(0, origins[-1]))
        rows_box = rows_box.union(Rect(rows_box.x1, rows_box.y1, rows_box.x2, origins[-1] + bar_y2))
        return rows_box.grown(RING_MARGIN)

    pitch, origins, ring_box, taps = stack_rows(len(plan), pitch, shape.extents, kind, bar_y2, ring_round,
                                                p["w"], "make w or the columns smaller")
    return Layout(gencell_params, fingers, plan, shape, pad_y1, bar_y2, track_top - strip_y1, bands, pitch,
                  origins, ring_box, taps)


def draw_tap_row(script, kind, x1, x2, y):
    """A bar of the ring's section at height y, from the ring's left side (centre line x1) to its right (x2).

    Tap, local interconnect and metal1 start at the edge of the sides' contacts,
    over the sides' own tap and metal1, so the bar is joined to the ring; its
    contacts stop CORNER_PULL short of the sides' centre lines, as the ring's
    do at its corners.
    """
    tap, contact = LAYERS[kind]
    script.paint(tap, Rect(x1 + CONTACT_HALF, y - TAP_HALF, x2 - CONTACT_HALF, y + TAP_HALF))
    script.paint("locali", Rect(x1 + CONTACT_HALF, y - CONTACT_HALF, x2 - CONTACT_HALF, y + CONTACT_HALF))
    cuts = Rect(x1 + CORNER_PULL, y - CONTACT_HALF, x2 - CORNER_PULL, y + CONTACT_HALF)
    script.paint(contact, cuts)
    script.paint("viali", cuts)
    script.paint("metal1", Rect(x1 + CONTACT_HALF, y - METAL_HALF, x2 - CONTACT_HALF, y + METAL_HALF))


def gate_bar(script, routes, bar, trunk_x):
    """A metal1 bar over a row's gate pads, with a via1 near its left end and a G track from there to trunk_x."""
    script.paint("metal1", bar)
    via_x = bar.x1 + 36
    script.via("via1", via_x, bar.cy)
    routes.track(trunk_x, via_x + 26, bar.cy - TRACK // 2, bar.cy + TRACK // 2, "G")


def build(parameters, workdir=None):
    """Return (Script, spice text) for one mirror.

    Each unit is two fingers sharing a drain strip, and every row is one
    multi-finger device from Magic's generator. Sources and dummy strips go to
    S, pass drains to DP and the sense drain to DS, on metal2 tracks over the
    strips and metal3 trunks outside the guard ring. The ring is of the device's
    well type and is tied to S where every S track crosses it, so for a PMOS
    array the ring is also the well tie. Tap rows, where an array needs them,
    are joined to the ring and so to S.
    """
    p = parse(parameters)
    device = p["device"]
    g = layout(p, workdir)
    plan, fingers, shape, bands = g.plan, g.fingers, g.shape, g.bands
    gencell_params, pad_y1, bar_y2, ring_box = g.gencell_params, g.pad_y1, g.bar_y2, g.ring_box

    kind = "n" if device.polarity == "p" else "p"
    ring_left, ring_right = ring_metal(ring_box)[2:]
    outer = ring_box.grown(TAP_HALF + (WELL_ENCLOSURE if kind == "n" else 0))
    trunks = trunk_columns(outer.x1, outer.x2, p["trunk"], p["diode"])

    script = Script(p["name"])
    routes = Trunks(script, trunks)

    for r, (left_fill, roles, right_fill) in enumerate(plan):
        y0 = g.origins[r]
        script.place_device(device.gencell, gencell_params, 0, y0)
        strips = [s.moved(0, y0) for s in shape.strips]
        pads = [s.moved(0, y0) for s in shape.pads]
        first = p["dummies"] + 2 * left_fill
        last = fingers - p["dummies"] - 2 * right_fill

        dummy_comb(script, strips, pads, first, last)

        # Strips down to their tracks
        nets = []
        for j, strip in enumerate(strips):
            if j <= first or j >= last or (j - first) % 2 == 0:
                net = "S"
            else:
                net = "DS" if roles[(j - first - 1) // 2] == "sense" else "DP"
            nets.append(net)
            low, high = bands[net]
            script.via_area("via1", Rect(strip.cx - 26, y0 + low + 10, strip.cx + 26, y0 + high - 10))

        # Tracks out to the trunks
        low, high = bands["S"]
        routes.track(trunks["S"][0], strips[-1].x2, y0 + low, y0 + high, "S")
        script.via_area("via1", Rect(ring_left.cx - 26, y0 + low + 10, ring_left.cx + 26, y0 + high - 10))
        low, high = bands["DP"]
        dp_first = strips[nets.index("DP")]
        routes.track(dp_first.x1, trunks["DP"][1], y0 + low, y0 + high, "DP")
        if "DS" in nets:
            sense = strips[nets.index("DS")]
            low, high = bands["DS"]
            if p["diode"]:
                routes.track(trunks["G"][0], sense.x2, y0 + low, y0 + high, "G")
            else:
                routes.track(sense.x1, trunks["DS"][1], y0 + low, y0 + high, "DS")

        # Gate bar over the active pads, out to the G trunk
        gate_bar(script, routes, Rect(pads[first].x1, y0 + pad_y1, pads[last - 1].x2, y0 + bar_y2), trunks["G"][0])

    draw_ring(script, kind, ring_box)
    for y in g.taps:
        draw_tap_row(script, kind, ring_box.x1, ring_box.x2, y)

    # Trunks and their vias
    ports = ["G", "S", "DP"] + ([] if p["diode"] else ["DS"])
    routes.finish(ports)

    return script, spice(p, plan, ports, fingers)


def spice(p, plan, ports, fingers):
    device = p["device"]
    rows = len(plan)
    pass_units = sum(roles.count("pass") for _, roles, _ in plan)
    dummy_fingers = rows * fingers - 2 * (pass_units + 1)
    w, l = checks.um(p["w"]), checks.um(p["l"])
    sense_drain = "G" if p["diode"] else "DS"
    lines = [
        f"* {p['name']}: 1:{p['ratio']} {device.name} mirror, generated by wadrel.layout.mirror",
        f".subckt {p['name']} {' '.join(ports)}",
        f"Xpass DP G S S {device.model} w={w} l={l} mult={2 * pass_units} m={2 * pass_units}",
        f"Xsense {sense_drain} G S S {device.model} w={w} l={l} mult=2 m=2",
    ]
    if dummy_fingers:
        lines.append(f"Xdummy S S S S {device.model} w={w} l={l} mult={dummy_fingers} m={dummy_fingers}")
    lines.append(f".ends {p['name']}")
    return "\n".join(lines) + "\n"


# Bank: a mirror whose diode and outputs are rows of their own

BANK_KNOWN = ["name", "device", "w", "l", "rows", "dummies", "trunk"]
PORT_NAME = re.compile(r"D[0-9]+|G")


def parse_bank(parameters):
    """Parameters of a bank; rows is a list of [port, fingers], port G for the diode and D1, D2, ... for outputs."""
    checks.no_extra(parameters, BANK_KNOWN)
    values = unit_transistor(parameters)
    values["dummies"] = checks.integer(parameters, "dummies", 1)
    values["trunk"] = checks.on_grid(parameters, "trunk", TRUNK * checks.GRID_UM)
    rows = checks.require(parameters, "rows")
    if not isinstance(rows, (list, tuple)) or not rows:
        raise checks.ParameterError(f"rows: must be a list of [port, fingers], got {rows!r}")
    parsed = []
    for row in rows:
        if not isinstance(row, (list, tuple)) or len(row) != 2:
            raise checks.ParameterError(f"rows: each row is [port, fingers], got {row!r}")
        port, fingers = row
        if not isinstance(port, str) or not PORT_NAME.fullmatch(port):
            raise checks.ParameterError(f"rows: port {port!r} is neither G (the diode) nor D1, D2, ...")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise checks.ParameterError(f"rows: fingers of {port} must be a whole number of at least 1, got {fingers!r}")
        parsed.append((port, fingers))
    ports = [port for port, _ in parsed]
    if "G" not in ports:
        raise checks.ParameterError("rows: a bank needs a diode row (port G)")
    outputs = sorted({port for port in ports if port != "G"}, key=lambda name: int(name[1:]))
    if not outputs:
        raise checks.ParameterError("rows: a bank needs at least one output row")
    if outputs != [f"D{k}" for k in range(1, len(outputs) + 1)]:
        raise checks.ParameterError(f"rows: outputs {outputs} are not numbered D1 to D{len(outputs)}")
    values["rows"] = parsed
    values["outputs"] = outputs
    return values


def bank_strip_nets(fingers, dummies):
    """S or D of every strip of one row; the dummies beyond an odd count of fingers follow its last strip, D."""
    nets = []
    last = dummies + fingers
    for j in range(fingers + 2 * dummies + 1):
        if j < dummies:
            nets.append("S")
        elif j <= last:
            nets.append("S" if (j - dummies) % 2 == 0 else "D")
        else:
            nets.append("S" if fingers % 2 == 0 else "D")
    return nets


def build_bank(parameters, workdir=None):
    """Return (Script, spice text) for a bank: a mirror of one diode and several outputs, one row each.

    Every row is one gencell of the row's fingers with dummies at both ends,
    so a device of one finger or of an odd count of fingers can be drawn,
    which the two-finger units of the ratioed mirror cannot. The rows share
    the gate and the source, as a mirror does. Each row has S and D tracks
    over its strips and a gate track over its bar; the diode's D goes to the
    G trunk, each output's to its own trunk right of the ring. Dummies are
    tied by the comb to the strip beside them, so they are shorted on S, or
    on D after an odd count of fingers. The ring is of the well type and is
    tied to S, as in the ratioed mirror.
    """
    p = parse_bank(parameters)
    device = p["device"]
    dummies = p["dummies"]
    shapes = {}
    for _, fingers in p["rows"]:
        count = fingers + 2 * dummies
        if count not in shapes:
            gencell_params = {"w": checks.um(p["w"]), "l": checks.um(p["l"]), "nf": count, "m": 1,
                              "guard": 0, "topc": 1, "botc": 0}
            shapes[count] = (gencell_params, RowShape(probe_gencell(device.gencell, gencell_params, workdir)))
    any_shape = next(iter(shapes.values()))[1]
    strip_y1, strip_y2 = any_shape.strips[0].y1, any_shape.strips[0].y2
    pad_y1 = any_shape.pads[0].y1
    bar_y2 = max(any_shape.pads[0].y2, pad_y1 + BAR)
    low = min(shape.box.y1 for _, shape in shapes.values())
    high = max(max(shape.box.y2 for _, shape in shapes.values()), bar_y2 + TRACK // 2)
    pitch = high - low + ROW_GAP
    bar_cy = (pad_y1 + bar_y2) // 2
    bands = track_bands(strip_y1, min(strip_y2, bar_cy - TRACK // 2 - TRACK_GAP))

    # Rows left-aligned, the diode first as listed
    left = min(shape.box.x1 for _, shape in shapes.values())
    rows_box = None
    placed = []
    for r, (port, fingers) in enumerate(p["rows"]):
        gencell_params, shape = shapes[fingers + 2 * dummies]
        origin = (left - shape.box.x1, r * pitch)
        placed.append((port, fingers, gencell_params, shape, origin))
        box = shape.box.moved(*origin)
        box = box.union(Rect(box.x1, box.y1, box.x2, origin[1] + bar_y2))
        rows_box = box if rows_box is None else rows_box.union(box)
    ring_box = rows_box.grown(RING_MARGIN)
    kind = "n" if device.polarity == "p" else "p"
    diffusion = any_shape.extents["diffusion"]
    spans = [(origin[1] + diffusion[0], origin[1] + diffusion[1]) for *_, origin in placed]
    if needs_taps(ring_box.width, spans, ring_box.y1, ring_box.y2):
        raise checks.ParameterError(
            f"rows: a bank {checks.um(ring_box.width)} um wide leaves diffusion {checks.um(LATCHUP_REACH)} um or "
            f"more from its ring (LU.2, LU.3), and a bank has no tap rows; split the rows")
    outer = ring_box.grown(TAP_HALF + (WELL_ENCLOSURE if kind == "n" else 0))
    g = (outer.x1 - STRIP_CLEAR - TRUNK, outer.x1 - STRIP_CLEAR)
    s = (g[0] - TRUNK_GAP - p["trunk"], g[0] - TRUNK_GAP)
    columns = {"G": g, "S": s}
    x = outer.x2 + STRIP_CLEAR
    for port in p["outputs"]:
        columns[port] = (x, x + TRUNK)
        x += TRUNK + TRUNK_GAP

    script = Script(p["name"])
    routes = Trunks(script, columns)
    ring_left = ring_metal(ring_box)[2]
    for port, fingers, gencell_params, shape, (ox, y0) in placed:
        script.place_device(device.gencell, gencell_params, ox, y0)
        strips = [rect.moved(ox, y0) for rect in shape.strips]
        pads = [rect.moved(ox, y0) for rect in shape.pads]
        first, last = dummies, dummies + fingers
        dummy_comb(script, strips, pads, first, last)

        nets = bank_strip_nets(fingers, dummies)
        for strip, net in zip(strips, nets):
            band_low, band_high = bands["S" if net == "S" else "DP"]
            script.via_area("via1", Rect(strip.cx - 26, y0 + band_low + 10, strip.cx + 26, y0 + band_high - 10))

        band_low, band_high = bands["S"]
        routes.track(columns["S"][0], strips[-1].x2, y0 + band_low, y0 + band_high, "S")
        script.via_area("via1", Rect(ring_left.cx - 26, y0 + band_low + 10, ring_left.cx + 26, y0 + band_high - 10))
        drains = [strip for strip, net in zip(strips, nets) if net == "D"]
        band_low, band_high = bands["DP"]
        if port == "G":
            routes.track(columns["G"][0], drains[-1].x2, y0 + band_low, y0 + band_high, "G")
        else:
            routes.track(drains[0].x1, columns[port][1], y0 + band_low, y0 + band_high, port)

        gate_bar(script, routes, Rect(pads[first].x1, y0 + pad_y1, pads[last - 1].x2, y0 + bar_y2), columns["G"][0])

    draw_ring(script, kind, ring_box)
    ports = ["G", "S"] + p["outputs"]
    routes.finish(ports)
    return script, bank_spice(p, ports)


def bank_spice(p, ports):
    device = p["device"]
    w, l = checks.um(p["w"]), checks.um(p["l"])
    lines = [
        f"* {p['name']}: {device.name} mirror bank, generated by wadrel.layout.mirror",
        f".subckt {p['name']} {' '.join(ports)}",
    ]
    dummy_nets = {}
    for index, (port, fingers) in enumerate(p["rows"]):
        lines.append(f"X{index} {port} G S S {device.model} w={w} l={l} mult={fingers} m={fingers}")
        right = "S" if fingers % 2 == 0 else port
        dummy_nets["S"] = dummy_nets.get("S", 0) + p["dummies"]
        dummy_nets[right] = dummy_nets.get(right, 0) + p["dummies"]
    for net, count in dummy_nets.items():
        lines.append(f"Xdummy_{net} {net} {net} {net} S {device.model} w={w} l={l} mult={count} m={count}")
    lines.append(f".ends {p['name']}")
    return "\n".join(lines) + "\n"
