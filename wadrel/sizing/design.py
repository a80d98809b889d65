"""Sizing of the regulator from the kit tables that `python3 -m wadrel.sizing characterise` writes."""

import cmath
import csv
import math
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from wadrel.layout import mim, rstring
from wadrel.layout.cells import CELLS
from wadrel.sizing import characterise
from wadrel.sizing.characterise import (GATE_COLUMNS, PARTS_COLUMNS, PASS_COLUMNS, STAGE_COLUMNS, STRING_COLUMNS,
                                       UNIT_WIDTH)
from wadrel.sizing.equations import full_exact_rlow

VREF = 1.2
VOUT = 3.3
CORNERS = ("tt", "slow_hot", "fast_cold")
TRIM_CASES = {"tt": "tt", "ss": "slow_27", "ff": "fast_27"}
RESISTOR_CORNERS = ("tt", "hh", "ll")
LIFT_LOADS = (1e-3, 10e-3, 20e-3)
LOAD_STEP = 0.5e-3
COUT = (1e-6, 10e-6)
POLE_FACTOR = 5
FILTER_FACTOR = 4
FILTER_CAP = 10e-12
TRIM_STEPS = 7
SWITCH_RATIO = 0.1
TEMPERATURE_BUDGET = 2.5e-3
IQ_LIMIT = 100e-6
FEEDFORWARD = "mim_5p"

# Standing current of the driver: without it, with XRB, and with a 10 uA current source in its place
VARIANTS = ("bare", "xrb", "source")
SOURCE_CURRENT = 10e-6
DROOP_CASES = {case.name: case for case in characterise.DROOP_CASES}
STANDING_CORNERS = ("tt", "slow_hot", "fast_cold", "sf_hot")
STANDING_VINS = (4.5, 5.5)
TEMPERATURE_PAIRS = {"tt_hot": "tt", "tt_cold": "tt", "slow_hot": "slow_27", "fast_cold": "fast_27", "sf_hot": "sf_27"}
TRIM_POINTS = {"tt": "tt", "ss": "slow_27", "ff": "fast_27", "sf": "sf_27"}
MID_CODES = (3, 4)

# Width of R_low's base XR0 before the change and as drawn with XRB
BASE_BEFORE = 1.4
BASE_DRAWN = 2.64

# Amplifier gain at 27 C over its gain at 125 C, for a simple PMOS-pair stage at fixed bias
AMP_HOT = 1.25

# Quiescent allocations of the blocks not yet designed, in amperes
ALLOCATIONS = {"ibias": 1e-6, "amp_tail": 20e-6, "driver": 10e-6, "equaliser": 5e-6, "bias": 4e-6,
               "clamp_limit": 4e-6}


@dataclass(frozen=True)
class Choices:
    loop_gain: float = 28.0
    imax: float = 20e-3
    gate_floor: float = 1.8
    margin: float = 0.3
    sense_divide: int = 40


