"""Common-centroid differential pair with dummies at the row ends, in its guard ring."""

from dataclasses import dataclass

from wadrel.layout import params as checks
from wadrel.layout.devices import unit_transistor
from wadrel.layout.guard_ring import TAP_HALF, WELL_ENCLOSURE, draw_ring, ring_metal
from wadrel.layout.magic import VIAS, Rect, Script, probe_gencell
from wadrel.layout.routing import Trunks
from wadrel.layout.mirror import (ROW_GAP, RING_MARGIN, TRACK, TRACK_GAP, TRUNK, TRUNK_GAP, STRIP_CLEAR, RowShape,
                                  draw_tap_row, dummy_comb, stack_rows)

KNOWN = ["name", "device", "w", "l", "fingers", "rows", "pattern", "dummies", "ring"]
PATTERNS = {"abba", "interdigitated"}
WIDE_METAL = 600

# Least w in grid units, found by building 8-finger pairs at l of 0.5 um and 4 um on the
# 5 nm grid. The gate contacts sit closer to the strips on an NMOS device, so they leave
# less room for the three tracks. Magic's device generator draws a w of an odd number of
# grid units 5 nm wider, so each value is one unit under the drawn width the tracks need.
LEAST_WIDTH = {"nfet_g5v0d10v5": 313, "pfet_g5v0d10v5": 295}


def parse(parameters):
    checks.no_extra(parameters, KNOWN)
    values = unit_transistor(parameters)
    device = values["device"]
    values.update({
        "fingers": checks.even(parameters, "fingers", 1),
        "rows": checks.integer(parameters, "rows", 1),
        "pattern": checks.choice(parameters, "pattern", PATTERNS),
        "dummies": checks.integer(parameters, "dummies", 0),
        "ring": checks.flag(parameters, "ring"),
    })
    if device.polarity == "p" and not values["ring"]:
        raise checks.ParameterError("ring: a PMOS pair needs its n+ ring as the well tie")
    if device.polarity == "n" and not values["ring"]:
        raise checks.ParameterError(
            "ring: an NMOS pair needs its p+ ring as the substrate tap, because LU.2 asks for a p+ tap "
            "within 15 um of its n+ diffusion")
    least = LEAST_WIDTH[device.name]
    if values["w"] < least:
        raise checks.ParameterError(
            f"w: {checks.um(values['w'])} um is under the least width of {checks.um(least)} um for a "
            f"{device.name} pair, which leaves room for three metal2 tracks between the gate contacts")
    units = values["fingers"] // 2
    if units % values["rows"]:
        raise checks.ParameterError(f"rows: {units} two-finger units a side do not split into {values['rows']} rows")
    per_row = units // values["rows"]
    if values["pattern"] == "abba" and per_row % 2:
        raise checks.ParameterError(f"fingers: ABBA needs an even number of units a side in each row, got {per_row}")
    if values["pattern"] == "interdigitated" and values["rows"] % 2:
        raise checks.ParameterError(f"rows: an interdigitated pair needs an even number of rows, got {values['rows']}")
    return values


