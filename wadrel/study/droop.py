"""Droop tracking study: the lift against the droop from -40 to 125 C."""

import argparse
import bisect
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from wadrel import ngspice, tc

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "xschem" / "ldo.spice"
CELLS = ROOT / "build" / "spice"
BENCHES = ROOT / "build" / "benches"
OUT = ROOT / "build" / "study" / "droop"
DOC = ROOT / "doc" / "droop_tracking.rst"
SUMMARY = ROOT / "doc" / "droop_tracking.csv"
COMMAND = "python3 -m wadrel.study.droop"
KIT = "sky130A"

TARGET = 3.3
LOAD_MAX = 0.02
# The ramp runs 1 mA past I_max so that the central difference at 20 mA has points on both sides
RAMP_END = 0.021
# optran's operating point leaves VOUT up to some 0.2 mV off at no load, and the first 0.5 ms of a
# transient settles it, so every ramp here starts after 2 ms at no load and reads VOUT(0) there
HOLD = 2e-3
# The loop is slowest at light load, so a step to 1 mA held for 5 ms checks that the ramp is slow enough
STEP_LOAD = 1e-3
STEP_HOLD = 5e-3
STEP = 0.5e-3
LOADS_MA = tuple(range(21))
SENSITIVITY_MA = (1, 5, 10, 15, 20)
TEMPERATURES = (-40.0, 27.0, 125.0)
WORKERS = 3
# Guards against a hung ngspice only; a run that reaches it fails
HANG = 1800

# Limits of the checks
PLAIN_TOLERANCE = 0.01
FLAT = tc.FLAT
MATCH = 1e-4
QUIET = 10e-6
SETTLE = 10e-6
STATIC = 20e-6

CLAMP = "xpc"
MODEL = "xhpo_restored"
REGULATION = ("vout_min_v", "vout_max_v", "load_reg_pct", "bow_pct", "trim_code", "ignd_fl_ua", "temp_c")
TRIM = ("lsb_mv", "bit1_weight", "bit2_weight")
COMPARED = ("trim_code", "vout_min_v", "vout_max_v", "load_reg_pct", "bow_pct") + TRIM
TRIM_CODES = (0, 1, 2, 4)
# Ground current that the trim bench draws from VIN into REFGND
IREF = 1e-6
WAVES = ("v(vout)", "v(vin)", "v(xdut.gate)", "v(refgnd)")

SPICEINIT = ngspice.INIT + "set norefvalue\nset numdgt=10\n"
VOIDING = re.compile(r"error|fatal|timestep too small|aborted|no such command|unable to open|undefined parameter"
                     r"|too (few|many) parameters|is not a valid|could not find|can't find", re.I)


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"


# Corners of the specification; sky130 moves res and cap together
TT = Corner("tt", "tt", 5.0, 27.0)
CORNERS = (TT, Corner("slow_hot", "ss", 4.5, 125.0, "high"), Corner("fast_cold", "ff", 5.5, -40.0, "low"))


def tag(temperature):
    return f"{'m' if temperature < 0 else ''}{abs(temperature):g}c"


# Kit header