def read(path, columns, text_columns):
    """Rows of a generated table as dicts, numbers as floats; a bad row fails naming its line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read table {path}: {error.strerror}") from None
    body = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
    if not body:
        raise ValueError(f"{path}: no header")
    header = next(csv.reader([body[0][1]]))
    missing = [column for column in columns if column not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in body[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number}: {len(fields)} fields where the header has {len(header)}")
        row = dict(zip(header, fields))
        for column in columns:
            if column in text_columns:
                continue
            try:
                row[column] = float(row[column])
            except ValueError:
                raise ValueError(f"{path} line {number}: {column} is not a number: {row[column]!r}") from None
            if not math.isfinite(row[column]):
                raise ValueError(f"{path} line {number}: {column} is not finite: {row[column]!r}")
        rows.append(row)
    return rows


def lerp(x, x1, x2, y1, y2):
    return y1 + (x - x1) / (x2 - x1) * (y2 - y1)


class PassUnit:
    """One pass unit by case: V_SG and ln I interpolated linearly in ln I, g_m in log-log."""

    def __init__(self, path):
        self.path = path
        self.cases = {}
        for row in read(path, PASS_COLUMNS, ("case", "process")):
            if row["id_a"] <= 0 or row["gm_s"] <= 0:
                raise ValueError(f"{path}: case {row['case']} has a current or g_m that is not positive")
            self.cases.setdefault(row["case"], []).append(row)
        for name, rows in self.cases.items():
            rows.sort(key=lambda row: row["id_a"])
            if any(b["vsg_v"] <= a["vsg_v"] for a, b in zip(rows, rows[1:])):
                raise ValueError(f"{path}: case {name} has a V_SG that does not rise with the current")

    def rows(self, case):
        if case not in self.cases or len(self.cases[case]) < 2:
            raise ValueError(f"{self.path}: no rows of case {case}")
        return self.cases[case]

    def _bracket(self, case, key, value):
        rows = self.rows(case)
        for a, b in zip(rows, rows[1:]):
            if a[key] <= value <= b[key]:
                return a, b
        raise ValueError(f"{self.path}: case {case} has no {key} of {value:.4g}, "
                         f"the table spans {rows[0][key]:.4g} to {rows[-1][key]:.4g}")

    def at(self, case, current):
        """V_SG, g_m and the mismatch sigma in percent of one unit carrying current."""
        a, b = self._bracket(case, "id_a", current)
        x, x1, x2 = math.log(current), math.log(a["id_a"]), math.log(b["id_a"])
        vsg = lerp(x, x1, x2, a["vsg_v"], b["vsg_v"])
        gm = math.exp(lerp(x, x1, x2, math.log(a["gm_s"]), math.log(b["gm_s"])))
        return vsg, gm, lerp(x, x1, x2, a["sigma_pct"], b["sigma_pct"])

    def current(self, case, vsg):
        a, b = self._bracket(case, "vsg_v", vsg)
        return math.exp(lerp(vsg, a["vsg_v"], b["vsg_v"], math.log(a["id_a"]), math.log(b["id_a"])))

    def condition(self, case, column):
        return self.rows(case)[0][column]


class AmpStage:
    """The first stage by case, at the amplifier output ea where the driver carries a given current.

    ea is interpolated linearly in the log of the driver current, and the small-signal figures linearly in ea.
    """

    FIGURES = ("gm_s", "gds_pair_s", "gds_load_s", "cgg_f", "cgd_f", "cgs_f")

    def __init__(self, path):
        self.path = path
        self.cases = {}
        for row in read(path, STAGE_COLUMNS, ("case", "process")):
            if any(row[column] <= 0 for column in ("driver_a",) + self.FIGURES):
                raise ValueError(f"{path}: case {row['case']} at ea = {row['ea_v']:g} V has a figure "
                                 f"that is not positive")
            self.cases.setdefault(row["case"], []).append(row)
        for name, rows in self.cases.items():
            rows.sort(key=lambda row: row["ea_v"])
            if any(b["ea_v"] == a["ea_v"] or b["driver_a"] <= a["driver_a"] for a, b in zip(rows, rows[1:])):
                raise ValueError(f"{path}: case {name} has a driver current that does not rise with ea")

    def _bracket(self, case, driver):
        rows = self.cases.get(case, [])
        if len(rows) < 2:
            raise ValueError(f"{self.path}: no rows of case {case}")
        for a, b in zip(rows, rows[1:]):
            if a["driver_a"] <= driver <= b["driver_a"]:
                return a, b
        raise ValueError(f"{self.path}: case {case} has no driver_a of {driver:.4g}, "
                         f"the table spans {rows[0]['driver_a']:.4g} to {rows[-1]['driver_a']:.4g}")

    def at(self, case, driver):
        """ea and the figures of the pair half and its load where the driver carries the current driver."""
        a, b = self._bracket(case, driver)
        share = math.log(driver / a["driver_a"]) / math.log(b["driver_a"] / a["driver_a"])
        point = {"ea_v": lerp(share, 0, 1, a["ea_v"], b["ea_v"])}
        point.update({key: lerp(share, 0, 1, a[key], b[key]) for key in self.FIGURES})
        return point

    def slope(self, case, driver):
        """g_m of the driver, dI/d(ea), where it carries the current driver."""
        a, b = self._bracket(case, driver)
        return driver * math.log(b["driver_a"] / a["driver_a"]) / (b["ea_v"] - a["ea_v"])

    def inverse_gain(self, case, low, high):
        """The integral of 1/A1 over ea from low to high, trapezoidal between the rows and the two ends."""
        rows = self.cases.get(case, [])
        if len(rows) < 2:
            raise ValueError(f"{self.path}: no rows of case {case}")
        if not rows[0]["ea_v"] <= low <= high <= rows[-1]["ea_v"]:
            raise ValueError(f"{self.path}: case {case} has no ea from {low:.4g} to {high:.4g} V, "
                             f"the table spans {rows[0]['ea_v']:.4g} to {rows[-1]['ea_v']:.4g} V")

        def inverse(ea):
            for a, b in zip(rows, rows[1:]):
                if a["ea_v"] <= ea <= b["ea_v"]:
                    point = {key: lerp(ea, a["ea_v"], b["ea_v"], a[key], b[key]) for key in self.FIGURES}
                    return 1 / stage_gain(point["gm_s"], point["gds_pair_s"], point["gds_load_s"])

        points = [low] + [row["ea_v"] for row in rows if low < row["ea_v"] < high] + [high]
        return sum((b - a) * (inverse(a) + inverse(b)) / 2 for a, b in zip(points, points[1:]))


class GateNode:
    """The gate node by case and VIN at a pass unit current: the diode unit's V_SG and current, and XRB's current.

    V_SG and XRB's current and conductance are interpolated linearly in the log of the pass unit current, the
    diode unit's current and g_m in log-log.
    """

    FIGURES = ("vsg_v", "diode_a", "diode_gm_s", "rb_a", "rb_g_s")

    def __init__(self, path):
        self.path = path
        self.cases = {}
        for row in read(path, GATE_COLUMNS, ("case", "process")):
            if any(row[column] <= 0 for column in ("id_a",) + self.FIGURES):
                raise ValueError(f"{path}: case {row['case']} at {row['vin_v']:g} V has a figure that is not positive")
            self.cases.setdefault((row["case"], row["vin_v"]), []).append(row)
        for (name, vin), rows in self.cases.items():
            rows.sort(key=lambda row: row["id_a"])
            if any(b["id_a"] == a["id_a"] or b["vsg_v"] <= a["vsg_v"] for a, b in zip(rows, rows[1:])):
                raise ValueError(f"{path}: case {name} at {vin:g} V has a V_SG that does not rise with the current")

    def at(self, case, vin, unit):
        """The figures of the gate node where one pass unit carries the current unit."""
        rows = self.cases.get((case, vin), [])
        if len(rows) < 2:
            raise ValueError(f"{self.path}: no rows of case {case} at {vin:g} V")
        for a, b in zip(rows, rows[1:]):
            if a["id_a"] <= unit <= b["id_a"]:
                share = math.log(unit / a["id_a"]) / math.log(b["id_a"] / a["id_a"])
                point = {key: lerp(share, 0, 1, a[key], b[key]) for key in ("vsg_v", "rb_a", "rb_g_s")}
                point.update({key: math.exp(lerp(share, 0, 1, math.log(a[key]), math.log(b[key])))
                              for key in ("diode_a", "diode_gm_s")})
                return point
        raise ValueError(f"{self.path}: case {case} at {vin:g} V has no id_a of {unit:.4g}, "
                         f"the table spans {rows[0]['id_a']:.4g} to {rows[-1]['id_a']:.4g}")


class RlowString:
    """R_low as drawn by process: the base at each width, and the trimmed segments at each code.

    The base's conductance is interpolated linearly in its width.
    """

    def __init__(self, path):
        self.path = path
        self.bases, self.codes = {}, {}
        for row in read(path, STRING_COLUMNS, ("element", "process", "w_um", "code")):
            if row["ohms"] <= 0:
                raise ValueError(f"{path}: {row['element']} at {row['process']} has a resistance that is not positive")
            if row["element"] == "base":
                width = self._number(row, "w_um", float)
                self.bases.setdefault(row["process"], []).append((width, row["ohms"]))
            elif row["element"] == "trim":
                self.codes.setdefault(row["process"], {})[self._number(row, "code", int)] = row["ohms"]
            else:
                raise ValueError(f"{path}: element {row['element']!r} is neither base nor trim")
        for process, widths in self.bases.items():
            widths.sort()
            if any(b[0] == a[0] or b[1] >= a[1] for a, b in zip(widths, widths[1:])):
                raise ValueError(f"{path}: the base at {process} does not fall in resistance as it widens")

    def _number(self, row, column, kind):
        try:
            return kind(row[column])
        except ValueError:
            raise ValueError(f"{self.path}: {row['element']} at {row['process']} has a {column} that is not "
                             f"a number: {row[column]!r}") from None

    def _widths(self, process):
        if len(self.bases.get(process, [])) < 2:
            raise ValueError(f"{self.path}: no base rows at {process}")
        return self.bases[process]

    def base(self, process, width):
        """Resistance of the base at a width."""
        widths = self._widths(process)
        for (w1, r1), (w2, r2) in zip(widths, widths[1:]):
            if w1 <= width <= w2:
                return 1 / lerp(width, w1, w2, 1 / r1, 1 / r2)
        raise ValueError(f"{self.path}: no base of width {width:.4g} um at {process}, "
                         f"the table spans {widths[0][0]:.4g} to {widths[-1][0]:.4g} um")

    def width(self, process, ohms):
        """Width of the base that has the resistance ohms."""
        widths = self._widths(process)
        for (w1, r1), (w2, r2) in zip(widths, widths[1:]):
            if r2 <= ohms <= r1:
                return lerp(1 / ohms, 1 / r1, 1 / r2, w1, w2)
        raise ValueError(f"{self.path}: no base of {ohms:.4g} Ohm at {process}, "
                         f"the table spans {widths[-1][1]:.4g} to {widths[0][1]:.4g} Ohm")

    def base_width(self, process, rlow):
        """Width of the base that makes R_low at mid code equal rlow."""
        base = rlow - self.mid(process)
        if base <= 0:
            raise ValueError(f"R_low of {rlow:.4g} Ohm at mid code is no more than the trimmed segments' "
                             f"{self.mid(process):.4g} Ohm at {process}, so no base can be drawn")
        return self.width(process, base)

    def trim(self, process, code):
        if code not in self.codes.get(process, {}):
            raise ValueError(f"{self.path}: no trim row of code {code} at {process}")
        return self.codes[process][code]

    def mid(self, process):
        """The trimmed segments at mid code, between the two middle codes."""
        return sum(self.trim(process, code) for code in MID_CODES) / len(MID_CODES)

    def lsb(self, process):
        return (self.trim(process, TRIM_STEPS) - self.trim(process, 0)) / TRIM_STEPS


def parts(path):
    table = {}
    for row in read(path, PARTS_COLUMNS, ("part", "process")):
        if row["ohms"] <= 0:
            raise ValueError(f"{path}: {row['part']} at {row['process']} has a resistance that is not positive")
        table[row["part"], row["process"], row["temp_c"]] = row["ohms"]
    return table


def part(table, path, name, process, temp):
    if (name, process, temp) not in table:
        raise ValueError(f"{path}: no row of {name} at {process} and {temp:g} C")
    return table[name, process, temp]


# Equations

def pass_units(unit_current, load, margin):
    """Units that carry load with the margin when each carries unit_current."""
    # Rounded first, so that an exact multiple is not pushed up a unit by float error
    return math.ceil(round((1 + margin) * load / unit_current, 9))


def lift_gain(gm, travel, imax):
    """Gain of the lift loop with the end points cancelled, P = g_m·dV_SG/I_max."""
    return gm * travel / imax


def ugf(loop_gain, gm, cout):
    return loop_gain * gm / (2 * math.pi * cout)


def filter_corner(points, factor=FILTER_FACTOR):
    """Highest lift filter corner and its load, over (load, UGF, P) points; P of 1 or less sets nothing."""
    limits = [(frequency / (gain - 1) / factor, load) for load, frequency, gain in points if gain > 1]
    return min(limits) if limits else (math.inf, None)


def gate_pole(points, factor=POLE_FACTOR):
    """Least gate-pole frequency and its load, over (load, UGF) points, taken at the largest UGF."""
    if not points:
        raise ValueError("gate_pole: no loads")
    load, highest = max(points, key=lambda point: point[1])
    return factor * highest, load


def tap_resistance(unit_ohm, units, tap):
    """Thevenin resistance at the tap of a string of equal units, the two sections in parallel."""
    if not 0 < tap < units:
        raise ValueError(f"tap: {tap} units from the bottom is not inside a string of {units}")
    return unit_ohm * tap * (units - tap) / units


def stage_gain(gm, gds_pair, gds_load):
    """Gain of the first stage from one input to its output, g_m over the two output conductances."""
    return gm / (gds_pair + gds_load)


def input_capacitance(cgg, cgd, gain):
    """Cgs + Cgb + Cgd·(1 + A1) at the gate, written as Cgg + A1·Cgd."""
    return cgg + gain * cgd


def corner_frequency(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def tap_pole(resistance, capacitances):
    """Lowest tap pole and its corner, over {corner: input capacitance}, taken at the largest capacitance."""
    if not capacitances:
        raise ValueError("tap_pole: no corners")
    corner = max(capacitances, key=capacitances.get)
    return corner_frequency(resistance, capacitances[corner]), corner


def least_feedforward(cin, r_top, r_bot):
    """Least capacitor across r_top for a flat divider, Cff·R_top = Cin·R_bot."""
    return cin * r_bot / r_top


def divider_response(r_top, r_bot, cff, cin, frequency):
    """Tap over top of the divider, with cff across r_top and cin from the tap to ground."""
    s = 2j * math.pi * frequency
    top = r_top / (1 + s * r_top * cff)
    bottom = r_bot / (1 + s * r_bot * cin)
    return bottom / (top + bottom)


def xhigh_po_share(droop_27, droop_hot, triode_ratio, budget=TEMPERATURE_BUDGET):
    """Largest res_xhigh_po share of R_low that keeps the hot change of the droop within budget.

    The lift cancels droop_27 after trim. When hot the triode NMOS part rises by triode_ratio and the
    res_xhigh_po part stays flat, as ngspice sees it. Where no share meets the budget, the share that
    comes nearest is returned.
    """
    start = droop_hot - droop_27 * triode_ratio
    slope = droop_27 * (triode_ratio - 1)
    if slope == 0:
        return 1.0
    low, high = sorted(((-budget - start) / slope, (budget - start) / slope))
    if high < 0 or low > 1:
        return min(1.0, max(0.0, -start / slope))
    return min(1.0, high)


def trim(rlow, span, mismatch, margin, switch_ratio=SWITCH_RATIO):
    """Trim range, segment dR of bit 0, LSB dR/(1 + r) and the bit weights, for a spread in shares of R_low."""
    span_total = (1 + margin) * (span + 2 * mismatch)
    lsb_wanted = span_total * rlow / TRIM_STEPS
    segment = lsb_wanted * (1 + switch_ratio)
    segments = [segment * 2 ** bit for bit in range(3)]
    lsb, weights = rstring.bit_weights(segments, [switch_ratio * value for value in segments])
    return span_total, segment, lsb, weights


def driver_current(node, variant):
    """Driver current at a point of the gate node: the diode unit's, with XRB's or the source's added."""
    extra = {"bare": 0.0, "xrb": node["rb_a"], "source": SOURCE_CURRENT}
    if variant not in extra:
        raise ValueError(f"no standing current of kind {variant!r}")
    return node["diode_a"] + extra[variant]


