"""Ratioed current mirror: a 1:N array of two-finger units with the sense unit inside and dummies at the row ends.

Each unit is two fingers sharing a drain strip. Every row is one multi-finger
device from Magic's generator; sources and dummy strips go to S, pass drains to
DP and the sense drain to DS, on metal2 tracks over the strips and metal3 trunks
beside the rows. The array sits in a guard ring of the device's well type that
is tied to S, so for a PMOS array the ring is also the well tie.
"""

import math

from wadrel.layout import params as checks
from wadrel.layout.devices import mos
from wadrel.layout.guard_ring import draw_ring, ring_metal
from wadrel.layout.magic import Rect, Script, centred, probe_gencell

KNOWN = ["name", "device", "w", "l", "ratio", "dummies", "columns", "sense_row", "sense_column", "diode"]

# Internal units (5 nm)
TRACK = 76          # metal2 track height, covers a via2's metal2
TRACK_PITCH = 110
BAR = 62            # gate bar height, covers a via1's cut
ROW_GAP = 120
TRUNK = 100         # metal3 trunk width
TRUNK_PITCH = 200
TRUNK_OFFSET = 150  # first trunk centre from the outer strip's metal
RING_MARGIN = 150   # ring centre line from the array's bounding box
CUT1 = 52
MIN_TRUNK = 300     # metal3 minimum area is 0.24 um2


def parse(parameters):
    checks.no_extra(parameters, KNOWN)
    device = mos(checks.require(parameters, "device"))
    values = {
        "name": checks.require(parameters, "name"),
        "device": device,
        "w": checks.on_grid(parameters, "w", device.w_min),
        "l": checks.on_grid(parameters, "l", device.l_min),
        "ratio": checks.integer(parameters, "ratio", 1),
        "dummies": checks.integer(parameters, "dummies", 0),
        "columns": checks.integer(parameters, "columns", 3),
        "sense_row": checks.integer(parameters, "sense_row", 0),
        "sense_column": checks.integer(parameters, "sense_column", 0),
        "diode": checks.require(parameters, "diode"),
    }
    if not isinstance(values["diode"], bool):
        raise checks.ParameterError(f"diode: must be true or false, got {values['diode']!r}")
    if 3 * TRACK + 2 * (TRACK_PITCH - TRACK) > values["w"]:
        least = (3 * TRACK + 2 * (TRACK_PITCH - TRACK)) * checks.GRID_UM
        raise checks.ParameterError(f"w: {values['w'] * checks.GRID_UM} um is under the {least} um that three metal2 tracks need")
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
        self.pads = [covering(r) for r in pads]
        if len(self.pads) != len(self.strips) - 1:
            raise RuntimeError(f"device probe found {len(self.strips)} strips and {len(self.pads)} gate pads")
        drawn = [r for name, rects in layers.items() if name != "checkpaint" for r in rects]
        box = drawn[0]
        for rect in drawn[1:]:
            box = box.union(rect)
        self.box = box


