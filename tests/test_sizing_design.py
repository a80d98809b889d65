import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from wadrel.layout import rstring
from wadrel.layout.cells import CELLS
from wadrel.sizing import characterise, design

ROOT = Path(__file__).resolve().parents[1]

# Each case of the made-up table is an exponential device, I = I0·exp((V_SG - V0)/s), so g_m = I/s and
# the table's interpolation is exact. Slopes differ by case, so a swapped case shows.
SLOPES = {"tt": 0.10, "slow_hot": 0.12, "fast_cold": 0.08, "slow_27": 0.11, "fast_27": 0.09, "dropout": 0.2}
SIGMA = {"tt": 2.0, "slow_hot": 2.5, "fast_cold": 1.5, "slow_27": 3.0, "fast_27": 3.5, "dropout": 1.0}
CONDITIONS = {"tt": (27, 5.0, 1.7), "slow_hot": (125, 4.5, 1.2), "fast_cold": (-40, 5.5, 2.2),
              "slow_27": (27, 5.0, 1.7), "fast_27": (27, 5.0, 1.7), "dropout": (125, 3.6, 0.3)}
PARTS = [("triode", "tt", 27, 1000), ("triode", "tt", 125, 1450), ("triode", "tt", -40, 740),
         ("triode", "ss", 27, 1100), ("triode", "ss", 125, 1650),
         ("triode", "ff", 27, 950), ("triode", "ff", -40, 800), ("triode", "sf", 27, 970), ("triode", "sf", 125, 1420),
         ("xhigh_po", "tt", 27, 3500), ("xhigh_po", "hh", 27, 4000), ("xhigh_po", "ll", 27, 3000)]

# Dropout carries 100 uA a unit at V_SG = 3.6 - 1.8 V
DROPOUT_AT = (1.8, 1e-4)
OTHERS_AT = (1.0, 1e-6)

# First stage: the driver carries 1 uA·exp((ea - 1)/0.1), and the load's g_ds grows linearly with ea, so
# that both interpolations are exact. By case: g_m, g_ds of the pair, g_ds of the load per volt of ea, Cgg, Cgd
STAGE = {"tt": (200e-6, 1e-6, 0.2e-6, 0.40e-12, 70e-15), "slow_hot": (150e-6, 1.1e-6, 0.2e-6, 0.42e-12, 66e-15),
         "fast_cold": (250e-6, 0.9e-6, 0.2e-6, 0.38e-12, 72e-15),
         "tt_hot": (160e-6, 1.05e-6, 0.25e-6, 0.41e-12, 68e-15),
         "tt_cold": (230e-6, 0.95e-6, 0.18e-6, 0.39e-12, 71e-15),
         "slow_27": (190e-6, 1.0e-6, 0.21e-6, 0.40e-12, 70e-15),
         "fast_27": (210e-6, 0.98e-6, 0.19e-6, 0.40e-12, 70e-15),
         "sf_27": (195e-6, 1.02e-6, 0.22e-6, 0.40e-12, 70e-15),
         "sf_hot": (140e-6, 1.2e-6, 0.24e-6, 0.42e-12, 66e-15)}
STAGE_CONDITIONS = {case.name: (case.process, case.temp, case.vin) for case in characterise.DROOP_CASES}

# Gate node: the pass unit carries 1 uA at V_SG = v0 with a slope s per e-fold, the diode unit a share of it that
# falls with VIN, and XRB is a conductance G·VIN/5 V from VIN to the gate. By case: v0, s, G
GATE = {"tt": (0.9, 0.05, 1.0e-6), "tt_hot": (0.8, 0.06, 0.6e-6), "tt_cold": (1.0, 0.045, 1.4e-6),
        "slow_27": (0.95, 0.05, 0.9e-6), "slow_hot": (0.85, 0.062, 0.5e-6), "fast_27": (0.85, 0.048, 1.1e-6),
        "fast_cold": (0.95, 0.043, 1.6e-6), "sf_27": (0.92, 0.05, 1.05e-6), "sf_hot": (0.82, 0.061, 0.55e-6)}
DIODE_SHARE = {4.5: 0.8, 5.0: 0.7, 5.5: 0.6}

# R_low as drawn: a base of K/w Ohm, so that its conductance is linear in width, and code k adds k steps of L
# to T0. By process: K (Ohm um), T0, L
STRING = {"tt": (1800, 50, 150), "ss": (1850, 52, 155), "ff": (1750, 48, 146), "sf": (1760, 49, 147)}


def stage_rows():
    rows = []
    for case, (gm, gds_pair, gds_load, cgg, cgd) in STAGE.items():
        process, temp, vin = STAGE_CONDITIONS[case]
        for step in range(3, 23):
            ea = step / 10
            rows.append([case, process, temp, vin, ea, 1e-6 * math.exp((ea - 1) / 0.1), gm, gds_pair, gds_load * ea,
                         cgg, cgd, 0.3e-12])
    return rows


def stage_by_hand(case, driver):
    """A1 and Cin of the made-up first stage where the driver carries driver."""
    gm, gds_pair, gds_load, cgg, cgd = STAGE[case]
    ea = 1 + 0.1 * math.log(driver / 1e-6)
    gain = gm / (gds_pair + gds_load * ea)
    return gain, cgg + gain * cgd


def gate_by_hand(case, vin, unit):
    v0, slope, conductance = GATE[case]
    vsg = v0 + slope * math.log(unit / 1e-6)
    diode = DIODE_SHARE[vin] * unit
    return {"vsg": vsg, "diode": diode, "diode_gm": diode / slope, "rb": conductance * vin / 5 * vsg,
            "rb_g": conductance * vin / 5}


def gate_rows():
    rows = []
    for case in GATE:
        process, temp, _ = STAGE_CONDITIONS[case]
        for vin in DIODE_SHARE:
            for exponent in range(-80, -29):
                unit = 10 ** (exponent / 10)
                point = gate_by_hand(case, vin, unit)
                rows.append([case, process, temp, vin, unit, point["vsg"], point["diode"], point["diode_gm"],
                             point["rb"], point["rb_g"]])
    return rows


def string_rows():
    rows = []
    for process, (scale, floor, step) in STRING.items():
        rows += [["base", process, 27, f"{width / 10:.2f}", "", scale / (width / 10)] for width in range(6, 121)]
        rows += [["trim", process, 27, "", code, floor + step * code] for code in range(8)]
    return rows


def pass_rows():
    rows = []
    for case, slope in SLOPES.items():
        v0, i0 = DROPOUT_AT if case == "dropout" else OTHERS_AT
        temp, vin, vsd = CONDITIONS[case]
        process = {"tt": "tt", "slow_hot": "ss", "slow_27": "ss", "dropout": "ss"}.get(case, "ff")
        for exponent in range(-9, -1):
            current = 10.0 ** exponent
            vsg = v0 + slope * math.log(current / i0)
            rows.append([case, process, temp, vin, vsd, current, vsg, current / slope, SIGMA[case]])
    return rows


def write_table(path, columns, rows):
    path.write_text("# made up for the tests\n" + "\n".join([",".join(columns)] + [",".join(map(str, row))
                                                                                  for row in rows]) + "\n")
    return path


