"""The loop bench's fast form: its nets, decks, log parts and the fall-back to the slow form. No kit is needed."""

import math
from pathlib import Path

import pytest

from wadrel import loop

NETLIST = """* cells
.subckt ldo VIN GND VOUT VSNS VREF REFGND IBIAS TRIM0 TRIM1 TRIM2
XD gate ea GND GND nfet w=2 l=1
XPM2 pc pmf_cut VIN VIN pfet w=2 l=2
X7 gate__label3xt0 PMF net_12_34 VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
Rw1 gate gate__label3xt0 12.5
Cw2 ea GND 1e-15
.ends ldo
"""

DECK = """title
Vsupply vin 0 {vdd}
Etrim0 trim0 0 vin 0 {bit0}
Iload vout 0 {iload}
.nodeset v(vout)=3.3 v(refgnd)=0
Xdut vin 0 vout vout vref refgnd ibias trim0 trim1 trim2 ldo
.end
"""

NETS = ["ea", "gate", "pc", "pmf", "pmf_cut"]

# Settled points of codes 0 and 7; each Newton point below is its settled point with the changes a test asks for
SETTLED = {
    0: {"vin": 5.0, "vout": 3.301, "refgnd": 0.0076, "xdut.ea": 1.5, "xdut.gate": 3.63, "xdut.pc": 4.88,
        "xdut.pmf": 3.61, "xdut.pmf_cut": 3.61},
    7: {"vin": 5.0, "vout": 3.314, "refgnd": 0.0087, "xdut.ea": 1.5, "xdut.gate": 3.63, "xdut.pc": 4.88,
        "xdut.pmf": 3.62, "xdut.pmf_cut": 3.62},
}


def test_held_nets_leave_out_ports_pieces_and_unnamed_nets():
    assert loop.held_nets(NETLIST) == NETS


@pytest.mark.parametrize("text, words", [
    (NETLIST.replace("XD gate", "XD gatex").replace("Rw1 gate ", "Rw1 gatey "), "no net gate"),
    (NETLIST.replace(".subckt ldo", ".subckt ldo2"), "0 definitions"),
    (NETLIST + NETLIST.split("* cells\n")[1], "2 definitions"),
], ids=["no-gate", "no-cell", "two-cells"])
def test_held_nets_of_a_changed_netlist_fail(text, words):
    with pytest.raises(loop.LoopError, match=words):
        loop.held_nets(text)


@pytest.mark.parametrize("text", ["a\nb\n", "a\nIload vout 0 {iload}\nIload vout 0 {iload}\n"], ids=["absent", "twice"])
def test_a_line_to_replace_must_be_there_once(text):
    with pytest.raises(loop.LoopError, match="'Iload vout 0 {iload}' [02] times, expected once"):
        loop.replaced(text, "Iload vout 0 {iload}", "Iload vout 0 1m")


def deck(tmp_path, text=DECK):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    return path


def test_settle_run_steps_the_load_and_changes_the_code_between_its_transients(tmp_path):
    text = loop.settle_text("header.spice", "cut.spice", (0, 7), NETS, deck(tmp_path))
    assert f"Iload vout 0 dc {{iload}} pwl(0 0 {loop.LOAD_RISE:g} {{iload}})" in text.splitlines()
    control = text.split(".control\n")[1].splitlines()
    transients = [k for k, line in enumerate(control) if line.startswith("tran ")]
    assert len(transients) == 2
    between = control[transients[0]:transients[1]]
    assert between[-4:] == ["alterparam bit0 = 1", "alterparam bit1 = 1", "alterparam bit2 = 1", "reset"]
    assert "let settled1_1 = v(vout)[last]" in control and "let settled0_4 = v(xdut.gate)[last]" in control


def test_settle_run_of_a_deck_without_its_load_line_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="Iload vout 0 {iload}"):
        loop.settle_text("header.spice", "cut.spice", (0, 7), NETS, deck(tmp_path, DECK.replace("{iload}", "1m")))


def test_probe_run_starts_each_code_from_its_own_settled_point(tmp_path):
    points = [(SETTLED[0], 0.02), (SETTLED[7], 0.02)]
    text = loop.fast_probe_text("header.spice", "cut.spice", (0, 7), points, deck(tmp_path), cuts=("gate",))
    lines = text.splitlines()
    assert ".nodeset v(vout)=3.3 v(refgnd)=0" not in lines
    assert ".param ns1=3.301" in lines and ".nodeset v(vout)={ns1}" in lines
    control = text.split(".control\n")[1].splitlines()
    second = control.index("echo end of code 0")
    assert "alterparam ns1 = 3.314" in control[second:] and "alterparam bit2 = 1" in control[second:]
    assert control.count("op") == 2 and control.count("reset") == 1
    assert "wrdata code7/gate_i.dat v(xdut.gate) v(xdut.gate_cut) i(v.xdut.vprobe_gate)" in control