def node_conductance(node, variant):
    """Conductance of the gate node: the diode unit's g_m, with XRB's in parallel; a current source adds none."""
    return node["diode_gm_s"] + (node["rb_g_s"] if variant == "xrb" else 0.0)


def raw_droop(inverse_gain, travel, beta):
    """ea travel, the first stage's gain over it and the droop ΔV_ea/(A1·beta) without the lift.

    inverse_gain is the integral of 1/A1 over the travel, so A1 is the harmonic mean over it.
    """
    if not travel > 0 or not inverse_gain > 0:
        raise ValueError(f"raw_droop: the travel of ea ({travel:.4g} V) and its integral of 1/A1 must be positive")
    return travel / inverse_gain, inverse_gain / beta


def least_and_greatest(figures):
    """The least and the greatest of {name: value}, each as (name, value)."""
    if not figures:
        raise ValueError("least_and_greatest: no figures")
    return min(figures.items(), key=lambda item: item[1]), max(figures.items(), key=lambda item: item[1])


def nearest_code(resistances, needed):
    """The code whose resistance lies nearest needed, over {code: ohms}; the lower code of two as near."""
    if not resistances:
        raise ValueError("nearest_code: no codes")
    return min(resistances, key=lambda code: (abs(resistances[code] - needed), code))


