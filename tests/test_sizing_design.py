import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from wadrel.sizing import characterise, design

ROOT = Path(__file__).resolve().parents[1]

# Each case of the made-up table is an exponential device, I = I0·exp((V_SG - V0)/s), so g_m = I/s and
# the table's interpolation is exact. Slopes differ by case, so a swapped case shows.
SLOPES = {"tt": 0.10, "slow_hot": 0.12, "fast_cold": 0.08, "slow_27": 0.11, "fast_27": 0.09, "dropout": 0.2}
SIGMA = {"tt": 2.0, "slow_hot": 2.5, "fast_cold": 1.5, "slow_27": 3.0, "fast_27": 3.5, "dropout": 1.0}
CONDITIONS = {"tt": (27, 5.0, 1.7), "slow_hot": (125, 4.5, 1.2), "fast_cold": (-40, 5.5, 2.2),
              "slow_27": (27, 5.0, 1.7), "fast_27": (27, 5.0, 1.7), "dropout": (125, 3.6, 0.3)}
PARTS = [("triode", "tt", 27, 1000), ("triode", "ss", 27, 1100), ("triode", "ss", 125, 1650),
         ("triode", "ff", 27, 950), ("triode", "ff", -40, 800),
         ("xhigh_po", "tt", 27, 3500), ("xhigh_po", "hh", 27, 4000), ("xhigh_po", "ll", 27, 3000)]

# Dropout carries 100 uA a unit at V_SG = 3.6 - 1.8 V
DROPOUT_AT = (1.8, 1e-4)
OTHERS_AT = (1.0, 1e-6)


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


def write_tables(folder, rows=None, parts=PARTS, pass_header=None):
    pass_path, parts_path = folder / "pass.csv", folder / "parts.csv"
    header = pass_header or ",".join(characterise.PASS_COLUMNS)
    lines = [header] + [",".join(map(str, row)) for row in (pass_rows() if rows is None else rows)]
    pass_path.write_text("# made up for the tests\n" + "\n".join(lines) + "\n")
    lines = [",".join(characterise.PARTS_COLUMNS)] + [",".join(map(str, row)) for row in parts]
    parts_path.write_text("\n".join(lines) + "\n")
    return pass_path, parts_path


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
    pass_path, parts_path = write_tables(tmp_path)
    result = run_design("--pass-table", str(pass_path), "--parts-table", str(parts_path))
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


# Bad input

def design_error(tmp_path, *args, **tables):
    pass_path, parts_path = write_tables(tmp_path, **tables)
    result = run_design("--pass-table", str(pass_path), "--parts-table", str(parts_path), *args)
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
    pass_path, parts_path = write_tables(tmp_path)
    result = run_design("--pass-table", str(pass_path), "--parts-table", str(parts_path),
                        "--margin", "0", "--sense-divide", "1")
    assert result.returncode == 0, result.stderr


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


# Committed tables

def test_committed_tables_say_how_they_were_made():
    for path in (characterise.PASS_TABLE, characterise.PARTS_TABLE):
        first = path.read_text().splitlines()[0]
        assert first.startswith("# generated by python3 -m wadrel.sizing characterise"), path


def test_design_runs_on_committed_tables():
    result = run_design()
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert all(math.isfinite(value) for value in figures.values())
    assert figures["gate_pole_load_ma"] == 20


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


def test_characterise_without_the_kit_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "wadrel.sizing", "characterise"], cwd=ROOT, capture_output=True,
                            text=True, env={"PDK_ROOT": str(tmp_path / "nokit"), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "nokit" in result.stderr