def build(parameters, workdir=None):
    """Return (Script, spice text) for one mirror."""
    p = parse(parameters)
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

    track_y = {net: strip_y1 + TRACK // 2 + k * TRACK_PITCH for k, net in enumerate(["S", "DP", "DS"])}
    left = shape.strips[0].x1
    right = shape.strips[-1].x2
    trunk_x = {
        "G": left - TRUNK_OFFSET,
        "S": left - TRUNK_OFFSET - TRUNK_PITCH,
        "DP": right + TRUNK_OFFSET,
        "DS": right + TRUNK_OFFSET + TRUNK_PITCH,
    }
    if p["diode"]:
        del trunk_x["DS"]

    script = Script(p["name"])
    span = {net: [None, None] for net in trunk_x}
    via2_at = []

    def reach(net, y):
        low, high = span[net]
        span[net] = [y if low is None else min(low, y), y if high is None else max(high, y)]
        via2_at.append((trunk_x[net], y))
        reach_y.append(y)

    reach_y = []
    for r, (left_fill, roles, right_fill) in enumerate(plan):
        y0 = r * pitch
        script.place_device(device.gencell, gencell_params, 0, y0)
        strips = [s.moved(0, y0) for s in shape.strips]
        pads = [s.moved(0, y0) for s in shape.pads]
        dummies_left = p["dummies"] + 2 * left_fill
        dummies_right = p["dummies"] + 2 * right_fill
        first = dummies_left
        last = fingers - dummies_right

        # Dummy fingers: strips and gates joined on metal1 to S by a comb, never a solid block,
        # because metal1 wider than 3 um needs 0.28 um to the first active gate pad
        top = strips[0].y2
        if dummies_left:
            script.paint("metal1", Rect(strips[0].x1, top - 30, strips[first].x2, top))
            script.paint("metal1", Rect(strips[0].x1, top - 30, pads[first - 1].x2, pads[first - 1].y2))
        if dummies_right:
            script.paint("metal1", Rect(strips[last].x1, top - 30, strips[-1].x2, top))
            script.paint("metal1", Rect(pads[last].x1, top - 30, strips[-1].x2, pads[last].y2))

        # Strips to their tracks
        nets = []
        for j, strip in enumerate(strips):
            if j <= first or j >= last or (j - first) % 2 == 0:
                net = "S"
            else:
                net = "DS" if roles[(j - first - 1) // 2] == "sense" else "DP"
            nets.append(net)
            script.via("via1", strip.cx, y0 + track_y[net])

        # Tracks
        has_sense = "DS" in nets
        script.paint("metal2", Rect(trunk_x["S"] - TRUNK // 2, y0 + track_y["S"] - TRACK // 2, strips[-1].x2, y0 + track_y["S"] + TRACK // 2))
        reach("S", y0 + track_y["S"])
        dp_first = min(j for j, net in enumerate(nets) if net == "DP")
        script.paint("metal2", Rect(strips[dp_first].x1, y0 + track_y["DP"] - TRACK // 2, trunk_x["DP"] + TRUNK // 2, y0 + track_y["DP"] + TRACK // 2))
        reach("DP", y0 + track_y["DP"])
        if has_sense:
            sense_strip = strips[nets.index("DS")]
            if p["diode"]:
                script.paint("metal2", Rect(trunk_x["G"] - TRUNK // 2, y0 + track_y["DS"] - TRACK // 2, sense_strip.x2, y0 + track_y["DS"] + TRACK // 2))
                reach("G", y0 + track_y["DS"])
            else:
                script.paint("metal2", Rect(sense_strip.x1, y0 + track_y["DS"] - TRACK // 2, trunk_x["DS"] + TRUNK // 2, y0 + track_y["DS"] + TRACK // 2))
                reach("DS", y0 + track_y["DS"])

        # Gate bar over the active pads, out to the G trunk
        bar = Rect(pads[first].x1, y0 + pad_y1, pads[last - 1].x2, y0 + bar_y2)
        script.paint("metal1", bar)
        via_x = bar.x1 + CUT1 // 2 + 10
        script.via("via1", via_x, bar.cy)
        script.paint("metal2", Rect(trunk_x["G"] - TRUNK // 2, bar.cy - TRACK // 2, via_x + CUT1 // 2, bar.cy + TRACK // 2))
        reach("G", bar.cy)

    # Ring round everything, tied to S at its top and bottom
    array = shape.box.union(shape.box.moved(0, (len(plan) - 1) * pitch))
    array = array.union(Rect(min(trunk_x.values()) - TRUNK, min(reach_y) - TRACK, max(trunk_x.values()) + TRUNK, max(reach_y) + TRACK))
    ring_box = array.grown(RING_MARGIN)
    kind = "n" if device.polarity == "p" else "p"
    draw_ring(script, kind, ring_box)
    bottom, top = ring_metal(ring_box)[:2]
    for y in (bottom.cy, top.cy):
        script.via("via1", trunk_x["S"], y)
        reach("S", y)

    # Trunks and their vias
    for net, x in trunk_x.items():
        low, high = span[net]
        middle = (low + high) // 2
        half = max((high - low) // 2 + 40, MIN_TRUNK // 2)
        script.paint("metal3", Rect(x - TRUNK // 2, middle - half, x + TRUNK // 2, middle + half))
    for x, y in via2_at:
        script.via("via2", x, y)

    ports = ["G", "S", "DP"] + ([] if p["diode"] else ["DS"])
    for index, net in enumerate(ports, start=1):
        x = trunk_x[net]
        low, high = span[net]
        script.port(net, "metal3", centred(x, (low + high) // 2, TRUNK - 20, 80), index)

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
        f"Xpass DP G S S {device.model} w={w} l={l} m={2 * pass_units}",
        f"Xsense {sense_drain} G S S {device.model} w={w} l={l} m=2",
        f"Xdummy S S S S {device.model} w={w} l={l} m={dummy_fingers}",
        f".ends {p['name']}",
    ]
    return "\n".join(lines) + "\n"
