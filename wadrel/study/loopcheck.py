"""Loop cross-checks at tt, 20 mA, 1 uF and 5 mOhm: two probe cuts, a load step's ring-down and the divider tap."""

import argparse
import cmath
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from wadrel import loop, margin, ngspice
from wadrel.layout import rstring
from wadrel.layout.cells import CELLS
from wadrel.sizing import characterise, design
from wadrel.study import RevisionError, droop
from wadrel.study import revision as shared_revision
from wadrel.study.droop import StudyError

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "study" / "loopcheck"
DOC = ROOT / "doc" / "regulator.rst"
COMMAND = "python3 -m wadrel.study.loopcheck"
TARGET = "make study-loop"

# The point of every run; code 3 is the one the regulation bench picks at tt
CODE = 3
LOAD = 0.02
CLOAD = 1e-6
ESR = 0.005
FEEDFORWARD = "Xff"
EXTRA = ("v(xdut.fb)", "v(vout)")
TABLE_HZ = (10.0, 100.0, 1e3, 1e4, 1e5, 1e6, 3e6)
WORKERS = 3

# Load step from 19 to 20 mA after a hold, then a window long enough for the ring to die out
STEP_FROM = 0.019
STEP_AT = 10e-6
STEP_RISE = 10e-9
STEP_END = 60e-6
TRAN_STEP = 2e-9
# wrdata keeps nine digits, 10 nV on VOUT, so the solver is held to a tighter tolerance than its default
RELTOL = 1e-5

# Limits of the ring-down
HYSTERESIS = 0.1e-6
FLOOR = 1e-6
LEAST_RATIO = 0.05
LEAST_HEIGHTS = 3

DB_3 = 3.0
DEG_45 = -45.0


# Netlists

def joined(text):
    """TEXT with every continuation line folded into the card before it."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+"):
            if not lines:
                raise StudyError("the netlist starts with a continuation line")
            lines[-1] = f"{lines[-1]} {line.lstrip()[1:].strip()}"
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def without(text, instance=FEEDFORWARD, cell=loop.CELL):
    """TEXT with the one card INSTANCE of subcircuit CELL removed; anything else fails."""
    lines = text.splitlines()
    inside, found = False, []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == instance.lower():
            found.append(index)
    if len(found) != 1:
        raise StudyError(f"subcircuit {cell} holds {len(found)} instances {instance}, expected one")
    if found[0] + 1 < len(lines) and lines[found[0] + 1].lstrip().startswith("+"):
        raise StudyError(f"{instance} goes on over a continuation line; join the netlist first")
    del lines[found[0]]
    return "\n".join(lines) + "\n"


def header_text(pdk_root, load):
    """The kit header at tt, as sign-off writes it for the loop bench, at one load."""
    return droop.header(pdk_root, droop.TT) + f".param iload={load:g}\n.param cload={CLOAD:g}\n.param esr={ESR:g}\n"


# Ring-down

@dataclass(frozen=True)
class Ring:
    """A ring-down: frequency, ratio of a height to the one a period later, the heights, and the ring's zero crossings."""
    frequency_hz: float
    ratio: float
    heights: tuple
    times: tuple


def samples(times, values, start):
    """The points at or after START; a short, garbled or backward waveform fails."""
    if len(times) != len(values) or len(times) < 3:
        raise StudyError("the waveform has fewer than three points, or its columns differ in length")
    if not all(math.isfinite(value) for value in list(times) + list(values)):
        raise StudyError("the waveform holds a value that is not a finite number")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise StudyError("the waveform's time runs backwards")
    if not times[0] <= start < times[-1]:
        raise StudyError(f"the step at {start:g} s lies outside the waveform from {times[0]:g} to {times[-1]:g} s")
    first = next(index for index, moment in enumerate(times) if moment >= start)
    if len(times) - first < 3:
        raise StudyError("the waveform has fewer than three points after the step")
    return list(times[first:]), list(values[first:])


