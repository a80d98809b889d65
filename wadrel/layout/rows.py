"""Rows of kit transistors in a guard ring, each terminal on a metal2 band from which a metal3 stub leaves."""

from dataclasses import dataclass, field

from wadrel.layout import params as checks
from wadrel.layout.devices import mos
from wadrel.layout.guard_ring import TAP_HALF, WELL_ENCLOSURE, draw_ring, ring_metal
from wadrel.layout.magic import Rect

# Internal units (5 nm)
BAND_LEAST = 76      # covers a via2's metal2
BAND_MOST = 560      # metal2 over 3 um would need 0.28 um to its neighbours
BAND_GAP = 30
BAR = 76             # gate bar, and the G band over it
EXTEND = 200         # a band reaches this far past its device, so its stub can leave beside the device
DEVICE_GAP = 2 * EXTEND + 120
RING_MARGIN = 150    # ring centre line from what it encloses
METAL2_SPACE = 28    # 0.14 um (met2.2)


@dataclass
class Part:
    """One gencell of a schematic device: all of its fingers, or a share of them."""
    name: str
    device: str
    model: object
    w: int
    l: int
    fingers: int
    nets: dict

    @property
    def key(self):
        return (self.model.name, self.w, self.l, self.fingers)

    def gencell_params(self):
        return {"w": checks.um(self.w), "l": checks.um(self.l), "nf": self.fingers, "m": 1,
                "guard": 0, "topc": 1, "botc": 0}


@dataclass
class Band:
    """Metal2 of one terminal: a stub may land anywhere from x1 to x2 at height cy."""
    net: str
    rect: Rect

    @property
    def cy(self):
        return self.rect.cy


class DeviceShape:
    """Strips, gate pads and extent of one gencell, from a probe of it."""

    def __init__(self, layers):
        pads = layers.get("polycont", [])
        contacts = layers["viali"]
        metal = layers["metal1"]

        def covering(rect):
            box = rect
            for m in metal:
                if m.x1 <= rect.x2 and m.x2 >= rect.x1 and m.y1 <= rect.y2 and m.y2 >= rect.y1:
                    box = box.union(m)
            return box

        gate = [c for c in contacts if any(c.x1 >= p.x1 and c.x2 <= p.x2 and c.y1 >= p.y1 and c.y2 <= p.y2
                                             for p in pads)]
        diffusion = [c for c in contacts if c not in gate]
        self.strips = sorted((covering(c) for c in diffusion), key=lambda r: r.x1)
        self.pads = sorted((covering(c) for c in gate), key=lambda r: r.x1)
        if not self.pads or len(self.strips) < 2:
            raise RuntimeError(f"device probe found {len(self.strips)} strips and {len(self.pads)} gate pads")
        drawn = [r for name, rects in layers.items() if name != "checkpaint" for r in rects]
        box = drawn[0]
        for rect in drawn[1:]:
            box = box.union(rect)
        self.box = box


def strip_nets(fingers):
    """S on the even strips, D on the odd ones, from the left."""
    return ["S" if j % 2 == 0 else "D" for j in range(fingers + 1)]