def write_tables(folder, rows=None, parts=PARTS, pass_header=None, stage=None, gate=None, string=None):
    pass_path, parts_path, stage_path = folder / "pass.csv", folder / "parts.csv", folder / "stage.csv"
    header = pass_header or ",".join(characterise.PASS_COLUMNS)
    lines = [header] + [",".join(map(str, row)) for row in (pass_rows() if rows is None else rows)]
    pass_path.write_text("# made up for the tests\n" + "\n".join(lines) + "\n")
    lines = [",".join(characterise.PARTS_COLUMNS)] + [",".join(map(str, row)) for row in parts]
    parts_path.write_text("\n".join(lines) + "\n")
    lines = [",".join(characterise.STAGE_COLUMNS)] + [",".join(map(str, row))
                                                      for row in (stage_rows() if stage is None else stage)]
    stage_path.write_text("# made up for the tests\n" + "\n".join(lines) + "\n")
    gate_path = write_table(folder / "gate.csv", characterise.GATE_COLUMNS, gate_rows() if gate is None else gate)
    string_path = write_table(folder / "string.csv", characterise.STRING_COLUMNS,
                              string_rows() if string is None else string)
    return pass_path, parts_path, stage_path, gate_path, string_path


def table_args(paths):
    pass_path, parts_path, stage_path, gate_path, string_path = paths
    return ["--pass-table", str(pass_path), "--parts-table", str(parts_path), "--stage-table", str(stage_path),
            "--gate-table", str(gate_path), "--string-table", str(string_path)]


def run_design(*args):
    return subprocess.run([sys.executable, "-m", "wadrel.sizing", "design", *args], cwd=ROOT,
                          capture_output=True, text=True)


def parse(stdout):
    values = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"line does not parse: {line!r}"
        assert match[1] not in values, f"{match[1]} printed twice"
        values[match[1]] = float(match[2])
    return values


@pytest.fixture
def figures(tmp_path):
    result = run_design(*table_args(write_tables(tmp_path)))
    assert result.returncode == 0, result.stderr
    return parse(result.stdout)


def test_design_matches_hand_calculation(figures):
    # Divider of divider_11: 11 units of 2000·26.27/1.41 Ohm and a head of 232.4 Ohm, 37.495 kOhm each
    idiv = 3.3 / (11 * 37494.81)
    assert figures["divider_ratio"] == pytest.approx(4 / 11)
    assert figures["divider_ua"] == pytest.approx(8.0011, rel=1e-4)

    # Pass units from 100 uA a unit at dropout, 1.3·20.008 mA = 26.0104 mA
    assert figures["dropout_unit_ua"] == pytest.approx(100)
    assert figures["pass_units"] == 261
    assert figures["pass_width_um"] == 2610

    # Gate travel s·ln(20.008 mA / 8.0011 uA) = s·7.82432, droop travel/(A·beta), 22.4 when hot
    log_span = math.log(20.008e-3 / 8.0011e-6)
    assert figures["amp_gain"] == pytest.approx(77)
    assert figures["gate_travel_mv_tt"] == pytest.approx(100 * log_span, rel=1e-4)
    assert figures["droop_mv_tt"] == pytest.approx(100 * log_span / 28, rel=1e-4)
    assert figures["droop_mv_slow_hot"] == pytest.approx(120 * log_span / 22.4, rel=1e-4)
    assert figures["gm_imax_ms_fast_cold"] == pytest.approx(20.008 / 0.08, rel=1e-4)

    # P = g_m·travel/I_max = (I + I_div)·ln(...)/I_max whatever the slope
    assert figures["lift_gain_slow_hot_1ma"] == pytest.approx(1.008e-3 * log_span / 20e-3, rel=1e-4)
    assert figures["lift_gain_tt_20ma"] == pytest.approx(20.008e-3 * log_span / 20e-3, rel=1e-4)

    # Filter at 20 mA, 10 uF: slow_hot has the least A·beta/s, 22.4/0.12
    gain_20 = 20.008e-3 * log_span / 20e-3
    ugf_slow = 22.4 * 20.008e-3 / 0.12 / (2 * math.pi * 10e-6)
    assert figures["lift_filter_max_hz"] == pytest.approx(ugf_slow / (gain_20 - 1) / 4, rel=1e-4)
    assert figures["lift_filter_load_ma"] == 20

    # Gate pole: fast_cold at 20 mA and 1 uF, 28·0.2501 S/(2·pi·1 uF) = 1.1145 MHz, times five
    assert figures["ugf_max_khz"] == pytest.approx(28 * 20.008e-3 / 0.08 / (2 * math.pi * 1e-6) / 1e3, rel=1e-4)
    assert figures["gate_pole_min_mhz"] == pytest.approx(5 * 1.11454, rel=1e-4)
    assert figures["gate_pole_load_ma"] == 20

    # R_low = C·travel/(A·I_max) with C = 261·40
    assert figures["sense_ratio"] == 10440
    assert figures["rlow_ohm"] == pytest.approx(10440 * 0.1 * log_span / (77 * 20e-3), rel=1e-4)

    # Hot droop s·L/22.4 against the trimmed 0.11·L/28; the NMOS rises 1.5 times and overshoots by
    # 4.19 mV, so res_xhigh_po is added until the change is +2.5 mV: (2.5 + 4.19)/15.37 = 0.435
    droop_27 = 0.11 * log_span / 28
    start = 0.12 * log_span / 22.4 - 1.5 * droop_27
    assert figures["temp_residual_triode_mv"] == pytest.approx(start * 1e3, rel=1e-4)
    assert figures["rlow_xhigh_po_share"] == pytest.approx((2.5e-3 - start) / (0.5 * droop_27), rel=1e-4)
    assert figures["rlow_xhigh_po_share"] + figures["rlow_triode_share"] == pytest.approx(1)

    # Mismatch 3·2 %; LSB at VOUT = I_max/C·LSB/beta
    assert figures["mismatch_3sigma_pct"] == pytest.approx(6)
    lsb_mv = 20e-3 / 10440 * figures["trim_lsb_ohm"] * 11 / 4 * 1e3
    assert figures["trim_lsb_mv"] == pytest.approx(lsb_mv, rel=1e-5)

    # Quiescent: divider, sense copy and 44 uA of allocations
    assert figures["iq_total_ua"] == pytest.approx(8.0011 + 8.0011 / 261 * 1.025 + 44, rel=1e-4)
    assert figures["iq_headroom_ua"] == pytest.approx(100 - figures["iq_total_ua"])


