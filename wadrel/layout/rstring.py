"""Resistor strings: the trimmed R_low of res_xhigh_po units or of triode NMOS, the tapped divider and plain series strings."""

import argparse
import math
import re
import sys
from dataclasses import dataclass

from wadrel.layout import params as checks
from wadrel.layout.devices import mos
from wadrel.layout.guard_ring import draw_ring, ring_metal
from wadrel.layout.magic import Rect, Script, probe_gencell
from wadrel.layout.mirror import LATCHUP_REACH, RowShape, beyond_reach

# Kit widths of res_xhigh_po, each its own device name
WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
LENGTH_MIN = 0.5
SHEET_OHMS = 2000.0
SWITCH = mos("nfet_g5v0d10v5")

# Deep-triode on-resistance of nfet_g5v0d10v5 is (SWITCH_CHANNEL * L + SWITCH_SERIES) / W, fitted to
# W 10 um at L 0.5 and 1 um with VGS 5.0 V, VDS 10 mV and the source on the substrate (tt, 27 C)
SWITCH_CHANNEL = 2398.0
SWITCH_SERIES = 399.0

# Specification windows of the bit weights, by bit
WEIGHT_WINDOWS = {1: (1.6, 2.4), 2: (3.2, 4.8)}

# Segment kinds of the trimmed string
SEGMENT_KINDS = {"res_xhigh_po", "triode"}

TRIM_KNOWN = ["name", "segment", "w", "l", "base", "bit0", "dummies", "switch_w", "switch_l", "bit2_fingers"]
TRIODE_KNOWN = ["name", "segment", "base_w", "base_l", "w", "l", "fingers", "switch_w", "switch_l", "switch_fingers"]
DIVIDER_KNOWN = ["name", "w", "l", "units", "tap", "dummies"]
SERIES_KNOWN = ["name", "w", "l", "units", "dummies"]
BITS = 3

# Internal units (5 nm)
BODY_SHORTENING = 32  # Magic draws the body 0.16 um shorter than l
BODY_LEAST = 70       # least side of a poly resistor body
RING_MARGIN = 200   # ring centre line from what it encloses
VERTICAL = 80       # metal3 node line
BAND_LEAST = 80     # metal2 band over the switch strips, covers a via2's metal2
BAND_MOST = 590     # metal2 over 3 um wide would need 0.28 um to the other band
BAND_GAP = 30
TRACK = 76          # channel track on metal2
TRACK_GAP = 34
CHANNEL_MARGIN = 150
SWITCH_GAP = 200
BAR = 62
TIE = 100           # metal1 from the dummies to the ring
STACK = 60          # via1 below and via2 above a node's centre
SWITCH_W_LEAST = 1.0  # two metal2 bands must fit over the switch strips
M3_SPACE = 60       # 0.3 um between metal3 lines (m3.2)


def head_ohms(width):
    """End resistance rcon of one element, from the kit's res_xhigh_po base model."""
    return -46.62 / width ** 2 + 331.73 / width + 20.576


def unit_ohms(width, length):
    return SHEET_OHMS * length / width + head_ohms(width)


def switch_ohms(width, length, fingers):
    return (SWITCH_CHANNEL * length + SWITCH_SERIES) / (width * fingers)