def plan_rows(pattern, rows, per_row):
    """Side of every unit, row by row; alternate rows are mirrored so that both centroids coincide."""
    if pattern == "abba":
        base = ["A", "B", "B", "A"] * (per_row // 2)
    else:
        base = ["A", "B"] * per_row
    swap = {"A": "B", "B": "A"}
    return [base if r % 2 == 0 else [swap[side] for side in base] for r in range(rows)]


def equal_bands(low, high):
    """Three equal metal2 tracks for S, DA and DB between low and high."""
    # Under 3 um, so that the wide-metal spacing rule never applies
    height = min((high - low - 2 * TRACK_GAP) // 6 * 2, WIDE_METAL - 40)
    if height < TRACK:
        raise checks.ParameterError("w: the strips are too short for three metal2 tracks between the gate bars")
    bands = {}
    for k, net in enumerate(["S", "DA", "DB"]):
        y1 = low + k * (height + TRACK_GAP)
        bands[net] = (y1, y1 + height)
    return bands


@dataclass
class Layout:
    """Where everything of one pair goes, before it is drawn."""
    gencell_params: dict
    fingers: int
    plan: list
    shape: RowShape
    bands: dict
    low: int            # lowest and highest y of a row about its origin, its gate tracks included
    high: int
    pitch: int
    origins: list
    ring_box: Rect
    taps: list          # centre lines of the inner tap rows, one in every gap between rows, or none


def layout(p, workdir=None):
    """The layout of one pair from parsed parameters: a probe of the device, then rows, tracks, taps and ring.

    Tap rows go in as in the mirror (mirror.stack_rows): in every gap between
    rows when the ring alone would leave diffusion 15 um or more from a tap.
    """
    device = p["device"]
    per_row = p["fingers"] // 2 // p["rows"]
    plan = plan_rows(p["pattern"], p["rows"], per_row)
    fingers = 2 * p["dummies"] + 4 * per_row
    gencell_params = {
        "w": checks.um(p["w"]), "l": checks.um(p["l"]), "nf": fingers, "m": 1,
        "guard": 0, "topc": 1, "botc": 1,
    }
    shape = RowShape(probe_gencell(device.gencell, gencell_params, workdir))
    top_cy = shape.pads[0].cy
    bottom_cy = shape.bottom_pads[0].cy
    bands = equal_bands(max(shape.strips[0].y1, bottom_cy + TRACK // 2 + TRACK_GAP),
                        min(shape.strips[0].y2, top_cy - TRACK // 2 - TRACK_GAP))
    low = min(shape.box.y1, bottom_cy - TRACK // 2)
    high = max(shape.box.y2, top_cy + TRACK // 2)
    pitch = high - low + ROW_GAP

    # The via1s of the gate tracks stand out of the pads' metal1, above and below
    via_half = VIAS["via1"][0] // 2
    extents = dict(shape.extents)
    metal1 = extents["metal1"]
    extents["metal1"] = (min(metal1[0], bottom_cy - via_half), max(metal1[1], top_cy + via_half))
    kind = "n" if device.polarity == "p" else "p"

    def ring_round(origins):
        return Rect(shape.box.x1, low, shape.box.x2, origins[-1] + high).grown(RING_MARGIN)

    pitch, origins, ring_box, taps = stack_rows(
        p["rows"], pitch, extents, kind, extents["metal1"][1], ring_round, p["w"],
        "make w smaller, or the rows narrower (more rows, a shorter l or fewer dummies)")
    return Layout(gencell_params, fingers, plan, shape, bands, low, high, pitch, origins, ring_box, taps)


def build(parameters, workdir=None):
    """Return (Script, spice text) for one pair.

    Each unit is two fingers sharing a drain strip, as in the mirror. The A
    gates are joined on metal2 over their upper poly contacts and the B gates
    over their lower ones, so the two gate nets never cross on metal1. Tap
    rows, where the pair needs them, are joined to the ring and so to B.
    """
    p = parse(parameters)
    device = p["device"]
    g = layout(p, workdir)
    plan, fingers, shape, bands, ring_box = g.plan, g.fingers, g.shape, g.bands, g.ring_box
    gencell_params = g.gencell_params

    kind = "n" if device.polarity == "p" else "p"
    outer = ring_box.grown(TAP_HALF + (WELL_ENCLOSURE if kind == "n" else 0))
    ga = (outer.x1 - STRIP_CLEAR - TRUNK, outer.x1 - STRIP_CLEAR)
    gb = (ga[0] - TRUNK_GAP - TRUNK, ga[0] - TRUNK_GAP)
    s = (gb[0] - TRUNK_GAP - TRUNK, gb[0] - TRUNK_GAP)
    da = (outer.x2 + STRIP_CLEAR, outer.x2 + STRIP_CLEAR + TRUNK)
    db = (da[1] + TRUNK_GAP, da[1] + TRUNK_GAP + TRUNK)
    trunks = {"GA": ga, "GB": gb, "S": s, "DA": da, "DB": db}

    script = Script(p["name"])
    routes = Trunks(script, trunks)

    for r, roles in enumerate(plan):
        y0 = g.origins[r]
        script.place_device(device.gencell, gencell_params, 0, y0)
        strips = [x.moved(0, y0) for x in shape.strips]
        pads = [x.moved(0, y0) for x in shape.pads]
        bottom_pads = [x.moved(0, y0) for x in shape.bottom_pads]
        first = p["dummies"]
        last = fingers - p["dummies"]
        dummy_comb(script, strips, pads, first, last)

        # Strips down to their tracks
        nets = []
        for j, strip in enumerate(strips):
            if j <= first or j >= last or (j - first) % 2 == 0:
                net = "S"
            else:
                net = "D" + roles[(j - first - 1) // 2]
            nets.append(net)
            y1, y2 = bands[net]
            script.via_area("via1", Rect(strip.cx - 26, y0 + y1 + 10, strip.cx + 26, y0 + y2 - 10))

        y1, y2 = bands["S"]
        routes.track(trunks["S"][0], strips[-1].x2, y0 + y1, y0 + y2, "S")
        for net in ("DA", "DB"):
            y1, y2 = bands[net]
            routes.track(strips[nets.index(net)].x1, trunks[net][1], y0 + y1, y0 + y2, net)

        # Gates: A over the upper contacts, B over the lower ones
        for side, row_pads, trunk in (("A", pads, "GA"), ("B", bottom_pads, "GB")):
            xs = []
            for unit, role in enumerate(roles):
                if role == side:
                    for finger in (first + 2 * unit, first + 2 * unit + 1):
                        script.via("via1", row_pads[finger].cx, row_pads[finger].cy)
                        xs.append(row_pads[finger].cx)
            cy = row_pads[0].cy
            routes.track(trunks[trunk][0], max(xs) + 26, cy - TRACK // 2, cy + TRACK // 2, trunk)

    ports = ["GA", "GB", "DA", "DB", "S"]
    draw_ring(script, kind, ring_box)
    for y in g.taps:
        draw_tap_row(script, kind, ring_box.x1, ring_box.x2, y)
    left_side = ring_metal(ring_box)[2]
    script.port("B", "metal1", Rect(left_side.x1, left_side.cy - 40, left_side.x2, left_side.cy + 40), len(ports) + 1)

    routes.finish(ports)

    return script, spice(p, fingers)


def spice(p, fingers):
    device = p["device"]
    w, l = checks.um(p["w"]), checks.um(p["l"])
    dummies = p["rows"] * 2 * p["dummies"]
    lines = [
        f"* {p['name']}: {p['pattern']} {device.name} pair, generated by wadrel.layout.pair",
        f".subckt {p['name']} GA GB DA DB S B",
        f"XA DA GA S B {device.model} w={w} l={l} mult={p['fingers']} m={p['fingers']}",
        f"XB DB GB S B {device.model} w={w} l={l} mult={p['fingers']} m={p['fingers']}",
    ]
    if dummies:
        lines.append(f"Xdummy S S S B {device.model} w={w} l={l} mult={dummies} m={dummies}")
    lines.append(f".ends {p['name']}")
    return "\n".join(lines) + "\n"
