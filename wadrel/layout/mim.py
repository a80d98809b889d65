"""MIM capacitor array: cap_mim_m3_1 units in rows and columns inside a ring of shorted dummy units."""

import re

from wadrel.layout import params as checks
from wadrel.layout.magic import Rect, Script, probe_gencell

KNOWN = ["name", "w", "l", "rows", "columns", "dummies"]

GENCELL = "sky130::sky130_fd_pr__cap_mim_m3_1"
MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Unit size limits of the gencell (wmin, lmin, wmax, lmax in its defaults)
UNIT_MIN_UM = 2.0
UNIT_MAX_UM = 30.0

# Typical MIM model of the kit: area and fringe capacitance, and the metal3 bias that shrinks both sides
AREA_FF_UM2 = 2.00
FRINGE_FF_UM = 0.19
BIAS_UM = -0.025

# Area and fringe capacitance and the metal3 tolerance added to both sides, by corner of the kit's ngspice
# library (sections tt, ll and hh)
CORNERS = {"tt": (AREA_FF_UM2, FRINGE_FF_UM, 0.0), "ll": (1.778, 0.03, 0.0455), "hh": (2.231, 0.35, -0.0455)}

# Internal units (5 nm)
BAR = 120           # metal4 bar of the top plates in every row gap above an active row
WIDE_CLEAR = 80     # metal4 next to a plate wider than 3 um (met4.5a, met4.5b)
CAP_GAP = 240       # between MIM caps, as the gencell spaces its own arrays


def parse(parameters):
    checks.no_extra(parameters, KNOWN)
    name = checks.require(parameters, "name")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise checks.ParameterError(f"name: must be a plain cell name, got {name!r}")
    values = {
        "name": name,
        "w": checks.on_grid(parameters, "w", UNIT_MIN_UM),
        "l": checks.on_grid(parameters, "l", UNIT_MIN_UM),
        "rows": checks.integer(parameters, "rows", 1),
        "columns": checks.integer(parameters, "columns", 1),
        "dummies": checks.integer(parameters, "dummies", 0),
    }
    for key in ("w", "l"):
        if values[key] * checks.GRID_UM > UNIT_MAX_UM + 1e-9:
            raise checks.ParameterError(
                f"{key}: {checks.um(values[key])} um is over the maximum of {UNIT_MAX_UM:g} um of cap_mim_m3_1")
    return values


def unit_ff(w_um, l_um, corner="tt"):
    """Capacitance of one unit in fF at a corner, as the kit's model computes it."""
    if corner not in CORNERS:
        raise ValueError(f"corner: no MIM corner {corner!r}, only {', '.join(CORNERS)}")
    area, fringe, tolerance = CORNERS[corner]
    w = w_um + BIAS_UM + tolerance
    l = l_um + BIAS_UM + tolerance
    return area * w * l + fringe * 2 * (w + l)


def nominal_pf(parameters, corner="tt"):
    """Capacitance of the active units in pF, typical unless a corner is named."""
    return _total_pf(parse(parameters), corner)


def _total_pf(p, corner="tt"):
    units = p["rows"] * p["columns"]
    return units * unit_ff(p["w"] * checks.GRID_UM, p["l"] * checks.GRID_UM, corner) / 1000


def _union(rects):
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


class UnitShape:
    """Where the gencell puts its cap, top plate and bottom plate contact, from a probe of one unit."""

    def __init__(self, layers):
        contact = layers.get("mimcapcontact", [])
        self.cap = _union(layers["mimcap"] + contact)
        metal4 = layers["metal4"] + contact + layers.get("via3", [])
        self.top = _union([r for r in metal4 if r.x2 <= self.cap.x2 and r.x1 >= self.cap.x1])
        strip = [r for r in metal4 if r.x1 >= self.cap.x2]
        if not strip:
            raise RuntimeError("unit probe found no bottom plate contact right of the cap")
        self.strip = _union(strip)
        self.bottom = _union(layers["metal3"] + layers["mimcap"] + contact + layers.get("via3", []))

    def pitch(self):
        """Unit pitch in x and y: the metal4 clears the next unit's, and a bar fits between the rows."""
        x = max(self.bottom.width, self.strip.x2 - self.top.x1 + WIDE_CLEAR, self.cap.width + CAP_GAP)
        y = max(self.bottom.height, self.cap.height + CAP_GAP,
                self.strip.height + 2 * WIDE_CLEAR + BAR, self.top.height + 2 * WIDE_CLEAR + BAR)
        return x, y


