"""The loop bench's netlist cut, operating-point checks and choice of the worse code. No kit is needed."""

import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from wadrel import loop
from wadrel.margin import Margins

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

NETLIST = """* cells
.subckt mirror_p191 G S DP DS
XP DP G S S pfet w=5 l=0.5
.ends mirror_p191
.subckt ldo VIN GND VOUT VSNS VREF REFGND IBIAS TRIM0 TRIM1 TRIM2
XD gate ea GND GND nfet w=2 l=1
XDIO gate gate VIN VIN pfet w=5 l=0.5
Xpass gate VIN VOUT sd mirror_p191
XPM2 pc pmf VIN VIN pfet w=2 l=2
XRF pm pmf GND res l=750
.ends ldo
"""


def subckt_lines(text):
    start = text.index(".subckt ldo")
    return text[start:text.index(".ends ldo", start)].splitlines()


def test_cut_moves_only_the_pass_array_and_the_lift_pmos():
    lines = subckt_lines(loop.cut_netlist(NETLIST, [loop.GATE, loop.LIFT]))
    assert "Xpass gate_cut VIN VOUT sd mirror_p191" in lines
    assert "XDIO gate gate VIN VIN pfet w=5 l=0.5" in lines
    assert "XD gate ea GND GND nfet w=2 l=1" in lines
    assert "XPM2 pc pmf_cut VIN VIN pfet w=2 l=2" in lines
    assert "XRF pm pmf GND res l=750" in lines
    assert "Vprobe_gate gate_cut gate 0 ac 0" in lines and "Iprobe_gate 0 gate 0 ac 0" in lines
    assert "Vprobe_lift pmf_cut pmf 0 ac 0" in lines and "Iprobe_lift 0 pmf 0 ac 0" in lines
    # the primitive's own G is not touched
    assert "XP DP G S S pfet w=5 l=0.5" in loop.cut_netlist(NETLIST, [loop.GATE])


@pytest.mark.parametrize("text, words", [
    (NETLIST.replace("Xpass gate", "Xpass gatex"), "not on net gate"),
    (NETLIST.replace("Xpass ", "Xpass2 "), "no instance Xpass in ldo, and no sky130_fd_pr__pfet_g5v0d10v5"),
    (NETLIST.replace("XD gate", "Xpass gate"), "2 instances Xpass"),
    (NETLIST.replace(".subckt ldo", ".subckt ldo2"), "0 definitions"),
    (NETLIST.replace(".ends ldo\n", ""), "never closed"),
    (NETLIST.replace("XRF pm pmf GND res l=750", "XRF pm pmf GND res\n+ l=750"), "continuation"),
    ("", "0 definitions"),
], ids=["net", "instance", "two", "cell", "unclosed", "continued", "empty"])
def test_cut_of_a_changed_netlist_fails(text, words):
    with pytest.raises(loop.LoopError, match=words):
        loop.cut_netlist(text, [loop.GATE, loop.LIFT])


FLAT = (CASES / "loop_flat.sp").read_text()
FLAT_GATE = dataclasses.replace(loop.GATE, devices=3)


def moved_gates(text, net):
    return sorted(line.split()[0] for line in subckt_lines(text) if line.split()[2:3] == [f"{net}_cut"])


# X0 and X1 are pass units with drain and source in both orders, X2 the sense unit on the plain node.
# The diode units (drain or source on gate), a body on gate, XLIM, XRB, the driver and a PMOS on
# the net gated stay where they are.
def test_flat_cut_moves_the_gates_of_the_pass_units_and_the_lift_pmos():
    text = loop.cut_netlist(FLAT, [FLAT_GATE, loop.LIFT])
    lines = subckt_lines(text)
    assert moved_gates(text, "gate") == ["X0", "X1", "X2"]
    assert moved_gates(text, "pmf") == ["X10"]
    assert "X1 VIN__label0xt2 gate_cut VOUT__label2xt1 VIN__label0xt1 sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 " \
           "as=0.725 ps=5.29 w=5 l=0.5" in lines
    assert "Vprobe_gate gate_cut gate 0 ac 0" in lines and "Iprobe_gate 0 gate 0 ac 0" in lines
    assert "Vprobe_lift pmf_cut pmf 0 ac 0" in lines and "Iprobe_lift 0 pmf 0 ac 0" in lines
    kept = [line for line in subckt_lines(FLAT) if line.split()[0] not in ("X0", "X1", "X2", "X10")]
    assert [line for line in lines if line in kept] == kept