def test_tap_pole_and_feedforward_by_hand(figures):
    # Thevenin resistance of divider_11 at its tap, 4·7/11 units
    unit = figures["divider_unit_kohm"] * 1e3
    rth = unit * 28 / 11
    assert figures["fb_rth_kohm"] == pytest.approx(95.4413, rel=1e-5)

    # First stage where the driver carries (20 mA + I_div) over the 261 pass units
    drive = (20e-3 + figures["divider_ua"] * 1e-6) / 261
    cin = {}
    for corner in design.CORNERS:
        gain, cin[corner] = stage_by_hand(corner, drive)
        assert figures[f"fb_ea_v_{corner}"] == pytest.approx(1 + 0.1 * math.log(drive / 1e-6), rel=1e-5)
        assert figures[f"fb_stage_gain_{corner}"] == pytest.approx(gain, rel=1e-5)
        assert figures[f"fb_cin_pf_{corner}"] == pytest.approx(cin[corner] * 1e12, rel=1e-5)
        assert figures[f"fb_pole_khz_{corner}"] == pytest.approx(1 / (2 * math.pi * rth * cin[corner]) / 1e3, rel=1e-5)

    # fast_cold has the largest Cin, 0.38 + 72 fF·A1, so the lowest pole
    worst = cin["fast_cold"]
    assert worst == max(cin.values())
    assert figures["fb_pole_khz"] == pytest.approx(1 / (2 * math.pi * rth * worst) / 1e3, rel=1e-5)
    assert figures["fb_pole_load_ma"] == 20

    # Flat at Cff = Cin·4/7; mim_5p is 49 units of 7 um, each side 0.025 um short
    assert figures["cff_least_pf"] == pytest.approx(worst * 4 / 7 * 1e12, rel=1e-5)
    cff = 49 * (2.00 * 6.975 ** 2 + 0.19 * 4 * 6.975) * 1e-15
    assert figures["cff_pf"] == pytest.approx(cff * 1e12, rel=1e-5)
    assert figures["cff_low_pf"] == pytest.approx(49 * (1.778 * 7.0205 ** 2 + 0.03 * 4 * 7.0205) / 1e3, rel=1e-5)
    assert figures["cff_high_pf"] == pytest.approx(49 * (2.231 * 6.9295 ** 2 + 0.35 * 4 * 6.9295) / 1e3, rel=1e-5)
    zero = 1 / (2 * math.pi * 7 * unit * cff)
    pole = 1 / (2 * math.pi * rth * (cff + worst))
    assert figures["cff_zero_khz"] == pytest.approx(zero / 1e3, rel=1e-5)
    assert figures["cff_pole_khz"] == pytest.approx(pole / 1e3, rel=1e-5)

    # Phase lag of the divider at the largest UGF, one pole without Cff and a pole and a zero with it
    ugf = figures["ugf_max_khz"] * 1e3
    assert figures["fb_lag_deg"] == pytest.approx(math.degrees(math.atan(ugf / (figures["fb_pole_khz"] * 1e3))),
                                                   rel=1e-5)
    assert figures["cff_lag_deg"] == pytest.approx(math.degrees(math.atan(ugf / pole) - math.atan(ugf / zero)),
                                                    rel=1e-5)


def test_trim_corner_span_by_hand(figures):
    # Wanted R_low over tt is the travel ratio 1, 1.1, 0.9; built is the mix of triode and xhigh_po
    share = figures["rlow_xhigh_po_share"]
    needed = [wanted / ((1 - share) * triode + share * xhigh)
              for wanted, triode in ((1, 1), (1.1, 1.1), (0.9, 0.95)) for xhigh in (1, 4 / 3.5, 3 / 3.5)]
    assert figures["trim_corner_span_pct"] == pytest.approx(100 * (max(needed) - min(needed)), rel=1e-5)


def test_trim_by_hand():
    # 1.3·(5 % + 2·3 %) = 14.3 % of 1 kOhm in 7 steps of 20.43 Ohm; segment 1.1 times that
    span, segment, lsb, weights = design.trim(1000, 0.05, 0.03, 0.3, switch_ratio=0.1)
    assert span == pytest.approx(0.143)
    assert lsb == pytest.approx(143 / 7)
    assert segment == pytest.approx(1.1 * 143 / 7)
    assert weights == pytest.approx([2, 4])


# Gate pole and filter

@pytest.mark.parametrize("points", [
    [(0.0, 1e3), (10e-3, 2e5), (20e-3, 4e5)],
    [(20e-3, 4e5), (10e-3, 2e5), (0.0, 1e3)],
])
def test_gate_pole_taken_at_largest_ugf(points):
    assert design.gate_pole(points) == (pytest.approx(2e6), 20e-3)


def test_gate_pole_without_loads_fails():
    with pytest.raises(ValueError, match="no loads"):
        design.gate_pole([])


@pytest.mark.parametrize("points", [
    [(10e-3, 2e4, 2.0), (20e-3, 3e4, 2.6)],
    [(20e-3, 3e4, 2.6), (10e-3, 2e4, 2.0)],
])
def test_filter_corner_takes_the_highest_demand(points):
    # 2e4/1/4 = 5000 Hz against 3e4/1.6/4 = 4688 Hz
    assert design.filter_corner(points) == (pytest.approx(3e4 / 1.6 / 4), 20e-3)


def test_lift_gain_of_one_sets_no_filter():
    assert design.filter_corner([(5e-3, 1e4, 1.0), (1e-3, 1e3, 0.5)]) == (math.inf, None)
    limit, load = design.filter_corner([(5e-3, 1e4, 1.001), (1e-3, 1e3, 0.5)])
    assert limit == pytest.approx(1e4 / 0.001 / 4) and load == 5e-3


# Divider tap and feed-forward capacitor

def test_tap_resistance_by_hand():
    assert design.tap_resistance(37494.81, 11, 4) == pytest.approx(37494.81 * 28 / 11)
    assert design.tap_resistance(1000, 2, 1) == pytest.approx(500)
    assert design.tap_resistance(1000, 11, 7) == design.tap_resistance(1000, 11, 4)


@pytest.mark.parametrize("tap", [0, 11, -1])
def test_tap_outside_the_string_fails(tap):
    with pytest.raises(ValueError, match="tap"):
        design.tap_resistance(1000, 11, tap)


def test_stage_and_pole_by_hand():
    # A1 = 200 uS / 1.25 uS = 160, Cin = 0.4 pF + 160·70 fF = 11.6 pF; 100 kOhm and 10 pF give 159.155 kHz
    assert design.stage_gain(200e-6, 1e-6, 0.25e-6) == pytest.approx(160)
    assert design.input_capacitance(0.4e-12, 70e-15, 160) == pytest.approx(11.6e-12)
    assert design.corner_frequency(100e3, 10e-12) == pytest.approx(159154.94)


def test_divider_response_has_the_hand_zero_and_pole():
    r_top, r_bot, cff, cin = 700e3, 400e3, 5e-12, 12e-12
    zero = 1 / (2 * math.pi * r_top * cff)
    pole = 1 / (2 * math.pi * (r_top * r_bot / (r_top + r_bot)) * (cff + cin))
    assert zero == pytest.approx(45472.8, rel=1e-5) and pole == pytest.approx(36779.5, rel=1e-5)
    for frequency in (0.0, 1e3, 4e4, 1e6, 1e9):
        expected = r_bot / (r_top + r_bot) * (1 + 1j * frequency / zero) / (1 + 1j * frequency / pole)
        assert design.divider_response(r_top, r_bot, cff, cin, frequency) == pytest.approx(expected)


def test_least_feedforward_is_flat():
    r_top, r_bot, cin = 7 * 37.5e3, 4 * 37.5e3, 12e-12
    least = design.least_feedforward(cin, r_top, r_bot)
    assert least == pytest.approx(12e-12 * 4 / 7)
    for frequency in (0.0, 1e5, 1e7, 1e12):
        assert abs(design.divider_response(r_top, r_bot, least, cin, frequency)) == pytest.approx(4 / 11)