def section(library, name):
    """The .param and .include cards of one section of a model library, with whole paths."""
    text = library.read_text()
    found = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", text, re.S | re.M | re.I)
    if not found:
        raise StudyError(f"{library} has no section {name}")
    lines = []
    for line in found[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words:
            continue
        if words[0].lower() == ".lib":
            lines += section(library.parent / words[1], words[2])
        elif words[0].lower() == ".include":
            lines.append(f".include {library.parent / words[1]}")
        elif words[0].startswith("."):
            lines.append(line.strip())
    return lines


def header(pdk_root, corner, temperature=None, kit=KIT):
    """Models, seed, temperature and vdd of a corner, as sign-off writes them."""
    library = Path(pdk_root, kit, "libs.tech", "combined", "sky130.lib.spice")
    if not library.is_file():
        raise StudyError(f"no model library {library}; PDK_ROOT and the kit name must point at {KIT}")
    text = "\n".join(section(library, corner.process))

    # The kit pairs its passive corners with typical transistors only, so they are swapped in here
    if corner.res != "nom":
        if "res_nom" not in text:
            raise StudyError(f"section {corner.process} of {library} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.res}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.res}")

    temperature = corner.temp if temperature is None else temperature
    return f"{text}\n.option seed=1\n.temp {temperature:g}\n.param vdd={corner.vdd:g}\n"


def corner_coefficients(pdk_root, corner, kit=KIT):
    """tc1, tc2 and tnom of res_xhigh_po's body at the corner's resistor corner."""
    where = tc.LIBRARIES["combined"]
    folder = Path(pdk_root, kit, "libs.tech", "combined")
    try:
        names = tc.parameters((folder / "sky130.lib.spice").read_text(), corner.process)
        for path in where.parameters:
            names.update(tc.parameters((folder / path.replace("res_nom", f"res_{corner.res}")).read_text()))
        return tc.coefficients((folder / where.model).read_text(), where.subcircuit, names)
    except (OSError, ValueError) as error:
        raise StudyError(f"the kit's coefficients of res_xhigh_po at {corner.name}: {error}") from None


def at_tnom(ohms_27, coefficients):
    """The value to give a resistor with these coefficients so that it reads ohms_27 at 27 C."""
    return ohms_27 * coefficients.ratio(coefficients.tnom)


# Netlist text

@dataclass
class Card:
    first: int
    last: int
    words: list


def cards(text):
    """Cards with their first and last physical line; comments are skipped."""
    found = []
    for index, line in enumerate(text.splitlines()):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not found:
                raise StudyError("the netlist starts with a continuation line")
            found[-1].last = index
            found[-1].words += stripped[1:].split()
        elif stripped and not stripped.startswith("*"):
            found.append(Card(index, index, stripped.split()))
    return found


def instance_cell(words):
    """The subcircuit an X card instantiates: the last word before its first parameter."""
    names = []
    for word in words[1:]:
        if "=" in word:
            break
        names.append(word)
    return names[-1] if len(names) > 1 else None


def defined(text):
    return {card.words[1].lower() for card in cards(text) if card.words[0].lower() == ".subckt" and len(card.words) > 1}


def netlists(netlist=NETLIST, folder=CELLS):
    """The regulator's netlist and every primitive it instantiates, read from build/."""
    if not Path(netlist).is_file():
        raise StudyError(f"{netlist} is missing; make schematic builds it")
    texts = {"ldo": Path(netlist).read_text()}
    if "ldo" not in defined(texts["ldo"]):
        raise StudyError(f"{netlist} defines no subcircuit ldo")

    pending = [texts["ldo"]]
    while pending:
        text = pending.pop()
        for card in cards(text):
            cell = instance_cell(card.words) if card.words[0].lower().startswith("x") else None
            if not cell or cell.lower().startswith("sky130_fd_pr__") or cell.lower() in defined(text):
                continue
            if cell.lower() in (name.lower() for name in texts):
                continue
            path = Path(folder, f"{cell}.spice")
            if not path.is_file():
                raise StudyError(f"{path} is missing; ldo instantiates {cell} and make layout builds it")
            texts[cell] = path.read_text()
            pending.append(texts[cell])
    return texts


def cells_text(texts, extra=""):
    """Every subcircuit in one file, the regulator last."""
    order = [name for name in texts if name != "ldo"] + ["ldo"]
    return "\n".join(texts[name].rstrip("\n") for name in order) + "\n" + extra


# Lift off

def lift_off(text):
    """The netlist with the clamp XPC's gate tied to VIN, so that the lift puts no current into REFGND."""
    inside, ports, found = False, [], []
    for card in cards(text):
        key = card.words[0].lower()
        if key == ".subckt":
            inside = len(card.words) > 1 and card.words[1].lower() == "ldo"
            if inside:
                ports = [word for word in card.words[2:] if "=" not in word]
        elif key == ".ends":
            inside = False
        elif inside and key == CLAMP:
            found.append(card)
    if len(found) != 1:
        raise StudyError(f"subcircuit ldo holds {len(found)} instances named XPC where the lift-off copy needs one")
    supply = [port for port in ports if port.lower() == "vin"]
    if not supply:
        raise StudyError("subcircuit ldo has no port VIN")

    card = found[0]
    if len(card.words) < 6 or not card.words[5].lower().startswith("sky130_fd_pr__pfet"):
        raise StudyError(f"XPC is not a kit PMOS instance (drain gate source body model): {' '.join(card.words[:6])}")
    if card.words[2].lower() == "vin":
        raise StudyError("XPC's gate is already VIN, so the netlist has no lift to turn off")

    lines = text.splitlines(keepends=True)
    match = re.match(r"(\s*\S+\s+\S+\s+)(\S+)(.*)", lines[card.first], re.S)
    if not match or match[2] != card.words[2]:
        raise StudyError("XPC's gate is not on its first line")
    lines[card.first] = match[1] + supply[0] + match[3]
    return "".join(lines)


# Restored coefficients

KIT_RESISTOR = re.compile(r"sky130_fd_pr__res_xhigh_po", re.I)
UNIT = re.compile(r"sky130_fd_pr__res_xhigh_po_\d+p\d+", re.I)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
OPTIONAL = ("mult", "m")


@dataclass(frozen=True)
class Form:
    cell: str
    length: float
    mult: float = 1.0
    m: float = 1.0

    def instance(self):
        return f"{self.cell} l={self.length:g} mult={self.mult:g} m={self.m:g}"

    def label(self):
        return f"{self.cell[len('sky130_fd_pr__res_xhigh_po_'):]}_l{self.length:g}".replace(".", "p") + \
            (f"_m{self.m:g}" if self.m != 1 else "")


def form(card):
    """The form of a res_xhigh_po instance card, None for a card that names no res_xhigh_po."""
    if not any(KIT_RESISTOR.search(word) for word in card.words):
        return None
    words = card.words
    unknown = f"res_xhigh_po in a form the restored copy does not know: {' '.join(words)}"
    if not words[0].lower().startswith("x") or len(words) < 5 or not UNIT.fullmatch(words[4]):
        raise StudyError(unknown)
    given = {}
    for word in words[5:]:
        name, _, value = word.partition("=")
        if name.lower() not in ("l", *OPTIONAL) or not NUMBER.fullmatch(value) or name.lower() in given:
            raise StudyError(unknown)
        given[name.lower()] = float(value)
    if "l" not in given:
        raise StudyError(unknown)
    return Form(words[4].lower(), given["l"], given.get("mult", 1.0), given.get("m", 1.0))


def forms(texts):
    """Every distinct res_xhigh_po form in the netlists; a netlist set with none fails."""
    found = []
    for text in texts.values():
        for card in cards(text):
            item = form(card)
            if item and item not in found:
                found.append(item)
    if not found:
        raise StudyError("the netlists hold no res_xhigh_po instance to restore")
    return found


def restore_text(text, ohms, model=MODEL):
    """One netlist with every res_xhigh_po instance as a plain resistor of model MODEL; returns it and the count."""
    lines = text.splitlines()
    count = 0
    for card in reversed(cards(text)):
        kind = form(card)
        if kind is None:
            continue
        if kind not in ohms:
            raise StudyError(f"no value for {kind.instance()}")
        words = card.words
        lines[card.first:card.last + 1] = [f"R{words[0]} {words[1]} {words[2]} {ohms[kind]:.10g} {model}"]
        count += 1
    return "\n".join(lines) + "\n", count


def restored(texts, ohms, model=MODEL):
    """The netlists with every res_xhigh_po restored; ohms maps each form to its value at tnom."""
    result, total = {}, 0
    for name, text in texts.items():
        result[name], count = restore_text(text, ohms, model)
        total += count
    if not total:
        raise StudyError("the netlists hold no res_xhigh_po instance to restore")
    return result


def model_card(coefficients, model=MODEL):
    return f".model {model} r tc1={coefficients.tc1:.10g} tc2={coefficients.tc2:.10g} tnom={coefficients.tnom:g}\n"


# ngspice

def voided(output):
    """The lines of ngspice output that void a run."""
    return [line.strip() for line in output.splitlines() if VOIDING.search(line)]


def verdict(output, code, run):
    if code != 0:
        raise StudyError(f"{run}: ngspice exited with code {code}")
    bad = voided(output)
    if bad:
        raise StudyError(f"{run}: ngspice reported '{bad[0][:200]}'")


def simulate(folder, run, deck, files=None):
    """Run a deck in its own folder and return ngspice's output; any failure raises."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)

    try:
        output, code = ngspice.run(folder, "deck.sp", HANG, "run.log", SPICEINIT)
    except FileNotFoundError:
        raise StudyError(f"{run}: ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{run}: ngspice ran past {HANG} s and was stopped") from None
    try:
        verdict(output, code, run)
    except StudyError as error:
        raise StudyError(f"{error}; see {folder / 'run.log'}") from None
    return output


def figures(output, names, run):
    """The named figures printed as 'name = number'; a missing, repeated or garbled one fails."""
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", output, flags=re.M):
        if name in names:
            if name in found and found[name] != value:
                raise StudyError(f"{run}: {name} is printed twice, as {found[name]} and {value}")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{run}: ngspice printed no {', '.join(missing)}")

    numbers = {}
    for name in names:
        try:
            numbers[name] = float(found[name])
        except ValueError:
            raise StudyError(f"{run}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(numbers[name]):
            raise StudyError(f"{run}: {name} = {found[name]} is not a finite number")
    return numbers


def waveform(text, names, run):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, keyed by name, with 'time'."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0].split()] != ["time", *names]:
        raise StudyError(f"{run}: the waveform's header is not 'time {' '.join(names)}'")
    rows = []
    for place, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(names) + 1 or not all(map(math.isfinite, row)):
            raise StudyError(f"{run}: line {place} of the waveform is not {len(names) + 1} numbers: {line.strip()}")
        rows.append(row)
    if len(rows) < 2:
        raise StudyError(f"{run}: the waveform has fewer than two points")
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise StudyError(f"{run}: the waveform's time runs backwards")
    columns = {"time": times}
    for index, name in enumerate(names, 1):
        columns[name] = [row[index] for row in rows]
    return columns


def trim_code(value, run):
    if value != int(value) or not 0 <= value <= 7:
        raise StudyError(f"{run}: trim_code = {value:g} is not a code from 0 to 7")
    return int(value)


# Arithmetic

def interpolate(xs, ys, x):
    """Linear interpolation in an ascending sweep; a point outside it fails."""
    if not xs or len(xs) != len(ys):
        raise StudyError("the sweep is empty or its columns differ in length")
    if not xs[0] <= x <= xs[-1]:
        raise StudyError(f"{x:g} lies outside the sweep from {xs[0]:g} to {xs[-1]:g}")
    index = bisect.bisect_left(xs, x)
    if xs[index] == x:
        return ys[index]
    left, right = xs[index - 1], xs[index]
    return ys[index - 1] + (ys[index] - ys[index - 1]) * (x - left) / (right - left)


def droops(vout):
    """VOUT(0) - VOUT(I) at each load, the first load being 0."""
    return [vout[0] - value for value in vout]


def lifts(on, off):
    if len(on) != len(off):
        raise StudyError("the runs with and without the lift hold different loads")
    return [with_lift - without for with_lift, without in zip(on, off)]


def bow_pct(vout):
    """Peak-to-peak VOUT as a share of 3.3 V."""
    if not vout:
        raise StudyError("no VOUT to take a bow from")
    return (max(vout) - min(vout)) / TARGET * 100


def ratio(numerator, denominator, what):
    if denominator == 0:
        raise StudyError(f"{what}: the reference is zero")
    return numerator / denominator


def sensitivity(loads, vsg, load, step=STEP, load_max=LOAD_MAX):
    """P(I) = g_m(I) * (V_SG(I_max) - V_SG(0)) / I_max, with g_m = dI/dV_SG by a central difference."""
    rise = interpolate(loads, vsg, load_max) - interpolate(loads, vsg, 0.0)
    spread = interpolate(loads, vsg, load + step) - interpolate(loads, vsg, load - step)
    if spread <= 0:
        raise StudyError(f"V_SG does not rise from {1e3 * (load - step):g} to {1e3 * (load + step):g} mA")
    return 2 * step / spread * rise / load_max


def check_replacement(kit_27, kit_125, plain_27, plain_125, expected):
    """Ratios of the kit element and its plain replacement, and what fails."""
    kit, plain = kit_125 / kit_27, plain_125 / plain_27
    failures = []
    if abs(plain / expected - 1) > PLAIN_TOLERANCE:
        failures.append(f"the plain resistor reads R(125 C)/R(27 C) = {plain:.5f} where the kit's coefficients "
                        f"give {expected:.5f}, more than {100 * PLAIN_TOLERANCE:g} % apart")
    if abs(kit - 1) > FLAT:
        failures.append(f"the kit element reads R(125 C)/R(27 C) = {kit:.5f}, no longer flat within "
                        f"{100 * FLAT:g} %, so ngspice may now apply the coefficients")
    if abs(plain_27 / kit_27 - 1) > MATCH:
        failures.append(f"the plain resistor reads {plain_27:.6g} Ohm at 27 C where the kit element reads "
                        f"{kit_27:.6g} Ohm, more than {100 * MATCH:g} % apart")
    return kit, plain, failures


def quiet(refgnd, run):
    """REFGND of a run without the lift must stay at ground."""
    worst = max(map(abs, refgnd))
    if worst > QUIET:
        raise StudyError(f"{run}: REFGND reaches {1e6 * worst:.3g} uV without the lift, more than "
                         f"{1e6 * QUIET:g} uV, so the lift-off copy still lifts")
    return worst


def settled(columns, run, hold=HOLD):
    """The ramp from the end of its no-load hold, with the load in A as its time axis."""
    times = columns["time"]
    early, start = (interpolate(times, columns["v(vout)"], moment) for moment in (hold / 2, hold))
    if abs(start - early) > SETTLE:
        raise StudyError(f"{run}: VOUT still moves by {1e6 * abs(start - early):.3g} uV over the second half "
                         f"of the no-load hold, more than {1e6 * SETTLE:g} uV")
    keep = [index for index, moment in enumerate(times) if moment > hold]
    result = {"time": [0.0] + [times[index] - hold for index in keep]}
    for name, values in columns.items():
        if name != "time":
            result[name] = [interpolate(times, values, hold)] + [values[index] for index in keep]
    return result


def step_droop(columns, run):
    """VOUT(0) - VOUT at the end of a held step, which must have settled over its last ms."""
    times, vout = columns["time"], columns["v(vout)"]
    last = interpolate(times, vout, times[-1] - 1e-3)
    if abs(vout[-1] - last) > SETTLE:
        raise StudyError(f"{run}: VOUT still moves by {1e6 * abs(vout[-1] - last):.3g} uV over the last ms of the "
                         f"held step, more than {1e6 * SETTLE:g} uV")
    return vout[0] - vout[-1]


def static(ramp, held, run):
    """The ramp's droop at the step's load must match the held step's."""
    if abs(ramp - held) > STATIC:
        raise StudyError(f"{run}: the ramp droops {1e3 * ramp:.4f} mV at {1e3 * STEP_LOAD:g} mA where a held step "
                         f"droops {1e3 * held:.4f} mV, more than {1e6 * STATIC:g} uV apart, so the ramp is too fast")
    return ramp - held


def trim_steps(droop_by_code):
    """lsb_mv, bit1_weight and bit2_weight from the 20 mA droops at codes 0, 1, 2 and 4, as the trim bench takes them."""
    step = droop_by_code[1] - droop_by_code[0]
    if step == 0:
        raise StudyError("codes 0 and 1 droop alike, so the trim has no step to weigh")
    return {"lsb_mv": abs(step) * 1000, "bit1_weight": (droop_by_code[2] - droop_by_code[0]) / step,
            "bit2_weight": (droop_by_code[4] - droop_by_code[0]) / step}


@dataclass
class Sweep:
    temperature: float
    on: list
    off: list
    droop: list
    lift: list
    residual: list
    bow_pct: float
    lowest: float
    refgnd_lift: float
    sensitivity: dict
    ramped: float
    held: float


def sweep(temperature, on, off, held, run):
    """Figures of one temperature from the ramps with (on) and without (off) the lift, and the held step."""
    loads = [milliamps / 1000 for milliamps in LOADS_MA]
    vout_on = [interpolate(on["time"], on["v(vout)"], load) for load in loads]
    vout_off = [interpolate(off["time"], off["v(vout)"], load) for load in loads]
    quiet(off["v(refgnd)"], f"{run} without the lift")

    # Every point of the ramp up to 20 mA counts towards the bow, not only those at whole mA
    inside = [(value, load) for load, value in zip(on["time"], on["v(vout)"]) if load <= LOAD_MAX]
    bow = bow_pct([value for value, _ in inside] + [vout_on[-1]])
    lowest = min(inside)[1]

    vsg = [vin - gate for vin, gate in zip(off["v(vin)"], off["v(xdut.gate)"])]
    shape = {milliamps: sensitivity(off["time"], vsg, milliamps / 1000) for milliamps in SENSITIVITY_MA}
    refgnd = interpolate(on["time"], on["v(refgnd)"], LOAD_MAX) * 11 / 4
    ramped = vout_off[0] - interpolate(off["time"], off["v(vout)"], STEP_LOAD)
    static(ramped, held, run)
    return Sweep(temperature, vout_on, vout_off, droops(vout_off), lifts(vout_on, vout_off), droops(vout_on),
                 bow, lowest, refgnd, shape, ramped, held)


# Decks

def ramp_deck(pdk_root, corner, temperature, code, lift, iref=0.0, step=False):
    """A load ramp after the no-load hold, or with step a load step to STEP_LOAD held for STEP_HOLD."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    state = "with" if lift else "without"
    end = HOLD + (STEP_HOLD if step else RAMP_END)
    load = f"{HOLD + 50e-6:g} {STEP_LOAD:g} {end:g} {STEP_LOAD:g}" if step else f"{end:g} {RAMP_END:g}"
    return f"""* ldo load {'step' if step else 'ramp'} at {corner.name}, {temperature:g} C, code {code}, {state} the lift
{header(pdk_root, corner, temperature)}.include cells.spice
Vsupply vin 0 {{vdd}}
Ibias vin ibias 1u
Vref vref refgnd 1.2
Iref vin refgnd {iref:g}
Etrim0 trim0 0 vin 0 {bits[0]}
Etrim1 trim1 0 vin 0 {bits[1]}
Etrim2 trim2 0 vin 0 {bits[2]}
Cout vout esr 1u
Resr esr 0 5m
Iload vout 0 pwl(0 0 {HOLD:g} 0 {load})
.nodeset v(vout)=3.3 v(refgnd)=0
Xdut vin 0 vout vout vref refgnd ibias trim0 trim1 trim2 ldo

.control
optran 0 0 0 50u 50m 0
tran 20u {end:g} 0 20u
set wr_singlescale
set wr_vecnames
wrdata ramp.txt {' '.join(WAVES)}
.endc
.end
"""


def bench_body(bench, folder=BENCHES):
    """A bench's text between its title line and its .end."""
    path = Path(folder, f"{bench}.sp")
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    lines = path.read_text().replace("$ROOT", str(ROOT)).splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(ends) != 1:
        raise StudyError(f"{path} has no single .end line")
    return "\n".join(lines[1:ends[0]])


def bench_deck(pdk_root, bench, body, corner, netlist):
    """A bench as sign-off runs it: a title of its own, then the kit header and the cells before its body."""
    return f"* {bench} at {corner.name}, {netlist} netlist\n{header(pdk_root, corner)}.include cells.spice\n{body}\n.end\n"


def values_deck(pdk_root, corner, kinds):
    lines = [f"* res_xhigh_po at 27 C with the {corner.name} passives", header(pdk_root, corner, 27.0)]
    for index, kind in enumerate(kinds):
        lines += [f"Vdrive{index} drive{index} 0 0.1", f"Xunit{index} drive{index} 0 0 {kind.instance()}"]
    lines += [".control", "op"]
    for index, _ in enumerate(kinds):
        lines += [f"let r{index}_ohm = -v(drive{index}) / i(Vdrive{index})", f"print r{index}_ohm"]
    return "\n".join(lines + [".endc", ".end", ""])


def check_deck(pdk_root, corner, kinds, ohms, coefficients):
    lines = [f"* res_xhigh_po and its plain replacement at 27 and 125 C with the {corner.name} passives",
             header(pdk_root, corner, 27.0) + model_card(coefficients)]
    for index, kind in enumerate(kinds):
        lines += [f"Vkit{index} kit{index} 0 0.1", f"Xkit{index} kit{index} 0 0 {kind.instance()}",
                  f"Vplain{index} plain{index} 0 0.1", f"Rplain{index} plain{index} 0 {ohms[kind]:.10g} {MODEL}"]
    lines.append(".control")
    for temperature in (27, 125):
        lines += [f"option temp={temperature}", "op"]
        for index, _ in enumerate(kinds):
            for part in ("kit", "plain"):
                name = f"{part}{index}_{temperature}"
                lines += [f"let {name} = -v({part}{index}) / i(V{part}{index})", f"print {name}"]
    return "\n".join(lines + [".endc", ".end", ""])


# Runs

class Study:
    def __init__(self, out, pdk_root, bodies):
        self.out, self.pdk_root, self.bodies, self.times = Path(out), pdk_root, bodies, {}

    def run(self, name, deck, cells=None):
        started = time.monotonic()
        files = {"cells.spice": cells} if cells is not None else {}
        output = simulate(self.out / name, name, deck, files)
        self.times[name] = time.monotonic() - started
        return output

    def bench(self, bench, corner, netlist, cells):
        name = f"{bench}_{corner.name}_{netlist}"
        output = self.run(name, bench_deck(self.pdk_root, bench, self.bodies[bench], corner, netlist), cells)
        found = figures(output, REGULATION if bench == "regulation" else TRIM, name)
        if bench == "regulation":
            if abs(found["temp_c"] - corner.temp) > 1e-6:
                raise StudyError(f"{name}: the sweep ran at {found['temp_c']:g} C, not at {corner.temp:g} C")
            found["trim_code"] = trim_code(found["trim_code"], name)
        return found

    def ramp(self, name, corner, temperature, code, lift, cells, iref=0.0, step=False):
        self.run(name, ramp_deck(self.pdk_root, corner, temperature, code, lift, iref, step), cells)
        path = self.out / name / "ramp.txt"
        if not path.is_file():
            raise StudyError(f"{name}: ngspice wrote no ramp.txt")
        columns = waveform(path.read_text(), WAVES, name)
        end = HOLD + (STEP_HOLD if step else RAMP_END)
        if columns["time"][-1] < end * (1 - 1e-9):
            raise StudyError(f"{name}: the run stops at {1e3 * columns['time'][-1]:g} ms")
        return settled(columns, name)

    def step(self, temperature, code, cells):
        name = f"step_{tag(temperature)}_off"
        return step_droop(self.ramp(name, TT, temperature, code, False, cells, step=True), name)

    def trim(self, corner, netlist, cells):
        """The trim steps from settled ramps at codes 0, 1, 2 and 4."""
        droop_by_code = {}
        for code in TRIM_CODES:
            name = f"trim_settled_{corner.name}_{netlist}_code{code}"
            columns = self.ramp(name, corner, corner.temp, code, True, cells, IREF)
            droop_by_code[code] = columns["v(vout)"][0] - interpolate(columns["time"], columns["v(vout)"], LOAD_MAX)
        try:
            return trim_steps(droop_by_code)
        except StudyError as error:
            raise StudyError(f"trim_settled_{corner.name}_{netlist}: {error}") from None

    def values(self, corner, kinds):
        name = f"values_{corner.name}"
        output = self.run(name, values_deck(self.pdk_root, corner, kinds))
        found = figures(output, [f"r{index}_ohm" for index, _ in enumerate(kinds)], name)
        return {kind: found[f"r{index}_ohm"] for index, kind in enumerate(kinds)}

    def check(self, corner, kinds, ohms, coefficients):
        name = f"check_{corner.name}"
        output = self.run(name, check_deck(self.pdk_root, corner, kinds, ohms, coefficients))
        names = [f"{part}{index}_{temperature}" for index, _ in enumerate(kinds)
                 for part in ("kit", "plain") for temperature in (27, 125)]
        found = figures(output, names, name)
        rows, failures = [], []
        for index, kind in enumerate(kinds):
            kit, plain, failed = check_replacement(found[f"kit{index}_27"], found[f"kit{index}_125"],
                                                   found[f"plain{index}_27"], found[f"plain{index}_125"],
                                                   coefficients.ratio(125))
            rows.append((kind, found[f"kit{index}_27"], kit, plain, coefficients.ratio(125)))
            failures += [f"{name}, {kind.instance()}: {failure}" for failure in failed]
        return rows, failures


def study(out, pdk_root):
    """Every run of the study; returns the figures and what the doc's tables need."""
    started = time.monotonic()
    texts = netlists()
    kinds = forms(texts)
    kit_cells = cells_text(texts)
    off_cells = cells_text(dict(texts, ldo=lift_off(texts["ldo"])))
    coefficients = {corner.name: corner_coefficients(pdk_root, corner) for corner in CORNERS}
    # Netlists and benches are read once, so that a rebuild during the runs cannot mix two versions
    runs = Study(out, pdk_root, {bench: bench_body(bench) for bench in ("regulation", "trim")})

    pool = ThreadPoolExecutor(WORKERS)
    try:
        # trim search at tt, and the kit element's values at 27 C
        search = pool.submit(runs.bench, "regulation", TT, "kit", kit_cells)
        values = {corner.name: pool.submit(runs.values, corner, kinds) for corner in CORNERS}
        ohms = {name: job.result() for name, job in values.items()}
        code = search.result()["trim_code"]

        # ramps, benches on both netlists, and the replacement check
        ramps = {(temperature, lift): pool.submit(runs.ramp, f"ramp_{tag(temperature)}_{'on' if lift else 'off'}", TT,
                                                  temperature, code, lift, kit_cells if lift else off_cells)
                 for temperature in TEMPERATURES for lift in (True, False)}
        steps = {temperature: pool.submit(runs.step, temperature, code, off_cells) for temperature in TEMPERATURES}
        benches, checks = {("tt", "kit", "regulation"): search}, {}
        for corner in CORNERS:
            nominal = {kind: at_tnom(value, coefficients[corner.name]) for kind, value in ohms[corner.name].items()}
            restored_cells = cells_text(restored(texts, nominal), model_card(coefficients[corner.name]))
            checks[corner.name] = pool.submit(runs.check, corner, kinds, nominal, coefficients[corner.name])
            for netlist, cells in (("kit", kit_cells), ("restored", restored_cells)):
                for bench in ("regulation", "trim"):
                    if (corner.name, netlist, bench) not in benches:
                        benches[corner.name, netlist, bench] = pool.submit(runs.bench, bench, corner, netlist, cells)
                benches[corner.name, netlist, "settled"] = pool.submit(runs.trim, corner, netlist, cells)

        sweeps = {temperature: sweep(temperature, ramps[temperature, True].result(), ramps[temperature, False].result(),
                                     steps[temperature].result(), f"ramp_{tag(temperature)}")
                  for temperature in TEMPERATURES}
        measured = {key: job.result() for key, job in benches.items()}
        checked = {name: job.result() for name, job in checks.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    failures = [failure for _, failed in checked.values() for failure in failed]
    if failures:
        raise StudyError("the plain resistor does not stand in for the kit element: " + "; ".join(failures))
    return Results(code, sweeps, measured, {name: rows for name, (rows, _) in checked.items()},
                   coefficients, runs.times, time.monotonic() - started)


@dataclass
class Results:
    code: int
    sweeps: dict
    measured: dict
    checks: dict
    coefficients: dict
    times: dict
    wall: float


# Reporting

def summary(results):
    """Every figure as (name, value), in the order printed."""
    rows = [("trim_code_tt", results.code)]
    base = results.sweeps[27.0]
    for temperature, item in results.sweeps.items():
        label = tag(temperature)
        for index, milliamps in enumerate(LOADS_MA):
            rows += [(f"vout_lift_v_{label}_{milliamps}ma", item.on[index]),
                     (f"vout_nolift_v_{label}_{milliamps}ma", item.off[index]),
                     (f"droop_mv_{label}_{milliamps}ma", 1e3 * item.droop[index]),
                     (f"lift_mv_{label}_{milliamps}ma", 1e3 * item.lift[index]),
                     (f"residual_mv_{label}_{milliamps}ma", 1e3 * item.residual[index])]
        rows += [(f"droop_20ma_mv_{label}", 1e3 * item.droop[-1]), (f"lift_0ma_mv_{label}", 1e3 * item.lift[0]),
                 (f"lift_20ma_mv_{label}", 1e3 * item.lift[-1]), (f"residual_20ma_mv_{label}", 1e3 * item.residual[-1]),
                 (f"refgnd_lift_20ma_mv_{label}", 1e3 * item.refgnd_lift), (f"bow_pct_{label}", item.bow_pct),
                 (f"lowest_vout_ma_{label}", 1e3 * item.lowest)]
        rows += [(f"p_{milliamps}ma_{label}", value) for milliamps, value in item.sensitivity.items()]
        rows.append((f"step_droop_{1e3 * STEP_LOAD:g}ma_mv_{label}", 1e3 * item.held))
    for temperature in (125.0, -40.0):
        item = results.sweeps[temperature]
        rows += [(f"droop_20ma_ratio_{tag(temperature)}_27c",
                  ratio(item.droop[-1], base.droop[-1], "raw droop at 20 mA, 27 C")),
                 (f"lift_20ma_ratio_{tag(temperature)}_27c",
                  ratio(item.lift[-1], base.lift[-1], "lift at 20 mA, 27 C"))]
    for (corner, netlist, bench), found in results.measured.items():
        kind = "settled_" if bench == "settled" else ""
        rows += [(f"{figure}_{kind}{corner}_{netlist}", found[figure]) for figure in COMPARED if figure in found]
    for corner, checked in results.checks.items():
        coefficients = results.coefficients[corner]
        rows += [(f"tc1_per_k_{corner}", coefficients.tc1), (f"tc2_per_k2_{corner}", coefficients.tc2)]
        for kind, ohms, kit, plain, expected in checked:
            rows += [(f"r27_ohm_{kind.label()}_{corner}", ohms), (f"kit_ratio_125c_{kind.label()}_{corner}", kit),
                     (f"plain_ratio_125c_{kind.label()}_{corner}", plain),
                     (f"expected_ratio_125c_{kind.label()}_{corner}", expected)]
    return rows


def number(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def csv_text(rows):
    """Every figure, those of each mA of the load sweeps included."""
    return f"# Generated by {COMMAND} (make study-droop)\nname,value\n" + \
        "".join(f"{name},{number(value)}\n" for name, value in rows)


def list_table(title, head, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [head] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def blocks(results):
    """The doc's generated blocks, by name."""
    made = f"from ``make study-droop`` ({COMMAND})"
    found = {}
    rows = [[f"{temperature:g}", f"{1e3 * item.droop[-1]:.3f}", f"{1e3 * item.lift[0]:.3f}", f"{1e3 * item.lift[-1]:.3f}",
             f"{1e3 * item.refgnd_lift:.3f}", f"{1e3 * item.residual[-1]:.3f}", f"{item.bow_pct:.4f}",
             f"{1e3 * item.lowest:.2f}"]
            for temperature, item in results.sweeps.items()]
    found["summary"] = (f"The search at 27 C and 5.0 V picks trim code {results.code}.\n\n" + list_table(
        f"Droop, lift and bow at 20 mA, tt, VIN 5.0 V, {made}",
        ["Temperature (C)", "Droop without lift (mV)", "Lift at no load (mV)", "Lift (mV)", "V(REFGND)·11/4 (mV)",
         "Residual with lift (mV)", "Bow with lift (%)", "Lowest VOUT at (mA)"], rows))

    found["static"] = list_table(
        f"Droop at {1e3 * STEP_LOAD:g} mA without the lift, on the ramp and after a held step, {made}",
        ["Temperature (C)", "Ramp (mV)", "Held step (mV)", "Difference (uV)"],
        [[f"{temperature:g}", f"{1e3 * item.ramped:.4f}", f"{1e3 * item.held:.4f}",
          f"{round(1e6 * (item.ramped - item.held), 1) + 0.0:.1f}"] for temperature, item in results.sweeps.items()])

    named = dict(summary(results))
    found["ratios"] = list_table(f"Temperature ratios at 20 mA, {made}", ["Quantity", "125 C over 27 C", "-40 C over 27 C"], [
        ["Droop without lift"] + [f"{named[f'droop_20ma_ratio_{label}_27c']:.4f}" for label in ("125c", "m40c")],
        ["Lift"] + [f"{named[f'lift_20ma_ratio_{label}_27c']:.4f}" for label in ("125c", "m40c")]])

    found["sensitivity"] = list_table(
        f"P(I) of the pass array without the lift, {made}", ["Load (mA)"] + [f"{temperature:g} C" for temperature in TEMPERATURES],
        [[str(milliamps)] + [f"{results.sweeps[temperature].sensitivity[milliamps]:.3f}" for temperature in TEMPERATURES]
         for milliamps in SENSITIVITY_MA])

    columns = [(corner.name, netlist) for corner in CORNERS for netlist in ("kit", "restored")]
    rows = []
    for figure in COMPARED:
        bench = "trim" if figure in TRIM else "regulation"
        rows.append([f"``{bench}.{figure}``"] + [number(results.measured[corner, netlist, bench][figure])
                                               for corner, netlist in columns])
    for figure in TRIM:
        rows.append([f"``{figure}``, settled"] + [number(results.measured[corner, netlist, "settled"][figure])
                                                  for corner, netlist in columns])
    found["restored"] = list_table(f"Regulation and trim on the kit's netlist and with the coefficients restored, {made}",
                                   ["Figure"] + [f"{corner} {netlist}" for corner, netlist in columns], rows)

    rows = []
    for corner in CORNERS:
        coefficients = results.coefficients[corner.name]
        for kind, ohms, kit, plain, expected in results.checks[corner.name]:
            rows.append([corner.name, f"``{kind.instance()}``", f"{ohms:.6g}", f"{coefficients.tc1:.4g}",
                         f"{coefficients.tc2:.4g}", f"{coefficients.tnom:g}", f"{plain:.5f}", f"{expected:.5f}", f"{kit:.5f}"])
    found["replacement"] = list_table(
        f"The kit element and its plain replacement, {made}",
        ["Corner", "Element", "R at 27 C (Ohm)", "tc1 (1/K)", "tc2 (1/K²)", "tnom (C)", "Plain R(125)/R(27)",
         "Expected", "Kit R(125)/R(27)"], rows)

    rows = []
    for part, names in parts(results.times).items():
        rows.append([PARTS[part], str(len(names)), f"{sum(results.times[name] for name in names):.0f}"])
    rows.append(["Whole study, at most three runs at a time", str(len(results.times)), f"{results.wall:.0f} (wall)"])
    found["runs"] = list_table(f"ngspice runs, one thread each, {made}", ["Part", "Runs", "Time (s)"], rows)
    return found


PARTS = {"search": "Trim search and sweep at tt (regulation bench)",
         "ramps": "Load ramps at three temperatures, with and without the lift, and held steps",
         "replacement": "Values of the kit element and check of its replacement",
         "benches": "Regulation and trim benches, kit and restored netlists",
         "settled": "Settled trim ramps, kit and restored netlists"}


def parts(times):
    """Run names grouped by part of the study."""
    grouped = {part: [] for part in PARTS}
    for name in times:
        if name == "regulation_tt_kit":
            grouped["search"].append(name)
        elif name.startswith(("ramp_", "step_")):
            grouped["ramps"].append(name)
        elif name.startswith(("values_", "check_")):
            grouped["replacement"].append(name)
        elif name.startswith("trim_settled_"):
            grouped["settled"].append(name)
        else:
            grouped["benches"].append(name)
    return grouped


def markers(name):
    return f".. begin generated {name}", f".. end generated {name}"


def missing_blocks(text, names):
    return [name for name in names if any(text.count(marker) != 1 for marker in markers(name))]


NOTE = f".. Generated by {COMMAND}; rerun make study-droop to refresh."
BLOCKS = ("static", "summary", "ratios", "sensitivity", "restored", "replacement", "runs")


def update_doc(text, found, note=None):
    """The doc with every generated block replaced, each after NOTE; a block without its two markers fails."""
    absent = missing_blocks(text, found)
    if absent:
        raise StudyError(f"the doc lacks the markers of the generated blocks {', '.join(absent)}")
    for name, block in found.items():
        begin, end = markers(name)
        start, stop = text.index(begin) + len(begin), text.index(end)
        if stop < start:
            raise StudyError(f"the doc's end marker of {name} comes before its begin marker")
        text = text[:start] + f"\n\n{note or NOTE}\n\n{block}\n\n" + text[stop:]
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the run folders")
    parser.add_argument("--doc", type=Path, default=DOC, help="page whose generated blocks are refreshed")
    parser.add_argument("--summary", type=Path, default=SUMMARY, help="CSV of every figure")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        absent = missing_blocks(args.doc.read_text() if args.doc.is_file() else "", BLOCKS)
        if absent:
            raise StudyError(f"{args.doc} lacks the markers of the generated blocks {', '.join(absent)}")
        results = study(args.out, pdk_root)
        rows = summary(results)

        # The page is read again after the runs, so that edits to its text in the meantime are kept
        text = update_doc(args.doc.read_text() if args.doc.is_file() else "", blocks(results))
    except StudyError as error:
        print(f"droop study: {error}", file=sys.stderr)
        return 1

    for name, value in rows:
        print(f"{name} = {number(value)}")
    for part, names in parts(results.times).items():
        print(f"time_{part}_s = {sum(results.times[name] for name in names):.0f}")
    print(f"time_wall_s = {results.wall:.0f}")
    args.summary.write_text(csv_text(rows))
    args.doc.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