@pytest.mark.parametrize("devices, words", [(4, "3 devices"), (2, "3 devices")], ids=["one-short", "one-over"])
def test_flat_cut_with_another_count_fails(devices, words):
    with pytest.raises(loop.LoopError, match=f"gate cut: {words} .* expected {devices}, "):
        loop.cut_netlist(FLAT, [dataclasses.replace(loop.GATE, devices=devices)])


def test_flat_cut_names_the_count_of_the_extracted_pass_array():
    with pytest.raises(loop.LoopError, match="expected 384, the 191 pass units and the sense unit"):
        loop.cut_netlist(FLAT, [loop.GATE])


NO_PLAIN_NODE = (CASES / "loop_flat_no_plain_node.sp").read_text()


@pytest.mark.parametrize("text, cut, words", [
    (FLAT.replace("pmf__label19xt0 VIN__label0xt14", "pmf__label19xt0 pmf__label19xt0"), loop.LIFT, "no instance XPM2"),
    (FLAT.replace("pfet_g5v0d10v5", "nfet_g5v0d10v5"), FLAT_GATE, "no instance Xpass"),
    (NO_PLAIN_NODE, FLAT_GATE, "no node named gate"),
    (NO_PLAIN_NODE, loop.LIFT, "no node named pmf"),
    (NO_PLAIN_NODE.replace("sd__label20xt3 gate__label13xt12", "sd__label20xt3 gate"), FLAT_GATE, "no node named gate"),
], ids=["no-lift-device", "no-pmos", "no-gate-node", "no-pmf-node", "gate-node-only-on-a-unit"])
def test_flat_cut_of_a_changed_netlist_fails(text, cut, words):
    with pytest.raises(loop.LoopError, match=words):
        loop.cut_netlist(text, [cut])


def test_net_pieces():
    assert loop.on_net("gate", "gate") and loop.on_net("gate__label13xt390", "gate")
    assert loop.on_net("gate__label13xn4", "gate")
    for node in ("gated__label21xt0", "gate_cut", "gate__label13xt", "xgate__label13xt1", "pmf__label19xt0"):
        assert not loop.on_net(node, "gate")


def gains(*decibels):
    return [10 ** (value / 20) for value in decibels]


# The floor is -50 dB: a point at -49.9 dB is kept and one at -50.1 dB is not
def test_floor_keeps_up_to_the_last_point_above_it():
    frequencies = [1, 10, 100, 1000, 10000]
    kept = loop.above_floor(frequencies, gains(40, 0, -49.9, -50.1, -120))
    assert kept == (frequencies[:3], gains(40, 0, -49.9))
    kept = loop.above_floor(frequencies, gains(40, 0, -50.1, -49.9, -120))
    assert kept[0] == frequencies[:4]


def test_floor_with_nothing_above_it_fails():
    with pytest.raises(loop.LoopError, match="below -50"):
        loop.above_floor([1, 10], gains(-51, -90))


def test_extra_vectors_follow_each_voltage_run_only():
    plain = loop.probe_control({"vout": 3.3}).splitlines()
    assert not [line for line in plain if "_extra.dat" in line]
    lines = loop.probe_control({"vout": 3.3}, ("v(xdut.fb)", "v(vout)")).splitlines()
    extra = [index for index, line in enumerate(lines) if "_extra.dat" in line]
    assert [lines[index] for index in extra] == [f"wrdata {name}_extra.dat v(xdut.fb) v(vout)" for name in loop.CUTS]
    assert all(lines[index - 1].startswith(f"wrdata {name}_v.dat") for index, name in zip(extra, loop.CUTS))
    assert [line for line in lines if "_extra.dat" not in line] == plain