@pytest.mark.parametrize("scale, above", [(1.001, True), (0.999, False)])
def test_least_feedforward_just_each_side_of_flat(scale, above):
    # Just above the least Cff the divider passes a little more than 4/11 at high frequency, just below a little less
    r_top, r_bot, cin = 7 * 37.5e3, 4 * 37.5e3, 12e-12
    cff = scale * design.least_feedforward(cin, r_top, r_bot)
    high = abs(design.divider_response(r_top, r_bot, cff, cin, 1e12))
    assert high == pytest.approx(cff / (cff + cin), rel=1e-6)
    assert (high > 4 / 11) == above
    assert abs(design.divider_response(r_top, r_bot, cff, cin, 0.0)) == pytest.approx(4 / 11)


@pytest.mark.parametrize("capacitances", [
    {"tt": 11.7e-12, "fast_cold": 13.9e-12, "slow_hot": 8.7e-12},
    {"slow_hot": 8.7e-12, "fast_cold": 13.9e-12, "tt": 11.7e-12},
])
def test_tap_pole_taken_at_largest_capacitance(capacitances):
    assert design.tap_pole(95e3, capacitances) == (pytest.approx(1 / (2 * math.pi * 95e3 * 13.9e-12)), "fast_cold")


def test_tap_pole_without_corners_fails():
    with pytest.raises(ValueError, match="no corners"):
        design.tap_pole(95e3, {})


# Limits

def test_pass_units_just_past_an_exact_multiple():
    assert design.pass_units(1e-4, 1e-3, 0.3) == 13
    assert design.pass_units(1e-4, 1e-3 * (1 + 1e-6), 0.3) == 14


def test_xhigh_po_share_stops_at_the_budget():
    # Trimmed droop 10 mV, hot droop 15 mV, triode 1.5: share 0.5 gives 15 - 10·1.25 = 2.5 mV
    share = design.xhigh_po_share(10e-3, 15e-3, 1.5, budget=2.5e-3)
    assert share == pytest.approx(0.5)
    past = 15e-3 - 10e-3 * ((1 - share - 0.01) * 1.5 + share + 0.01)
    assert past > 2.5e-3


def test_xhigh_po_share_none_when_the_triode_alone_misses():
    # 18 mV against 15 mV of lift: 3 mV over budget even with no res_xhigh_po
    assert design.xhigh_po_share(10e-3, 18e-3, 1.5, budget=2.5e-3) == 0


# Standing current of the driver and the droop

def droop_by_hand(case, variant, units, idiv):
    """ea travel, A1 over it and the raw droop of the made-up first stage and gate node."""
    extra = {"bare": lambda point: 0.0, "xrb": lambda point: point["rb"], "source": lambda point: 10e-6}[variant]
    ends = [gate_by_hand(case, STAGE_CONDITIONS[case][2], (load + idiv) / units) for load in (0.0, 20e-3)]
    low, high = (1 + 0.1 * math.log((point["diode"] + extra(point)) / 1e-6) for point in ends)

    # 1/A1 = (g_ds,pair + g_ds,load·ea)/g_m is linear in ea, so its integral is exact
    gm, gds_pair, gds_load = STAGE[case][:3]
    integral = (gds_pair * (high - low) + gds_load * (high ** 2 - low ** 2) / 2) / gm
    return high - low, (high - low) / integral, integral * 11 / 4


def test_standing_current_by_hand(figures):
    units, idiv = 261, figures["divider_ua"] * 1e-6

    # sf_hot, 4.5 V, no load: the pass unit carries 30.656 nA at V_SG = 0.82 + 0.061·ln(0.030656) = 0.60742 V,
    # and XRB passes 0.55 uS·0.9 of that, 0.30067 uA
    assert figures["rb_vsd_v_sf_hot_4v5_0ma"] == pytest.approx(0.607419, rel=1e-5)
    assert figures["rb_ua_sf_hot_4v5_0ma"] == pytest.approx(0.300672, rel=1e-5)
    assert figures["diode_ua_sf_hot_4v5_0ma"] == pytest.approx(0.8 * 0.0306556, rel=1e-5)

    noload = {}
    for corner in design.STANDING_CORNERS:
        for vin in (4.5, 5.5):
            for load in (0.0, 20e-3):
                point = gate_by_hand(corner, vin, (load + idiv) / units)
                where = f"{corner}_{str(vin).replace('.', 'v')}_{load * 1e3:g}ma"
                assert figures[f"rb_ua_{where}"] == pytest.approx(point["rb"] * 1e6, rel=1e-5)
                assert figures[f"rb_vsd_v_{where}"] == pytest.approx(point["vsg"], rel=1e-5)
                assert figures[f"diode_ua_{where}"] == pytest.approx(point["diode"] * 1e6, rel=1e-5)
                if not load:
                    noload[where] = point["rb"] * 1e6

    # Least at slow_hot, 4.5 V and greatest at fast_cold, 5.5 V
    assert min(noload, key=noload.get) == "slow_hot_4v5_0ma" and max(noload, key=noload.get) == "fast_cold_5v5_0ma"
    assert figures["rb_noload_least_ua"] == pytest.approx(noload["slow_hot_4v5_0ma"], rel=1e-6)
    assert figures["rb_noload_greatest_ua"] == pytest.approx(noload["fast_cold_5v5_0ma"], rel=1e-6)


def test_driver_gain_at_no_load_by_hand(figures):
    # g_m of the driver is I/0.1 V; the node has the diode unit's g_m, with XRB's conductance in parallel
    idiv = figures["divider_ua"] * 1e-6
    for corner in design.STANDING_CORNERS:
        point = gate_by_hand(corner, STAGE_CONDITIONS[corner][2], idiv / 261)
        for variant, extra, conductance in (("bare", 0.0, point["diode_gm"]),
                                            ("xrb", point["rb"], point["diode_gm"] + point["rb_g"]),
                                            ("source", 10e-6, point["diode_gm"])):
            assert figures[f"gate_node_kohm_{variant}_{corner}"] == pytest.approx(1 / conductance / 1e3, rel=1e-5)
            gain = (point["diode"] + extra) / 0.1 / conductance
            assert figures[f"driver_gain_{variant}_{corner}"] == pytest.approx(gain, rel=1e-5)