def part_bands(shape, fingers, extend=EXTEND):
    """The S, D and G bands of one device at its own origin, and its metal1 gate bar.

    A device of several fingers takes S low and D high over its strips. A
    single finger has S and D at full strip height, S reaching out to the left
    and D to the right. G runs over the gate bar above the strips. Every band
    reaches extend past the device's sides.
    """
    strips = shape.strips
    low = min(s.y1 for s in strips)
    high = max(s.y2 for s in strips)
    box = shape.box
    if fingers == 1:
        s = Rect(box.x1 - extend, low, strips[0].x2, high)
        d = Rect(strips[1].x1, low, box.x2 + extend, high)
        if high - low < BAND_LEAST:
            raise checks.ParameterError(f"w: the strips of {checks.um(high - low)} um cannot hold a via2")
    else:
        height = min((high - low - BAND_GAP) // 4 * 2, BAND_MOST)
        if height < BAND_LEAST:
            raise checks.ParameterError(f"w: strips of {checks.um(high - low)} um are too short for the S and D bands")
        s = Rect(box.x1 - extend, low, box.x2 + extend, low + height)
        d = Rect(box.x1 - extend, high - height, box.x2 + extend, high)
    pad_y1 = min(p.y1 for p in shape.pads)
    bar = Rect(shape.pads[0].x1, pad_y1, max(shape.pads[-1].x2, shape.pads[0].x1 + 72), pad_y1 + BAR)
    if bar.y1 - high < METAL2_SPACE:
        raise RuntimeError(f"gate bar {bar} lies within 0.14 um of the strips")
    g = Rect(box.x1 - extend, bar.y1, box.x2 + extend, bar.y2)
    return {"S": s, "D": d, "G": g}, bar


@dataclass
class Row:
    """One placed row: its parts' bands, the ring's tie band and the row's outer edge."""
    kind: str
    net: str
    bands: list = field(default_factory=list)
    outer: Rect = None


RING_PAD = RING_MARGIN + TAP_HALF + WELL_ENCLOSURE


def row_width(parts, shapes):
    """Least outer width of a row: every device with DEVICE_GAP of its own."""
    return sum(shapes[p.key].box.width for p in parts) + DEVICE_GAP * len(parts) + 2 * RING_PAD


def slots(widths, inner):
    """Left edge and band reach of each device when the row spreads its devices over inner.

    The room left over is shared equally, so the bands of neighbours keep
    120 units apart and a stub can leave anywhere in its device's share.
    """
    share = (inner - sum(widths)) // len(widths)
    reach = share // 2 - 60
    if reach < EXTEND:
        raise checks.ParameterError(f"row of {len(widths)} devices does not fit in {checks.um(inner)} um")
    out = []
    left = 0
    for width in widths:
        out.append((left + share // 2, reach))
        left += width + share
    return out


def row_kind(parts):
    polarities = {p.model.polarity for p in parts}
    if len(polarities) != 1:
        raise checks.ParameterError(f"row {', '.join(p.name for p in parts)} mixes NMOS and PMOS")
    return "n" if polarities.pop() == "p" else "p"


def draw_row(script, parts, shapes, x, edge, facing, width=None):
    """Draw parts left to right from x; facing is 'up' or 'down', towards the channel.

    The row's outer edge on the channel's side lies at edge.

    The devices spread over width (the row's least width if not given). The
    ring is tied by a metal2 band over its side that faces the channel.
    Returns the Row with every band in the cell's coordinates.
    """
    width = width or row_width(parts, shapes)
    places = slots([shapes[p.key].box.width for p in parts], width - 2 * RING_PAD)
    kind = row_kind(parts)
    body = "VIN" if kind == "n" else "GND"
    for part in parts:
        if part.nets["B"] != body:
            raise checks.ParameterError(f"{part.device}: body on {part.nets['B']}, but its row's ring is on {body}")
    local = []
    extent = None
    for part, (left, reach) in zip(parts, places):
        shape = shapes[part.key]
        ox = left - shape.box.x1
        bands, bar = part_bands(shape, part.fingers, reach)
        local.append((part, ox, bands, bar))
        span = shape.box.moved(ox, 0)
        for rect in bands.values():
            span = span.union(rect.moved(ox, 0))
        extent = span if extent is None else extent.union(span)
    ring_box = extent.grown(RING_MARGIN)
    outer = ring_box.grown(TAP_HALF + (WELL_ENCLOSURE if kind == "n" else 0))
    dx = x - outer.x1
    dy = edge - outer.y2 if facing == "up" else edge - outer.y1
    row = Row(kind, body)

    for part, ox, bands, bar in local:
        shape = shapes[part.key]
        ox += dx
        use = part.name[1:] if part.name[:1] == "X" else part.name
        script.place_device(part.model.gencell, part.gencell_params(), ox, dy, use.replace(".", "_"))
        strips = [s.moved(ox, dy) for s in shape.strips]
        placed = {net: rect.moved(ox, dy) for net, rect in bands.items()}
        for net in ("S", "D"):
            script.paint("metal2", placed[net])
        for strip, net in zip(strips, strip_nets(part.fingers)):
            band = placed[net]
            script.via_area("via1", Rect(strip.cx - 26, band.y1 + 10, strip.cx + 26, band.y2 - 10))
        bar = bar.moved(ox, dy)
        script.paint("metal1", bar)
        script.via("via1", bar.cx, bar.cy)
        script.paint("metal2", placed["G"])
        for terminal in ("S", "D", "G"):
            row.bands.append(Band(part.nets[terminal], placed[terminal]))

    ring_box = ring_box.moved(dx, dy)
    draw_ring(script, kind, ring_box)
    row.outer = outer.moved(dx, dy)
    side = ring_metal(ring_box)[1 if facing == "up" else 0]
    tie = Rect(ring_box.x1 + 80, side.cy - BAND_LEAST // 2, ring_box.x2 - 80, side.cy + BAND_LEAST // 2)
    script.paint("metal2", tie)
    script.via("via1", tie.x1 + 60, side.cy)
    row.bands.append(Band(body, tie))
    return row


def parts_of(element, fingers=None):
    """The gencell parts of one schematic MOS element, with fingers shared as given."""
    model = element.model
    if not model.startswith("sky130_fd_pr__"):
        raise checks.ParameterError(f"{element.name}: {model} is not a kit device")
    device = mos(model[len("sky130_fd_pr__"):])
    params = element.params
    count = int(params.get("m", "1"))
    shares = list(fingers) if fingers else [count]
    if sum(shares) != count:
        raise checks.ParameterError(f"{element.name}: parts of {shares} fingers do not add up to m={count}")
    w = checks.on_grid({"w": float(params["w"])}, "w", device.w_min)
    l = checks.on_grid({"l": float(params["l"])}, "l", device.l_min)
    d, g, s, b = element.nets
    nets = {"D": d, "G": g, "S": s, "B": b}
    return [Part(f"{element.name}.{index}" if len(shares) > 1 else element.name, element.name, device, w, l, share,
                 nets) for index, share in enumerate(shares)]