SETTLED = """No. of Data Rows : 1
vout = 3.312751e+00
xdut.gate = 3.645126e+00
vsupply#branch = -1.98878e-02
"""


def test_node_voltages_leave_out_branches():
    assert loop.node_voltages(SETTLED) == {"vout": 3.312751, "xdut.gate": 3.645126}


@pytest.mark.parametrize("text", [SETTLED.replace("3.645126e+00", "nan(ind)x"), "", SETTLED.replace("vout", "vo")],
                         ids=["garbled", "empty", "no-vout"])
def test_node_voltages_of_a_bad_log_fail(text):
    with pytest.raises(loop.LoopError):
        loop.node_voltages(text)


@pytest.mark.parametrize("node,value,stray", [
    ("vout", 6.5, []), ("vout", 6.5001, ["vout"]), ("xdut.pmf", -1.0, []), ("xdut.pmf", -1.0001, ["xdut.pmf"]),
])
def test_outside_rails_just_past_each_rail(node, value, stray):
    nodes = {"vin": 5.5, "vout": 3.3, "xdut.pmf": 4.1, node: value}
    assert loop.outside_rails(nodes) == stray


def test_outside_rails_in_name_order_and_without_vin():
    assert loop.outside_rails({"vin": 5.0, "b": -2.0, "a": 7.0, "c": 1.0}) == ["a", "b"]
    with pytest.raises(loop.LoopError, match="vin"):
        loop.outside_rails({"vout": 3.3})


SETTLED_FALSE = "vin = 5.5\nvout = 3.3249\nxdut.gate = 4.8\nxdut.pmf = -5.95709e+06\nvsupply#branch = -1e-3\n"
SETTLED_HELD_OFF = "vin = 5.5\nvout = 3.5879\nxdut.gate = 5.4001\nxdut.pmf = 5.45\nvsupply#branch = -1e-5\n"
SETTLED_SANE = "vin = 5.5\nvout = 3.3130\nxdut.gate = 5.3999\nxdut.pmf = 4.12\nvsupply#branch = -1e-3\n"


def fake_runs(monkeypatch, settles, probe=("", 1)):
    """ngspice stand-in: the settle runs print the given logs in turn, and the probe run gives PROBE's log and exit code."""
    steps = []

    def run(folder, deck, timeout, log, *rest):
        text = (Path(folder) / deck).read_text()
        if deck == "settle.sp":
            steps.append(text.split("optran 0 0 0 ")[1].split()[0])
            return settles[len(steps) - 1], 0
        return probe

    monkeypatch.setattr(loop.ngspice, "run", run)
    return steps


def settled_steps(tmp_path, monkeypatch, settles, match):
    """The settle steps that measure tried on the given logs before failing with MATCH."""
    steps = fake_runs(monkeypatch, settles)
    (tmp_path / "deck.sp").write_text("title\nVsupply vin 0 5.5\n.end\n")
    with pytest.raises(loop.LoopError, match=match):
        loop.measure(tmp_path, "header.spice", "cut.spice", 0, deck=tmp_path / "deck.sp")
    return steps


@pytest.mark.parametrize("false_ones", [1, 2])
def test_a_false_settled_point_is_settled_again_with_the_shorter_step(tmp_path, monkeypatch, false_ones):
    steps = settled_steps(tmp_path, monkeypatch, [SETTLED_FALSE] * false_ones + [SETTLED_SANE], "code 0 probe")
    assert steps == ["200u", "50u", "10u"][:false_ones + 1]


# The gate at 5.4001 V is 99.9 mV below VIN, and at 5.3999 V 100.1 mV below it
def test_a_held_off_settled_point_is_settled_again(tmp_path, monkeypatch):
    steps = settled_steps(tmp_path, monkeypatch, [SETTLED_HELD_OFF, SETTLED_SANE], "code 0 probe")
    assert steps == ["200u", "50u"]


