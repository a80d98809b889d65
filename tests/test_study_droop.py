"""The droop study's arithmetic, parsing and netlist rewrites, without ngspice."""

import pytest

from wadrel import tc
from wadrel.study import droop
from wadrel.study.droop import StudyError

# A regulator in xschem's form: continuation lines and quoted expressions with spaces
LDO = """** sch_path: ldo.sch
.subckt ldo VIN GND VOUT VSNS VREF REFGND IBIAS TRIM0 TRIM1 TRIM2
*.PININFO VIN:B GND:B
XBP pb pb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XRF pm pmf GND sky130_fd_pr__res_xhigh_po_0p35 L=750 mult=1 m=1
XPC pb pb pc VIN sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=4 m=4
Xdiv VSNS fb GND GND divider_11
.ends
"""

DIVIDER = """* divider_11: made up for the test
.subckt divider_11 TOP TAP BOT GND
XR1 BOT TAP GND sky130_fd_pr__res_xhigh_po_1p41 l=26.27
XR2 TAP TOP GND
+ sky130_fd_pr__res_xhigh_po_1p41 l=26.27
XD1 GND GND GND sky130_fd_pr__res_xhigh_po_1p41 l=26.27
.ends divider_11
"""

UNIT = droop.Form("sky130_fd_pr__res_xhigh_po_1p41", 26.27)
FILTER = droop.Form("sky130_fd_pr__res_xhigh_po_0p35", 750.0)


# Droop, lift, residual and bow

def test_droop_lift_and_residual():
    without = [3.300, 3.297, 3.290]
    with_lift = [3.3001, 3.2995, 3.2980]
    assert droop.droops(without) == pytest.approx([0, 0.003, 0.010])
    assert droop.lifts(with_lift, without) == pytest.approx([0.0001, 0.0025, 0.0080])
    assert droop.droops(with_lift) == pytest.approx([0, 0.0006, 0.0021])


def test_lift_of_unequal_sweeps_fails():
    with pytest.raises(StudyError, match="different loads"):
        droop.lifts([3.3, 3.2], [3.3])


@pytest.mark.parametrize("vout", [[3.301, 3.2977, 3.2994], [3.2994, 3.2977, 3.301], [3.2977, 3.301, 3.2994]])
def test_bow_takes_peak_to_peak_in_any_order(vout):
    assert droop.bow_pct(vout) == pytest.approx(0.0033 / 3.3 * 100)


def test_bow_of_nothing_fails():
    with pytest.raises(StudyError):
        droop.bow_pct([])


def test_ratio_and_zero_reference():
    assert droop.ratio(0.018, 0.012, "droop") == pytest.approx(1.5)
    assert droop.ratio(0.012, 0.018, "droop") == pytest.approx(2 / 3)
    with pytest.raises(StudyError, match="droop"):
        droop.ratio(0.012, 0.0, "droop")


# Interpolation on the ramp

def test_interpolate_inside_at_and_past_the_ends():
    loads, vout = [0.0, 0.001, 0.003], [3.30, 3.29, 3.25]
    assert droop.interpolate(loads, vout, 0.002) == pytest.approx(3.27)
    assert droop.interpolate(loads, vout, 0.003) == 3.25
    assert droop.interpolate(loads, vout, 0.0) == 3.30
    with pytest.raises(StudyError, match="outside"):
        droop.interpolate(loads, vout, 0.003 + 1e-12)
    with pytest.raises(StudyError, match="outside"):
        droop.interpolate(loads, vout, -1e-12)


# P(I) on V_SG = 1 + 10 I + 500 I², whose central difference is exact: P(I) = (10 + 500 * 0.02) / (10 + 1000 I)
@pytest.mark.parametrize("milliamps, expected", [(5, 20 / 15), (10, 1.0), (20, 20 / 30)])
def test_sensitivity_of_a_quadratic(milliamps, expected):
    loads = [step * 1e-4 for step in range(211)]
    vsg = [1 + 10 * load + 500 * load * load for load in loads]
    assert droop.sensitivity(loads, vsg, milliamps / 1000) == pytest.approx(expected, rel=1e-4)


