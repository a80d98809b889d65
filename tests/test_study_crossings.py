"""The crossing study's configurations, parsing of signoff sim's output and tables, without a simulator."""

import tomllib

import pytest

from wadrel.study import crossings
from wadrel.study.crossings import Crossing, Margin, StudyError

LIMITS = """
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[spec]]
name = "load_reg"
figure = "regulation.load_reg_pct"
max = 0.2
unit = "%"
at = {vdd = [4.5, 5.5]}

[[spec]]
name = "load_reg_mismatch"
figure = "regulation.load_reg_pct"
max = 0.2
unit = "%"
samples = 20
at = {vdd = [4.5, 5.5]}

[[spec]]
name = "trim_lsb"
figure = "trim.lsb_mv"
min = 0.66
max = 6.6
unit = "mV"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = {vdd = [4.5, 5.5], iload = [0.0, 1e-4, 1e-3, 2e-2], cload = [1e-6, 1e-5], esr = [0.005, 0.5]}

[[spec]]
name = "gain_margin"
figure = "loop.gm_db"
min = 10
unit = "dB"
stretch = true
at = {vdd = [4.5, 5.5], iload = [0.0, 1e-4, 1e-3, 2e-2], cload = [1e-6, 1e-5], esr = [0.005, 0.5]}

[[spec]]
name = "area"
figure = "ldo.area_um2"
max = 60000
unit = "um2"
"""

LDO = """include = "signoff/ldo.limits.toml"

[library]
cells = ["ldo"]
layout = ""
schematic = ["build/xschem/ldo.spice"]

[[bench]]
name = "regulation"
deck = "build/benches/regulation.sp"

[[bench]]
name = "trim"
deck = "build/benches/trim.sp"

[[bench]]
name = "loop"
command = "python3 -m wadrel.loop"
cell = "ldo"

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 4.5
temp = 125

[[spec]]
name = "load_reg_sf_hot"
figure = "regulation.load_reg_pct"
max = 0.2
unit = "%"
at = {vdd = [4.5, 5.5]}
corners = ["sf_hot"]
reason = "a project corner"

[[spec]]
name = "trim_code_top"
figure = "trim.top_code"
max = 7
"""

PRIMITIVE_LIMITS = """
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27
"""

PRIMITIVES = """include = "signoff/primitives.limits.toml"

[library]
cells = ["pair_p320"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

[[cell]]
name = "pair_p320"
parasitics = "rc"

[[bench]]
name = "pair_offset"
deck = "benches/pair_offset.sp"

[[spec]]
name = "pair_offset"
figure = "pair_offset.offset_mv"
max = 3
statistic = "3sigma"
samples = 20
unit = "mV"
cell = "pair_p320"
"""

SKEW = Crossing("sf_hot", "sf", 125, "typical", "typical")
FAST = Crossing("fast_cold", "ff", -40, "low", "low", (4.5,), whole=False)
MIXED = Crossing("tt_mixed", "tt", 27, "high", "low", (5.5,))


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    for name, text in (("ldo.limits.toml", LIMITS), ("ldo.toml", LDO), ("primitives.limits.toml", PRIMITIVE_LIMITS),
                       ("primitives.toml", PRIMITIVES)):
        (tmp_path / "signoff" / name).write_text(text)
    return tmp_path


def configs_of(root, chosen=(SKEW, FAST)):
    return {kind: crossings.crossing_config(kind, root=root, crossings=chosen) for kind in crossings.CONFIGS}


def plan_of(configs, chosen=(SKEW, FAST)):
    return crossings.plan(configs, chosen)


def sim_named(sims, name):
    return next(sim for sim in sims if sim.name == name)


# Output of one run, in the form signoff sim prints it