def build(parameters, workdir=None):
    """Return (Script, spice text) for one MIM array.

    Every unit is the kit's generator drawn once and placed on a grid. One
    metal3 plate under the whole array joins the bottom plates. A metal4 bar
    runs across the array in the gap above each active row, and each active
    top plate is joined to the bar above it and the bar below it. The dummy
    units have their top plate joined on metal4 to their own bottom plate
    contact, so every dummy is shorted on BOT. LVS drops shorted dummies, and
    tying them to BOT puts no parasitic capacitance on TOP.
    """
    p = parse(parameters)
    unit = {"w": checks.um(p["w"]), "l": checks.um(p["l"]), "nx": 1, "ny": 1}
    shape = UnitShape(probe_gencell(GENCELL, unit, workdir))
    pitch_x, pitch_y = shape.pitch()
    ring = p["dummies"]
    grid_columns = p["columns"] + 2 * ring
    grid_rows = p["rows"] + 2 * ring

    # Units: the gencell is drawn once and placed at every grid point
    script = Script(p["name"])
    words = " ".join(f"{key} {value}" for key, value in unit.items())
    script.lines += [f"set unit [magic::gencell_makecell {GENCELL} {words}]", f"load {script.cell}"]
    for j in range(grid_rows):
        for i in range(grid_columns):
            script.lines += ["box values 0 0 0 0", f"getcell $unit child 0 0 parent {i * pitch_x} {j * pitch_y}",
                             "select clear"]

    # Bottom plates
    plate = Rect(shape.bottom.x1, shape.bottom.y1,
                 (grid_columns - 1) * pitch_x + shape.bottom.x2, (grid_rows - 1) * pitch_y + shape.bottom.y2)
    script.paint("metal3", plate)

    # Top plate bars, one above each active row
    bars = {}
    for r in range(p["rows"]):
        middle = (ring + r) * pitch_y + pitch_y // 2
        bars[r] = Rect(plate.x1, middle - BAR // 2, plate.x2, middle + BAR // 2)
        script.paint("metal4", bars[r])

    # Active units to the bars, dummy top plates to their own bottom plate contact
    for j in range(grid_rows):
        for i in range(grid_columns):
            top = shape.top.moved(i * pitch_x, j * pitch_y)
            strip = shape.strip.moved(i * pitch_x, j * pitch_y)
            r = j - ring
            c = i - ring
            if 0 <= r < p["rows"] and 0 <= c < p["columns"]:
                low = bars[r - 1].y1 if r else top.y1
                script.paint("metal4", Rect(top.x1, low, top.x2, bars[r].y2))
            else:
                script.paint("metal4", Rect(top.x2 - 10, top.y1, strip.x1 + 10, top.y2))

    first = bars[0]
    script.port("TOP", "metal4", Rect(first.x1, first.y1, first.x1 + BAR, first.y2), 1)
    script.port("BOT", "metal3", Rect(plate.x1, plate.y1, plate.x1 + BAR, plate.y1 + BAR), 2)
    return script, spice(p)


def spice(p):
    w, l = checks.um(p["w"]), checks.um(p["l"])
    units = p["rows"] * p["columns"]
    lines = [
        f"* {p['name']}: {p['rows']} x {p['columns']} cap_mim_m3_1 units of {w} um x {l} um, "
        f"{_total_pf(p):.3f} pF typical, ring of {p['dummies']} shorted dummy units, generated by wadrel.layout.mim",
        f".subckt {p['name']} TOP BOT",
        f"XC TOP BOT {MODEL} w={w} l={l} mf={units} m={units}",
        f".ends {p['name']}",
    ]
    return "\n".join(lines) + "\n"
