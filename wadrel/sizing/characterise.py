"""Kit figures of the pass unit, R_low, the first stage and the driver's gate node, written to the committed tables."""

import math
import re
import statistics
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from wadrel import ngspice
from wadrel.layout.cells import CELLS

HERE = Path(__file__).resolve().parent
PASS_TABLE = HERE / "pass_unit.csv"
PARTS_TABLE = HERE / "rlow_parts.csv"
STAGE_TABLE = HERE / "amp_stage.csv"
GATE_TABLE = HERE / "gate_node.csv"
STRING_TABLE = HERE / "rlow_string.csv"
COMMAND = "python3 -m wadrel.sizing characterise"

UNIT = "sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=2"
UNIT_WIDTH = 10.0
TRIODE = "sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1"
XHIGH_PO = "sky130_fd_pr__res_xhigh_po_0p35 l=0.51"
VOUT = 3.3
TRIODE_DRAIN = 0.01
SAMPLES = 100
SEED = 1
STEP = 0.001
SAMPLE_STEP = 0.005
PER_DECADE = 20
CURRENTS = (1e-8, 1e-3)
PARALLEL = 2

# First stage of the schematic: the GA half of pair_p320 with fb at VREF, its NMOS mirror load (XLA, XLB)
# and the driver (XD) sinking from one diode-connected pass unit (XDIO)
PAIR = CELLS["pair_p320"][1]
PAIR_HALF = (f"sky130_fd_pr__{PAIR['device']} w={PAIR['w']:g} l={PAIR['l']:g} "
             f"mult={PAIR['fingers']} m={PAIR['fingers']}")
LOAD = "sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=4"
DRIVER = "sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2"
DIODE = UNIT
VREF = 1.2
HALF_CURRENT = 10e-6
EA_STEPS = (30, 220, 2)  # amplifier output from 0.30 to 2.20 V in 20 mV steps, in hundredths of a volt
AC_HZ = 1e5

# Standing current of the driver: a triode PMOS from VIN to the gate node, its gate at GND (XRB)
STANDING = "sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 m=1"
GATE_VINS = (4.5, 5.0, 5.5)

# R_low as drawn: the base XR0 at a range of widths, and the three trimmed segments with their switches
BASE_LENGTH = 0.85
BASE_WIDTHS = tuple(width / 10 for width in range(6, 121))
SEGMENTS = ("sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.35 m=4", "sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.35 m=2",
            "sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.35 m=1")
SWITCHES = ("sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=27", "sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=14",
            "sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=7")
CODES = range(8)
STRING_VIN = 5.0
STRING_PROCESSES = ("tt", "ss", "ff", "sf")

# Drive of the R_low elements, 20 mA over the sense ratio of 7640
LIFT_CURRENT = 2.6e-6

PASS_COLUMNS = ["case", "process", "temp_c", "vin_v", "vsd_v", "id_a", "vsg_v", "gm_s", "sigma_pct"]
PARTS_COLUMNS = ["part", "process", "temp_c", "ohms"]
STAGE_COLUMNS = ["case", "process", "temp_c", "vin_v", "ea_v", "driver_a", "gm_s", "gds_pair_s", "gds_load_s",
                 "cgg_f", "cgd_f", "cgs_f"]
GATE_COLUMNS = ["case", "process", "temp_c", "vin_v", "id_a", "vsg_v", "diode_a", "diode_gm_s", "rb_a", "rb_g_s"]
STRING_COLUMNS = ["element", "process", "temp_c", "w_um", "code", "ohms"]


@dataclass(frozen=True)
class Case:
    name: str
    process: str
    temp: float
    vin: float
    vsd: float


# Corners, the trim point of each process, and dropout at slow and hot
CASES = [
    Case("tt", "tt", 27, 5.0, 5.0 - VOUT),
    Case("slow_hot", "ss", 125, 4.5, 4.5 - VOUT),
    Case("fast_cold", "ff", -40, 5.5, 5.5 - VOUT),
    Case("slow_27", "ss", 27, 5.0, 5.0 - VOUT),
    Case("fast_27", "ff", 27, 5.0, 5.0 - VOUT),
    Case("dropout", "ss", 125, 3.6, 0.3),
]
PROCESSES = list(dict.fromkeys(case.process for case in CASES))