def turning_points(times, values, hysteresis=HYSTERESIS):
    """(time, value) of each turn of VALUES that it leaves by more than HYSTERESIS.

    A flat top is timed at its middle. The first move away from the first value by more than
    HYSTERESIS sets the first direction.
    """
    found = []
    direction, best, flat = 0, 0, 0
    for index in range(1, len(values)):
        if direction == 0:
            if abs(values[index] - values[0]) > hysteresis:
                direction = 1 if values[index] > values[0] else -1
                best = flat = index
            continue
        change = (values[index] - values[best]) * direction
        if change > 0:
            best = flat = index
        elif change == 0:
            flat = index
        elif -change > hysteresis:
            found.append(((times[best] + times[flat]) / 2, values[best]))
            direction, best, flat = -direction, index, index
    return found


def heights(points):
    """Each turn's height over the mean of its two neighbours, which removes a steady drift."""
    return [abs(middle[1] - (before[1] + after[1]) / 2) for before, middle, after in zip(points, points[1:], points[2:])]


def zero_crossings(times, values, points, kept, half_ratio):
    """Times where the ring crosses its baseline between the turns whose heights were read.

    A damped sine's turns fall by half_ratio each half period, so a height h is the ring's own
    excursion times 1 + (r + 1/r)/2, and the baseline at a turn is the turn less that excursion.
    Between turns the baseline is taken as straight. A drift moves the turns but not the crossings,
    so the frequency is read from these.
    """
    scale = 1 + (half_ratio + 1 / half_ratio) / 2
    bases = []
    for index, height in enumerate(kept, 1):
        moment, value = points[index]
        sign = 1 if value > (points[index - 1][1] + points[index + 1][1]) / 2 else -1
        bases.append((moment, value - sign * height / scale))
    found = []
    for (start, low), (stop, high) in zip(bases, bases[1:]):
        previous = None
        for moment, value in zip(times, values):
            if not start <= moment <= stop:
                continue
            residual = value - (low + (high - low) * (moment - start) / (stop - start))
            if previous and (previous[1] > 0) != (residual > 0):
                found.append(previous[0] + (moment - previous[0]) * previous[1] / (previous[1] - residual))
                break
            previous = (moment, residual)
        else:
            raise StudyError(f"the ring does not cross its baseline between {start:g} and {stop:g} s")
    return found


def ring_down(times, values, start):
    """The ring after a step at START, or None where it does not ring.

    Heights are read from the second turn on while they stay above FLOOR and LEAST_RATIO of the first.
    A waveform rings when at least LEAST_HEIGHTS are read, so that a whole period is seen. The ratio
    over a period comes from a least-squares line through the logarithms of the heights, and the
    frequency from the ring's zero crossings. A ring that grows fails.
    """
    times, values = samples(times, values, start)
    points = turning_points(times, values)
    kept = []
    for height in heights(points):
        if height < FLOOR or (kept and height < LEAST_RATIO * kept[0]):
            break
        kept.append(height)
    if len(kept) < LEAST_HEIGHTS:
        return None
    half_ratio = math.exp(slope([math.log(height) for height in kept]))
    if half_ratio >= 1:
        raise StudyError(f"the ring grows by {half_ratio:.3g} each half period, so the loop is unstable")
    if half_ratio ** 2 < LEAST_RATIO:
        return None
    crossings = zero_crossings(times, values, points, kept, half_ratio)
    frequency = (len(crossings) - 1) / (2 * (crossings[-1] - crossings[0]))
    return Ring(frequency, half_ratio ** 2, tuple(kept), tuple(crossings))


def slope(values):
    """Least-squares slope of VALUES against their index."""
    middle = (len(values) - 1) / 2
    mean = sum(values) / len(values)
    return sum((index - middle) * (value - mean) for index, value in enumerate(values)) / \
        sum((index - middle) ** 2 for index in range(len(values)))


@dataclass(frozen=True)
class Dip:
    """The first turn after the step, its time after the step, and how far the output rebounds past its end value."""
    depth_v: float
    after_s: float
    overshoot: float
    turns: int