DC = """regulation sf_hot_4v5 vdd=4.5: load_reg_pct=0.09611, trim_code=5
regulation sf_hot_4v5 vdd=5.5: load_reg_pct=0.022704, trim_code=5
trim sf_hot_4v5: lsb_mv=1.4849, top_code=7
row load_reg, met on the schematic: 0.09610983 % (at most 0.2) at sf_hot_4v5 vdd=4.5; 2 values from 0.022704 to 0.09611
row trim_lsb, met on the schematic: 1.484855 mV (at least 0.66, at most 6.6) at sf_hot_4v5
row trim_code_top, met on the schematic: 7 (at most 7) at sf_hot_4v5
Not a sign-off. Schematic of ldo; runs in build/study/crossings/sf_hot_4v5_ldo/spec
"""

LOOP_LINE = ("loop sf_hot_4v5 cload=1e-06 esr=0.005 iload={load} vdd={vdd}: pm_deg={pm}, gm_db=25.6, "
             "pm_code=7, settle_ivin_shift_code7_ua=1711.2")

PAIR = """pair_offset sf_hot_4v5 mismatch: vcross=1.9987..2.0024(sigma 0.000873), offset_mv=-1.321..2.38(sigma 0.873)
row pair_offset, met: 2.798587 mV (at most 3) at sf_hot_4v5, 3sigma of 20 samples; 2 values from -2.4491 to 2.7986
Not a sign-off. Extracted netlists; runs in build/study/crossings/sf_hot_4v5_primitives/spec
"""


def loop_text(worst=83.6, verdict="met"):
    lines = [LOOP_LINE.format(load=load, vdd=vdd, pm=worst if (load, vdd) == ("0.02", "5.5") else 85.0)
             for load in ("0.0", "0.0001", "0.001", "0.02") for vdd in ("4.5", "5.5")]
    lines += [f"row phase_margin, {verdict} on the schematic: {worst} deg (at least 45) at sf_hot_4v5 cload=1e-06 "
              f"esr=0.005 iload=0.02 vdd=5.5; 8 values from {worst} to 85",
              "row gain_margin, met on the schematic: 25.6 dB (at least 10) at sf_hot_4v5 cload=1e-06 esr=0.005 "
              "iload=0.02 vdd=5.5; 8 values from 25.6 to 25.6",
              "Not a sign-off. Schematic of ldo; runs in build/study/crossings/sf_hot_4v5_loop/spec"]
    return "\n".join(lines) + "\n"


# Configurations

def test_config_keeps_the_project_entries_and_adds_the_crossings(project):
    config = crossings.crossing_config("ldo", root=project, crossings=(SKEW, MIXED))
    data = tomllib.loads(crossings.toml_text(config.data))

    assert data["include"] == "signoff/ldo.limits.toml"
    assert [bench["name"] for bench in data["bench"]] == ["regulation", "trim", "loop"]
    assert [row["name"] for row in data["spec"]] == ["trim_code_top"]
    assert [corner["name"] for corner in data["corner"]] == ["sf_hot_4v5", "sf_hot_5v5", "tt_mixed_5v5"]
    assert "res" not in data["corner"][0] and "cap" not in data["corner"][0]
    assert (data["corner"][2]["res"], data["corner"][2]["cap"]) == ("high", "low")
    assert data == config.data


def test_config_rows_come_from_both_files_and_skip_benches_it_lacks(project):
    config = crossings.crossing_config("ldo", root=project, crossings=(SKEW,))
    names = [row.name for row in config.rows]
    assert names == ["trim_code_top", "load_reg", "load_reg_mismatch", "trim_lsb", "phase_margin", "gain_margin"]
    assert "load_reg_sf_hot" not in names and "area" not in names


def test_crossings_are_described_with_their_passives():
    assert crossings.describe_crossing(MIXED) == "tt, 27 C, resistors high, capacitors low"
    assert crossings.describe_crossing(FAST) == "ff, -40 C, passives low"


