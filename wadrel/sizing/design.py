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
from wadrel.sizing.characterise import PARTS_COLUMNS, PASS_COLUMNS, STAGE_COLUMNS, UNIT_WIDTH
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

    def at(self, case, driver):
        """ea and the figures of the pair half and its load where the driver carries the current driver."""
        rows = self.cases.get(case, [])
        if len(rows) < 2:
            raise ValueError(f"{self.path}: no rows of case {case}")
        for a, b in zip(rows, rows[1:]):
            if a["driver_a"] <= driver <= b["driver_a"]:
                share = math.log(driver / a["driver_a"]) / math.log(b["driver_a"] / a["driver_a"])
                point = {"ea_v": lerp(share, 0, 1, a["ea_v"], b["ea_v"])}
                point.update({key: lerp(share, 0, 1, a[key], b[key]) for key in self.FIGURES})
                return point
        raise ValueError(f"{self.path}: case {case} has no driver_a of {driver:.4g}, "
                         f"the table spans {rows[0]['driver_a']:.4g} to {rows[-1]['driver_a']:.4g}")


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


# The design

def design(pass_path, parts_path, choices=Choices(), stage_path=characterise.STAGE_TABLE):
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
    return out