def test_raw_droop_by_hand(figures):
    idiv = figures["divider_ua"] * 1e-6

    # tt with XRB: the driver carries 0.74721 uA at no load and 54.778 uA at 20 mA, so ea moves from 0.97086 to
    # 1.40033 V; A1 = 200/(1 + 0.2·ea) over it is 161.666 in harmonic mean, and the droop 0.42947/161.666·11/4
    assert figures["ea_travel_mv_xrb_tt"] == pytest.approx(429.470, rel=1e-5)
    assert figures["stage_gain_xrb_tt"] == pytest.approx(161.666, rel=1e-5)
    assert figures["raw_droop_mv_xrb_tt"] == pytest.approx(7.30545, rel=1e-5)

    droops = {}
    for case in GATE:
        point = gate_by_hand(case, STAGE_CONDITIONS[case][2], idiv / 261)
        assert figures[f"driver_noload_ua_bare_{case}"] == pytest.approx(point["diode"] * 1e6, rel=1e-5)
        assert figures[f"driver_noload_ua_xrb_{case}"] == pytest.approx((point["diode"] + point["rb"]) * 1e6, rel=1e-5)
        for variant in design.VARIANTS:
            travel, gain, droop = droop_by_hand(case, variant, 261, idiv)
            droops[variant, case] = droop
            assert figures[f"ea_travel_mv_{variant}_{case}"] == pytest.approx(travel * 1e3, rel=1e-5)
            assert figures[f"stage_gain_{variant}_{case}"] == pytest.approx(gain, rel=1e-5)
            assert figures[f"raw_droop_mv_{variant}_{case}"] == pytest.approx(droop * 1e3, rel=1e-5)
        assert droops["source", case] < droops["xrb", case] < droops["bare", case]

    # Ratios to 27 C (tt_cold to tt), and the residual when the triode NMOS carries the lift
    triode = {(process, temp): ohms for part, process, temp, ohms in PARTS if part == "triode"}
    for hot, cold in design.TEMPERATURE_PAIRS.items():
        process, temp, _ = STAGE_CONDITIONS[hot]
        ratio = triode[process, temp] / triode[process, STAGE_CONDITIONS[cold][1]]
        assert figures[f"triode_ratio_{hot}"] == pytest.approx(ratio, rel=1e-5)
        for variant in design.VARIANTS:
            ratio_droop = droops[variant, hot] / droops[variant, cold]
            assert figures[f"droop_ratio_{variant}_{hot}"] == pytest.approx(ratio_droop, rel=1e-5)
            residual = droops[variant, hot] - droops[variant, cold] * ratio
            assert figures[f"temp_residual_mv_{variant}_{hot}"] == pytest.approx(residual * 1e3, rel=1e-4, abs=1e-6)
    assert figures["triode_ratio_sf_hot"] == pytest.approx(1420 / 970, rel=1e-5)


def test_rlow_resized_by_hand(figures):
    idiv = figures["divider_ua"] * 1e-6
    droop = {(variant, case): droop_by_hand(case, variant, 261, idiv)[2]
             for variant in ("bare", "xrb") for case in GATE}

    # C·ΔV_ea/(A1·I_max) is C·beta·D/I_max, with C = 261·40
    sized = {variant: 10440 * 4 / 11 * droop[variant, "tt"] / 20e-3 for variant in ("bare", "xrb")}
    assert figures["rlow_sized_xrb_ohm"] == pytest.approx(10440 * 4 / 11 * 7.30545e-3 / 20e-3, rel=1e-5)
    scale, floor, step = STRING["tt"]
    mid = floor + 3.5 * step
    assert figures["rlow_trim_mid_ohm"] == pytest.approx(575)
    assert figures["rlow_trim_lsb_ohm"] == pytest.approx(150)
    assert figures["rlow_trim_lsb_mv"] == pytest.approx(20e-3 / 10440 * 150 * 11 / 4 * 1e3)
    for variant in ("bare", "xrb"):
        assert figures[f"rlow_sized_{variant}_ohm"] == pytest.approx(sized[variant], rel=1e-5)
        assert figures[f"rlow_base_sized_{variant}_um"] == pytest.approx(scale / (sized[variant] - mid), rel=1e-5)

    # Drawn at 1.4 and 2.64 um, and the drawing before the change scaled by the droop
    before, drawn = scale / 1.4 + mid, scale / 2.64 + mid
    scaled = before * sized["xrb"] / sized["bare"]
    assert figures["rlow_drawn_before_ohm"] == pytest.approx(before, rel=1e-5)
    assert figures["rlow_drawn_ohm"] == pytest.approx(drawn, rel=1e-5)
    assert figures["rlow_drawn_over_sized_before"] == pytest.approx(before / sized["bare"], rel=1e-5)
    assert figures["rlow_drawn_over_sized"] == pytest.approx(drawn / sized["xrb"], rel=1e-5)
    assert figures["rlow_scaled_ohm"] == pytest.approx(scaled, rel=1e-5)
    assert figures["rlow_base_scaled_um"] == pytest.approx(scale / (scaled - mid), rel=1e-5)

    # Spread of the needed R_low over the four processes at 27 C against the plan, 1.3·(span + 2·6 %)
    triode = {process: ohms for part, process, temp, ohms in PARTS if part == "triode" and temp == 27}
    needed = {process: droop["xrb", case] / droop["xrb", "tt"] / (triode[process] / triode["tt"])
              for process, case in design.TRIM_POINTS.items()}
    span = max(needed.values()) - min(needed.values())
    assert figures["trim_span_xrb_pct"] == pytest.approx(span * 100, rel=1e-5)
    assert figures["trim_plan_xrb_pct"] == pytest.approx(130 * (span + 0.12), rel=1e-5)

    # Half the sense ratio needs half the R_low, and the mismatch of 6 % on top
    highest = max(needed.values())
    assert figures["fault_half_c_need_pct"] == pytest.approx(highest * 1.06 / 2 * 100, rel=1e-5)
    for name, rlow in (("sized", sized["xrb"]), ("scaled", scaled)):
        low = (rlow - 3.5 * step) / rlow
        assert figures[f"trim_range_{name}_pct"] == pytest.approx(7 * step / rlow * 100, rel=1e-5)
        assert figures[f"trim_low_{name}_pct"] == pytest.approx(low * 100, rel=1e-5)
        assert figures[f"fault_half_c_margin_{name}_pct"] == pytest.approx((low - highest * 1.06 / 2) * 100, rel=1e-4)

    # The drawn string at each process, for the scaled R_low moved by the droop of that process
    margins = []
    for process, case in design.TRIM_POINTS.items():
        scale, floor, step = STRING[process]
        resistances = [scale / 2.64 + floor + step * code for code in range(8)]
        wanted = scaled * droop["xrb", case] / droop["xrb", "tt"]
        code = min(range(8), key=lambda code: abs(resistances[code] - wanted))
        margins.append(resistances[0] / wanted - 1.06 / 2)
        assert figures[f"trim_code_drawn_{process}"] == code
        assert figures[f"trim_low_drawn_{process}_pct"] == pytest.approx(resistances[0] / wanted * 100, rel=1e-5)
        assert figures[f"fault_half_c_margin_drawn_{process}_pct"] == pytest.approx(margins[-1] * 100, rel=1e-4)
    assert figures["fault_half_c_margin_drawn_pct"] == pytest.approx(min(margins) * 100, rel=1e-4)


def test_raw_droop_of_a_travel_by_hand():
    # 0.5 V of ea over an integral of 1/A1 of 3 mV: A1 = 166.7 and the droop 3 mV·11/4
    gain, droop = design.raw_droop(3e-3, 0.5, 4 / 11)
    assert gain == pytest.approx(500 / 3) and droop == pytest.approx(8.25e-3)