def dip(times, values, start):
    """The first excursion after the step and the overshoot past the last value, as a share of the excursion."""
    times, values = samples(times, values, start)
    points = turning_points(times, values)
    if not points:
        raise StudyError("the output does not turn after the step within the run")
    moment, lowest = points[0]
    sign = 1 if lowest < values[0] else -1
    end = values[-1]
    later = [value for when, value in zip(times, values) if when > moment]
    past = max((value - end) * sign for value in later)
    excursion = (end - lowest) * sign
    if excursion <= 0:
        raise StudyError("the output ends beyond its first turn, so the step has no excursion to compare with")
    return Dip(abs(values[0] - lowest), moment - times[0], max(past, 0.0) / excursion, len(points) - 1)


def damping(ratio):
    """Damping ratio of a second-order response whose heights fall by RATIO over a period."""
    if not 0 < ratio < 1:
        raise StudyError(f"a ratio of {ratio:g} over a period is no ring-down")
    decrement = -math.log(ratio)
    return decrement / math.sqrt(4 * math.pi ** 2 + decrement ** 2)


def phase_margin(zeta):
    """Phase margin in degrees of the second-order loop whose closed loop has damping ZETA."""
    if not zeta > 0:
        raise StudyError(f"a damping ratio of {zeta:g} gives no phase margin")
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def crossover(ring_hz, zeta):
    """Crossover of the second-order loop that rings at RING_HZ with damping ZETA."""
    if not 0 < zeta < 1:
        raise StudyError(f"a damping ratio of {zeta:g} does not ring")
    return ring_hz * math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2) / math.sqrt(1 - zeta ** 2)


# Frequency responses