def test_a_crossing_named_like_a_corner_of_the_limits_fails(project):
    clash = Crossing("tt", "tt", 27, "typical", "typical")
    (project / "signoff" / "ldo.limits.toml").write_text(LIMITS.replace('name = "tt"', 'name = "tt_4v5"'))
    with pytest.raises(StudyError, match="tt_4v5"):
        crossings.crossing_config("ldo", root=project, crossings=(clash,))


def test_a_row_without_a_limit_fails(project):
    (project / "signoff" / "ldo.limits.toml").write_text(LIMITS.replace("max = 60000\n", ""))
    with pytest.raises(StudyError, match="area has no limit"):
        crossings.crossing_config("ldo", root=project, crossings=(SKEW,))


def test_a_missing_configuration_fails(project):
    (project / "signoff" / "primitives.toml").unlink()
    with pytest.raises(StudyError, match="primitives.toml"):
        crossings.crossing_config("primitives", root=project, crossings=(SKEW,))


# Plan

def test_plan_runs_vin_free_benches_once_and_the_rest_at_each_vin(project):
    sims = plan_of(configs_of(project))
    assert [sim.name for sim in sims] == ["sf_hot_4v5_ldo", "sf_hot_4v5_loop", "sf_hot_4v5_primitives",
                                          "sf_hot_5v5_ldo", "sf_hot_5v5_primitives",
                                          "fast_cold_4v5_ldo", "fast_cold_4v5_primitives"]
    assert sim_named(sims, "sf_hot_4v5_ldo").benches == ("regulation", "trim")
    assert sim_named(sims, "sf_hot_5v5_ldo").benches == ("trim",)
    assert sim_named(sims, "fast_cold_4v5_ldo").benches == ("trim",)


def test_loop_command_sweeps_its_worst_load_by_commas(project):
    loop = sim_named(plan_of(configs_of(project)), "sf_hot_4v5_loop")
    words = loop.command("build/study/crossings/crossings_ldo.toml", "build/study/crossings/sf_hot_4v5_loop")
    assert words[:6] == ["taskset", "-c", crossings.CORES, "signoff", "sim", "build/study/crossings/crossings_ldo.toml"]
    assert ["--samples", "0"] == words[words.index("--samples"):words.index("--samples") + 2]
    assert "iload=0,0.0001,0.001,0.02" in words and "vdd=4.5,5.5" in words and "--schematic" in words
    assert len(loop.lines(configs_of(project)["ldo"])) == 8


def test_primitives_keep_their_samples(project):
    sim = sim_named(plan_of(configs_of(project)), "sf_hot_4v5_primitives")
    assert "--samples" not in sim.command("c.toml", "out") and "--schematic" not in sim.command("c.toml", "out")
    assert sim.lines(configs_of(project)["primitives"]) == {("pair_offset", (), True)}


def test_loop_load_outside_its_rows_fails(project):
    with pytest.raises(StudyError, match="iload"):
        crossings.plan(configs_of(project), (SKEW,), dict(crossings.LOOP_AT, iload=(0.0, 5e-3)))


# Parsing

@pytest.fixture
def dc(project):
    configs = configs_of(project)
    return sim_named(plan_of(configs), "sf_hot_4v5_ldo"), configs["ldo"]


def test_dc_output_is_read(dc):
    sim, config = dc
    output = crossings.parse(DC, 0, sim, config)
    assert output.figures["regulation", (("vdd", 4.5),), False]["load_reg_pct"] == 0.09611
    assert output.figures["trim", (), False]["lsb_mv"] == 1.4849
    assert output.verdicts["load_reg"].at == (("vdd", 4.5),)
    assert output.verdicts["trim_lsb"].figure == 1.484855 and output.verdicts["trim_lsb"].text == "1.484855"
    assert all(verdict.met for verdict in output.verdicts.values())


def test_mismatch_output_is_read(project):
    configs = configs_of(project)
    sim = sim_named(plan_of(configs), "sf_hot_4v5_primitives")
    output = crossings.parse(PAIR, 0, sim, configs["primitives"])
    spread = output.figures["pair_offset", (), True]["offset_mv"]
    assert (spread.low, spread.high, spread.sigma) == (-1.321, 2.38, 0.873)
    assert output.verdicts["pair_offset"].statistic == "3sigma of 20 samples"