def settle_log(points=SETTLED, codes=(0, 7), nets=NETS):
    lines = []
    for order, code in enumerate(codes):
        for index, node in enumerate(loop.fast_nodes(nets)):
            if node in points[code]:
                lines.append(f"settled{order}_{index} = {points[code][node]}")
        lines.append(f"settled{order}_ivin = 0.0202")
    return "\n".join(lines) + "\n"


def probe_log(codes=(0, 7), changes=None):
    """The probe run's log with each code's Newton point at its settled point, moved by CHANGES[code]."""
    parts = []
    for code in codes:
        newton = {**SETTLED[code], "xdut.internal": 1.0, **(changes or {}).get(code, {})}
        body = "\n".join(f"{node} = {value!r}" for node, value in newton.items())
        parts.append(f"newton point of code {code}\n{body}\nnewton_vout_v = {newton['vout']!r}\n"
                     f"newton_ivin_a = 0.0202\nend of code {code}\n")
    return "".join(parts)


# A loop of 50 dB with poles at 1 kHz and 1 MHz
def two_pole(folder, name):
    frequencies = [10 ** (k / 10) for k in range(0, 81)]
    return frequencies, [316.2 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6)) for f in frequencies]


def fast_run(tmp_path, monkeypatch, settle=None, probe=None):
    """measure_fast on the given logs: the codes it measured again in the slow form, the reasons, the decks, the results."""
    decks = {}

    def run(folder, name, timeout, log, *rest):
        decks[name] = (Path(folder) / name).read_text()
        given = settle if name == "settle.sp" else probe
        if isinstance(given, tuple):
            return given
        return (given or (settle_log() if name == "settle.sp" else probe_log())), 0

    slow_calls = []

    def measure(folder, header, netlist, code, *rest):
        slow_calls.append(code)
        return loop.CodeResult(code, None, None, None, 0.0, 0.0)

    monkeypatch.setattr(loop.ngspice, "run", run)
    monkeypatch.setattr(loop, "return_ratio", two_pole)
    monkeypatch.setattr(loop, "measure", measure)
    netlist = tmp_path / "cut.spice"
    netlist.write_text(NETLIST)
    results, slow = loop.measure_fast(tmp_path, "header.spice", netlist, (0, 7), deck(tmp_path), cuts=("gate",))
    assert [result.code for result in results] == [0, 7]
    return slow_calls, [reason for _, reason in slow], decks, results


def test_both_codes_in_the_fast_form(tmp_path, monkeypatch):
    slow_calls, reasons, _, _ = fast_run(tmp_path, monkeypatch)
    assert slow_calls == [] and reasons == []


def test_fast_margins_are_those_of_the_loop(tmp_path, monkeypatch):
    results = fast_run(tmp_path, monkeypatch)[3]

    # |L| = 1 where f / 1 kHz * sqrt(1 + (f / 1 MHz)^2) = 316.2, found by bisection; the phase there is
    # -atan(f / 1 kHz) - atan(f / 1 MHz)
    low, high = 1e4, 1e6
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if middle / 1e3 * math.sqrt(1 + (middle / 1e6) ** 2) < 316.2 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 1e6))
    for result in results:
        assert result.gate.pm_deg == pytest.approx(margin, abs=0.2)
        assert result.gate.ugf_hz == pytest.approx(low, rel=0.02)


@pytest.mark.parametrize("code, node, value", [(7, "xdut.pmf", 560800.0), (0, "xdut.gate", 4.9001)],
                         ids=["megavolts", "held-off"])
def test_a_false_settled_point_goes_to_the_slow_form_alone(tmp_path, monkeypatch, code, node, value):
    points = {key: dict(point) for key, point in SETTLED.items()}
    points[code][node] = value
    slow_calls, reasons, decks, _ = fast_run(tmp_path, monkeypatch, settle=settle_log(points))
    assert slow_calls == [code]
    assert f"code {code} settle: the settled point has {node}" in reasons[0]
    other = 7 - code
    assert f"echo newton point of code {other}" in decks["probe.sp"]
    assert f"echo newton point of code {code}" not in decks["probe.sp"]


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("past, slow", [(1e-4, [0]), (-1e-4, [])], ids=["past", "inside"])
def test_a_newton_point_moved_past_the_fast_bound_goes_to_the_slow_form(tmp_path, monkeypatch, sign, past, slow):
    moved = 3.63 + sign * (loop.FAST_MOVE + past)
    slow_calls, reasons, _, _ = fast_run(tmp_path, monkeypatch, probe=probe_log(changes={0: {"xdut.gate": moved}}))
    assert slow_calls == slow
    if slow:
        assert f"more than {loop.FAST_MOVE:g} V" in reasons[0]


