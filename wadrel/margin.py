"""Phase and gain margins of a loop from the two AC runs of a double-injection probe."""

import cmath
import math
from dataclasses import dataclass
from pathlib import Path

# Fewest frequency points that a run may hold
LEAST_POINTS = 5

# Largest phase step between neighbouring points that the unwrapping can follow
STEP_DEG = 90.0

# Most phase lead allowed below the worst 0 dB crossing
LEAD_DEG = 90.0


@dataclass(frozen=True)
class Margins:
    """Worst phase and gain margins. Where gm_lower_bound is set, gm_db and gm_hz are at the sweep's top."""

    pm_deg: float
    ugf_hz: float
    gm_db: float
    gm_hz: float
    gm_lower_bound: bool


# Reading wrdata files

def read_wrdata(path, names):
    """Frequencies and complex vectors of a file written by ngspice's wrdata.

    The file must come from `set wr_singlescale` and `set wr_vecnames`: a header of `frequency` and each
    vector's name twice, then rows of the frequency and each vector's real and imaginary parts. Returns
    the frequencies and a dict from each of NAMES to its values. Raises ValueError on anything else.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read: {error}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise ValueError(f"{path}: is empty")

    # Header
    number, header = numbered[0]
    pairs = header[1:]
    if header[0].lower() != "frequency" or len(pairs) % 2 or pairs[0::2] != pairs[1::2]:
        raise ValueError(f"{path}:{number}: the header is not 'frequency' and a pair of columns per vector")
    columns = {}
    for index, name in enumerate(pairs[0::2]):
        columns.setdefault(name.lower(), []).append(1 + 2 * index)
    for name in names:
        found = columns.get(name.lower(), [])
        if len(found) != 1:
            raise ValueError(f"{path}:{number}: the header names {name} {len(found)} times, not once")

    # Rows
    frequencies, rows = [], []
    for number, words in numbered[1:]:
        if len(words) != len(header):
            raise ValueError(f"{path}:{number}: {len(words)} columns where the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: a column is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: a column is not finite")
        if values[0] <= 0 or (frequencies and values[0] <= frequencies[-1]):
            raise ValueError(f"{path}:{number}: the frequency {values[0]:g} Hz is not positive and above the last")
        frequencies.append(values[0])
        rows.append(values)
    if len(rows) < LEAST_POINTS:
        raise ValueError(f"{path}: {len(rows)} frequency points, fewer than {LEAST_POINTS}")

    vectors = {}
    for name in names:
        column = columns[name.lower()][0]
        vectors[name] = [complex(row[column], row[column + 1]) for row in rows]
    return frequencies, vectors


# Return ratio

def return_ratio(return_voltage, forward_voltage, probe_current):
    """Return ratio at one frequency from the voltage run's v(a) and v(b) and the current run's i(Vprobe).

    The probe is `Vprobe b a 0 ac 1` and `Iprobe 0 a 0 ac 0`, with node a on the driver's side. The voltage
    run has Vprobe at ac 1, and the current run Iprobe at ac 1. Raises ValueError where a ratio is undefined.
    """
    forward_current = -probe_current
    if forward_voltage == 0 or forward_current == 0:
        raise ValueError("the probe's forward side carries no voltage or no current")
    # Far below 0 dB the product of the two ratios is near 1, so nine digits from wrdata give T to about 1e-9 / |T|
    voltage_ratio = -return_voltage / forward_voltage
    current_ratio = (1 - forward_current) / forward_current
    denominator = voltage_ratio + current_ratio + 2
    if denominator == 0:
        raise ValueError("the voltage and current ratios give no return ratio")
    return (voltage_ratio * current_ratio - 1) / denominator


def loop_gain(voltage_path, current_path, return_node, forward_node, probe):
    """Frequencies and return ratios from the two wrdata files of the probe.

    RETURN_NODE and FORWARD_NODE name v(a) and v(b), and PROBE names i(Vprobe), each as written in both
    files. Raises ValueError on a bad file, on runs at different frequencies, or where either run does not
    show its own source alone (v(b) - v(a) of 1 V in the voltage run and of 0 V in the current run).
    """
    names = (return_node, forward_node, probe)
    frequencies, voltage = read_wrdata(voltage_path, names)
    current_frequencies, current = read_wrdata(current_path, names)
    if len(frequencies) != len(current_frequencies) or any(
            abs(f - g) > 1e-6 * f for f, g in zip(frequencies, current_frequencies)):
        raise ValueError(f"{voltage_path} and {current_path} are not at the same frequencies")

    # wrdata keeps nine digits, so the probe's own voltage is checked to a part per million of the largest
    for run, path, wanted in ((voltage, voltage_path, 1), (current, current_path, 0)):
        for f, a, b in zip(frequencies, run[return_node], run[forward_node]):
            if abs(b - a - wanted) > 1e-6 * max(abs(a), abs(b), 1):
                raise ValueError(f"{path}: {forward_node} - {return_node} is {b - a:.6g} at {f:g} Hz where "
                                 f"the probe sets {wanted} V; the runs or nodes are swapped or the alter failed")

    ratios = [return_ratio(a, b, i) for a, b, i in
              zip(voltage[return_node], voltage[forward_node], current[probe])]
    return frequencies, ratios


# Margins

def unwrapped_degrees(ratios):
    """Phase of each ratio in degrees, continued from the first point's principal value.

    The step from one point to the next is taken as the principal angle of their quotient, so every true
    step must be well under 180 degrees. A step of more than STEP_DEG raises ValueError.
    """
    phases = [math.degrees(cmath.phase(ratios[0]))]
    for index in range(1, len(ratios)):
        step = math.degrees(cmath.phase(ratios[index] / ratios[index - 1]))
        if abs(step) > STEP_DEG:
            raise ValueError(f"the phase moves {step:.1f} deg between points {index - 1} and {index}; "
                             f"the sweep is too coarse to follow it")
        phases.append(phases[-1] + step)
    return phases


def crossings(values, level):
    """(index, fraction) of each place where VALUES passes LEVEL, by linear interpolation between points."""
    found = []
    for index in range(len(values) - 1):
        before, after = values[index], values[index + 1]
        if (before > level) != (after > level):
            found.append((index, (level - before) / (after - before)))
    return found


def between(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def margins(frequencies, ratios):
    """Phase margin at the worst 0 dB crossing and gain margin at the worst -180 deg crossing.

    Raises ValueError where no margin can be given: a loop that is not negative feedback at the lowest
    frequency, that has no 0 dB crossing, whose phase is past -360 deg at a 0 dB crossing or leads by
    more than LEAD_DEG below the worst one, or a sweep too coarse to follow the phase.
    """
    if len(frequencies) != len(ratios) or len(frequencies) < 2:
        raise ValueError("margins need at least two points, and a ratio per frequency")
    if any(f <= 0 or not math.isfinite(f) for f in frequencies) or any(
            g <= f for f, g in zip(frequencies, frequencies[1:])):
        raise ValueError("the frequencies are not positive and increasing")
    if any(not cmath.isfinite(ratio) or ratio == 0 for ratio in ratios):
        raise ValueError("a return ratio is zero or not finite")

    # Sign at the lowest point
    if ratios[0].real <= 0:
        raise ValueError(f"the return ratio at {frequencies[0]:g} Hz is {ratios[0]:.4g}, whose real part is not "
                         f"positive; the loop as cut is positive feedback or has a right-half-plane pole, "
                         f"or the sweep starts too high")

    logs = [math.log10(f) for f in frequencies]
    decibels = [20 * math.log10(abs(ratio)) for ratio in ratios]
    phases = unwrapped_degrees(ratios)

    # Phase margin at every 0 dB crossing, falling or rising
    found = []
    for index, fraction in crossings(decibels, 0.0):
        frequency = 10 ** between(logs, index, fraction)
        phase = between(phases, index, fraction)
        # Past -360 deg the margin would wrap back to a healthy-looking figure, so it is refused
        if phase <= -360:
            raise ValueError(f"the phase is {phase:.1f} deg at the 0 dB crossing at {frequency:g} Hz, past -360 deg")
        # A margin is given in (-180, 180]. A lead past 0 deg at a crossing therefore reads as a negative
        # margin, which fails rather than passes.
        found.append((180 - (-phase) % 360, frequency, phase))
    if not found:
        raise ValueError(f"|T| does not cross 0 dB from {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    pm_deg, ugf_hz, worst_phase = min(found)

    # Our loops, cut at the gate, have no phase lead. A pair of right-half-plane poles with positive DC gain
    # shows as a phase that climbs toward +180 deg, which this catches. It is a heuristic. It misses a single
    # right-half-plane pole with positive DC gain (its lead stays under 90 deg), right-half-plane poles
    # whose lead is hidden by the lag of other poles, and any above the worst crossing.
    lead = max([phase for f, phase in zip(frequencies, phases) if f < ugf_hz] + [worst_phase])
    if lead > LEAD_DEG:
        raise ValueError(f"the phase leads by {lead:.1f} deg below the 0 dB crossing at {ugf_hz:g} Hz; "
                         f"the loop as cut may have right-half-plane poles")

    # Gain margin at every crossing of an odd multiple of 180 deg
    gains = []
    for turn in range(math.ceil((min(phases) - 180) / 360), math.floor((max(phases) - 180) / 360) + 1):
        for index, fraction in crossings(phases, 180 + 360 * turn):
            gains.append((-between(decibels, index, fraction), 10 ** between(logs, index, fraction)))
    if gains:
        gm_db, gm_hz = min(gains)
        return Margins(pm_deg, ugf_hz, gm_db, gm_hz, False)

    # Where the phase reaches no such crossing, the figure at the top frequency is a lower bound, provided
    # |T| does not rise again above the sweep. A row of "at least" is then judged on less than the margin.
    return Margins(pm_deg, ugf_hz, -decibels[-1], frequencies[-1], True)


def figures(result):
    """The margins as `name = number` lines."""
    return f"pm_deg = {result.pm_deg:.6g}\ngm_db = {result.gm_db:.6g}\nugf_hz = {result.ugf_hz:.6g}\n"