def test_no_settled_point_with_the_loop_regulating_fails(tmp_path, monkeypatch):
    steps = settled_steps(tmp_path, monkeypatch, [SETTLED_HELD_OFF] * 3, "xdut.gate at 5.4 V")
    assert steps == ["200u", "50u", "10u"]


@pytest.mark.parametrize("nodes", [{"vin": 5.5}, {"xdut.gate": 4.8}], ids=["no-gate", "no-vin"])
def test_held_off_without_its_nodes_fails(nodes):
    with pytest.raises(loop.LoopError, match="no voltage"):
        loop.held_off(nodes)


def test_no_settled_point_inside_the_rails_fails(tmp_path, monkeypatch):
    steps = settled_steps(tmp_path, monkeypatch, [SETTLED_FALSE] * 3, "xdut.pmf at -5.957e")
    assert steps == ["200u", "50u", "10u"]


class Probed(Exception):
    pass


def newton_log(*changes, settled=SETTLED_SANE):
    """A probe log whose Newton point is the settled one with each (node, value) of CHANGES; None leaves a node out."""
    text = settled
    for name, value in changes:
        line = "" if value is None else f"{name} = {value}\n"
        text, count = re.subn(rf"^{re.escape(name)} = .*\n", line, text, flags=re.M)
        assert count == 1
    vout = re.search(r"^vout = (\S+)$", text, re.M).group(1)
    return f"{text}newton_vout_v = {vout}\nnewton_ivin_a = 1e-3\n"


def newton_point(tmp_path, monkeypatch, newton, settled=SETTLED_SANE):
    """Run measure on one settle log and one probe log; a Newton point that is taken raises Probed at the first cut."""
    fake_runs(monkeypatch, [settled], (newton, 0))

    def probed(folder, name):
        raise Probed(name)

    monkeypatch.setattr(loop, "return_ratio", probed)
    (tmp_path / "deck.sp").write_text("title\nVsupply vin 0 5.5\n.end\n")
    loop.measure(tmp_path, "header.spice", "cut.spice", 0, deck=tmp_path / "deck.sp")


def test_the_newton_point_of_the_settled_one_is_probed(tmp_path, monkeypatch):
    with pytest.raises(Probed):
        newton_point(tmp_path, monkeypatch, newton_log())


def test_probe_prints_every_node_after_its_operating_point():
    lines = loop.probe_control({"vout": 3.3}).splitlines()
    assert lines[lines.index("op") + 1] == "print all"


def test_node_voltages_leave_out_the_newton_figures():
    assert loop.node_voltages(newton_log()) == loop.node_voltages(SETTLED_SANE)


# The false point seen on this design, pmf at -4.2 MV with VOUT at 3.3137 V, and the gate 99.9 mV below VIN
@pytest.mark.parametrize("changes, words", [
    ((("xdut.pmf", "-4.2e+06"), ("vout", "3.3137")), "xdut.pmf at -4.2e\\+06 V"),
    ((("xdut.gate", "5.4001"),), "xdut.gate at 5.4 V, less than 0.1 V below VIN"),
], ids=["outside-the-supplies", "held-off"])
def test_a_false_newton_point_fails(tmp_path, monkeypatch, changes, words):
    with pytest.raises(loop.LoopError, match=f"code 0 probe: the DC solution has {words}"):
        newton_point(tmp_path, monkeypatch, newton_log(*changes))


@pytest.mark.parametrize("vout, taken", [(3.2339, False), (3.2341, True), (3.3659, True), (3.3661, False)])
def test_newton_vout_either_side_of_the_window(tmp_path, monkeypatch, vout, taken):
    settled = SETTLED_SANE.replace("vout = 3.3130", f"vout = {vout}")
    if taken:
        with pytest.raises(Probed):
            newton_point(tmp_path, monkeypatch, newton_log(settled=settled), settled)
    else:
        with pytest.raises(loop.LoopError, match=f"VOUT at {vout} V, outside 3.234 to 3.366 V"):
            newton_point(tmp_path, monkeypatch, newton_log(settled=settled), settled)