def test_a_newton_point_outside_the_rails_goes_to_the_slow_form(tmp_path, monkeypatch):
    slow_calls, reasons, _, _ = fast_run(tmp_path, monkeypatch, probe=probe_log(changes={7: {"xdut.internal": -4.2e6}}))
    assert slow_calls == [7] and "xdut.internal at -4.2e+06 V" in reasons[0]


def test_a_probe_log_without_a_code_goes_to_the_slow_form(tmp_path, monkeypatch):
    slow_calls, reasons, _, _ = fast_run(tmp_path, monkeypatch, probe=probe_log(codes=(0,)))
    assert slow_calls == [7] and "no part from 'newton point of code 7'" in reasons[0]


@pytest.mark.parametrize("settle", [settle_log().replace("settled1_1 = 3.314\n", ""),
                                    settle_log().replace("settled0_4 = 3.63", "settled0_4 = 3.6x3")],
                         ids=["missing", "garbled"])
def test_a_settle_log_missing_a_node_or_garbled_fails(tmp_path, monkeypatch, settle):
    with pytest.raises(loop.LoopError, match="settle"):
        fast_run(tmp_path, monkeypatch, settle=settle)


# ngspice's own op warns of a singular matrix and steps gmin on the way to a point that the checks then judge
GMIN_NOTES = ("Warning: singular matrix:  check node xdut.net_130_455\nNote: Starting dynamic gmin stepping\n"
              "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n")


def test_gmin_stepping_in_the_fast_runs_is_judged_by_the_points(tmp_path, monkeypatch):
    slow_calls, reasons, _, _ = fast_run(tmp_path, monkeypatch, settle=GMIN_NOTES + settle_log(),
                                         probe=GMIN_NOTES + probe_log())
    assert slow_calls == [] and reasons == []


@pytest.mark.parametrize("settle, probe, words", [
    (("Error: 3.59e+184, 2 out of range for ^\n" + settle_log(), 0), None, "fast settle: ngspice says 'Error"),
    ((settle_log(), 1), None, "fast settle: ngspice exited with 1"),
    (None, (probe_log(), 1), "fast probe: ngspice exited with 1"),
    (None, ("no such vector as v(xdut.gate)\n" + probe_log(), 0), "fast probe: ngspice says 'no such vector"),
], ids=["settle-error", "settle-exit", "probe-exit", "probe-vector"])
def test_a_fast_run_that_fails_sends_both_codes_to_the_slow_form(tmp_path, monkeypatch, settle, probe, words):
    slow_calls, reasons, _, _ = fast_run(tmp_path, monkeypatch, settle=settle, probe=probe)
    assert slow_calls == [0, 7] and all(words in reason for reason in reasons)


# The gate cut of the extracted regulator at tt, 5.5 V, 20 mA, 1 uF and 5 mOhm, code 0, swept at 20 points a decade by
# the slow form (signoff sim signoff/ldo.toml loop -D layout=build/gds/ldo.gds on commit 0457e09). Every other point
# is the grid of the fast form's 10 points a decade.
DENSE = Path(__file__).resolve().parent / "cases" / "loop_dense"
FAST_SWEEP_POINTS = int(loop.FAST_SWEEP.split()[2])


def test_margins_at_ten_points_a_decade_agree_with_the_dense_sweep():
    frequencies, ratios = loop.margin.loop_gain(DENSE / "gate_v.dat", DENSE / "gate_i.dat", *loop.probe_vectors(loop.GATE))
    dense = loop.margin.margins(*loop.above_floor(frequencies, ratios))
    sparse = loop.margin.margins(*loop.above_floor(frequencies[::2], ratios[::2]))
    assert FAST_SWEEP_POINTS == 10
    assert abs(sparse.pm_deg - dense.pm_deg) < 0.1
    assert abs(sparse.gm_db - dense.gm_db) < 0.1
    assert sparse.ugf_hz == pytest.approx(dense.ugf_hz, rel=0.01)
    assert not dense.gm_lower_bound and not sparse.gm_lower_bound