@pytest.mark.parametrize("travel, integral", [(0.0, 3e-3), (-0.1, 3e-3), (0.5, 0.0)])
def test_raw_droop_without_travel_fails(travel, integral):
    with pytest.raises(ValueError, match="travel"):
        design.raw_droop(integral, travel, 4 / 11)


def test_driver_current_and_node_by_hand():
    node = {"diode_a": 30e-9, "diode_gm_s": 1e-6, "rb_a": 5e-6, "rb_g_s": 6e-6}
    assert design.driver_current(node, "bare") == pytest.approx(30e-9)
    assert design.driver_current(node, "xrb") == pytest.approx(5.03e-6)
    assert design.driver_current(node, "source") == pytest.approx(10.03e-6)
    assert design.node_conductance(node, "xrb") == pytest.approx(7e-6)
    assert design.node_conductance(node, "source") == pytest.approx(1e-6)
    with pytest.raises(ValueError, match="resistor"):
        design.driver_current(node, "resistor")


@pytest.mark.parametrize("figures", [
    {"tt_4v5": 4.6, "slow_hot_4v5": 2.5, "fast_cold_5v5": 8.5},
    {"fast_cold_5v5": 8.5, "slow_hot_4v5": 2.5, "tt_4v5": 4.6},
])
def test_least_and_greatest_in_either_order(figures):
    assert design.least_and_greatest(figures) == (("slow_hot_4v5", 2.5), ("fast_cold_5v5", 8.5))


def test_least_and_greatest_of_nothing_fails():
    with pytest.raises(ValueError, match="no figures"):
        design.least_and_greatest({})


@pytest.mark.parametrize("resistances", [
    {0: 1100, 1: 1360, 2: 1620, 3: 1880},
    {3: 1880, 2: 1620, 1: 1360, 0: 1100},
])
def test_nearest_code_in_either_order(resistances):
    assert design.nearest_code(resistances, 1480) == 1
    assert design.nearest_code(resistances, 1500) == 2
    # Midway between two codes, the lower one
    assert design.nearest_code(resistances, 1490) == 1


def test_nearest_code_of_no_codes_fails():
    with pytest.raises(ValueError, match="no codes"):
        design.nearest_code({}, 1000)


@pytest.mark.parametrize("low, outside", [(0.5301, True), (0.5299, False)])
def test_fault_margin_just_each_side(low, outside):
    # Largest need 1.0 with 6 % of mismatch: the fault needs 53 % of mid code
    assert (design.fault_margin(low, 1.0, 0.06) > 0) == outside
    assert design.fault_margin(low, 1.0, 0.06) == pytest.approx(low - 0.53)


def test_inverse_gain_is_exact_for_a_linear_load(tmp_path):
    _, _, stage_path, _, _ = write_tables(tmp_path)
    stage = design.AmpStage(stage_path)
    gm, gds_pair, gds_load = STAGE["tt"][:3]
    expected = (gds_pair * (1.43 - 0.61) + gds_load * (1.43 ** 2 - 0.61 ** 2) / 2) / gm
    assert stage.inverse_gain("tt", 0.61, 1.43) == pytest.approx(expected, rel=1e-12)
    assert stage.inverse_gain("tt", 0.3, 2.2) > 0
    with pytest.raises(ValueError, match="no ea"):
        stage.inverse_gain("tt", 0.3, 2.2001)
    assert stage.slope("tt", 5e-6) == pytest.approx(5e-6 / 0.1)


def test_string_width_just_inside_and_past_the_table(tmp_path):
    segments = design.RlowString(write_tables(tmp_path)[4])
    assert segments.width("tt", 1800 / 3.4) == pytest.approx(3.4)
    assert segments.base("tt", 3.4) == pytest.approx(1800 / 3.4)
    assert segments.width("tt", 150.0) == pytest.approx(12.0)
    with pytest.raises(ValueError, match="no base of"):
        segments.width("tt", 149.9)
    with pytest.raises(ValueError, match="no base can be drawn"):
        segments.base_width("tt", 575.0)
    assert segments.base_width("tt", 575.0 + 1800 / 2.5) == pytest.approx(2.5)


# Bad input

def design_error(tmp_path, *args, **tables):
    result = run_design(*table_args(write_tables(tmp_path, **tables)), *args)
    assert result.returncode != 0
    assert result.stdout == ""
    line = result.stderr.strip().splitlines()[-1]
    assert "error:" in line
    return line


@pytest.mark.parametrize("args, name", [
    (["--loop-gain", "0"], "loop_gain"),
    (["--imax", "-1e-3"], "imax"),
    (["--imax", "abc"], "imax"),
    (["--margin", "-0.01"], "margin"),
    (["--gate-floor", "3.6"], "gate_floor"),
    (["--sense-divide", "0"], "sense_divide"),
    (["--sense-divide"], "sense-divide"),
    # Past the table's currents and V_SG
    (["--imax", "10"], "id_a"),
    (["--gate-floor", "0.2"], "vsg_v"),
])
def test_bad_option_fails_naming_it(tmp_path, args, name):
    assert re.search(rf"\b{name}\b", design_error(tmp_path, *args))


def test_limits_just_inside_pass(tmp_path):
    result = run_design(*table_args(write_tables(tmp_path)), "--margin", "0")
    assert result.returncode == 0, result.stderr


def test_sense_divide_of_one_passes_its_check_but_leaves_no_base(tmp_path):
    # C = 261 asks for an R_low below the drawn trimmed segments, which must fail rather than print a width
    line = design_error(tmp_path, "--sense-divide", "1")
    assert "sense_divide" not in line and "no base can be drawn" in line


def test_missing_case_fails_naming_it(tmp_path):
    rows = [row for row in pass_rows() if row[0] != "dropout"]
    assert "dropout" in design_error(tmp_path, rows=rows)


def test_garbled_value_fails_naming_line_and_column(tmp_path):
    rows = pass_rows()
    rows[3][7] = "abc"
    line = design_error(tmp_path, rows=rows)
    assert "line 6" in line and "gm_s" in line


def test_short_row_fails_naming_line(tmp_path):
    rows = pass_rows()
    rows[0] = rows[0][:-1]
    assert "line 3" in design_error(tmp_path, rows=rows)


def test_missing_column_fails_naming_it(tmp_path):
    header = ",".join(characterise.PASS_COLUMNS).replace("sigma_pct", "sigma")
    assert "sigma_pct" in design_error(tmp_path, pass_header=header)


def test_missing_part_fails_naming_it(tmp_path):
    parts = [row for row in PARTS if row[:3] != ("triode", "ss", 125)]
    line = design_error(tmp_path, parts=parts)
    assert "triode" in line and "ss" in line and "125" in line


def test_missing_table_fails_naming_it(tmp_path):
    line = design_error(tmp_path, "--pass-table", str(tmp_path / "absent.csv"))
    assert "absent.csv" in line


def test_missing_stage_table_fails_naming_it(tmp_path):
    assert "absent.csv" in design_error(tmp_path, "--stage-table", str(tmp_path / "absent.csv"))


def test_missing_stage_case_fails_naming_it(tmp_path):
    stage = [row for row in stage_rows() if row[0] != "fast_cold"]
    assert "fast_cold" in design_error(tmp_path, stage=stage)