def test_loop_output_is_read(project):
    configs = configs_of(project)
    sim = sim_named(plan_of(configs), "sf_hot_4v5_loop")
    output = crossings.parse(loop_text(), 0, sim, configs["ldo"])
    assert len(output.figures) == 8
    assert dict(output.verdicts["phase_margin"].at)["iload"] == 0.02


@pytest.mark.parametrize("garbled", [
    ("trim sf_hot_4v5: lsb_mv=1.4849, top_code=7", "trim sf_hot_4v5: lsb_mv=1.48x9, top_code=7"),
    ("trim sf_hot_4v5: lsb_mv=1.4849, top_code=7", "trim sf_hot_4v5: lsb_mv=nan, top_code=7"),
    ("trim sf_hot_4v5: lsb_mv=1.4849, top_code=7",
     "trim sf_hot_4v5: ngspice: vector lsb_mv is not available or has zero length.; see run.log"),
    ("row trim_lsb, met on the schematic: 1.484855 mV (at least 0.66, at most 6.6) at sf_hot_4v5",
     "row trim_lsb, not measured: the bench crashed"),
    ("row trim_lsb, met on the schematic: 1.484855 mV", "row trim_lsb, met on the schematic: 1.484855 uV"),
    ("row trim_lsb, met on the schematic: 1.484855 mV", "row trim_lsb, met on the schematic: 1.48a855 mV"),
    ("Not a sign-off.", "Traceback (most recent call last):\nNot a sign-off."),
    ("trim sf_hot_4v5:", "trim tt:"),
])
def test_a_garbled_line_fails(dc, garbled):
    sim, config = dc
    good, bad = garbled
    assert good in DC
    with pytest.raises(StudyError):
        crossings.parse(DC.replace(good, bad, 1), 0, sim, config)


def test_a_missing_figure_fails(dc):
    sim, config = dc
    with pytest.raises(StudyError, match="printed no lsb_mv"):
        crossings.parse(DC.replace("lsb_mv=1.4849, ", ""), 0, sim, config)


def test_a_missing_combination_fails(dc):
    sim, config = dc
    text = "".join(line + "\n" for line in DC.splitlines() if "vdd=5.5:" not in line)
    with pytest.raises(StudyError, match="regulation vdd=5.5"):
        crossings.parse(text, 0, sim, config)


def test_a_missing_loop_combination_fails(project):
    configs = configs_of(project)
    sim = sim_named(plan_of(configs), "sf_hot_4v5_loop")
    text = "".join(line + "\n" for line in loop_text().splitlines() if "iload=0.001 vdd=4.5:" not in line)
    with pytest.raises(StudyError, match="iload=0.001"):
        crossings.parse(text, 0, sim, configs["ldo"])


def test_a_missing_verdict_fails(dc):
    sim, config = dc
    text = "".join(line + "\n" for line in DC.splitlines() if not line.startswith("row trim_code_top"))
    with pytest.raises(StudyError, match="no verdict on the rows trim_code_top"):
        crossings.parse(text, 0, sim, config)


def test_repeated_and_unasked_lines_fail(dc):
    sim, config = dc
    repeated = DC.replace("trim sf_hot_4v5:", "trim sf_hot_4v5: lsb_mv=1.5, top_code=7\ntrim sf_hot_4v5:", 1)
    with pytest.raises(StudyError, match="twice"):
        crossings.parse(repeated, 0, sim, config)
    with pytest.raises(StudyError, match="no row asks for"):
        crossings.parse(DC.replace("vdd=5.5:", "vdd=5.0:", 1), 0, sim, config)
    verdict = "row trim_lsb, met on the schematic: 1.484855 mV (at least 0.66, at most 6.6) at sf_hot_4v5\n"
    with pytest.raises(StudyError, match="judged twice"):
        crossings.parse(verdict + DC, 0, sim, config)
    with pytest.raises(StudyError, match="does not judge"):
        crossings.parse(verdict.replace("trim_lsb", "load_bow") + DC, 0, sim, config)