def test_sensitivity_of_a_line_is_one():
    loads = [step * 1e-3 for step in range(22)]
    vsg = [0.9 + 25 * load for load in loads]
    assert droop.sensitivity(loads, vsg, 0.005) == pytest.approx(1.0)


def test_sensitivity_needs_a_rising_vsg_and_points_past_20_ma():
    loads = [step * 1e-3 for step in range(22)]
    with pytest.raises(StudyError, match="does not rise"):
        droop.sensitivity(loads, [1.2] * 22, 0.01)
    with pytest.raises(StudyError, match="outside"):
        droop.sensitivity(loads[:21], [1 + load for load in loads[:21]], 0.02)


# ngspice output

def test_figures_parse():
    output = "Doing analysis at TEMP = 27.000000\nvout_min_v = 3.3015e+00\n  trim_code = 2.0000000000e+00\n"
    assert droop.figures(output, ["vout_min_v", "trim_code"], "regulation_tt_kit") == {"vout_min_v": 3.3015,
                                                                                         "trim_code": 2.0}


@pytest.mark.parametrize("output, message", [
    ("vout_min_v = 3.3\n", "regulation_tt_kit: ngspice printed no trim_code"),
    ("vout_min_v = 3.3.1\ntrim_code = 0\n", "regulation_tt_kit: vout_min_v = 3.3.1 is not a number"),
    ("vout_min_v = nan\ntrim_code = 0\n", "regulation_tt_kit: vout_min_v = nan is not a finite number"),
    ("vout_min_v = 3.3\nvout_min_v = 3.2\ntrim_code = 0\n", "printed twice"),
    ("", "printed no vout_min_v, trim_code"),
])
def test_missing_or_garbled_figures_fail(output, message):
    with pytest.raises(StudyError, match=message):
        droop.figures(output, ["vout_min_v", "trim_code"], "regulation_tt_kit")