def _positive_list(values, name):
    if not isinstance(values, (list, tuple)):
        raise checks.ParameterError(f"{name}: must be a list of resistances, got {values!r}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise checks.ParameterError(f"{name}: every resistance must be a positive number, got {value!r}")
    return list(values)


def bit_weights(segment_ohms, switch_ohms):
    """LSB in ohms and the weights of bits 1 and up against bit 0.

    A segment dR shunted by a closed switch s is dR*s/(dR + s), so closing the
    switch takes dR**2/(dR + s) = dR/(1 + r) out of the string, with r = s/dR.
    """
    segments = _positive_list(segment_ohms, "segment_ohms")
    switches = _positive_list(switch_ohms, "switch_ohms")
    if len(segments) < 2:
        raise checks.ParameterError(f"segment_ohms: need bit 0 and at least one more bit, got {len(segments)}")
    if len(switches) != len(segments):
        raise checks.ParameterError(f"switch_ohms: {len(switches)} switches for {len(segments)} segments")
    steps = [segment ** 2 / (segment + switch) for segment, switch in zip(segments, switches)]
    return steps[0], [step / steps[0] for step in steps[1:]]


def worst_weight(weights):
    """The bit whose weight lies nearest to or furthest outside its window, and that margin over its nominal.

    A negative margin is outside the window. Ties go to the lower bit.
    """
    values = _positive_list(weights, "weights")
    if len(values) != len(WEIGHT_WINDOWS):
        raise checks.ParameterError(f"weights: need {len(WEIGHT_WINDOWS)} weights, got {len(values)}")
    worst = None
    for bit, weight in enumerate(values, start=1):
        low, high = WEIGHT_WINDOWS[bit]
        margin = min(weight - low, high - weight) / 2 ** bit
        if worst is None or margin < worst[1]:
            worst = (bit, margin)
    return worst


# Parameters

def _name(parameters):
    name = checks.require(parameters, "name")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise checks.ParameterError(f"name: must be a plain cell name, got {name!r}")
    return name


def _width(parameters):
    value = checks.number(parameters, "w")
    for width in WIDTHS:
        if abs(value - width) < 1e-9:
            return width
    raise checks.ParameterError(
        f"w: {value} um is not a width of res_xhigh_po, expected one of {', '.join(f'{w:.2f}' for w in WIDTHS)}")


def _string(parameters):
    values = {
        "name": _name(parameters),
        "w": _width(parameters),
        "l": checks.on_grid(parameters, "l", LENGTH_MIN),
        "dummies": checks.integer(parameters, "dummies", 1),
    }
    body = values["l"] - BODY_SHORTENING
    if body < BODY_LEAST:
        raise checks.ParameterError(
            f"l: {checks.um(values['l'])} um draws a body of {checks.um(body)} um, "
            f"under the {checks.um(BODY_LEAST)} um of rule P+ poly.1a")
    return values


def parse_trim(parameters):
    segment = checks.choice(parameters, "segment", SEGMENT_KINDS)
    if segment == "triode":
        return parse_triode(parameters)
    checks.no_extra(parameters, TRIM_KNOWN)
    values = _string(parameters)
    values["segment"] = segment
    values.update({
        "base": checks.integer(parameters, "base", 1),
        "bit0": checks.integer(parameters, "bit0", 1),
        "switch_w": checks.on_grid(parameters, "switch_w", SWITCH.w_min),
        "switch_l": checks.on_grid(parameters, "switch_l", SWITCH.l_min),
        "bit2_fingers": checks.integer(parameters, "bit2_fingers", 1),
    })
    if values["switch_w"] * checks.GRID_UM < SWITCH_W_LEAST - 1e-9:
        raise checks.ParameterError(
            f"switch_w: {checks.um(values['switch_w'])} um is under the {SWITCH_W_LEAST} um that two metal2 bands need")
    return values


def _device_size(parameters, key, least):
    """A W or L of a triode-string device in grid units, on the 10 nm grid."""
    value = checks.on_grid(parameters, key, least)
    if value % 2:
        raise checks.ParameterError(
            f"{key}: {checks.um(value)} um is an odd number of 5 nm steps, which Magic's device generator "
            f"draws 5 nm larger than the netlist; give a size on the 10 nm grid")
    return value


def _fingers(parameters, key):
    values = checks.require(parameters, key)
    if not isinstance(values, (list, tuple)) or len(values) != BITS:
        raise checks.ParameterError(f"{key}: must be a list of {BITS} finger counts, bit 0 first, got {values!r}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise checks.ParameterError(f"{key}: every finger count must be a whole number of at least 1, got {value!r}")
    return list(values)


def parse_triode(parameters):
    checks.no_extra(parameters, TRIODE_KNOWN)
    values = {"name": _name(parameters), "segment": checks.choice(parameters, "segment", {"triode"})}
    for key in ("base_w", "w", "switch_w"):
        values[key] = _device_size(parameters, key, SWITCH.w_min)
        if values[key] * checks.GRID_UM < SWITCH_W_LEAST - 1e-9:
            raise checks.ParameterError(
                f"{key}: {checks.um(values[key])} um is under the {SWITCH_W_LEAST} um that two metal2 bands need")
    for key in ("base_l", "l", "switch_l"):
        values[key] = _device_size(parameters, key, SWITCH.l_min)
    values["fingers"] = _fingers(parameters, "fingers")
    values["switch_fingers"] = _fingers(parameters, "switch_fingers")
    return values


def parse_divider(parameters):
    checks.no_extra(parameters, DIVIDER_KNOWN)
    values = _string(parameters)
    values["units"] = checks.integer(parameters, "units", 2)
    values["tap"] = checks.integer(parameters, "tap", 1)
    if values["tap"] >= values["units"]:
        raise checks.ParameterError(f"tap: {values['tap']} units from the bottom is not inside a string of {values['units']}")
    return values


def parse_series(parameters):
    checks.no_extra(parameters, SERIES_KNOWN)
    values = _string(parameters)
    values["units"] = checks.integer(parameters, "units", 2)
    return values


# Nets and nominal values

def trim_plan(p):
    """Nets of the string from BOT, and the switches as (bit, low net, high net, fingers).

    Bit 2 sits next to BOT, then bits 1 and 0, then the base. The net at BOT is a
    single head, not a strap, and its line would clash with that of a switched net
    one unit away. The switch of bit k has 2**(2 - k) times bit2_fingers fingers,
    so that its resistance over its segment's, r, is the same for every bit.
    """
    unit = p["bit0"]
    bounds = {0: 0, 1: 4 * unit, 2: 6 * unit, 3: 7 * unit}
    units = 7 * unit + p["base"]
    nets = [f"N{j}" for j in range(units + 1)]
    nets[0], nets[-1] = "BOT", "TOP"
    switches = []
    for step, bit in enumerate((2, 1, 0)):
        low, high = bounds[step], bounds[step + 1]
        switches.append((bit, low, high, 2 ** (2 - bit) * p["bit2_fingers"]))
    return nets, sorted(switches)


def divider_plan(p):
    nets = [f"N{j}" for j in range(p["units"] + 1)]
    nets[0], nets[p["tap"]], nets[-1] = "BOT", "TAP", "TOP"
    return nets, []


def series_plan(p):
    nets = [f"N{j}" for j in range(p["units"] + 1)]
    nets[0], nets[-1] = "BOT", "TOP"
    return nets, []


def triode_plan(p):
    """Devices of a triode string from TOP, as (name, high net, gate, low net, width key, w, l, fingers).

    The base comes first, then the segment of bit k and its switch, so bit 2 ends
    at BOT. Internal nets are numbered from TOP. Every segment and the base take
    their gate from G.
    """
    nets = ["TOP"] + [f"N{j}" for j in range(1, BITS + 1)] + ["BOT"]
    devices = [("XR0", nets[0], "G", nets[1], "base_w", p["base_w"], p["base_l"], 1)]
    for bit in range(BITS):
        high, low = nets[bit + 1], nets[bit + 2]
        devices.append((f"XR{bit + 1}", high, "G", low, "w", p["w"], p["l"], p["fingers"][bit]))
        devices.append((f"XS{bit + 1}", high, f"TRIM{bit}", low, "switch_w", p["switch_w"], p["switch_l"],
                        p["switch_fingers"][bit]))
    return devices


def trim_nominal(p):
    unit = unit_ohms(p["w"], p["l"] * checks.GRID_UM)
    segments = [2 ** bit * p["bit0"] * unit for bit in range(3)]
    switches = [switch_ohms(p["switch_w"] * checks.GRID_UM, p["switch_l"] * checks.GRID_UM,
                            2 ** (2 - bit) * p["bit2_fingers"]) for bit in range(3)]
    lsb, (bit1, bit2) = bit_weights(segments, switches)
    units = 7 * p["bit0"] + p["base"]
    return {
        "unit_ohm": unit,
        "base_ohm": p["base"] * unit,
        "total_ohm": units * unit,
        "r": switches[0] / segments[0],
        "lsb_ohm": lsb,
        "bit1_weight": bit1,
        "bit2_weight": bit2,
        "lsb_pct": 100 * lsb / (units * unit),
    }


def divider_nominal(p):
    unit = unit_ohms(p["w"], p["l"] * checks.GRID_UM)
    return {
        "unit_ohm": unit,
        "total_ohm": p["units"] * unit,
        "tap_ratio": p["tap"] / p["units"],
    }


def series_nominal(p):
    unit = unit_ohms(p["w"], p["l"] * checks.GRID_UM)
    return {"unit_ohm": unit, "total_ohm": p["units"] * unit}


def spice(p, nets, switches, ports, title):
    model = f"sky130_fd_pr__res_xhigh_po_{WIDTHS[p['w']]}"
    length = checks.um(p["l"])
    lines = [f"* {p['name']}: {title}, generated by wadrel.layout.rstring", f".subckt {p['name']} {' '.join(ports)}"]
    for j in range(len(nets) - 1):
        lines.append(f"XR{j + 1} {nets[j]} {nets[j + 1]} GND {model} l={length}")
    for index in range(2 * p["dummies"]):
        lines.append(f"XD{index + 1} GND GND GND {model} l={length}")
    for bit, low, high, fingers in switches:
        lines.append(f"XS{bit} {nets[high]} TRIM{bit} {nets[low]} GND {SWITCH.model} "
                     f"w={checks.um(p['switch_w'])} l={checks.um(p['switch_l'])} mult={fingers} m={fingers}")
    lines.append(f".ends {p['name']}")
    return "\n".join(lines) + "\n"


TRIODE_PORTS = ["BOT", "TOP", "TRIM0", "TRIM1", "TRIM2", "GND", "G"]


def triode_spice(p):
    lines = [f"* {p['name']}: triode {SWITCH.name} string with a 3-bit trim, generated by wadrel.layout.rstring",
             f".subckt {p['name']} {' '.join(TRIODE_PORTS)}"]
    for name, high, gate, low, _, w, l, fingers in triode_plan(p):
        lines.append(f"{name} {high} {gate} {low} GND {SWITCH.model} w={checks.um(w)} l={checks.um(l)} "
                     f"mult={fingers} m={fingers}")
    lines.append(f".ends {p['name']}")
    return "\n".join(lines) + "\n"


# Layout

class ArrayShape:
    """Head metal of every column of a res_xhigh_po array, from a probe of the generator."""

    def __init__(self, layers):
        metal = layers["metal1"] + layers["viali"]
        heads = []
        for contact in layers["xpolycontact"]:
            parts = [m for m in metal if m.x1 < contact.x2 and m.x2 > contact.x1 and m.y1 < contact.y2 and m.y2 > contact.y1]
            if not parts:
                raise RuntimeError(f"resistor probe found no metal on the head at {contact}")
            box = parts[0]
            for part in parts[1:]:
                box = box.union(part)
            heads.append(box)
        heads.sort(key=lambda r: (r.cx, r.cy))
        if len(heads) % 2:
            raise RuntimeError(f"resistor probe found {len(heads)} heads")
        self.columns = [(heads[i], heads[i + 1]) for i in range(0, len(heads), 2)]
        drawn = [r for name, rects in layers.items() if name != "checkpaint" for r in rects]
        box = drawn[0]
        for rect in drawn[1:]:
            box = box.union(rect)
        self.box = box


def node_place(array, dummies, units, j):
    """Metal1 of net j of the string (a head or a strap) and the x of its via stack."""
    first = dummies
    if j == 0:
        head = array.columns[first][0]
        return head, head.cx
    side = 1 if j % 2 else 0
    end = array.columns[first + j - 1][side]
    if j == units:
        return end, end.cx
    start = array.columns[first + j][side]
    return end.union(start), (end.cx + start.cx) // 2


class SwitchShape:
    """Where one switch puts its strips, bands and gate bar, from a probe of the device."""

    def __init__(self, layers, key="switch_w"):
        shape = RowShape(layers)
        self.strips = shape.strips
        self.diffusion = shape.extents["diffusion"]
        pad_y1 = shape.pads[0].y1
        bar_y2 = max(shape.pads[0].y2, pad_y1 + BAR)
        self.bar = Rect(shape.pads[0].x1, pad_y1, shape.pads[-1].x2, bar_y2)
        bottom = shape.strips[0].y1
        top = min(shape.strips[0].y2, self.bar.y1 - BAND_GAP)
        band = min((top - bottom - BAND_GAP) // 4 * 2, BAND_MOST)
        if band < BAND_LEAST:
            raise checks.ParameterError(f"{key}: the strips are too short for two metal2 bands under the gate bar")
        self.bands = [(bottom, bottom + band), (bottom + band + BAND_GAP, bottom + 2 * band + BAND_GAP)]
        self.box = shape.box.union(Rect(shape.box.x1, shape.box.y1, shape.box.x2, self.bar.y2))


def draw(p, nets, switches, workdir):
    """Script of the string, its dummies, switches and p+ rings.

    Returns the script, the metal1 and line x of every net of the string, the
    gate bars by bit and the ground port's rectangle.
    """
    units = len(nets) - 1
    dummies = p["dummies"]
    columns = units + 2 * dummies
    gencell = f"sky130::sky130_fd_pr__res_xhigh_po_{WIDTHS[p['w']]}"
    res_params = {"l": checks.um(p["l"]), "nx": columns, "m": 1, "guard": 0}
    array = ArrayShape(probe_gencell(gencell, res_params, workdir))
    if len(array.columns) != columns:
        raise RuntimeError(f"resistor probe found {len(array.columns)} columns, expected {columns}")

    script = Script(p["name"])
    script.place_device(gencell, res_params, 0, 0)

    # Series straps, alternating top and bottom
    places = [node_place(array, dummies, units, j) for j in range(units + 1)]
    for j in range(1, units):
        script.paint("metal1", places[j][0])

    left = array.box.x1 - RING_MARGIN
    right = array.box.x2 + RING_MARGIN
    top = array.box.y1 - RING_MARGIN
    bottom = None
    gates = {}
    if switches:
        shapes = {}
        for bit, low, high, fingers in switches:
            device = {"w": checks.um(p["switch_w"]), "l": checks.um(p["switch_l"]), "nf": fingers, "m": 1,
                      "guard": 0, "topc": 1, "botc": 0}
            shapes[bit] = (device, SwitchShape(probe_gencell(SWITCH.gencell, device, workdir)))

        # Channel under the array: one metal2 track a switched net, reached by metal3 lines
        switched = sorted({net for _, low, high, _ in switches for net in (low, high)})
        tracks = {}
        for index, net in enumerate(switched):
            y2 = top - CHANNEL_MARGIN - index * (TRACK + TRACK_GAP)
            tracks[net] = (y2 - TRACK, y2)
        channel_bottom = min(y1 for y1, _ in tracks.values())

        # Switches side by side, right of every net line, tops level under the channel
        x = max(places[net][1] for net in switched) + VERTICAL // 2 + SWITCH_GAP
        height = max(shape.box.y2 for _, shape in shapes.values())
        y = channel_bottom - CHANNEL_MARGIN - height
        drops = {net: [] for net in switched}
        lowest = y
        for bit, low, high, fingers in switches:
            device, shape = shapes[bit]
            origin = x - shape.box.x1
            script.place_device(SWITCH.gencell, device, origin, y)
            strips = [s.moved(origin, y) for s in shape.strips]
            for index, net in enumerate((low, high)):
                y1, y2 = shape.bands[index]
                band = Rect(strips[0].x1, y + y1, strips[-1].x2, y + y2)
                script.paint("metal2", band)
                for strip in strips[index::2]:
                    script.via_area("via1", Rect(strip.cx - 26, band.y1 + 10, strip.cx + 26, band.y2 - 10))
                drop = strips[index].cx
                script.via("via2", drop, band.cy)
                drops[net].append((drop, band.y1))
            bar = shape.bar.moved(origin, y)
            script.paint("metal1", bar)
            gates[bit] = bar
            lowest = min(lowest, y + shape.box.y1)
            x = origin + shape.box.x2 + SWITCH_GAP
        right = max(right, x - SWITCH_GAP + RING_MARGIN)
        bottom = lowest - RING_MARGIN

        # Net lines down from the string, tracks across, drops down to the bands
        for net, (y1, y2) in tracks.items():
            metal, line = places[net]
            cy = metal.cy
            script.via("via1", line, cy - STACK)
            script.via("via2", line, cy + STACK)
            script.paint("metal2", Rect(line - 28, cy - STACK - 36, line + 28, cy + STACK + 38))
            script.paint("metal3", Rect(line - VERTICAL // 2, y1, line + VERTICAL // 2, cy + STACK + 40))
            far = max(drop for drop, _ in drops[net])
            script.paint("metal2", Rect(line - VERTICAL // 2, y1, far + VERTICAL // 2, y2))
            script.via("via2", line, (y1 + y2) // 2)
            for drop, foot in drops[net]:
                script.paint("metal3", Rect(drop - VERTICAL // 2, foot, drop + VERTICAL // 2, y2))
                script.via("via2", drop, (y1 + y2) // 2)

    rungs = [Rect(left, top, right, array.box.y2 + RING_MARGIN)]
    if bottom is not None:
        rungs.append(Rect(left, bottom, right, top))
    for rung in rungs:
        draw_ring(script, "p", rung)

    # Dummies shorted and tied to the ring
    ring_left, ring_right = ring_metal(rungs[0])[2:]
    for group, bar in ((array.columns[:dummies], ring_left), (array.columns[dummies + units:], ring_right)):
        block = group[0][0]
        for low_head, high_head in group:
            block = block.union(low_head).union(high_head)
        script.paint("metal1", block)
        script.paint("metal1", Rect(min(bar.x1, block.x1), -TIE // 2, max(bar.x2, block.x2), TIE // 2))

    bottom_bar = ring_metal(rungs[-1])[0]
    ground = Rect(bottom_bar.cx - 20, bottom_bar.y1, bottom_bar.cx + 20, bottom_bar.y2)
    return script, places, gates, ground


@dataclass
class Placed:
    """One device of a triode string where it is drawn."""
    name: str
    nets: tuple         # low net, high net
    key: str            # the parameter of its width
    fingers: int
    shape: SwitchShape
    x: int
    y: int
    top_row: bool

    def strips(self):
        return [strip.moved(self.x, self.y) for strip in self.shape.strips]

    def bands(self):
        strips = self.strips()
        return [Rect(strips[0].x1, self.y + y1, strips[-1].x2, self.y + y2) for y1, y2 in self.shape.bands]

    def bar(self):
        return self.shape.bar.moved(self.x, self.y)

    def box(self):
        return self.shape.box.moved(self.x, self.y)


def triode_rows(devices, shapes):
    """The devices split into a top row and a bottom row of about equal width.

    The base and the segments share the top row, so that one metal1 bar joins
    their gates. The switches follow, widest first, each into the narrower row.
    """
    top = [device for device in devices if device[2] == "G"]
    bottom = []
    width = {True: 0, False: 0}
    for device in top:
        width[True] += shapes[device].box.width + SWITCH_GAP
    for device in sorted((d for d in devices if d[2] != "G"), key=lambda d: (-shapes[d].box.width, d[0])):
        row = width[True] < width[False]
        (top if row else bottom).append(device)
        width[row] += shapes[device].box.width + SWITCH_GAP
    return top, bottom


def draw_triode(p, devices, workdir):
    """Script of a triode string in its p+ ring.

    The base and the segments sit in the top row and the switches share both
    rows, so the rows come out about equally wide. Every net that joins two
    devices has a metal2 track in the channel between the rows, and each device
    reaches the track of each of its nets by one metal3 line from one of that
    net's strips. Returns the script, the placed devices by name, the bar that
    joins the gates on G and the ground port's rectangle.
    """
    shapes = {}
    probed = {}
    for device in devices:
        name, high, gate, low, key, w, l, fingers = device
        params = {"w": checks.um(w), "l": checks.um(l), "nf": fingers, "m": 1, "guard": 0, "topc": 1, "botc": 0}
        if (w, l, fingers) not in probed:
            probed[w, l, fingers] = (params, SwitchShape(probe_gencell(SWITCH.gencell, params, workdir), key))
        shapes[device] = probed[w, l, fingers]
    top, bottom = triode_rows(devices, {device: shape for device, (_, shape) in shapes.items()})

    # Top row hangs from y = 0, the channel below it, the bottom row under the channel
    placed = {}
    order = []
    for row, is_top in ((top, True), (bottom, False)):
        x = 0
        for device in row:
            shape = shapes[device][1]
            placed[device[0]] = Placed(device[0], (device[3], device[1]), device[4], device[7], shape,
                                       x - shape.box.x1, -shape.box.y2, is_top)
            order.append(device)
            x += shape.box.width + SWITCH_GAP
    row_bottom = min(placed[d[0]].box().y1 for d in top)

    users = {}
    for device in devices:
        for net in (device[1], device[3]):
            users.setdefault(net, []).append(device[0])
    tracked = [net for net in users if len(users[net]) > 1]
    tracks = {}
    for index, net in enumerate(tracked):
        y2 = row_bottom - CHANNEL_MARGIN - index * (TRACK + TRACK_GAP)
        tracks[net] = (y2 - TRACK, y2)
    channel_bottom = min(y1 for y1, _ in tracks.values()) if tracks else row_bottom
    drop = channel_bottom - CHANNEL_MARGIN
    for device in bottom:
        item = placed[device[0]]
        item.y = drop - item.shape.box.y2

    script = Script(p["name"])
    for device in order:
        item = placed[device[0]]
        params = shapes[device][0]
        script.place_device(SWITCH.gencell, params, item.x, item.y)

    # Strips down to their bands, and the gate bars
    for item in placed.values():
        strips = item.strips()
        for index, band in enumerate(item.bands()):
            script.paint("metal2", band)
            for strip in strips[index::2]:
                script.via_area("via1", Rect(strip.cx - 26, band.y1 + 10, strip.cx + 26, band.y2 - 10))
        script.paint("metal1", item.bar())

    # One metal3 line from each device to the track of each of its nets; devices with the fewest choices first
    lines = []
    ends = {net: [] for net in tracks}
    for item in sorted(placed.values(), key=lambda item: (item.fingers, item.name)):
        strips = item.strips()
        for index, (net, band) in enumerate(zip(item.nets, item.bands())):
            if net not in tracks:
                continue
            y1, y2 = tracks[net]
            span = (y1, band.y2) if item.top_row else (band.y1, y2)
            # A line of the same net shares its x or keeps apart too: the via2s of two lines on one
            # track would otherwise stand closer than the 0.2 um of via2.2
            for strip in strips[index::2]:
                x = strip.cx
                if all((other == net and x == ox) or abs(x - ox) >= VERTICAL + M3_SPACE
                       or span[0] >= oy2 + M3_SPACE or oy1 >= span[1] + M3_SPACE
                       for ox, oy1, oy2, other in lines):
                    break
            else:
                raise RuntimeError(f"{item.name}: no strip of net {net} has a free metal3 line to its track")
            lines.append((x, span[0], span[1], net))
            ends[net].append(x)
            script.paint("metal3", Rect(x - VERTICAL // 2, span[0], x + VERTICAL // 2, span[1]))
            script.via("via2", x, band.cy)
            script.via("via2", x, (y1 + y2) // 2)
    for net, (y1, y2) in tracks.items():
        script.paint("metal2", Rect(min(ends[net]) - VERTICAL // 2, y1, max(ends[net]) + VERTICAL // 2, y2))

    # Gates of the base and the segments on one bar
    gated = [placed[d[0]].bar() for d in top if d[2] == "G"]
    join = Rect(gated[0].x1, max(b.y1 for b in gated), gated[-1].x2, min(b.y2 for b in gated))
    script.paint("metal1", join)

    box = placed[order[0][0]].box()
    for item in placed.values():
        box = box.union(item.box())
    ring = box.grown(RING_MARGIN)
    draw_ring(script, "p", ring)

    # Every diffusion must lie under 15 um from a tap of the ring (LU.2), counting the ring's top and bottom only
    for item in placed.values():
        low, high = item.shape.diffusion
        if beyond_reach([(item.y + low, item.y + high)], [ring.y1, ring.y2]):
            w = next(device[5] for device in devices if device[0] == item.name)
            raise checks.ParameterError(
                f"{item.key}: {item.name} of {checks.um(w)} um puts diffusion {checks.um(LATCHUP_REACH)} um or more "
                f"from the ring's taps, which the kit's latch-up rule LU.2 forbids")

    bottom_bar = ring_metal(ring)[0]
    ground = Rect(bottom_bar.cx - 20, bottom_bar.y1, bottom_bar.cx + 20, bottom_bar.y2)
    return script, placed, join, ground


def _label_node(metal):
    return Rect(metal.cx - 20, metal.cy - 20, metal.cx + 20, metal.cy + 20)


def build_trim(parameters, workdir=None):
    """Return (Script, spice text) for R_low with its 3-bit trim.

    TRIMk high closes the switch of bit k, which shunts a segment of 2**k times
    bit0 units and takes one step of 2**k LSB out of the string.
    """
    p = parse_trim(parameters)
    if p["segment"] == "triode":
        return build_triode(p, workdir)
    nets, switches = trim_plan(p)
    script, places, gates, ground = draw(p, nets, switches, workdir)
    ports = ["BOT", "TOP", "TRIM0", "TRIM1", "TRIM2", "GND"]
    script.port("BOT", "metal1", _label_node(places[0][0]), 1)
    script.port("TOP", "metal1", _label_node(places[-1][0]), 2)
    for bit in range(3):
        bar = gates[bit]
        script.port(f"TRIM{bit}", "metal1", Rect(bar.x1 + 10, bar.y1 + 10, bar.x1 + 50, bar.y2 - 10), 3 + bit)
    script.port("GND", "metal1", ground, 6)
    title = f"{7 * p['bit0'] + p['base']} res_xhigh_po units with a 3-bit trim"
    return script, spice(p, nets, switches, ports, title)


def _label_strip(strip):
    return Rect(strip.x1 + 3, strip.cy - 20, strip.x2 - 3, strip.cy + 20)


def build_triode(p, workdir=None):
    """Return (Script, spice text) for R_low of triode NMOS, from parsed parameters.

    A high TRIMk closes the switch of bit k. The base and the segments take
    their gates from G; in the regulator G is VOUT.
    """
    devices = triode_plan(p)
    script, placed, join, ground = draw_triode(p, devices, workdir)
    ports = dict(zip(TRIODE_PORTS, range(1, len(TRIODE_PORTS) + 1)))
    top_strip = placed["XR0"].strips()[1]
    bottom_strip = placed[f"XR{BITS}"].strips()[0]
    script.port("BOT", "metal1", _label_strip(bottom_strip), ports["BOT"])
    script.port("TOP", "metal1", _label_strip(top_strip), ports["TOP"])
    for bit in range(BITS):
        bar = placed[f"XS{bit + 1}"].bar()
        script.port(f"TRIM{bit}", "metal1", Rect(bar.x1 + 10, bar.y1 + 10, bar.x1 + 50, bar.y2 - 10), ports[f"TRIM{bit}"])
    script.port("GND", "metal1", ground, ports["GND"])
    script.port("G", "metal1", Rect(join.x1 + 10, join.y1 + 10, join.x1 + 50, join.y2 - 10), ports["G"])
    return script, triode_spice(p)


def build_divider(parameters, workdir=None):
    """Return (Script, spice text) for the divider, tapped tap units above BOT."""
    p = parse_divider(parameters)
    nets, switches = divider_plan(p)
    script, places, _, ground = draw(p, nets, switches, workdir)
    ports = ["TOP", "TAP", "BOT", "GND"]
    script.port("TOP", "metal1", _label_node(places[-1][0]), 1)
    script.port("TAP", "metal1", _label_node(places[p["tap"]][0]), 2)
    script.port("BOT", "metal1", _label_node(places[0][0]), 3)
    script.port("GND", "metal1", ground, 4)
    title = f"{p['units']} res_xhigh_po units tapped at {p['tap']}"
    return script, spice(p, nets, switches, ports, title)


def build_series(parameters, workdir=None):
    """Return (Script, spice text) for a plain string of units in series, folded column by column."""
    p = parse_series(parameters)
    nets, switches = series_plan(p)
    script, places, _, ground = draw(p, nets, switches, workdir)
    ports = ["TOP", "BOT", "GND"]
    script.port("TOP", "metal1", _label_node(places[-1][0]), 1)
    script.port("BOT", "metal1", _label_node(places[0][0]), 2)
    script.port("GND", "metal1", ground, 3)
    title = f"{p['units']} res_xhigh_po units in series"
    return script, spice(p, nets, switches, ports, title)


def nominal(generate, parameters):
    if generate is build_trim:
        p = parse_trim(parameters)
        if p["segment"] == "triode":
            raise checks.ParameterError(
                "segment: a triode string has no nominal figures here, because its resistance follows the "
                "voltage on G")
        return trim_nominal(p)
    if generate is build_divider:
        return divider_nominal(parse_divider(parameters))
    if generate is build_series:
        return series_nominal(parse_series(parameters))
    raise checks.ParameterError(f"name: {parameters.get('name')!r} is not a resistor string")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wadrel.layout.rstring")
    commands = parser.add_subparsers(dest="command", required=True)
    report = commands.add_parser("report", help="nominal resistances and trim weights of a cell")
    report.add_argument("cell")
    args = parser.parse_args(argv)

    # Through the package, because this file may be running as __main__
    from wadrel.layout.cells import CELLS
    from wadrel.layout.rstring import nominal as lookup

    if args.cell not in CELLS:
        parser.error(f"unknown cell {args.cell}")
    generate, parameters = CELLS[args.cell]
    try:
        figures = lookup(generate, parameters)
    except checks.ParameterError as error:
        print(f"{args.cell}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