UNMEASURED = ("row trim_lsb, not measured: 1 of 1 runs gave no value: at sf_hot_4v5, no line 'lsb_mv = number' was "
              "printed (only: top_code); see build/study/crossings/sf_hot_4v5_ldo/spec/trim/sf_hot_4v5/run.log")


def test_a_row_that_signoff_could_not_measure_is_not_met(dc):
    sim, config = dc
    text = DC.replace("lsb_mv=1.4849, ", "").replace(
        "row trim_lsb, met on the schematic: 1.484855 mV (at least 0.66, at most 6.6) at sf_hot_4v5", UNMEASURED)
    verdict = crossings.parse(text, 1, sim, config).verdicts["trim_lsb"]
    assert not verdict.met and not verdict.measured and verdict.figure is None
    assert verdict.reason == "no line 'lsb_mv = number' was printed (only: top_code)"
    assert verdict.printed == (("top_code", 7.0),)


def test_a_run_that_printed_an_error_stands_only_under_rows_not_measured(dc):
    sim, config = dc
    error = "trim sf_hot_4v5: ngspice: timestep too small; see run.log"
    text = DC.replace("trim sf_hot_4v5: lsb_mv=1.4849, top_code=7", error)
    with pytest.raises(StudyError, match="not a list of figures"):
        crossings.parse(text.replace(
            "row trim_lsb, met on the schematic: 1.484855 mV (at least 0.66, at most 6.6) at sf_hot_4v5", UNMEASURED),
            1, sim, config)
    unmeasured = text.replace(
        "row trim_lsb, met on the schematic: 1.484855 mV (at least 0.66, at most 6.6) at sf_hot_4v5", UNMEASURED)
    unmeasured = unmeasured.replace("row trim_code_top, met on the schematic: 7 (at most 7) at sf_hot_4v5",
                                    UNMEASURED.replace("trim_lsb", "trim_code_top"))
    output = crossings.parse(unmeasured, 1, sim, config)
    assert not output.verdicts["trim_lsb"].measured and not output.verdicts["trim_code_top"].measured


def test_a_row_not_measured_where_nothing_ran_fails(dc):
    sim, config = dc
    text = DC.replace("lsb_mv=1.4849, ", "").replace(
        "row trim_lsb, met on the schematic: 1.484855 mV (at least 0.66, at most 6.6) at sf_hot_4v5",
        UNMEASURED.replace("at sf_hot_4v5,", "at sf_hot_4v5 vdd=4.5,"))
    with pytest.raises(StudyError, match="printed nothing"):
        crossings.parse(text, 1, sim, config)


@pytest.mark.parametrize("code", [2, -9, 137])
def test_a_crash_fails(dc, code):
    sim, config = dc
    with pytest.raises(StudyError, match=f"code {code}"):
        crossings.parse(DC, code, sim, config)


def test_an_output_cut_short_fails(dc):
    sim, config = dc
    with pytest.raises(StudyError, match="does not end"):
        crossings.parse(DC.rsplit("Not a sign-off", 1)[0], 0, sim, config)
    with pytest.raises(StudyError, match="does not end"):
        crossings.parse("", 0, sim, config)


def test_exit_code_one_with_every_row_met_fails(dc):
    sim, config = dc
    with pytest.raises(StudyError, match="every row was met"):
        crossings.parse(DC, 1, sim, config)


# Tables

def results_of(project, texts, chosen=(SKEW,)):
    """Results as the study returns them, from one output text per run name."""
    configs = configs_of(project, chosen)
    outputs, times, commands = {}, {}, {}
    for sim in crossings.plan(configs, chosen):
        text, code = texts[sim.name]
        outputs[sim] = crossings.parse(text, code, sim, configs[sim.kind])
        times[sim] = 10.0
        commands[sim] = sim.command("build/study/crossings/crossings.toml", f"build/study/crossings/{sim.name}")
    return configs, crossings.Results(outputs, times, commands, 42.0, "abc1234")