# pmf settles at 4.12 V, and the Newton point puts it 0.1 mV either side of the bound, up and down
@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
def test_a_node_moved_just_past_the_bound_fails(tmp_path, monkeypatch, sign):
    moved = f"{4.12 + sign * (loop.NEWTON_MOVE + 1e-4):.6g}"
    with pytest.raises(loop.LoopError, match=rf"xdut.pmf moved from 4.12 V at the settled point to {moved} V at "
                                             rf"the DC solution, more than {loop.NEWTON_MOVE:g} V"):
        newton_point(tmp_path, monkeypatch, newton_log(("xdut.pmf", moved)))


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
def test_a_node_moved_just_inside_the_bound_is_probed(tmp_path, monkeypatch, sign):
    moved = f"{4.12 + sign * (loop.NEWTON_MOVE - 1e-4):.6g}"
    with pytest.raises(Probed):
        newton_point(tmp_path, monkeypatch, newton_log(("xdut.pmf", moved)))


@pytest.mark.parametrize("newton, words", [
    (newton_log(("xdut.pmf", None)), "no voltage of xdut.pmf"),
    (newton_log() + "xdut.pm = 4.1\n", "xdut.pm, a node the settled point lacks"),
    (newton_log(("xdut.pmf", "nan(ind)x")), "xdut.pmf = nan\\(ind\\)x, which is not a number"),
    (newton_log(("vin", None)), "no voltage of vin"),
], ids=["missing", "extra", "garbled", "no-vin"])
def test_a_newton_log_with_a_node_missing_or_garbled_fails(tmp_path, monkeypatch, newton, words):
    with pytest.raises(loop.LoopError, match=words):
        newton_point(tmp_path, monkeypatch, newton)


# The node that moved most is taken whichever comes first, by name or in the dict, up or down
@pytest.mark.parametrize("newton, worst", [
    ({"a": 1.1, "b": 0.8}, ("b", 1.0, 0.8)), ({"a": 0.8, "b": 1.1}, ("a", 1.0, 0.8)),
    ({"b": 1.2, "a": 0.9}, ("b", 1.0, 1.2)), ({"b": 0.9, "a": 1.2}, ("a", 1.0, 1.2)),
])
def test_largest_move_in_either_order(newton, worst):
    assert loop.largest_move({"a": 1.0, "b": 1.0}, newton, "run") == worst


def test_figure_must_appear_once():
    assert loop.figure("newton_vout_v = 3.3\n", "newton_vout_v", "run") == 3.3
    for text in ("", "newton_vout_v = 3.3\nnewton_vout_v = 3.4\n", "newton_vout_v = x\n"):
        with pytest.raises(loop.LoopError):
            loop.figure(text, "newton_vout_v", "run")


@pytest.mark.parametrize("output", ["Note: Transient op started\n", "Note: transient op finished successfully\n"])
def test_a_transient_operating_point_fails(output):
    with pytest.raises(loop.LoopError, match="transient"):
        loop.newton_checked(output, "run")


def test_gmin_stepping_ends_in_a_dc_solution():
    assert loop.newton_checked("Note: Starting dynamic gmin stepping\n", "run")


@pytest.mark.parametrize("output", ["Error: no such vector v(xdut.gate)\n", "ERROR: singular matrix\n",
                                    "measurement vout failed\n"])
def test_ngspice_errors_fail(output):
    with pytest.raises(loop.LoopError):
        loop.checked(output, 0, "run")


def test_nonzero_exit_fails():
    with pytest.raises(loop.LoopError, match="exited with 1"):
        loop.checked("", 1, "run")