def fault_margin(low_end, highest_needed, mismatch):
    """Margin by which half the sense ratio falls below the trim's lowest R_low, both as shares of mid code.

    Halving C halves the R_low that cancels the droop. It stays outside the range while code 0 leaves more
    than half the largest R_low needed over the trim points, with the sense unit's mismatch on top.
    """
    return low_end - highest_needed * (1 + mismatch) / 2


# The design

def design(pass_path, parts_path, choices=Choices(), stage_path=characterise.STAGE_TABLE,
           gate_path=characterise.GATE_TABLE, string_path=characterise.STRING_TABLE):
    if not choices.loop_gain > 0:
        raise ValueError(f"loop_gain must be positive, got {choices.loop_gain}")
    if not choices.imax > 0:
        raise ValueError(f"imax must be positive, got {choices.imax}")
    if not choices.margin >= 0:
        raise ValueError(f"margin must not be negative, got {choices.margin}")
    if choices.sense_divide < 1:
        raise ValueError(f"sense_divide must be at least 1, got {choices.sense_divide}")
    unit = PassUnit(pass_path)
    resistors = parts(parts_path)
    stage = AmpStage(stage_path)
    gate = GateNode(gate_path)
    segments = RlowString(string_path)
    out = []

    # Divider
    beta = Fraction(VREF / VOUT).limit_denominator(100)
    string = rstring.parse_divider(CELLS["divider_11"][1])
    divider = rstring.divider_nominal(string)
    if not math.isclose(divider["tap_ratio"], beta):
        raise ValueError(f"divider_11 taps {divider['tap_ratio']:.4g}, not VREF/VOUT = {float(beta):.4g}")
    idiv = VOUT / divider["total_ohm"]
    out += [("divider_ratio", float(beta)), ("divider_units", beta.denominator), ("divider_tap", beta.numerator),
            ("divider_unit_kohm", divider["unit_ohm"] / 1e3), ("divider_ua", idiv * 1e6)]

    # Pass device at the gate floor in dropout
    vin = unit.condition("dropout", "vin_v")
    if not 0 < choices.gate_floor < vin:
        raise ValueError(f"gate_floor must lie between 0 and the dropout VIN of {vin:g} V, got {choices.gate_floor}")
    unit_dropout = unit.current("dropout", vin - choices.gate_floor)
    units = pass_units(unit_dropout, choices.imax + idiv, choices.margin)
    out += [("gate_floor_v", choices.gate_floor), ("dropout_vin_v", vin),
            ("dropout_vsd_v", unit.condition("dropout", "vsd_v")), ("dropout_unit_ua", unit_dropout * 1e6),
            ("pass_needed_ma", (1 + choices.margin) * (choices.imax + idiv) * 1e3),
            ("pass_units", units), ("pass_width_um", units * UNIT_WIDTH)]

    def device(case, load):
        vsg, gm, sigma = unit.at(case, (load + idiv) / units)
        return vsg, units * gm, sigma

    def travel(case):
        return device(case, choices.imax)[0] - device(case, 0)[0]

    # Droop, loop gain and lift gain at each corner
    amp_gain = choices.loop_gain / float(beta)
    loop_gains = {corner: choices.loop_gain / (AMP_HOT if corner == "slow_hot" else 1) for corner in CORNERS}
    out += [("loop_gain", choices.loop_gain), ("amp_gain", amp_gain), ("loop_gain_slow_hot", loop_gains["slow_hot"])]
    loads = [LOAD_STEP * step for step in range(1, round(choices.imax / LOAD_STEP) + 1)]
    filter_points, pole_points = {}, []
    for corner in CORNERS:
        swing = travel(corner)
        out += [(f"gm_imax_ms_{corner}", device(corner, choices.imax)[1] * 1e3),
                (f"gate_travel_mv_{corner}", swing * 1e3),
                (f"droop_mv_{corner}", swing / loop_gains[corner] * 1e3)]
        for load in LIFT_LOADS:
            gain = lift_gain(device(corner, load)[1], swing, choices.imax)
            out.append((f"lift_gain_{corner}_{load * 1e3:g}ma", gain))
        filter_points[corner] = [(load, ugf(loop_gains[corner], device(corner, load)[1], COUT[1]),
                                  lift_gain(device(corner, load)[1], swing, choices.imax)) for load in loads]
        pole_points += [(load, ugf(loop_gains[corner], device(corner, load)[1], COUT[0])) for load in [0.0] + loads]

    # Lift filter at the largest output capacitor
    corners = {corner: filter_corner(points) for corner, points in filter_points.items()}
    for corner, (limit, _) in corners.items():
        out.append((f"lift_filter_max_hz_{corner}", limit))
    limit, load = min(corners.values(), key=lambda value: value[0])
    out += [("lift_filter_max_hz", limit), ("lift_filter_load_ma", math.nan if load is None else load * 1e3),
            ("lift_filter_least_mohm", 1 / (2 * math.pi * limit * FILTER_CAP) / 1e6)]

    # Gate pole at the smallest output capacitor
    pole, load = gate_pole(pole_points)
    out += [("ugf_max_khz", pole / POLE_FACTOR / 1e3), ("gate_pole_load_ma", load * 1e3),
            ("gate_pole_min_mhz", pole / 1e6)]
    highest = pole / POLE_FACTOR

    # Tap pole of the divider without and with the feed-forward capacitor, at the largest load
    r_bot = string["tap"] * divider["unit_ohm"]
    r_top = (string["units"] - string["tap"]) * divider["unit_ohm"]
    rth = tap_resistance(divider["unit_ohm"], string["units"], string["tap"])
    drive = (choices.imax + idiv) / units
    cin = {}
    for corner in CORNERS:
        point = stage.at(corner, drive)
        gain = stage_gain(point["gm_s"], point["gds_pair_s"], point["gds_load_s"])
        cin[corner] = input_capacitance(point["cgg_f"], point["cgd_f"], gain)
        out += [(f"fb_ea_v_{corner}", point["ea_v"]), (f"fb_stage_gain_{corner}", gain),
                (f"fb_cgs_ff_{corner}", point["cgs_f"] * 1e15), (f"fb_cgd_ff_{corner}", point["cgd_f"] * 1e15),
                (f"fb_cin_pf_{corner}", cin[corner] * 1e12),
                (f"fb_pole_khz_{corner}", corner_frequency(rth, cin[corner]) / 1e3)]
    tap, corner = tap_pole(rth, cin)
    lag = -math.degrees(cmath.phase(divider_response(r_top, r_bot, 0, cin[corner], highest)))
    out += [("fb_rth_kohm", rth / 1e3), ("fb_pole_load_ma", choices.imax * 1e3), ("fb_pole_khz", tap / 1e3),
            ("fb_lag_deg", lag)]

    feedforward = CELLS[FEEDFORWARD][1]
    cff = mim.nominal_pf(feedforward) * 1e-12
    response = divider_response(r_top, r_bot, cff, cin[corner], highest)
    out += [("cff_least_pf", least_feedforward(cin[corner], r_top, r_bot) * 1e12), ("cff_pf", cff * 1e12),
            ("cff_low_pf", mim.nominal_pf(feedforward, "ll")), ("cff_high_pf", mim.nominal_pf(feedforward, "hh")),
            ("cff_zero_khz", corner_frequency(r_top, cff) / 1e3),
            ("cff_pole_khz", corner_frequency(rth, cff + cin[corner]) / 1e3),
            ("cff_lag_deg", -math.degrees(cmath.phase(response)))]

    # R_low and its mix
    ratio = units * choices.sense_divide
    rlow = full_exact_rlow(amp_gain, travel("tt") / choices.imax, ratio)
    droop_27 = travel("slow_27") / choices.loop_gain
    droop_hot = travel("slow_hot") / loop_gains["slow_hot"]
    triode_hot = part(resistors, parts_path, "triode", "ss", 125) / part(resistors, parts_path, "triode", "ss", 27)
    share = xhigh_po_share(droop_27, droop_hot, triode_hot)
    out += [("sense_ratio", ratio), ("rlow_ohm", rlow), ("droop_ratio_hot", droop_hot / droop_27),
            ("triode_ratio_hot", triode_hot), ("temp_residual_triode_mv", (droop_hot - droop_27 * triode_hot) * 1e3),
            ("rlow_triode_share", 1 - share), ("rlow_xhigh_po_share", share)]

    # Trim range over the processes at the trim point, the resistor corners and mismatch
    triode_tt = part(resistors, parts_path, "triode", "tt", 27)
    xhigh_tt = part(resistors, parts_path, "xhigh_po", "tt", 27)
    needed = []
    for process, case in TRIM_CASES.items():
        wanted = travel(case) / travel("tt")
        for corner in RESISTOR_CORNERS:
            built = ((1 - share) * part(resistors, parts_path, "triode", process, 27) / triode_tt
                     + share * part(resistors, parts_path, "xhigh_po", corner, 27) / xhigh_tt)
            needed.append(wanted / built)
    span = max(needed) - min(needed)
    mismatch = 3 * device("tt", choices.imax)[2] / 100
    span_total, segment, lsb, weights = trim(rlow, span, mismatch, choices.margin)
    lsb_out = choices.imax / ratio * lsb / float(beta)
    out += [("trim_corner_span_pct", span * 100), ("mismatch_3sigma_pct", mismatch * 100),
            ("trim_range_pct", span_total * 100), ("trim_segment_ohm", segment), ("trim_lsb_ohm", lsb),
            ("trim_bit1_weight", weights[0]), ("trim_bit2_weight", weights[1]),
            ("rlow_base_ohm", rlow - TRIM_STEPS / 2 * lsb), ("trim_lsb_mv", lsb_out * 1e3),
            ("trim_string_share", TRIM_STEPS * segment / rlow)]

    # Quiescent current
    sense = idiv / units * (1 + 1 / choices.sense_divide)
    branches = {"divider": idiv, "sense": sense, **ALLOCATIONS}
    out += [(f"iq_{name}_ua", value * 1e6) for name, value in branches.items()]
    total = sum(branches.values())
    out += [("iq_total_ua", total * 1e6), ("iq_headroom_ua", (IQ_LIMIT - total) * 1e6)]

    # Standing current of XRB, its V_SD and the diode unit's current, at no load and at the largest load
    def volts(value):
        return f"{value:g}".replace(".", "v")

    noload = {}
    for corner in STANDING_CORNERS:
        for vin in STANDING_VINS:
            for load in (0.0, choices.imax):
                node = gate.at(corner, vin, (load + idiv) / units)
                where = f"{corner}_{volts(vin)}_{load * 1e3:g}ma"
                out += [(f"rb_ua_{where}", node["rb_a"] * 1e6), (f"rb_vsd_v_{where}", node["vsg_v"]),
                        (f"diode_ua_{where}", node["diode_a"] * 1e6)]
                if load == 0:
                    noload[where] = node["rb_a"]
    (_, least), (_, greatest) = least_and_greatest(noload)
    out += [("rb_noload_least_ua", least * 1e6), ("rb_noload_greatest_ua", greatest * 1e6)]

    # Gate node and driver gain at no load, each corner at its own VIN
    for corner in STANDING_CORNERS:
        node = gate.at(corner, DROOP_CASES[corner].vin, idiv / units)
        for variant in VARIANTS:
            conductance = node_conductance(node, variant)
            out += [(f"gate_node_kohm_{variant}_{corner}", 1 / conductance / 1e3),
                    (f"driver_gain_{variant}_{corner}",
                     stage.slope(corner, driver_current(node, variant)) / conductance)]

    # Raw droop from the travel of ea over the first stage's gain
    droops, gains, travels = {}, {}, {}
    for name, case in DROOP_CASES.items():
        ends = [gate.at(name, case.vin, (load + idiv) / units) for load in (0.0, choices.imax)]
        out += [(f"driver_noload_ua_{variant}_{name}", driver_current(ends[0], variant) * 1e6)
                for variant in ("bare", "xrb")]
        for variant in VARIANTS:
            low, high = (stage.at(name, driver_current(node, variant))["ea_v"] for node in ends)
            gain, droop = raw_droop(stage.inverse_gain(name, low, high), high - low, float(beta))
            droops[variant, name], gains[variant, name], travels[variant, name] = droop, gain, high - low
            out += [(f"ea_travel_mv_{variant}_{name}", (high - low) * 1e3), (f"stage_gain_{variant}_{name}", gain),
                    (f"raw_droop_mv_{variant}_{name}", droop * 1e3)]

    # Temperature ratios of the droop against the triode NMOS of R_low, and the residual when the trim is at 27 C
    for hot, cold in TEMPERATURE_PAIRS.items():
        process, temp = DROOP_CASES[hot].process, DROOP_CASES[hot].temp
        triode = part(resistors, parts_path, "triode", process, temp) / part(resistors, parts_path, "triode", process,
                                                                              DROOP_CASES[cold].temp)
        out.append((f"triode_ratio_{hot}", triode))
        for variant in VARIANTS:
            residual = droops[variant, hot] - droops[variant, cold] * triode
            out += [(f"droop_ratio_{variant}_{hot}", droops[variant, hot] / droops[variant, cold]),
                    (f"temp_residual_mv_{variant}_{hot}", residual * 1e3)]

    # R_low at mid code for the droop at tt, by the full expression with the lift current taken as I_max/C
    sized = {variant: full_exact_rlow(gains[variant, "tt"], travels[variant, "tt"] / choices.imax, ratio)
             for variant in ("bare", "xrb")}
    trim_mid, trim_lsb = segments.mid("tt"), segments.lsb("tt")
    drawn_before = segments.base("tt", BASE_BEFORE) + trim_mid
    drawn = segments.base("tt", BASE_DRAWN) + trim_mid
    scaled = drawn_before * sized["xrb"] / sized["bare"]
    out += [("rlow_sized_bare_ohm", sized["bare"]), ("rlow_sized_xrb_ohm", sized["xrb"]),
            ("rlow_trim_mid_ohm", trim_mid), ("rlow_trim_lsb_ohm", trim_lsb),
            ("rlow_trim_lsb_mv", choices.imax / ratio * trim_lsb / float(beta) * 1e3),
            ("rlow_base_sized_bare_um", segments.base_width("tt", sized["bare"])),
            ("rlow_base_sized_xrb_um", segments.base_width("tt", sized["xrb"])),
            ("rlow_drawn_before_ohm", drawn_before), ("rlow_drawn_ohm", drawn),
            ("rlow_drawn_over_sized_before", drawn_before / sized["bare"]),
            ("rlow_drawn_over_sized", drawn / sized["xrb"]),
            ("rlow_scaled_ohm", scaled), ("rlow_base_scaled_um", segments.base_width("tt", scaled))]

    # Trim range of the drawn steps against the plan, and the planted fault of C to C/2
    needed = {}
    for process, case in TRIM_POINTS.items():
        built = part(resistors, parts_path, "triode", process, 27) / part(resistors, parts_path, "triode", "tt", 27)
        needed[process] = droops["xrb", case] / droops["xrb", "tt"] / built
    (_, lowest), (_, highest) = least_and_greatest(needed)
    plan = trim(sized["xrb"], highest - lowest, mismatch, choices.margin)[0]
    out += [("trim_span_xrb_pct", (highest - lowest) * 100), ("trim_plan_xrb_pct", plan * 100),
            ("fault_half_c_need_pct", -fault_margin(0.0, highest, mismatch) * 100)]
    for name, mid in (("sized", sized["xrb"]), ("scaled", scaled)):
        low_end = (mid - (trim_mid - segments.trim("tt", 0))) / mid
        out += [(f"trim_range_{name}_pct", TRIM_STEPS * trim_lsb / mid * 100), (f"trim_low_{name}_pct", low_end * 100),
                (f"fault_half_c_margin_{name}_pct", fault_margin(low_end, highest, mismatch) * 100)]

    # The drawn string at the trim point of each process, for R_low scaled from the drawing before the change
    margins = {}
    for process, case in TRIM_POINTS.items():
        base = segments.base(process, BASE_DRAWN)
        resistances = {code: base + segments.trim(process, code) for code in range(TRIM_STEPS + 1)}
        wanted = scaled * droops["xrb", case] / droops["xrb", "tt"]
        margins[process] = fault_margin(resistances[0] / wanted, 1.0, mismatch)
        out += [(f"trim_code_drawn_{process}", nearest_code(resistances, wanted)),
                (f"trim_low_drawn_{process}_pct", resistances[0] / wanted * 100),
                (f"fault_half_c_margin_drawn_{process}_pct", margins[process] * 100)]
    (_, least), _ = least_and_greatest(margins)
    out.append(("fault_half_c_margin_drawn_pct", least * 100))
    return out