def skew_texts(dc=DC, loop=None, low_lsb="1.626781"):
    high = ("trim sf_hot_5v5: lsb_mv=1.6268, top_code=7\n"
            f"row trim_lsb, met on the schematic: {low_lsb} mV (at least 0.66, at most 6.6) at sf_hot_5v5\n"
            "row trim_code_top, met on the schematic: 7 (at most 7) at sf_hot_5v5\n"
            "Not a sign-off. Schematic of ldo; runs in build/study/crossings/sf_hot_5v5_ldo/spec\n")
    return {"sf_hot_4v5_ldo": (dc, 0), "sf_hot_4v5_loop": loop or (loop_text(), 0),
            "sf_hot_4v5_primitives": (PAIR, 0), "sf_hot_5v5_ldo": (high, 0),
            "sf_hot_5v5_primitives": (PAIR.replace("sf_hot_4v5", "sf_hot_5v5"), 0)}


def test_a_missed_row_is_reported_as_missed_and_listed(project):
    missed = DC.replace("row load_reg, met on the schematic: 0.09610983 %", "row load_reg, missed on the schematic: 0.2001 %")
    configs, results = results_of(project, skew_texts(missed, (loop_text(44.9, "missed"), 1)))
    items = crossings.judged(configs, results, (SKEW,))
    assert [(item.row.name, item.sim.corner, item.verdict.text) for item in crossings.misses(items)] == [
        ("load_reg", "sf_hot_4v5", "0.2001"), ("phase_margin", "sf_hot_4v5", "44.9")]

    found = crossings.blocks(configs, results, (SKEW,))
    assert "   * - load_reg\n     - at most 0.2 %\n     - sf_hot\n     - VIN 4.5 V\n     - 0.2001 %\n     - missed" \
        in found["crossings_rows"]
    misses = found["crossings_misses"]
    assert "   * - load_reg\n     - sf_hot\n     - sf, 125 C, passives typical\n     - VIN 4.5 V\n     - 0.2001 %\n" \
           "     - at most 0.2 %\n     - listed" in misses
    assert "   * - phase_margin\n     - sf_hot\n     - sf, 125 C, passives typical\n     - VIN 5.5 V, 20 mA\n" \
           "     - 44.9 deg\n     - at least 45 deg\n     - listed" in misses
    assert "2 missed" in found["crossings_runs"]


def test_a_stretch_miss_is_listed_as_a_stretch_row(project):
    stretch = loop_text().replace("row gain_margin, met", "row gain_margin, missed")
    configs, results = results_of(project, skew_texts(loop=(stretch, 1)))
    found = crossings.blocks(configs, results, (SKEW,))
    assert "     - missed (stretch)" in found["crossings_rows"]
    assert "     - listed, stretch row" in found["crossings_misses"]


def test_every_met_run_says_nothing_was_missed(project):
    configs, results = results_of(project, skew_texts())
    found = crossings.blocks(configs, results, (SKEW,))
    assert found["crossings_misses"].startswith("No row was missed at any crossing")
    assert set(found) == set(crossings.BLOCKS)
    assert "abc1234" in found["crossings_runs"]