def result(code, pm, gm, lift=-20.0):
    margins = Margins(pm_deg=pm, ugf_hz=1e5 * code + 1, gm_db=gm, gm_hz=1e6, gm_lower_bound=False)
    return loop.CodeResult(code, margins, ValueError("right-half-plane"), lift, 1e-6, 2e-6)


# The worse code gives pm_deg and the least gain margin gm_db, whichever code it is
@pytest.mark.parametrize("first, second", [((50.0, 20.0), (60.0, 15.0)), ((60.0, 15.0), (50.0, 20.0))])
def test_report_takes_the_worse_code_in_either_order(first, second):
    lines = loop.report([result(0, *first), result(7, *second)])
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("*"))
    assert float(figures["pm_deg"]) == 50.0
    assert float(figures["gm_db"]) == 15.0
    assert figures["pm_code"] == ("0" if first[0] == 50.0 else "7")
    assert any(line.startswith("* code 0: the VSNS cut gives no margin") for line in lines)


def test_lift_gain_is_the_greater_of_the_codes():
    lines = loop.report([result(0, 50, 20, lift=-12.5), result(7, 60, 20, lift=-30.0)])
    assert "lift_gain_db = -12.5" in lines
    lines = loop.report([result(0, 50, 20, lift=-30.0), result(7, 60, 20, lift=-12.5)])
    assert "lift_gain_db = -12.5" in lines


def test_report_of_the_gate_cut_alone_has_no_other_cut():
    margins = Margins(pm_deg=70.0, ugf_hz=3e5, gm_db=30.0, gm_hz=7e6, gm_lower_bound=False)
    lines = loop.report([loop.CodeResult(code, margins, None, None, 1e-6, 2e-6) for code in (0, 7)])
    assert "pm_deg = 70" in lines
    assert not [line for line in lines if "lift" in line or "vsns" in line or "VSNS" in line]


def test_probe_of_the_gate_cut_alone_sweeps_twice():
    lines = loop.probe_control({"vout": 3.3}, cuts=("gate",)).splitlines()
    assert [line for line in lines if line.startswith("wrdata")] == ["wrdata gate_v.dat " + " ".join(loop.probe_vectors(loop.GATE)),
                                                                     "wrdata gate_i.dat " + " ".join(loop.probe_vectors(loop.GATE))]
    assert len([line for line in lines if line == loop.SWEEP]) == 2


@pytest.mark.parametrize("cuts", [("vsns", "lift"), ("gate", "gates"), ()], ids=["no-gate", "unknown", "none"])
def test_cuts_without_the_gate_or_unknown_fail(tmp_path, cuts):
    with pytest.raises(loop.LoopError, match="must hold the gate cut"):
        loop.measure(tmp_path, "header.spice", "cut.spice", 0, deck=tmp_path / "deck.sp", cuts=cuts)


def test_command_without_signoff_fails(tmp_path):
    environment = {key: value for key, value in __import__("os").environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, "-m", "wadrel.loop", "--folder", str(tmp_path)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60, env=environment)
    assert run.returncode == 1 and "no header" in run.stderr
    run = subprocess.run([sys.executable, "-m", "wadrel.loop", "--folder", str(tmp_path), "--header",
                          str(tmp_path / "none"), "--netlist", str(tmp_path / "none")], cwd=ROOT,
                         capture_output=True, text=True, timeout=60, env=environment)
    assert run.returncode == 1 and "missing header" in run.stderr


def test_an_ngspice_time_out_fails(tmp_path, monkeypatch, capsys):
    def run(folder, deck, timeout, log, *rest):
        raise subprocess.TimeoutExpired(["ngspice", "-b", deck], timeout)

    monkeypatch.setattr(loop.ngspice, "run", run)
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "header.spice").write_text("* header\n")
    assert loop.main(["--folder", str(tmp_path / "run"), "--header", str(tmp_path / "header.spice"),
                      "--netlist", str(tmp_path / "cells.spice")]) == 1
    assert "timed out after 600 seconds" in capsys.readouterr().err