def test_driver_current_past_the_stage_table_fails(tmp_path):
    # Up to ea = 1.2 V the driver carries at most 7.4 uA, short of the 76.7 uA at 20 mA
    stage = [row for row in stage_rows() if row[4] <= 1.2]
    assert "driver_a" in design_error(tmp_path, stage=stage)


def test_garbled_stage_value_fails_naming_line_and_column(tmp_path):
    stage = stage_rows()
    stage[4][6] = "abc"
    line = design_error(tmp_path, stage=stage)
    assert "line 7" in line and "gm_s" in line


def test_stage_driver_current_that_falls_fails(tmp_path):
    stage = stage_rows()
    stage[5][5], stage[6][5] = stage[6][5], stage[5][5]
    assert "does not rise" in design_error(tmp_path, stage=stage)


def test_stage_figure_not_positive_fails(tmp_path):
    stage = stage_rows()
    stage[10][10] = 0
    assert "not positive" in design_error(tmp_path, stage=stage)


def test_missing_gate_table_fails_naming_it(tmp_path):
    assert "absent.csv" in design_error(tmp_path, "--gate-table", str(tmp_path / "absent.csv"))


def test_missing_string_table_fails_naming_it(tmp_path):
    assert "absent.csv" in design_error(tmp_path, "--string-table", str(tmp_path / "absent.csv"))


def test_missing_gate_case_fails_naming_it(tmp_path):
    gate = [row for row in gate_rows() if not (row[0] == "sf_hot" and row[3] == 5.5)]
    line = design_error(tmp_path, gate=gate)
    assert "sf_hot" in line and "5.5" in line


def test_garbled_gate_value_fails_naming_line_and_column(tmp_path):
    gate = gate_rows()
    gate[10][8] = "nan"
    line = design_error(tmp_path, gate=gate)
    assert "line 13" in line and "rb_a" in line


def test_gate_vsg_that_falls_fails(tmp_path):
    gate = gate_rows()
    gate[5][5], gate[6][5] = gate[6][5], gate[5][5]
    assert "does not rise" in design_error(tmp_path, gate=gate)


def test_gate_current_past_the_table_fails(tmp_path):
    # Up to 10 uA a unit the table cannot give the 76.7 uA of 20 mA
    gate = [row for row in gate_rows() if row[4] <= 1e-5]
    assert "id_a" in design_error(tmp_path, gate=gate)


def test_missing_trim_code_fails_naming_it(tmp_path):
    string = [row for row in string_rows() if not (row[0] == "trim" and row[1] == "sf" and row[4] == 7)]
    line = design_error(tmp_path, string=string)
    assert "code 7" in line and "sf" in line


def test_garbled_string_width_fails_naming_it(tmp_path):
    string = string_rows()
    string[3][3] = "wide"
    line = design_error(tmp_path, string=string)
    assert "w_um" in line and "'wide'" in line


def test_unknown_string_element_fails(tmp_path):
    string = string_rows()
    string[0][0] = "switch"
    assert "'switch'" in design_error(tmp_path, string=string)


def test_string_base_that_rises_with_width_fails(tmp_path):
    string = string_rows()
    string[7][5] = string[6][5] + 1
    assert "does not fall" in design_error(tmp_path, string=string)


# Committed tables

def test_committed_tables_say_how_they_were_made():
    for path in (characterise.PASS_TABLE, characterise.PARTS_TABLE, characterise.STAGE_TABLE, characterise.GATE_TABLE,
                 characterise.STRING_TABLE):
        first = path.read_text().splitlines()[0]
        assert first.startswith("# generated by python3 -m wadrel.sizing characterise"), path


def test_design_runs_on_committed_tables():
    result = run_design()
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert all(math.isfinite(value) for value in figures.values())
    assert figures["gate_pole_load_ma"] == 20
    assert figures["fb_pole_load_ma"] == 20
    assert figures["fb_pole_khz"] == min(figures[f"fb_pole_khz_{corner}"] for corner in design.CORNERS)
    for case in design.DROOP_CASES:
        assert figures[f"ea_travel_mv_xrb_{case}"] < figures[f"ea_travel_mv_bare_{case}"]
        assert figures[f"raw_droop_mv_xrb_{case}"] < figures[f"raw_droop_mv_bare_{case}"]


# Table making, on a made-up sweep

def test_rows_from_a_sweep():
    # 1 uA at 1 V and s = 0.1 V, in steps of 1 mV; two samples 1 % either side give a sigma of 1.414 %
    case = characterise.Case("tt", "tt", 27, 5.0, 1.7)
    vsg = [step / 1000 for step in range(0, 2001)]
    current = [1e-6 * math.exp((v - 1) / 0.1) for v in vsg]
    samples = (vsg, [[0.99 * i for i in current], [1.01 * i for i in current]])
    rows = characterise.rows(case, (vsg, [current]), samples)
    by_current = {float(row[5]): row for row in rows}
    row = by_current[1e-5]
    assert float(row[6]) == pytest.approx(1 + 0.1 * math.log(10), abs=2e-6)
    assert float(row[7]) == pytest.approx(1e-5 / 0.1, rel=1e-4)
    assert float(row[8]) == pytest.approx(100 * math.sqrt(2) / 100, rel=1e-3)


def test_rows_refuse_a_falling_sweep():
    case = characterise.Case("tt", "tt", 27, 5.0, 1.7)
    vsg = [step / 100 for step in range(0, 200)]
    current = [1e-6 * math.exp((v - 1) / 0.1) for v in vsg]
    current[150] = current[148]
    with pytest.raises(RuntimeError, match="does not rise"):
        characterise.rows(case, (vsg, [current]), (vsg, [current, current]))


def stage_output(skip=None, zero=None):
    lines = []
    for index, ea in enumerate(characterise.ea_points()):
        if ea == skip:
            continue
        lines.append(f"op {ea} {1e-6 * (index + 1):.6g}")
        lines.append(f"ac {ea} 2.2e-04 1e-06 {0 if ea == zero else 2.5e-07} 4.3e-13 6.9e-14 2.9e-13")
    return "Doing analysis at TEMP = 27\n" + "\n".join(lines) + "\n"


def test_stage_rows_from_the_echoed_lines():
    case = characterise.CASES[0]
    rows = characterise.stage_rows(case, stage_output())
    assert len(rows) == len(characterise.ea_points()) == 96
    assert rows[0][:5] == ["tt", "tt", 27, 5.0, "0.30"] and rows[-1][4] == "2.20"
    assert [float(value) for value in rows[1][5:]] == [2e-6, 2.2e-4, 1e-6, 2.5e-7, 4.3e-13, 6.9e-14, 2.9e-13]


def test_stage_rows_refuse_a_missing_or_zero_point():
    case = characterise.CASES[0]
    with pytest.raises(RuntimeError, match="1.00"):
        characterise.stage_rows(case, stage_output(skip="1.00"))
    with pytest.raises(RuntimeError, match="not positive"):
        characterise.stage_rows(case, stage_output(zero="1.50"))