def test_an_unmeasured_lsb_is_listed_and_left_out_of_the_least(project):
    dc = DC.replace("lsb_mv=1.4849, ", "").replace(
        "row trim_lsb, met on the schematic: 1.484855 mV (at least 0.66, at most 6.6) at sf_hot_4v5", UNMEASURED)
    configs, results = results_of(project, skew_texts(dc=(dc)) | {"sf_hot_4v5_ldo": (dc, 1)})
    items = crossings.judged(configs, results, (SKEW,))
    assert [item.row.name for item in crossings.unmeasured(items)] == ["trim_lsb"]
    found = crossings.blocks(configs, results, (SKEW,))
    assert "     - none: no line 'lsb_mv = number' was printed (only: top_code), top_code = 7\n     - 0.66 to 6.6 mV\n" \
           "     - listed" in found["crossings_misses"]
    assert "     - not measured" in found["crossings_rows"]
    trim = found["crossings_trim"]
    assert trim.startswith("The least margin is 0.9668 mV")
    assert "It was not measured at sf_hot, VIN 4.5 V." in trim
    assert "     - 4.5\n     - not measured\n     - not measured\n     - not measured" in trim
    assert "0 missed, 1 not measured" in found["crossings_runs"]


def test_trim_margins_at_each_vin(project):
    configs, results = results_of(project, skew_texts())
    items = crossings.judged(configs, results, (SKEW,))
    found = crossings.margins(items, crossings.floor_of(configs))
    assert [(item.corner, item.lsb_mv) for item in found] == [("sf_hot_4v5", 1.484855), ("sf_hot_5v5", 1.626781)]
    assert found[0].margin_mv == pytest.approx(1.484855 - 0.66)
    assert found[0].margin_pct == pytest.approx(100 * (1.484855 - 0.66) / 0.66)


def test_an_lsb_just_below_the_floor_is_counted(project):
    configs, results = results_of(project, skew_texts(low_lsb="0.6599"))
    block = crossings.blocks(configs, results, (SKEW,))["crossings_trim"]
    assert block.startswith("The least margin is -0.0001 mV (-0.0 % of the floor) at sf_hot, VIN 5.5 V. "
                            "The LSB lies below the floor at 1 of 2 crossing corners.")


def test_an_lsb_just_above_the_floor_is_not(project):
    configs, results = results_of(project, skew_texts(low_lsb="0.6601"))
    block = crossings.blocks(configs, results, (SKEW,))["crossings_trim"]
    assert "stays above the floor at all 2 crossing corners where it was measured" in block


def margin(corner, lsb):
    return Margin("x", corner, 4.5, lsb, 0.66)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2), (1, 2, 0)])
def test_least_margin_in_any_order(order):
    items = [margin("a", 0.70), margin("b", 0.69), margin("c", 1.2)]
    assert crossings.least([items[index] for index in order]).corner == "b"


def test_least_of_equal_margins_is_the_first_and_of_none_fails():
    assert crossings.least([margin("a", 0.7), margin("b", 0.7)]).corner == "a"
    assert crossings.least([margin("b", 0.7), margin("a", 0.7)]).corner == "b"
    with pytest.raises(StudyError):
        crossings.least([])


def test_floor_needs_one_row_with_a_minimum(project):
    configs = configs_of(project)
    assert crossings.floor_of(configs).minimum == 0.66
    with pytest.raises(StudyError, match="no single row"):
        crossings.floor_of(configs, "load_reg")


# The page

def test_doc_blocks_are_replaced_between_their_markers():
    text = "Intro\n\n.. begin generated crossings_rows\nold\n.. end generated crossings_rows\n\nAfter\n"
    updated = crossings.update_doc(text, {"crossings_rows": "new table"}, ".. note line")
    assert updated == ("Intro\n\n.. begin generated crossings_rows\n\n.. note line\n\nnew table\n\n"
                       ".. end generated crossings_rows\n\nAfter\n")
    with pytest.raises(StudyError, match="crossings_trim"):
        crossings.update_doc(text, {"crossings_trim": "x"}, ".. note line")


def test_toml_values():
    assert crossings.toml_value({"vdd": [4.5, 5.5], "name": 'a "b"'}) == '{vdd = [4.5, 5.5], name = "a \\"b\\""}'
    assert crossings.toml_value(True) == "true"
    with pytest.raises(StudyError):
        crossings.toml_value(float("nan"))
    with pytest.raises(StudyError):
        crossings.toml_value(None)