def checked_response(frequencies, ratios):
    if len(frequencies) != len(ratios) or len(frequencies) < 2:
        raise StudyError("the response needs two points or more, and a value at every frequency")
    if any(not (math.isfinite(f) and f > 0) for f in frequencies) or any(
            later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise StudyError("the frequencies are not positive and increasing")
    if any(not cmath.isfinite(value) or value == 0 for value in ratios):
        raise StudyError("the response holds a value that is zero or not finite")
    try:
        return [math.log10(f) for f in frequencies], margin.unwrapped_degrees(ratios)
    except ValueError as error:
        raise StudyError(f"the response's phase: {error}") from None


def first_crossing(frequencies, values, level, what):
    """Frequency of the first place where VALUES passes LEVEL, by linear interpolation in log f."""
    logs = [math.log10(f) for f in frequencies]
    found = margin.crossings(values, level)
    if not found:
        raise StudyError(f"the response never reaches {what} from {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    index, fraction = found[0]
    return 10 ** margin.between(logs, index, fraction)


def phase_point(frequencies, ratios, degrees=DEG_45):
    """Frequency where the unwrapped phase first reaches DEGREES."""
    _, phases = checked_response(frequencies, ratios)
    return first_crossing(frequencies, phases, degrees, f"{degrees:g} deg")


def corner_point(frequencies, ratios, drop_db=DB_3):
    """Frequency where the magnitude first falls DROP_DB below its value at the lowest frequency."""
    checked_response(frequencies, ratios)
    decibels = [20 * math.log10(abs(value)) for value in ratios]
    return first_crossing(frequencies, decibels, decibels[0] - drop_db, f"-{drop_db:g} dB")


def at(frequencies, ratios, frequency):
    """Magnitude in dB and unwrapped phase in degrees at FREQUENCY, interpolated in log f."""
    logs, phases = checked_response(frequencies, ratios)
    target = math.log10(frequency)
    if not logs[0] <= target <= logs[-1]:
        raise StudyError(f"{frequency:g} Hz lies outside the sweep from {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    decibels = [20 * math.log10(abs(value)) for value in ratios]
    return droop.interpolate(logs, decibels, target), droop.interpolate(logs, phases, target)


# Runs

@dataclass
class Probe:
    gate: margin.Margins
    vsns: margin.Margins
    frequencies: list
    gate_ratios: list
    vsns_ratios: list
    tap: list


def probe(folder, pdk_root, cells):
    """The loop bench's settle, Newton point and probes at CODE, with v(fb) and v(vout) of each voltage run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(pdk_root, LOAD))
    (folder / "cut.spice").write_text(loop.cut_netlist(cells, [loop.GATE, loop.LIFT]))
    try:
        result = loop.measure(folder, (folder / "header.spice").resolve(), (folder / "cut.spice").resolve(), CODE,
                              extra=EXTRA)
        if isinstance(result.vsns, Exception):
            raise StudyError(f"the VSNS cut gives no margin: {result.vsns}")
        runs = folder / f"code{CODE}"
        frequencies, gate = loop.above_floor(*loop.return_ratio(runs, "gate"))
        vsns_frequencies, vsns = loop.above_floor(*loop.return_ratio(runs, "vsns"))
        tap_frequencies, vectors = margin.read_wrdata(runs / "gate_extra.dat", EXTRA)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{folder.name}: ngspice ran past {loop.TIMEOUT} s and was stopped") from None
    except (loop.LoopError, ValueError, OSError) as error:
        raise StudyError(f"{folder.name}: {error}") from None
    if tap_frequencies[:len(frequencies)] != frequencies:
        raise StudyError(f"{folder.name}: the tap's sweep is not the loop gain's")
    tap = [fb / vout for fb, vout in zip(vectors["v(xdut.fb)"], vectors["v(vout)"])]
    common = min(len(frequencies), len(vsns_frequencies))
    return Probe(result.gate, result.vsns, frequencies[:common], gate[:common], vsns[:common], tap)


def step_control(nodes):
    lines = [f".nodeset v({name})={value:.9g}" for name, value in sorted(nodes.items())]
    lines += [f".options reltol={RELTOL:g}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {TRAN_STEP:g} {STEP_END:g} 0 {TRAN_STEP:g}", "wrdata step.dat v(vout)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step(folder, pdk_root, cells):
    """A load step on the loop bench's deck, from its Newton point at STEP_FROM; returns VOUT's waveform."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(pdk_root, STEP_FROM))
    (folder / "cut.spice").write_text(loop.cut_netlist(cells, [loop.GATE, loop.LIFT]))
    bench = loop.bench_text((folder / "header.spice").resolve(), (folder / "cut.spice").resolve(), CODE)
    bench += f"Istep vout 0 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + STEP_RISE:g} {LOAD - STEP_FROM:g})\n"
    try:
        (folder / "settle.sp").write_text(bench + loop.settle_control())
        output = loop.checked(*ngspice.run(folder, "settle.sp", loop.TIMEOUT, "settle.log"), f"{folder.name} settle")
        nodes = loop.node_voltages(output)
        (folder / "step.sp").write_text(bench + step_control(nodes))
        output, code = ngspice.run(folder, "step.sp", loop.TIMEOUT, "step.log")
        loop.newton_checked(loop.checked(output, code, f"{folder.name} step"), f"{folder.name} step")
        droop.verdict(output, code, f"{folder.name} step")
        text = (folder / "step.dat").read_text()
    except subprocess.TimeoutExpired:
        raise StudyError(f"{folder.name}: ngspice ran past {loop.TIMEOUT} s and was stopped") from None
    except (loop.LoopError, OSError) as error:
        raise StudyError(f"{folder.name}: {error}") from None
    columns = droop.waveform(text, ["v(vout)"], folder.name)
    if columns["time"][-1] < STEP_END * (1 - 1e-9):
        raise StudyError(f"{folder.name}: the run stops at {1e6 * columns['time'][-1]:g} us")
    return columns["time"], columns["v(vout)"]


def hand():
    """The sizing's tap figures at tt, and what it needs to give the divider's response with Cff."""
    figures = dict(design.design(characterise.PASS_TABLE, characterise.PARTS_TABLE))
    string = rstring.parse_divider(CELLS["divider_11"][1])
    unit = rstring.divider_nominal(string)["unit_ohm"]
    return {"pole_hz": figures["fb_pole_khz_tt"] * 1e3, "cin_f": figures["fb_cin_pf_tt"] * 1e-12,
            "cff_f": figures["cff_pf"] * 1e-12, "rth_ohm": figures["fb_rth_kohm"] * 1e3,
            "r_top": (string["units"] - string["tap"]) * unit, "r_bot": string["tap"] * unit}


def revision():
    """The short commit, and whether tracked files other than the page differ from it."""
    try:
        return shared_revision(ROOT, (str(DOC.relative_to(ROOT)),))
    except RevisionError as error:
        raise StudyError(str(error)) from None


@dataclass
class Results:
    probes: dict
    steps: dict
    hand: dict
    commit: str
    times: dict
    wall: float


def study(out, pdk_root):
    started = time.monotonic()
    commit = revision()
    texts = droop.netlists()
    cells = joined(droop.cells_text(texts))
    circuits = {"with": cells, "without": without(cells)}
    lift_off = joined(droop.cells_text(dict(texts, ldo=droop.lift_off(texts["ldo"]))))
    figures = hand()
    times = {}

    def timed(name, work, *arguments):
        begun = time.monotonic()
        result = work(Path(out) / name, pdk_root, *arguments)
        times[name] = time.monotonic() - begun
        return result

    pool = ThreadPoolExecutor(WORKERS)
    try:
        probes = {name: pool.submit(timed, f"probe_{name}", probe, text)
                  for name, text in dict(circuits, lift_off=lift_off).items()}
        steps = {name: pool.submit(timed, f"step_{name}", step, text) for name, text in circuits.items()}
        probes = {name: job.result() for name, job in probes.items()}
        steps = {name: job.result() for name, job in steps.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return Results(probes, steps, figures, commit, times, time.monotonic() - started)


# Figures

CIRCUITS = {"with": "With Xff (as drawn)", "without": "Without Xff", "lift_off": "With Xff, lift off"}


def ring_figures(times, values):
    """Everything the page gives of one load step."""
    ring = ring_down(times, values, STEP_AT)
    found = {"dip": dip(times, values, STEP_AT), "ring": ring}
    if ring:
        zeta = damping(ring.ratio)
        found.update(decrement=-math.log(ring.ratio), zeta=zeta, pm_deg=phase_margin(zeta),
                     crossover_hz=crossover(ring.frequency_hz, zeta))
    return found


def summary(results):
    """Every figure as (name, value), in the order printed."""
    rows = [("trim_code", CODE)]
    for name, item in results.probes.items():
        rows += [(f"pm_gate_{name}_deg", item.gate.pm_deg), (f"ugf_gate_{name}_hz", item.gate.ugf_hz),
                 (f"gm_gate_{name}_db", item.gate.gm_db), (f"pm_vsns_{name}_deg", item.vsns.pm_deg),
                 (f"ugf_vsns_{name}_hz", item.vsns.ugf_hz), (f"gm_vsns_{name}_db", item.vsns.gm_db)]
        for frequency in TABLE_HZ:
            for cut, ratios in (("gate", item.gate_ratios), ("vsns", item.vsns_ratios)):
                decibels, degrees = at(item.frequencies, ratios, frequency)
                rows += [(f"t_{cut}_{name}_{frequency:g}hz_db", decibels), (f"t_{cut}_{name}_{frequency:g}hz_deg", degrees)]
    for name, (times, values) in results.steps.items():
        found = ring_figures(times, values)
        rows += [(f"dip_{name}_uv", 1e6 * found["dip"].depth_v), (f"dip_{name}_after_us", 1e6 * found["dip"].after_s),
                 (f"overshoot_{name}_pct", 100 * found["dip"].overshoot), (f"turns_{name}", found["dip"].turns)]
        if found["ring"]:
            rows += [(f"ring_{name}_hz", found["ring"].frequency_hz), (f"ring_ratio_{name}", found["ring"].ratio),
                     (f"ring_heights_{name}", len(found["ring"].heights)), (f"ring_zeta_{name}", found["zeta"]),
                     (f"ring_pm_{name}_deg", found["pm_deg"]), (f"ring_crossover_{name}_hz", found["crossover_hz"])]
    taps = tap_figures(results)
    rows += [(name, value) for name, value in taps.items()]
    return rows


def tap_figures(results):
    """v(fb)/v(vout) by hand and from the gate cut's voltage runs, without Xff and with it at the crossover."""
    figures = results.hand
    bare, drawn = results.probes["without"], results.probes["with"]
    bare_tap = bare.tap[:len(bare.frequencies)]
    drawn_tap = drawn.tap[:len(drawn.frequencies)]
    ugf = drawn.gate.ugf_hz

    flat = figures["r_bot"] / (figures["r_top"] + figures["r_bot"])
    by_hand = design.divider_response(figures["r_top"], figures["r_bot"], figures["cff_f"], figures["cin_f"], ugf)
    drawn_db, drawn_deg = at(drawn.frequencies, drawn_tap, ugf)
    return {"tap_pole_hand_hz": figures["pole_hz"], "tap_45deg_hz": phase_point(bare.frequencies, bare_tap),
            "tap_3db_hz": corner_point(bare.frequencies, bare_tap), "tap_low_db": 20 * math.log10(abs(bare_tap[0])),
            "tap_low_hand_db": 20 * math.log10(flat), "tap_ugf_hz": ugf, "tap_ugf_deg": drawn_deg,
            "tap_ugf_db": drawn_db - 20 * math.log10(abs(drawn_tap[0])),
            "tap_ugf_hand_deg": math.degrees(cmath.phase(by_hand)),
            "tap_ugf_hand_db": 20 * math.log10(abs(by_hand) / flat)}


def number(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def decimal(value, places):
    """VALUE to PLACES decimals, without the sign of a negative zero."""
    text = f"{value:.{places}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def kilohertz(value):
    return decimal(value / 1e3, 1)


def frequency_label(value):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def blocks(results):
    """The page's generated blocks, by name."""
    made = f"from ``{TARGET}`` on commit {results.commit}"
    named = dict(summary(results))
    found = {}

    # Both cuts of the circuit as drawn
    rows = []
    for frequency in TABLE_HZ:
        gate_db, gate_deg, vsns_db, vsns_deg = (named[f"t_{cut}_with_{frequency:g}hz_{unit}"]
                                                for cut in ("gate", "vsns") for unit in ("db", "deg"))
        rows.append([frequency_label(frequency), decimal(gate_db, 2), decimal(gate_deg, 1), decimal(vsns_db, 2),
                     decimal(vsns_deg, 1), decimal(gate_db - vsns_db, 2)])
    found["loopcheck_gain"] = droop.list_table(
        f"Loop gain of the two cuts with Xff at code {CODE}, {made}",
        ["Frequency", "Gate cut gain (dB)", "Gate cut phase (deg)", "VSNS cut gain (dB)", "VSNS cut phase (deg)",
         "Gate cut over VSNS cut (dB)"], rows)

    # Margins of every circuit and cut
    rows = []
    for name, circuit in CIRCUITS.items():
        for cut, label in (("gate", "gate"), ("vsns", "VSNS")):
            rows.append([circuit, label, decimal(named[f"t_{cut}_{name}_10hz_db"], 2),
                         kilohertz(named[f"ugf_{cut}_{name}_hz"]), decimal(named[f"pm_{cut}_{name}_deg"], 1),
                         decimal(named[f"gm_{cut}_{name}_db"], 1)])
    found["loopcheck_margins"] = droop.list_table(
        f"Crossover and margins of the two cuts at code {CODE}, {made}",
        ["Circuit", "Cut", "Gain at 10 Hz (dB)", "Crossover (kHz)", "Phase margin (deg)", "Gain margin (dB)"], rows)

    # Ring-down against the probe
    lines = [("Dip (uV)", "dip_{}_uv", 1), ("Dip after the step (us)", "dip_{}_after_us", 2),
             ("Turns after the dip", "turns_{}", None), ("Overshoot past the end value (%)", "overshoot_{}_pct", 1),
             ("Ring frequency (kHz)", "ring_{}_hz", "kHz"), ("Heights read", "ring_heights_{}", None),
             ("Ratio over a period", "ring_ratio_{}", 3), ("Damping ratio", "ring_zeta_{}", 3),
             ("Phase margin of a second-order loop (deg)", "ring_pm_{}_deg", 1),
             ("Crossover of that loop (kHz)", "ring_crossover_{}_hz", "kHz"),
             ("Probe's phase margin, gate cut (deg)", "pm_gate_{}_deg", 1),
             ("Probe's crossover, gate cut (kHz)", "ugf_gate_{}_hz", "kHz")]
    rows = [[label] + [cell(named.get(key.format(name)), form) for name in ("without", "with")]
            for label, key, form in lines]
    found["loopcheck_ring"] = droop.list_table(
        f"Load step from {1e3 * STEP_FROM:g} to {1e3 * LOAD:g} mA in {1e9 * STEP_RISE:g} ns at code {CODE}, {made}",
        ["Figure", CIRCUITS["without"], CIRCUITS["with"]], rows)

    # Divider tap
    rows = [["Tap pole without Xff (kHz)", kilohertz(named["tap_pole_hand_hz"]),
             f"{kilohertz(named['tap_45deg_hz'])} at -45 deg, {kilohertz(named['tap_3db_hz'])} at -3 dB"],
            ["v(fb)/v(vout) at low frequency (dB)", decimal(named["tap_low_hand_db"], 3),
             decimal(named["tap_low_db"], 3)],
            [f"Phase with Xff at the crossover, {kilohertz(named['tap_ugf_hz'])} kHz (deg)",
             decimal(named["tap_ugf_hand_deg"], 1), decimal(named["tap_ugf_deg"], 1)],
            ["Magnitude with Xff at the crossover over its low-frequency value (dB)",
             decimal(named["tap_ugf_hand_db"], 2), decimal(named["tap_ugf_db"], 2)]]
    found["loopcheck_tap"] = droop.list_table(f"The divider tap by hand and in the gate cut's voltage run, {made}",
                                              ["Figure", "By hand", "Simulated"], rows)
    return found


def cell(value, form):
    """A table cell: whole numbers as they are, kHz from Hz, otherwise to FORM decimals; no value is no ring."""
    if value is None:
        return "no ring"
    if form is None:
        return str(value)
    return kilohertz(value) if form == "kHz" else decimal(value, form)


BLOCKS = ("loopcheck_gain", "loopcheck_margins", "loopcheck_ring", "loopcheck_tap")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the run folders")
    parser.add_argument("--doc", type=Path, default=DOC, help="page whose generated blocks are refreshed")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        absent = droop.missing_blocks(args.doc.read_text() if args.doc.is_file() else "", BLOCKS)
        if absent:
            raise StudyError(f"{args.doc} lacks the markers of the generated blocks {', '.join(absent)}")
        results = study(args.out, pdk_root)
        rows = summary(results)
        note = f".. Generated by {COMMAND} ({TARGET}) on commit {results.commit}; rerun it to refresh."
        text = droop.update_doc(args.doc.read_text(), blocks(results), note)
    except StudyError as error:
        print(f"loop check study: {error}", file=sys.stderr)
        return 1

    for name, value in rows:
        print(f"{name} = {number(value)}")
    for name, seconds in sorted(results.times.items()):
        print(f"time_{name}_s = {seconds:.0f}")
    print(f"time_wall_s = {results.wall:.0f}")
    args.doc.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