def test_stage_devices_are_those_of_the_schematic():
    netlist = {line.split()[0]: line for line in (ROOT / "xschem" / "ldo.spice").read_text().splitlines()
               if line.startswith("X")}
    assert netlist["XLA"].split()[1:5] == ["ea", "db", "GND", "GND"]
    assert netlist["XLA"].endswith(characterise.LOAD) and netlist["XLB"].endswith(characterise.LOAD)
    assert netlist["XD"].split()[1:3] == ["gate", "ea"] and netlist["XD"].endswith(characterise.DRIVER)
    assert netlist["XDIO"].endswith(characterise.DIODE)
    # fb on GA, whose drain DA is the output ea
    assert netlist["Xea"].split()[1:] == ["fb", "VREF", "ea", "db", "tail", "VIN", "pair_p320"]
    assert characterise.PAIR_HALF == "sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 mult=32 m=32"


def test_stage_deck_drives_one_terminal_of_each_copy():
    deck = characterise.stage_deck("LIB", characterise.CASES[0])
    driven = sorted(line.split()[0] for line in deck.splitlines() if line.endswith("ac 1"))
    assert driven == ["Vc3", "Vd2", "Vg1", "Vn"]
    assert deck.count(characterise.PAIR_HALF) == 3


def test_characterise_without_the_kit_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "wadrel.sizing", "characterise"], cwd=ROOT, capture_output=True,
                            text=True, env={"PDK_ROOT": str(tmp_path / "nokit"), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "nokit" in result.stderr


def test_gate_rows_from_a_sweep():
    # Pass unit 1 uA at 1 V with s = 0.1 V, diode unit half of it, XRB 5 uS from VIN, in steps of 1 mV
    case = characterise.DROOP_CASES[0]
    vsg = [step / 1000 for step in range(0, 2001)]
    unit = [1e-6 * math.exp((v - 1) / 0.1) for v in vsg]
    rows = characterise.gate_rows(case, 5.0, (vsg, [unit, [current / 2 for current in unit], [5e-6 * v for v in vsg]]))
    row = {float(row[4]): row for row in rows}[1e-5]
    assert row[:4] == ["tt", "tt", 27, 5.0]
    assert float(row[5]) == pytest.approx(1 + 0.1 * math.log(10), abs=2e-6)
    assert float(row[6]) == pytest.approx(0.5e-5, rel=1e-4)
    assert float(row[7]) == pytest.approx(0.5e-5 / 0.1, rel=1e-4)
    assert float(row[8]) == pytest.approx(5e-6 * (1 + 0.1 * math.log(10)), rel=1e-5)
    assert float(row[9]) == pytest.approx(5e-6, rel=1e-5)


def test_gate_rows_refuse_a_standing_current_that_falls():
    case = characterise.DROOP_CASES[0]
    vsg = [step / 100 for step in range(0, 200)]
    unit = [1e-6 * math.exp((v - 1) / 0.1) for v in vsg]
    standing = [5e-6 * v for v in vsg]
    standing[150] = standing[148]
    with pytest.raises(RuntimeError, match="standing PMOS does not rise"):
        characterise.gate_rows(case, 5.0, (vsg, [unit, unit, standing]))


def string_output(skip=None):
    lines = [f"base {width:.2f} {1800 / width:.6g}" for width in characterise.BASE_WIDTHS]
    lines += [f"trim {code} {50 + 150 * code:g}" for code in characterise.CODES]
    return "\n".join(line for line in lines if not line.startswith(skip or "none")) + "\n"


def test_string_rows_from_the_echoed_lines():
    rows = characterise.string_rows("sf", string_output())
    assert len(rows) == len(characterise.BASE_WIDTHS) + 8 == 123
    assert rows[0] == ["base", "sf", 27, "0.60", "", "3000"]
    assert rows[-1] == ["trim", "sf", 27, "", "7", "1100"]


@pytest.mark.parametrize("skip", ["base 3.40", "trim 0"])
def test_string_rows_refuse_a_missing_line(skip):
    with pytest.raises(RuntimeError, match=skip):
        characterise.string_rows("sf", string_output(skip))


def test_string_rows_refuse_a_resistance_that_is_not_positive():
    with pytest.raises(RuntimeError, match="not positive"):
        characterise.string_rows("tt", string_output().replace("trim 2 350", "trim 2 -350"))


def test_gate_and_string_devices_are_those_of_the_schematic():
    netlist = {line.split()[0]: line.split() for line in (ROOT / "xschem" / "ldo.spice").read_text().splitlines()
               if line.startswith("X")}

    # XRB: drain on the gate node, gate at GND, source and body at VIN
    assert netlist["XRB"][1:5] == ["gate", "GND", "VIN", "VIN"]
    assert " ".join(netlist["XRB"][5:]) == characterise.STANDING

    # R_low: one rlow_triode, whose devices are read on the regulator's nets
    assert netlist["Xrlow"][-1] == "rlow_triode"
    text = rstring.triode_spice(rstring.parse_trim(dict(CELLS["rlow_triode"][1])))
    ports = next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt"))
    nets = dict(zip(ports, netlist["Xrlow"][1:-1]))
    assert len(nets) == len(ports) == len(netlist["Xrlow"]) - 2
    assert (nets["TOP"], nets["G"], nets["BOT"], nets["GND"]) == ("REFGND", "VOUT", "GND", "GND")
    cell = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            sizes = dict(word.split("=") for word in words[6:])
            # the cell gives the finger count as mult as well as m
            assert sizes.pop("mult") == sizes["m"]
            cell[words[0]] = [nets.get(net, net) for net in words[1:5]] + [words[5]] + \
                [f"{key}={value}" for key, value in sizes.items()]
    assert cell["XR0"][:4] == ["REFGND", "VOUT", "N1", "GND"]
    assert cell["XR0"][4:] == ["sky130_fd_pr__nfet_g5v0d10v5", f"w={design.BASE_DRAWN:g}",
                               f"l={characterise.BASE_LENGTH:g}", "m=1"]
    nodes = ["N1", "N2", "N3", "GND"]
    for bit in range(3):
        segment, switch = cell[f"XR{bit + 1}"], cell[f"XS{bit + 1}"]
        assert segment[:4] == [nodes[bit], "VOUT", nodes[bit + 1], "GND"]
        assert switch[:4] == [nodes[bit], f"t{bit}n", nodes[bit + 1], "GND"]
        assert " ".join(segment[4:]) == characterise.SEGMENTS[bit]
        assert " ".join(switch[4:]) == characterise.SWITCHES[bit]
    assert len(cell) == 7


def test_gate_deck_holds_the_three_devices_on_the_node():
    deck = characterise.gate_deck("LIB", "sf").splitlines()
    assert f"Xrb g 0 sr vin {characterise.STANDING}" in deck
    assert f"Xdio g g sd vin {characterise.DIODE}" in deck
    assert f"Xp dp g vin vin {characterise.UNIT}" in deck
    assert sum(line.startswith("dc Vsg") for line in deck) == 2 * len(characterise.GATE_VINS)


def test_string_deck_opens_the_switches_of_the_set_bits():
    deck = characterise.string_deck("LIB", "tt").splitlines()
    switches = {line.split()[0]: line.split()[2] for line in deck if line.startswith("Xs5_")}
    assert switches == {"Xs5_0": "0", "Xs5_1": "vin", "Xs5_2": "0"}