@pytest.mark.parametrize("output, code", [
    ("Error on line 12 : unknown subckt\nvout_min_v = 3.3\n", 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-3\n", 0),
    ("run simulation(s) aborted\n", 0),
    ("vout_min_v = 3.3\n", 1),
])
def test_errors_and_exit_codes_void_a_run(output, code):
    with pytest.raises(StudyError, match="ramp_27c_on"):
        droop.verdict(output, code, "ramp_27c_on")


def test_clean_output_passes():
    droop.verdict("Note: Transient op finished successfully\nvout_min_v = 3.3\n", 0, "ramp_27c_on")


WAVE = """ time              v(vout)           v(refgnd)
 0.0000000000e+00  3.3052e+00  9.9e-05
 1.0000000000e-03  3.2990e+00  3.7e-08
 2.0000000000e-03  3.2975e+00  3.7e-08
"""


def test_waveform_parses():
    columns = droop.waveform(WAVE, ("v(vout)", "v(refgnd)"), "ramp_27c_off")
    assert columns["time"] == [0.0, 1e-3, 2e-3]
    assert columns["v(vout)"] == [3.3052, 3.2990, 3.2975]


@pytest.mark.parametrize("text, message", [
    (WAVE.replace("v(refgnd)", "v(gate)"), "header"),
    (WAVE.replace(" 3.7e-08\n 2.0", "\n 2.0"), "line 3"),
    (WAVE.replace("3.2975e+00", "3.2975e+0x"), "line 4"),
    (WAVE.replace("2.0000000000e-03", "0.5000000000e-03"), "backwards"),
    (WAVE.splitlines()[0] + "\n", "fewer than two"),
    ("", "header"),
])
def test_garbled_waveform_fails(text, message):
    with pytest.raises(StudyError, match=message):
        droop.waveform(text, ("v(vout)", "v(refgnd)"), "ramp_27c_off")


@pytest.mark.parametrize("value", [0.0, 7.0])
def test_trim_code_in_range(value):
    assert droop.trim_code(value, "regulation_tt_kit") == int(value)


@pytest.mark.parametrize("value", [-1.0, 8.0, 2.5])
def test_trim_code_out_of_range_fails(value):
    with pytest.raises(StudyError, match="regulation_tt_kit"):
        droop.trim_code(value, "regulation_tt_kit")


# The no-load hold before the ramp, and the trim steps

def hold(drift):
    """A ramp held at no load for 2 ms, with VOUT moving by drift over the hold's second half."""
    times = [0.0, 0.5e-3, 1e-3, 1.5e-3, 2e-3, 2.5e-3, 3e-3]
    vout = [3.3050, 3.3041, 3.3040, 3.3040 - drift / 2, 3.3040 - drift, 3.3035, 3.3030]
    return {"time": times, "v(vout)": vout, "v(refgnd)": [0.0, 0, 0, 0, 0, 1e-6, 2e-6]}


def test_settled_ramp_starts_at_the_end_of_the_hold():
    columns = droop.settled(hold(9.99e-6), "ramp_27c_on")
    assert columns["time"] == pytest.approx([0.0, 0.5e-3, 1e-3])
    assert columns["v(vout)"] == pytest.approx([3.3040 - 9.99e-6, 3.3035, 3.3030])
    assert columns["v(refgnd)"] == pytest.approx([0.0, 1e-6, 2e-6])


@pytest.mark.parametrize("drift", [10.01e-6, -10.01e-6])
def test_unsettled_hold_fails(drift):
    with pytest.raises(StudyError, match="ramp_27c_on: VOUT still moves"):
        droop.settled(hold(drift), "ramp_27c_on")


def test_held_step_droop():
    columns = {"time": [0.0, 1e-3, 3e-3, 4e-3, 5e-3], "v(vout)": [3.3052, 3.3000, 3.29996, 3.29995 + 9.99e-6, 3.29995]}
    assert droop.step_droop(columns, "step_27c_off") == pytest.approx(3.3052 - 3.29995)


def test_unsettled_step_fails():
    columns = {"time": [0.0, 1e-3, 4e-3, 5e-3], "v(vout)": [3.3052, 3.3000, 3.29995 + 10.01e-6, 3.29995]}
    with pytest.raises(StudyError, match="step_27c_off: VOUT still moves"):
        droop.step_droop(columns, "step_27c_off")


@pytest.mark.parametrize("held", [5.2818e-3 - 19.99e-6, 5.2818e-3 + 19.99e-6])
def test_ramp_and_held_step_agree(held):
    assert droop.static(5.2818e-3, held, "ramp_27c") == pytest.approx(5.2818e-3 - held)


@pytest.mark.parametrize("held", [5.2818e-3 - 20.01e-6, 5.2818e-3 + 20.01e-6])
def test_ramp_too_fast_fails(held):
    with pytest.raises(StudyError, match="ramp_27c: .* too fast"):
        droop.static(5.2818e-3, held, "ramp_27c")


def test_trim_steps():
    # droops of 1.2, 0.43, -0.34 and -1.84 mV at codes 0, 1, 2 and 4
    steps = droop.trim_steps({0: 1.2e-3, 1: 0.43e-3, 2: -0.34e-3, 4: -1.84e-3})
    assert steps["lsb_mv"] == pytest.approx(0.77)
    assert steps["bit1_weight"] == pytest.approx(1.54 / 0.77)
    assert steps["bit2_weight"] == pytest.approx(3.04 / 0.77)
    # a trim that raises the droop gives the same weights and a positive step
    steps = droop.trim_steps({0: -1.2e-3, 1: -0.43e-3, 2: 0.34e-3, 4: 1.84e-3})
    assert steps["lsb_mv"] == pytest.approx(0.77)
    assert steps["bit1_weight"] == pytest.approx(1.54 / 0.77)


def test_trim_without_a_step_fails():
    with pytest.raises(StudyError, match="no step"):
        droop.trim_steps({0: 1e-3, 1: 1e-3, 2: 0.5e-3, 4: 0.0})


# Limits of the checks

def test_quiet_refgnd_just_either_side():
    assert droop.quiet([0.0, -9.99e-6, 9.99e-6], "ramp_27c_off") == pytest.approx(9.99e-6)
    with pytest.raises(StudyError, match="ramp_27c_off"):
        droop.quiet([0.0, -10.01e-6], "ramp_27c_off")


EXPECTED = 0.78386


@pytest.mark.parametrize("plain_125", [EXPECTED * 0.9901 * 1e6, EXPECTED * 1.0099 * 1e6])
def test_plain_resistor_within_one_percent(plain_125):
    kit, plain, failures = droop.check_replacement(1e6, 1e6, 1e6, plain_125, EXPECTED)
    assert failures == []
    assert kit == 1.0


@pytest.mark.parametrize("plain_125", [EXPECTED * 0.9899 * 1e6, EXPECTED * 1.0101 * 1e6])
def test_plain_resistor_past_one_percent_fails(plain_125):
    _, _, failures = droop.check_replacement(1e6, 1e6, 1e6, plain_125, EXPECTED)
    assert len(failures) == 1 and "plain resistor" in failures[0]


@pytest.mark.parametrize("kit_125, flat", [(1.00099e6, True), (0.99901e6, True), (1.00101e6, False), (0.99899e6, False)])
def test_kit_element_flat_within_a_tenth_of_a_percent(kit_125, flat):
    _, _, failures = droop.check_replacement(1e6, kit_125, 1e6, EXPECTED * 1e6, EXPECTED)
    assert (failures == []) == flat


@pytest.mark.parametrize("plain_27, matched", [(1.000099e6, True), (0.999901e6, True), (1.000101e6, False), (0.999899e6, False)])
def test_plain_resistor_reads_the_kit_value_at_27c(plain_27, matched):
    _, _, failures = droop.check_replacement(1e6, 1e6, plain_27, plain_27 * EXPECTED, EXPECTED)
    assert (failures == []) == matched


def test_value_at_tnom():
    coefficients = tc.Coefficients(-2.47e-3, 2.7e-6, 25.0)
    nominal = droop.at_tnom(38852.0, coefficients)
    assert nominal == pytest.approx(38852.0 / (1 - 2 * 2.47e-3 + 4 * 2.7e-6))
    assert nominal * coefficients.ratio(125) / coefficients.ratio(25) == pytest.approx(38852.0 * coefficients.ratio(125))


# Netlist rewrites

def test_lift_off_changes_only_the_clamp_gate():
    before, after = LDO.splitlines(), droop.lift_off(LDO).splitlines()
    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    assert len(before) == len(after) and len(changed) == 1
    old, new = before[changed[0]].split(), after[changed[0]].split()
    assert old[0] == "XPC"
    assert [index for index, (a, b) in enumerate(zip(old, new)) if a != b] == [2]
    assert new[1:3] == ["pb", "VIN"]


@pytest.mark.parametrize("netlist, message", [
    (LDO.replace("XPC ", "XPX "), "0 instances named XPC"),
    (LDO.replace("Xdiv", "XPC REFGND pb pc VIN sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2\nXdiv"), "2 instances"),
    (LDO.replace("XPC pb pb pc VIN sky130_fd_pr__pfet", "XPC pb pb pc VIN sky130_fd_pr__nfet"), "not a kit PMOS"),
    (LDO.replace("XPC pb pb", "XPC pb VIN"), "already VIN"),
    (LDO.replace(".subckt ldo VIN", ".subckt ldo VDD"), "no port VIN"),
    (LDO.replace(".subckt ldo", ".subckt ldo_other"), "0 instances"),
])
def test_lift_off_of_an_unknown_netlist_fails(netlist, message):
    with pytest.raises(StudyError, match=message):
        droop.lift_off(netlist)


def test_restore_replaces_every_instance():
    ohms = {UNIT: 38852.0, FILTER: 5.53e6}
    texts = droop.restored({"ldo": LDO, "divider_11": DIVIDER}, ohms)
    assert "res_xhigh_po" not in texts["ldo"] + texts["divider_11"].split("\n", 1)[1]
    assert "RXRF pm pmf 5530000 xhpo_restored" in texts["ldo"]
    lines = texts["divider_11"].splitlines()
    assert "RXR1 BOT TAP 38852 xhpo_restored" in lines
    assert "RXR2 TAP TOP 38852 xhpo_restored" in lines
    assert "RXD1 GND GND 38852 xhpo_restored" in lines
    assert not any(line.startswith("+") for line in lines)
    # every other card is left as it was
    assert texts["ldo"].replace("RXRF pm pmf 5530000 xhpo_restored", "XRF pm pmf GND sky130_fd_pr__res_xhigh_po_0p35 "
                                "L=750 mult=1 m=1") == LDO


def test_forms_are_listed_once():
    assert droop.forms({"ldo": LDO, "divider_11": DIVIDER}) == [FILTER, UNIT]


def test_restore_of_netlists_without_the_resistor_fails():
    plain = LDO.replace("XRF pm pmf GND sky130_fd_pr__res_xhigh_po_0p35 L=750 mult=1 m=1\n", "")
    with pytest.raises(StudyError, match="no res_xhigh_po"):
        droop.restored({"ldo": plain}, {})
    with pytest.raises(StudyError, match="no res_xhigh_po"):
        droop.forms({"ldo": plain})


@pytest.mark.parametrize("card", [
    "XRF pm pmf GND sky130_fd_pr__res_xhigh_po w=0.35 l=750",
    "XRF pm pmf GND sky130_fd_pr__res_xhigh_po_0p35 l={lfilter}",
    "XRF pm pmf GND sky130_fd_pr__res_xhigh_po_0p35 l=750 nf=2",
    "XRF pm pmf sky130_fd_pr__res_xhigh_po_0p35 l=750",
    "XRF pm pmf GND sky130_fd_pr__res_xhigh_po_0p35 mult=1",
    "XRF pm pmf GND sky130_fd_pr__res_xhigh_po_0p35 l=750 l=700",
    "RRF pm pmf sky130_fd_pr__res_xhigh_po_0p35 l=750",
])
def test_restore_of_an_unknown_form_fails(card):
    netlist = LDO.replace("XRF pm pmf GND sky130_fd_pr__res_xhigh_po_0p35 L=750 mult=1 m=1", card)
    with pytest.raises(StudyError, match="does not know"):
        droop.restored({"ldo": netlist}, {UNIT: 1.0, FILTER: 1.0})


def test_restore_without_a_value_fails():
    with pytest.raises(StudyError, match="no value"):
        droop.restored({"ldo": LDO}, {UNIT: 1.0})


# Netlists from build/

def test_netlists_follow_the_instances(tmp_path):
    (tmp_path / "ldo.spice").write_text(LDO)
    (tmp_path / "divider_11.spice").write_text(DIVIDER)
    texts = droop.netlists(tmp_path / "ldo.spice", tmp_path)
    assert list(texts) == ["ldo", "divider_11"]
    cells = droop.cells_text(texts)
    assert cells.index(".subckt divider_11") < cells.index(".subckt ldo")


def test_missing_netlist_or_primitive_fails(tmp_path):
    with pytest.raises(StudyError, match="make schematic"):
        droop.netlists(tmp_path / "ldo.spice", tmp_path)
    (tmp_path / "ldo.spice").write_text(LDO)
    with pytest.raises(StudyError, match="divider_11.spice is missing"):
        droop.netlists(tmp_path / "ldo.spice", tmp_path)


# Kit header, on a made-up library

LIBRARY = """* made up for the test
.lib ss
.param corner_factor=1
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.lib more.lib.spice extra
.include rescap/res_typical__cap_typical.spice
.endl ss
"""


def kit(tmp_path, name="sky130A"):
    folder = tmp_path / name / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(LIBRARY)
    (folder / "more.lib.spice").write_text(".lib extra\n.include continuous/models_resistors.spice\n.endl extra\n")
    return folder


def test_header_swaps_the_passive_corner(tmp_path):
    folder = kit(tmp_path)
    lines = droop.header(tmp_path, droop.Corner("slow_hot", "ss", 4.5, 125.0, "high")).splitlines()
    assert lines == [".param corner_factor=1",
                     f".include {folder}/continuous/parameters_fet_ss.spice",
                     f".include {folder}/continuous/parameters_res_high.spice",
                     f".include {folder}/continuous/parameters_cap_high.spice",
                     f".include {folder}/continuous/models_resistors.spice",
                     f".include {folder}/rescap/res_high__cap_high.spice",
                     ".option seed=1", ".temp 125", ".param vdd=4.5"]


def test_header_of_a_wrong_kit_or_process_fails(tmp_path):
    kit(tmp_path)
    with pytest.raises(StudyError, match="no model library"):
        droop.header(tmp_path, droop.TT, kit="nokit")
    with pytest.raises(StudyError, match="no section tt"):
        droop.header(tmp_path, droop.TT)


# Generated blocks of the doc

def test_update_doc_replaces_between_markers():
    doc = "Title\n\n.. begin generated ratios\n\nold\n\n.. end generated ratios\n\nAfter.\n"
    text = droop.update_doc(doc, {"ratios": "new table"})
    assert "old" not in text and "new table" in text and text.endswith("After.\n")
    assert "Generated by python3 -m wadrel.study.droop" in text
    assert droop.update_doc(text, {"ratios": "new table"}) == text


def test_update_doc_with_a_note_of_its_own():
    doc = "Title\n\n.. begin generated ratios\n\n.. end generated ratios\n"
    text = droop.update_doc(doc, {"ratios": "new table"}, ".. Generated by another study.")
    assert ".. Generated by another study.\n\nnew table" in text and "wadrel.study.droop" not in text


@pytest.mark.parametrize("doc", ["Title\n", ".. begin generated ratios\n", ".. end generated ratios\n.. begin generated ratios\n"])
def test_update_doc_without_markers_fails(doc):
    with pytest.raises(StudyError, match="ratios"):
        droop.update_doc(doc, {"ratios": "new table"})


# Summary and run times

def test_csv_holds_every_figure():
    text = droop.csv_text([("trim_code_tt", 3), ("droop_mv_27c_5ma", 8.4), ("droop_20ma_mv_27c", 14.6191234),
                           ("p_5ma_27c", 1.37)])
    assert text.splitlines() == ["# Generated by python3 -m wadrel.study.droop (make study-droop)", "name,value",
                                 "trim_code_tt,3", "droop_mv_27c_5ma,8.4", "droop_20ma_mv_27c,14.6191", "p_5ma_27c,1.37"]


def test_runs_are_grouped_by_part():
    grouped = droop.parts({"regulation_tt_kit": 1, "ramp_27c_on": 1, "step_27c_off": 1, "values_tt": 1, "check_tt": 1,
                           "trim_settled_tt_kit_code0": 1, "trim_tt_kit": 1, "regulation_slow_hot_kit": 1})
    assert grouped == {"search": ["regulation_tt_kit"], "ramps": ["ramp_27c_on", "step_27c_off"], "replacement": ["values_tt", "check_tt"],
                       "benches": ["trim_tt_kit", "regulation_slow_hot_kit"], "settled": ["trim_settled_tt_kit_code0"]}