# Points of the droop of the driver: each process at the trim point and at its corner's temperatures,
# at the VIN of that corner; the first stage and the gate node are characterised at each
DROOP_CASES = [
    Case("tt", "tt", 27, 5.0, 5.0 - VOUT),
    Case("tt_hot", "tt", 125, 5.0, 5.0 - VOUT),
    Case("tt_cold", "tt", -40, 5.0, 5.0 - VOUT),
    Case("slow_27", "ss", 27, 5.0, 5.0 - VOUT),
    Case("slow_hot", "ss", 125, 4.5, 4.5 - VOUT),
    Case("fast_27", "ff", 27, 5.0, 5.0 - VOUT),
    Case("fast_cold", "ff", -40, 5.5, 5.5 - VOUT),
    Case("sf_27", "sf", 27, 5.0, 5.0 - VOUT),
    Case("sf_hot", "sf", 125, 4.5, 4.5 - VOUT),
]

# Triode NMOS at each temperature that the lift must track, res_xhigh_po at its resistance corners
TRIODE_POINTS = {"tt": [27, 125, -40], "ss": [27, 125], "ff": [27, -40], "sf": [27, 125]}
XHIGH_PO_POINTS = {"tt": [27], "hh": [27], "ll": [27]}


def library(pdk_root):
    path = Path(pdk_root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not path.is_file():
        raise ValueError(f"no model library at {path}")
    return path


def pass_deck(lib, process, samples):
    """One run of every case of a process, sweeping V_SG of samples units; more than one runs with mismatch."""
    section = f"{process}_mm" if samples > 1 else process
    step = SAMPLE_STEP if samples > 1 else STEP
    lines = [f"pass unit sweep at {section}", f".lib {lib} {section}", f".option seed={SEED}",
             "Vs s 0 5", "Vsg s g 0", "Vd d 0 3.3"]
    for index in range(samples):
        lines += [f"Vm{index} d{index} d 0", f"Xu{index} d{index} g s s {UNIT}"]
    lines.append(".control")
    probes = " ".join(f"i(Vm{index})" for index in range(samples))
    for case in CASES:
        if case.process == process:
            lines += [f"option temp={case.temp}", f"alter Vs dc={case.vin}", f"alter Vd dc={case.vin - case.vsd}",
                      f"dc Vsg 0 {case.vin} {step}", f"wrdata {case.name}.txt {probes}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parts_deck(lib, process):
    """Triode NMOS with its gate at VOUT, and one res_xhigh_po unit, each with a small drive."""
    lines = [f"R_low parts at {process}", f".lib {lib} {process}",
             f"Vg gate 0 {VOUT}", f"Vt tdrain 0 {TRIODE_DRAIN}", f"Xt tdrain gate 0 0 {TRIODE}",
             "Vr rtop 0 0.1", f"Xr rtop 0 0 {XHIGH_PO}", ".control"]
    for part, points in (("triode", TRIODE_POINTS), ("xhigh_po", XHIGH_PO_POINTS)):
        source = "Vt" if part == "triode" else "Vr"
        drive = TRIODE_DRAIN if part == "triode" else 0.1
        for temp in points.get(process, []):
            name = f"{part}_{process}_{temp}".replace("-", "m")
            lines += [f"option temp={temp}", "op", f"let {name} = -{drive} / i({source})", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ea_points():
    start, stop, step = EA_STEPS
    return [f"{value / 100:.2f}" for value in range(start, stop + 1, step)]


def stage_deck(lib, case):
    """The GA half of the pair and its load at each output voltage ea, with the driver current at that ea.

    Three copies of the half each take the AC drive on one terminal, gate, drain or source, so that one
    AC run gives g_m, g_ds and the gate's capacitances. The source of each copy is fed its half of the
    tail current and held at AC ground by 1 F, through which the third copy is driven.
    """
    lines = [f"first stage at {case.name}", f".lib {lib} {case.process}", f"Vin vin 0 {case.vin}"]

    # Pair half, driven on the gate, the drain and the source
    for copy, (gate, drain, source) in enumerate((("ac 1", "", "0"), ("", "ac 1", "0"), ("", "", "0 ac 1")), 1):
        lines += [f"Is{copy} vin s{copy} {HALF_CURRENT}", f"Vc{copy} c{copy} 0 {source}", f"Cs{copy} s{copy} c{copy} 1",
                  f"Vg{copy} g{copy} 0 {VREF} {gate}".rstrip(), f"Vd{copy} d{copy} 0 1 {drain}".rstrip(),
                  f"Xp{copy} d{copy} g{copy} s{copy} vin {PAIR_HALF}"]

    # Mirror load at the same current, driven on its drain
    lines += [f"Il vin db {HALF_CURRENT}", f"Xl db db 0 0 {LOAD}", "Vn dn 0 1 ac 1", f"Xn dn db 0 0 {LOAD}"]

    # Driver and the diode pass unit it sinks from
    lines += ["Vm vin vm 0", f"Xdio gate gate vm vm {DIODE}", "Vea ea 0 1", f"Xd gate ea 0 0 {DRIVER}"]

    lines += [".control", f"option temp={case.temp}", f"foreach ea {' '.join(ea_points())}"]
    lines += [f"  alter {source} dc=$ea" for source in ("Vd1", "Vd2", "Vd3", "Vn", "Vea")]
    lines += ["  op", "  echo op $ea $&i(Vm)", f"  ac lin 1 {AC_HZ} {AC_HZ}", f"  let omega = 2 * pi * {AC_HZ}",
              "  let gm = abs(real(i(Vd1)))", "  let cgg = abs(imag(i(Vg1))) / omega",
              "  let gds = abs(real(i(Vd2)))", "  let cgd = abs(imag(i(Vg2))) / omega",
              "  let cgs = abs(imag(i(Vg3))) / omega", "  let gdsn = abs(real(i(Vn)))",
              "  echo ac $ea $&gm $&gds $&gdsn $&cgg $&cgd $&cgs", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_rows(case, output):
    """Table rows of one case from the echoed lines of its run; every ea must have both lines."""
    currents = dict(re.findall(r"^op (\S+) (\S+)$", output, flags=re.M))
    small = {match[0]: match[1:] for match in re.findall(r"^ac (\S+)" + r" (\S+)" * 6 + "$", output, flags=re.M)}
    table = []
    for ea in ea_points():
        if ea not in currents or ea not in small:
            raise RuntimeError(f"{case.name}: ngspice printed no figures at ea = {ea} V")
        values = [float(currents[ea]), *map(float, small[ea])]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise RuntimeError(f"{case.name}: a figure at ea = {ea} V is not positive: {values}")
        table.append([case.name, case.process, case.temp, case.vin, ea, *(f"{value:.6g}" for value in values)])
    return table


def gate_deck(lib, process):
    """The gate node swept at each point of a process: a pass unit, the diode unit and the standing PMOS.

    The pass unit's drain sits at VOUT, the diode unit is diode-connected, and the standing PMOS has its
    gate at GND and its drain on the node, so its V_SD is the diode unit's V_SG.
    """
    lines = [f"gate node at {process}", f".lib {lib} {process}", "Vs vin 0 5", "Vsg vin g 0", f"Vd d 0 {VOUT}",
             "Vmp dp d 0", f"Xp dp g vin vin {UNIT}",
             "Vmd vin sd 0", f"Xdio g g sd vin {DIODE}",
             "Vmr vin sr 0", f"Xrb g 0 sr vin {STANDING}", ".control"]
    for case in DROOP_CASES:
        if case.process != process:
            continue
        for vin in GATE_VINS:
            lines += [f"option temp={case.temp}", f"alter Vs dc={vin}",
                      f"dc Vsg 0 {vin} {STEP}", f"wrdata {gate_file(case, vin)} i(Vmp) i(Vmd) i(Vmr)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_file(case, vin):
    return f"{case.name}_{vin:g}.txt".replace(".", "v", 1)


def gate_rows(case, vin, sweep_data):
    """Table rows of one point at log-spaced pass unit currents, with the diode unit and standing PMOS there."""
    vsg, (unit, diode, standing) = sweep_data

    def slope(values):
        return [(values[j + 1] - values[j - 1]) / (vsg[j + 1] - vsg[j - 1]) for j in range(1, len(vsg) - 1)]

    diode_gm, standing_g = slope(diode), slope(standing)
    first = next((j for j, value in enumerate(unit) if value > CURRENTS[0] / 10), None)
    if first is None:
        raise RuntimeError(f"{case.name} at {vin:g} V: the sweep never reaches {CURRENTS[0] / 10:g} A")
    vsg, unit, diode, standing = (values[first + 1:-1] for values in (vsg, unit, diode, standing))
    diode_gm, standing_g = diode_gm[first:], standing_g[first:]
    for name, values in (("pass unit", unit), ("diode unit", diode), ("standing PMOS", standing)):
        if any(b <= a for a, b in zip(values, values[1:])):
            raise RuntimeError(f"{case.name} at {vin:g} V: the current of the {name} does not rise with V_SG")

    low, high = (round(math.log10(limit) * PER_DECADE) for limit in CURRENTS)
    table = []
    for exponent in range(low, high + 1):
        target = 10 ** (exponent / PER_DECADE)
        if not unit[0] <= target <= unit[-1]:
            continue
        point = at(unit, vsg, target)
        figures = [at(vsg, values, point) for values in (diode, diode_gm, standing, standing_g)]
        if not all(value > 0 for value in figures):
            raise RuntimeError(f"{case.name} at {vin:g} V: a figure at {target:.3g} A is not positive: {figures}")
        table.append([case.name, case.process, case.temp, vin, f"{target:.6g}", f"{point:.6f}",
                      *(f"{value:.6g}" for value in figures)])
    return table


def string_deck(lib, process):
    """R_low's base at each width, and the trimmed segments at each code, each fed the lift current at 27 C.

    A code of k opens the switches of its set bits, as a high TRIM pin does through its inverter; a closed
    switch has its gate at VIN.
    """
    lines = [f"R_low string at {process}", f".lib {lib} {process}", f"Vg gate 0 {VOUT}", f"Vin vin 0 {STRING_VIN}"]
    for index, width in enumerate(BASE_WIDTHS):
        lines += [f"Ib{index} 0 b{index} {LIFT_CURRENT}",
                  f"Xb{index} b{index} gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width:g} l={BASE_LENGTH:g}"]
    for code in CODES:
        lines.append(f"It{code} 0 c{code}s1 {LIFT_CURRENT}")
        for bit, (segment, switch) in enumerate(zip(SEGMENTS, SWITCHES)):
            top, bottom = f"c{code}s{bit + 1}", (f"c{code}s{bit + 2}" if bit < len(SEGMENTS) - 1 else "0")
            drive = "0" if code >> bit & 1 else "vin"
            lines += [f"Xr{code}_{bit} {top} gate {bottom} 0 {segment}",
                      f"Xs{code}_{bit} {top} {drive} {bottom} 0 {switch}"]
    lines += [".control", "option temp=27", "op"]
    for index, width in enumerate(BASE_WIDTHS):
        lines += [f"let r = v(b{index}) / {LIFT_CURRENT}", f"echo base {width:.2f} $&r"]
    for code in CODES:
        lines += [f"let r = v(c{code}s1) / {LIFT_CURRENT}", f"echo trim {code} $&r"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def string_rows(process, output):
    """Table rows of one process from the echoed lines; every width and code must be there."""
    printed = {("base", key): value for key, value in re.findall(r"^base (\S+) (\S+)$", output, flags=re.M)}
    printed.update({("trim", key): value for key, value in re.findall(r"^trim (\d) (\S+)$", output, flags=re.M)})
    wanted = [("base", f"{width:.2f}") for width in BASE_WIDTHS] + [("trim", str(code)) for code in CODES]
    table = []
    for element, key in wanted:
        if (element, key) not in printed:
            raise RuntimeError(f"R_low string at {process}: ngspice printed no {element} {key}")
        ohms = float(printed[element, key])
        if not math.isfinite(ohms) or ohms <= 0:
            raise RuntimeError(f"R_low string at {process}: {element} {key} is not positive: {ohms}")
        width, code = (key, "") if element == "base" else ("", key)
        table.append([element, process, 27, width, code, f"{ohms:.6g}"])
    return table


def simulate(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    output, code = ngspice.run(folder, f"{name}.sp", 600, f"{name}.log", ngspice.INIT + "set numdgt=10\n")

    # ngspice in batch mode can exit with 0 after an error in the deck, so the log counts too
    if code != 0 or "error" in output.lower():
        raise RuntimeError(f"ngspice run {name} failed with code {code}:\n{output[-2000:]}")
    return output


def sweep(path):
    """V_SG and the current of each unit, from wrdata's pairs of columns."""
    columns = list(zip(*(map(float, line.split()) for line in Path(path).read_text().splitlines() if line.strip())))
    if not columns:
        raise RuntimeError(f"{path} holds no sweep")
    return list(columns[0]), [list(column) for column in columns[1::2]]


def at(xs, ys, x):
    """Linear interpolation of ys at x, xs ascending."""
    for index in range(1, len(xs)):
        if xs[index] >= x:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    raise ValueError(f"{x} lies outside the sweep")


def rows(case, nominal, samples):
    """Table rows of one case at log-spaced unit currents."""
    vsg, (current,) = nominal
    gm = [(current[j + 1] - current[j - 1]) / (vsg[j + 1] - vsg[j - 1]) for j in range(1, len(vsg) - 1)]
    # Leakage makes the sweep ragged far below the table
    first = next((j for j, value in enumerate(current) if value > CURRENTS[0] / 10), None)
    if first is None:
        raise RuntimeError(f"{case.name}: the sweep never reaches {CURRENTS[0] / 10:g} A")
    vsg, current, gm = vsg[first + 1:-1], current[first + 1:-1], gm[first:]
    if any(b <= a for a, b in zip(current, current[1:])):
        raise RuntimeError(f"{case.name}: the current does not rise with V_SG")

    sample_vsg, sample_currents = samples
    low, high = (round(math.log10(limit) * PER_DECADE) for limit in CURRENTS)
    table = []
    for exponent in range(low, high + 1):
        target = 10 ** (exponent / PER_DECADE)
        if not current[0] <= target <= current[-1]:
            continue
        point = at(current, vsg, target)
        spread = [at(sample_vsg, values, point) for values in sample_currents]
        sigma = 100 * statistics.stdev(spread) / statistics.mean(spread)
        table.append([case.name, case.process, case.temp, case.vin, round(case.vsd, 6),
                      f"{target:.6g}", f"{point:.6f}", f"{at(current, gm, target):.6g}", f"{sigma:.4g}"])
    return table


def write(path, columns, table):
    header = f"# generated by {COMMAND}; do not edit\n" + ",".join(columns) + "\n"
    path.write_text(header + "".join(",".join(str(value) for value in row) + "\n" for row in table))


def characterise(pdk_root, folder=None):
    lib = library(pdk_root)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder or scratch)
        jobs = []
        for process in PROCESSES:
            for samples in (1, SAMPLES):
                name = f"{process}_{'mm' if samples > 1 else 'nom'}"
                jobs.append((pass_deck(lib, process, samples), folder / name, name))
        for process in dict.fromkeys([*TRIODE_POINTS, *XHIGH_PO_POINTS]):
            jobs.append((parts_deck(lib, process), folder / f"parts_{process}", f"parts_{process}"))
        for case in DROOP_CASES:
            jobs.append((stage_deck(lib, case), folder / f"stage_{case.name}", f"stage_{case.name}"))
        gate_processes = list(dict.fromkeys(case.process for case in DROOP_CASES))
        for process in gate_processes:
            jobs.append((gate_deck(lib, process), folder / f"gate_{process}", f"gate_{process}"))
        for process in STRING_PROCESSES:
            jobs.append((string_deck(lib, process), folder / f"string_{process}", f"string_{process}"))
        with ThreadPoolExecutor(PARALLEL) as pool:
            outputs = dict(zip((job[2] for job in jobs), pool.map(lambda job: simulate(*job), jobs)))

        # Pass unit
        table = []
        for case in CASES:
            nominal = sweep(folder / f"{case.process}_nom" / f"{case.name}.txt")
            samples = sweep(folder / f"{case.process}_mm" / f"{case.name}.txt")
            table += rows(case, nominal, samples)

        # Parts, from the printed lines of every run
        printed = {}
        for output in outputs.values():
            printed.update(re.findall(r"^((?:triode|xhigh_po)_\w+) = (\S+)", output, flags=re.M))
        parts = []
        for part, points in (("triode", TRIODE_POINTS), ("xhigh_po", XHIGH_PO_POINTS)):
            for process, temps in points.items():
                for temp in temps:
                    name = f"{part}_{process}_{temp}".replace("-", "m")
                    if name not in printed:
                        raise RuntimeError(f"ngspice printed no {name}")
                    parts.append([part, process, temp, f"{float(printed[name]):.6g}"])

        # First stage
        stage = []
        for case in DROOP_CASES:
            stage += stage_rows(case, outputs[f"stage_{case.name}"])

        # Gate node
        gate = []
        for case in DROOP_CASES:
            for vin in GATE_VINS:
                gate += gate_rows(case, vin, sweep(folder / f"gate_{case.process}" / gate_file(case, vin)))

        # R_low string
        string = []
        for process in STRING_PROCESSES:
            string += string_rows(process, outputs[f"string_{process}"])

    write(PASS_TABLE, PASS_COLUMNS, table)
    write(PARTS_TABLE, PARTS_COLUMNS, parts)
    write(STAGE_TABLE, STAGE_COLUMNS, stage)
    write(GATE_TABLE, GATE_COLUMNS, gate)
    write(STRING_TABLE, STRING_COLUMNS, string)
    return len(table), len(parts), len(stage), len(gate), len(string)
