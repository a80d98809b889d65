"""Kit figures of one pass unit, the parts of R_low and the amplifier's first stage, written to the committed tables."""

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
STAGE_CASES = ("tt", "slow_hot", "fast_cold")

PASS_COLUMNS = ["case", "process", "temp_c", "vin_v", "vsd_v", "id_a", "vsg_v", "gm_s", "sigma_pct"]
PARTS_COLUMNS = ["part", "process", "temp_c", "ohms"]
STAGE_COLUMNS = ["case", "process", "temp_c", "vin_v", "ea_v", "driver_a", "gm_s", "gds_pair_s", "gds_load_s",
                 "cgg_f", "cgd_f", "cgs_f"]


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

# Triode NMOS at each temperature that the lift must track, res_xhigh_po at its resistance corners
TRIODE_POINTS = {"tt": [27], "ss": [27, 125], "ff": [27, -40]}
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
        stages = [case for case in CASES if case.name in STAGE_CASES]
        for case in stages:
            jobs.append((stage_deck(lib, case), folder / f"stage_{case.name}", f"stage_{case.name}"))
        with ThreadPoolExecutor(PARALLEL) as pool:
            outputs = list(pool.map(lambda job: simulate(*job), jobs))

        # Pass unit
        table = []
        for case in CASES:
            nominal = sweep(folder / f"{case.process}_nom" / f"{case.name}.txt")
            samples = sweep(folder / f"{case.process}_mm" / f"{case.name}.txt")
            table += rows(case, nominal, samples)

        # Parts, from the printed lines of every run
        printed = {}
        for output in outputs:
            printed.update(re.findall(r"^((?:triode|xhigh_po)_\w+) = (\S+)", output, flags=re.M))
        parts = []
        for part, points in (("triode", TRIODE_POINTS), ("xhigh_po", XHIGH_PO_POINTS)):
            for process, temps in points.items():
                for temp in temps:
                    name = f"{part}_{process}_{temp}".replace("-", "m")
                    if name not in printed:
                        raise RuntimeError(f"ngspice printed no {name}")
                    parts.append([part, process, temp, f"{float(printed[name]):.6g}"])

        # First stage, from the runs after the parts
        stage = []
        for case, output in zip(stages, outputs[-len(stages):]):
            stage += stage_rows(case, output)

    write(PASS_TABLE, PASS_COLUMNS, table)
    write(PARTS_TABLE, PARTS_COLUMNS, parts)
    write(STAGE_TABLE, STAGE_COLUMNS, stage)
    return len(table), len(parts), len(stage)
