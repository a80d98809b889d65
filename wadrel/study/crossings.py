"""Crossing study: each block's shortest benches once at the corners that the specification's ranges allow."""

import argparse
import itertools
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from wadrel.study import RevisionError, droop
from wadrel.study import revision as shared_revision
from wadrel.study.droop import StudyError

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "study" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"
SUMMARY = ROOT / "doc" / "crossings.csv"
COMMAND = "python3 -m wadrel.study.crossings"
TARGET = "make study-crossings"
CONFIGS = {"ldo": Path("signoff/ldo.toml"), "primitives": Path("signoff/primitives.toml")}

SIMS = 3
CORES = "2-7"
JOBS = 2
# Guards against a hung run only; a run that reaches it fails
HANG = 3600

LOOP = "loop"
FLOOR_ROW = "trim_lsb"
# The loop bench's worst load in the sign-off run: 1 uF and 5 mOhm, at 0, 1 and 20 mA
LOOP_AT = {"vdd": (4.5, 5.5), "iload": (0.0, 1e-4, 1e-3, 2e-2), "cload": (1e-6,), "esr": (0.005,)}
VINS = (4.5, 5.5)


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    res: str
    cap: str
    vins: tuple = VINS
    # False where the specification's own corner already ran every bench, so that only the benches
    # whose VIN the corner sets are run
    whole: bool = True

    def corner(self, vin):
        return f"{self.name}_{vin:g}".replace(".", "v")

    def entry(self, vin):
        """The [[corner]] entry at one VIN; typical passives are left unnamed."""
        entry = {"name": self.corner(vin), "process": self.process, "vdd": vin, "temp": self.temp}
        for key in ("res", "cap"):
            if getattr(self, key) != "typical":
                entry[key] = getattr(self, key)
        return entry


CROSSINGS = (
    Crossing("ss_cold", "ss", -40, "high", "high"),
    Crossing("ff_hot", "ff", 125, "low", "low"),
    Crossing("sf_27c", "sf", 27, "typical", "typical"),
    Crossing("sf_125c", "sf", 125, "typical", "typical"),
    Crossing("fs_27c", "fs", 27, "typical", "typical"),
    Crossing("fs_125c", "fs", 125, "typical", "typical"),
    Crossing("ff_rc_high", "ff", -40, "high", "high"),
    Crossing("ss_rc_low", "ss", 125, "low", "low"),
    Crossing("tt_rhigh_clow", "tt", 27, "high", "low"),
    Crossing("tt_rlow_chigh", "tt", 27, "low", "high"),
    Crossing("tt", "tt", 27, "typical", "typical", whole=False),
    Crossing("slow_hot", "ss", 125, "high", "high", (5.5,), whole=False),
    Crossing("fast_cold", "ff", -40, "low", "low", (4.5,), whole=False),
)


# Configurations

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: object = None
    maximum: object = None
    unit: str = ""
    stretch: bool = False
    samples: int = 0
    at: tuple = ()

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}{unit}"
        return f"at most {self.maximum:g}{unit}"


def read_toml(path, root=ROOT):
    try:
        return tomllib.loads((Path(root) / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None


def includes(data):
    found = data.get("include", [])
    return [found] if isinstance(found, str) else list(found)


def rows_of(entries, where):
    """The rows of [[spec]] entries; a row whose figure names no bench fails."""
    rows = []
    for entry in entries:
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if not bench or not figure or "name" not in entry:
            raise StudyError(f"{where}: a row without a name or a figure BENCH.NAME: {entry}")
        if "min" not in entry and "max" not in entry:
            raise StudyError(f"{where}: row {entry['name']} has no limit")
        rows.append(Row(entry["name"], bench, figure, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        bool(entry.get("stretch", False)), int(entry.get("samples", 0)),
                        tuple(sorted(entry.get("at", {}).items()))))
    return rows


@dataclass
class Config:
    kind: str
    data: dict
    rows: list

    @property
    def benches(self):
        return [bench["name"] for bench in self.data.get("bench", [])]


def crossing_config(kind, path=None, root=ROOT, crossings=CROSSINGS):
    """The configuration KIND with the crossing corners added, and its rows.

    Library, cells, benches and every other entry follow the project's configuration. Its own
    corners are left out, and so are the rows that it restricts to named corners, because at a
    crossing they would judge again a figure that an unrestricted row already judges.
    """
    path = Path(path or CONFIGS[kind])
    data = read_toml(path, root)
    kept = {key: value for key, value in data.items() if key not in ("corner", "spec")}
    own = [row for row in data.get("spec", []) if "corners" not in row]
    if own:
        kept["spec"] = own

    rows, taken = rows_of(own, path), set()
    for name in includes(data):
        included = read_toml(name, root)
        rows += rows_of(included.get("spec", []), name)
        taken |= {corner["name"] for corner in included.get("corner", [])}
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise StudyError(f"{path}: a row name is given twice")
    benches = [bench["name"] for bench in data.get("bench", [])]
    if not benches:
        raise StudyError(f"{path} has no bench")

    corners = [crossing.entry(vin) for crossing in crossings for vin in crossing.vins]
    clashes = sorted(taken & {corner["name"] for corner in corners})
    if clashes:
        raise StudyError(f"{path}: the crossing corners {', '.join(clashes)} are already named there")
    kept["corner"] = corners
    # Rows of benches that this configuration does not hold (area, start-up) are not run here
    rows = [row for row in rows if row.bench in benches]
    return Config(kind, kept, rows)


KEY = re.compile(r"[A-Za-z0-9_-]+")


def toml_key(key):
    return key if KEY.fullmatch(key) else json.dumps(key)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise StudyError(f"{value} cannot be written to a configuration")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise StudyError(f"{value!r} cannot be written to a configuration")


def toml_text(data):
    """TOML for a configuration: plain keys first, then tables, then arrays of tables."""
    lines = [f"{toml_key(key)} = {toml_value(value)}" for key, value in data.items()
             if not isinstance(value, dict) and not (isinstance(value, list) and value and isinstance(value[0], dict))]
    for key, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{toml_key(key)}]"] + [f"{toml_key(name)} = {toml_value(item)}" for name, item in value.items()]
    for key, value in data.items():
        if isinstance(value, list) and value and isinstance(value[0], dict):
            for entry in value:
                lines += ["", f"[[{toml_key(key)}]]"] + [f"{toml_key(name)} = {toml_value(item)}"
                                                        for name, item in entry.items()]
    return "\n".join(lines) + "\n"


# Runs

def combinations(at):
    """Every combination of an at table, as sorted (key, value) tuples."""
    keys = [key for key, _ in at]
    values = [value if isinstance(value, (list, tuple)) else [value] for _, value in at]
    return {tuple(sorted((key, number_of(value)) for key, value in zip(keys, chosen)))
            for chosen in itertools.product(*values)}


def number_of(value):
    try:
        return float(value)
    except (TypeError, ValueError):
        return str(value)


@dataclass(frozen=True)
class Sim:
    name: str
    kind: str
    corner: str
    vin: float
    crossing: str
    benches: tuple
    at: tuple = ()
    without_samples: bool = False

    def command(self, config, out):
        words = ["taskset", "-c", CORES, "signoff", "sim", str(config), *self.benches, "--corner", self.corner,
                 "-j", str(JOBS), "--out", str(out)]
        if self.kind == "ldo":
            words.append("--schematic")
        if self.without_samples:
            words += ["--samples", "0"]
        for key, values in self.at:
            words += ["--at", f"{key}=" + ",".join(f"{value:g}" for value in values)]
        return words

    def rows(self, config):
        return [row for row in config.rows if row.bench in self.benches and not (self.without_samples and row.samples)]

    def lines(self, config):
        """The bench lines the run must print, as (bench, combination, mismatch)."""
        expected = set()
        for bench in self.benches:
            rows = [row for row in self.rows(config) if row.bench == bench]
            for mismatch in {bool(row.samples) for row in rows} or {False}:
                chosen = [row for row in rows if bool(row.samples) == mismatch]
                if self.at:
                    combos = combinations(self.at)
                elif chosen:
                    combos = set().union(*(combinations(row.at) for row in chosen))
                else:
                    combos = {()}
                expected |= {(bench, combo, mismatch) for combo in combos}
        return expected


def vin_free(bench, config):
    """Whether every row of BENCH sets VIN through its own at, so that the corner's VIN plays no part."""
    rows = [row for row in config.rows if row.bench == bench and not row.samples]
    return bool(rows) and all("vdd" in dict(row.at) for row in rows)


def plan(configs, crossings=CROSSINGS, loop_at=LOOP_AT):
    """Every signoff sim of the study."""
    ldo, primitives = configs["ldo"], configs["primitives"]
    if LOOP not in ldo.benches:
        raise StudyError(f"{CONFIGS['ldo']} has no bench {LOOP}")
    check_loop_at(ldo, loop_at)
    loop_at = tuple(sorted(loop_at.items()))
    direct = [bench for bench in ldo.benches if bench != LOOP]
    sims = []
    for crossing in crossings:
        for index, vin in enumerate(crossing.vins):
            corner = crossing.corner(vin)
            first = crossing.whole and index == 0
            chosen = [bench for bench in direct if first or not vin_free(bench, ldo)]
            if chosen:
                sims.append(Sim(f"{corner}_ldo", "ldo", corner, vin, crossing.name, tuple(chosen), without_samples=True))
            if first:
                sims.append(Sim(f"{corner}_loop", "ldo", corner, vin, crossing.name, (LOOP,), loop_at, True))
            sims.append(Sim(f"{corner}_primitives", "primitives", corner, vin, crossing.name, tuple(primitives.benches)))
    return sims


def check_loop_at(config, loop_at):
    """The loop's combinations must be some of those its rows are judged at."""
    rows = [row for row in config.rows if row.bench == LOOP]
    if not rows:
        raise StudyError(f"no row judges the bench {LOOP}")
    for row in rows:
        allowed = dict(row.at)
        for key, values in loop_at.items():
            given = allowed.get(key)
            given = given if isinstance(given, list) else [given]
            if given == [None] or not all(any(math.isclose(value, other) for other in given) for value in values):
                raise StudyError(f"row {row.name} is not judged at {key} = {values}")


# Output of signoff sim

BENCH_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\S+?)(?P<at>(?: \w+=\S+?)*)(?P<mismatch> mismatch)?: (?P<body>.*)$")
ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<verdict>met|missed)(?P<schematic> on the schematic)?: (?P<figure>\S+)"
                      r"(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<corner>[^\s,;]+)"
                      r"(?P<at>(?: \w+=[^\s,;]+)*)(?:, (?P<statistic>[^;]*))?(?:; (?P<spread>.*))?$")
UNMEASURED = re.compile(r"^row (?P<row>\w+), not measured: \d+ of \d+ runs gave no value: at (?P<corner>[^\s,;]+)"
                        r"(?P<at>(?: \w+=[^\s,;]+)*), (?P<reason>.+?)(?:; see \S+)?$")
ITEM = re.compile(r"^(?P<name>\w+)=(?P<value>.+)$")
SPREAD = re.compile(r"^(?P<low>\S+?)\.\.(?P<high>\S+?)\(sigma (?P<sigma>\S+)\)$")
LAST_LINE = "Not a sign-off."


@dataclass(frozen=True)
class Spread:
    low: float
    high: float
    sigma: float


@dataclass(frozen=True)
class Verdict:
    row: str
    met: bool
    figure: object
    text: str
    unit: str
    corner: str
    at: tuple
    statistic: str = ""
    # Where signoff could not measure the row: its reason, and what the run printed instead
    reason: str = ""
    printed: tuple = ()

    @property
    def measured(self):
        return self.figure is not None


@dataclass
class Output:
    figures: dict = field(default_factory=dict)
    verdicts: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    failures: dict = field(default_factory=dict)


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{what} = {text} is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{what} = {text} is not a finite number")
    return value


def at_pairs(text, what):
    """' vdd=4.5 iload=0.0' as sorted (key, value) pairs."""
    pairs = []
    for word in text.split():
        key, _, value = word.partition("=")
        pairs.append((key, number_of(value)))
    if len({key for key, _ in pairs}) != len(pairs):
        raise StudyError(f"{what}: a key is given twice in '{text.strip()}'")
    return tuple(sorted(pairs))


def bench_figures(body, what):
    """'name=value, ...' of a bench line; a mismatch run's values are ranges with a sigma."""
    found = {}
    for item in body.split(", "):
        match = ITEM.match(item)
        if not match:
            raise StudyError(f"{what}: '{body[:200]}' is not a list of figures")
        name, value = match["name"], match["value"]
        if name in found:
            raise StudyError(f"{what}: {name} is printed twice")
        spread = SPREAD.match(value)
        if spread:
            found[name] = Spread(*(finite(spread[part], f"{what}: {name}") for part in ("low", "high", "sigma")))
        else:
            found[name] = finite(value, f"{what}: {name}")
    return found


def parse(text, code, sim, config):
    """Figures and verdicts of one signoff sim; anything missing, garbled or unexpected fails."""
    what = sim.name
    if code not in (0, 1):
        raise StudyError(f"{what}: signoff sim exited with code {code}: {tail(text)}")
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith(LAST_LINE):
        raise StudyError(f"{what}: the output does not end in '{LAST_LINE}': {tail(text)}")

    rows = {row.name: row for row in sim.rows(config)}
    expected = sim.lines(config)
    output = Output()
    for line in lines[:-1]:
        if line.startswith("note:"):
            output.notes.append(line)
        elif line.startswith("row "):
            verdict = row_verdict(line, sim, rows)
            if verdict.row in output.verdicts:
                raise StudyError(f"{what}: row {verdict.row} is judged twice")
            output.verdicts[verdict.row] = verdict
        else:
            match = BENCH_LINE.match(line)
            if not match:
                raise StudyError(f"{what}: a line that is neither a bench's figures nor a row: {line[:200]}")
            if match["corner"] != sim.corner:
                raise StudyError(f"{what}: a line of corner {match['corner']}, not {sim.corner}: {line[:200]}")
            key = (match["bench"], at_pairs(match["at"], what), bool(match["mismatch"]))
            if key not in expected:
                raise StudyError(f"{what}: a line that no row asks for: {line[:200]}")
            if key in output.figures:
                raise StudyError(f"{what}: the figures of {describe(key)} are printed twice")
            # A run that printed an error in place of its figures stands only where signoff says
            # that the rows on it were not measured
            try:
                output.figures[key] = bench_figures(match["body"], f"{what}, {describe(key)}")
            except StudyError as error:
                output.figures[key], output.failures[key] = {}, error

    missing = sorted(expected - set(output.figures), key=str)
    if missing:
        raise StudyError(f"{what}: no figures were printed for {', '.join(describe(key) for key in missing)}")
    unjudged = [name for name in rows if name not in output.verdicts]
    if unjudged:
        raise StudyError(f"{what}: no verdict on the rows {', '.join(unjudged)}")

    # Every missing figure must be a row that signoff could not measure
    for key, found in output.figures.items():
        bench, _, mismatch = key
        for row in rows.values():
            if row.bench != bench or bool(row.samples) != mismatch or row.figure in found:
                continue
            if output.verdicts[row.name].measured:
                raise output.failures.get(key, StudyError(f"{what}: {describe(key)} printed no {row.figure}"))
    for name, verdict in output.verdicts.items():
        if not verdict.measured:
            key = (rows[name].bench, verdict.at, bool(rows[name].samples))
            if key not in output.figures:
                raise StudyError(f"{what}: row {name} was not measured at {describe(key)}, which printed nothing")
            output.verdicts[name] = replace(verdict, printed=tuple(output.figures[key].items()))
    if code == 1 and all(verdict.met for verdict in output.verdicts.values()):
        raise StudyError(f"{what}: signoff sim exited with code 1 though every row was met: {tail(text)}")
    return output


def row_verdict(line, sim, rows):
    match = ROW_LINE.match(line) or UNMEASURED.match(line)
    if not match:
        raise StudyError(f"{sim.name}: a row line that gives no verdict: {line[:300]}")
    name = match["row"]
    if name not in rows:
        raise StudyError(f"{sim.name}: a verdict on row {name}, which this run does not judge")
    row = rows[name]
    if match["corner"] != sim.corner:
        raise StudyError(f"{sim.name}: row {name} is judged at {match['corner']}, not {sim.corner}")
    if match.re is UNMEASURED:
        return Verdict(name, False, None, "not measured", row.unit, match["corner"], at_pairs(match["at"], sim.name),
                       reason=match["reason"])
    if (match["unit"] or "") != row.unit:
        raise StudyError(f"{sim.name}: row {name} is given in '{match['unit'] or ''}', not '{row.unit}'")
    return Verdict(name, match["verdict"] == "met", finite(match["figure"], f"{sim.name}: row {name}"),
                   match["figure"], row.unit, match["corner"], at_pairs(match["at"], sim.name), match["statistic"] or "")


def describe(key):
    bench, combo, mismatch = key
    words = [bench] + [f"{name}={value:g}" if isinstance(value, float) else f"{name}={value}" for name, value in combo]
    return " ".join(words + (["mismatch"] if mismatch else []))


def tail(text, count=5):
    lines = [line for line in text.splitlines() if line.strip()]
    return " | ".join(lines[-count:]) if lines else "no output"


# The study

def revision(root=ROOT, own=()):
    try:
        return shared_revision(root, own)
    except RevisionError as error:
        raise StudyError(str(error)) from None


def validate(path, root=ROOT):
    try:
        result = subprocess.run(["signoff", "validate", str(path)], cwd=root, capture_output=True, text=True,
                                timeout=600)
    except FileNotFoundError:
        raise StudyError("signoff is not installed") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"signoff validate {path} ran past 600 s") from None
    if result.returncode != 0:
        raise StudyError(f"signoff validate {path}: {tail(result.stdout + result.stderr)}")


@dataclass
class Results:
    outputs: dict
    times: dict
    commands: dict
    wall: float
    commit: str


def run_sim(sim, config_path, out, config, root=ROOT):
    folder = Path(out) / sim.name
    command = sim.command(config_path, folder)
    begun = time.monotonic()
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=HANG)
    except FileNotFoundError as error:
        raise StudyError(f"{sim.name}: {error.filename} is not installed") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{sim.name}: signoff sim ran past {HANG} s and was stopped") from None
    seconds = time.monotonic() - begun
    text = result.stdout + result.stderr
    (Path(root) / folder.parent / f"{sim.name}.log").write_text(text)
    return parse(text, result.returncode, sim, config), seconds, command


def relative(path, root):
    """PATH from the project's root where it lies inside it, as signoff reads paths."""
    path = Path(path).resolve()
    try:
        return path.relative_to(Path(root).resolve())
    except ValueError:
        return path


def study(out, root=ROOT, crossings=CROSSINGS):
    started = time.monotonic()
    commit = revision(root, (str(DOC.relative_to(ROOT)), str(SUMMARY.relative_to(ROOT))))
    configs = {kind: crossing_config(kind, root=root, crossings=crossings) for kind in CONFIGS}
    # Configurations with the crossing corners
    out = relative(out, root)
    (Path(root) / out).mkdir(parents=True, exist_ok=True)
    paths = {}
    for kind, config in configs.items():
        path = out / f"crossings_{kind}.toml"
        (root / path).write_text(f"# Written by {COMMAND}\n" + toml_text(config.data))
        validate(path, root)
        paths[kind] = path

    # Runs, at most SIMS at a time
    sims = plan(configs, crossings)
    outputs, times, commands = {}, {}, {}
    pool = ThreadPoolExecutor(SIMS)
    try:
        jobs = {sim: pool.submit(run_sim, sim, paths[sim.kind], out, configs[sim.kind], root)
                for sim in sims}
        for sim, job in jobs.items():
            outputs[sim], times[sim], commands[sim] = job.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return configs, Results(outputs, times, commands, time.monotonic() - started, commit)


# Tables

@dataclass(frozen=True)
class Judged:
    row: Row
    sim: Sim
    verdict: Verdict

    @property
    def vin(self):
        return dict(self.verdict.at).get("vdd", self.sim.vin)

    def place(self):
        words = [f"VIN {self.vin:g} V"]
        at = dict(self.verdict.at)
        if "iload" in at:
            words.append(f"{1e3 * at['iload']:g} mA")
        if self.verdict.statistic:
            words.append(self.verdict.statistic)
        return ", ".join(words)

    def figure(self):
        if self.verdict.measured:
            return f"{self.verdict.text} {self.row.unit}".strip()
        printed = [f"{name} = {value:g}" for name, value in self.verdict.printed if not isinstance(value, Spread)]
        return ", ".join([f"none: {self.verdict.reason}"] + printed)

    def outcome(self):
        if not self.verdict.measured:
            word = "not measured"
        else:
            word = "met" if self.verdict.met else "missed"
        return word + (" (stretch)" if self.row.stretch else "")


def judged(configs, results, crossings=CROSSINGS):
    """Every verdict, by row in the order of the configurations, then by crossing and VIN."""
    order = {crossing.name: index for index, crossing in enumerate(crossings)}
    found = []
    for kind, config in configs.items():
        for row in config.rows:
            items = [Judged(row, sim, output.verdicts[row.name]) for sim, output in results.outputs.items()
                     if sim.kind == kind and row.name in output.verdicts]
            found += sorted(items, key=lambda item: (order[item.sim.crossing], item.sim.vin))
    return found


def misses(items):
    """Every verdict that is not met, those that signoff could not measure included."""
    return [item for item in items if not item.verdict.met]


def unmeasured(items):
    return [item for item in items if not item.verdict.measured]


@dataclass(frozen=True)
class Margin:
    crossing: str
    corner: str
    vin: float
    lsb_mv: object
    floor_mv: float

    @property
    def margin_mv(self):
        return None if self.lsb_mv is None else self.lsb_mv - self.floor_mv

    @property
    def margin_pct(self):
        return None if self.lsb_mv is None else 100 * self.margin_mv / self.floor_mv


def floor_of(configs, name=FLOOR_ROW):
    rows = [row for config in configs.values() for row in config.rows if row.name == name]
    if len(rows) != 1 or rows[0].minimum is None:
        raise StudyError(f"no single row {name} with a minimum")
    return rows[0]


def margins(items, floor):
    """The trim LSB over its floor at every crossing corner where it was judged; None where it was not measured."""
    found = [Margin(item.sim.crossing, item.sim.corner, item.sim.vin, item.verdict.figure, floor.minimum)
             for item in items if item.row.name == floor.name]
    if not found:
        raise StudyError(f"row {floor.name} was judged nowhere")
    return found


def least(found):
    """The least of the measured margins; the first of equal ones."""
    measured = [item for item in found if item.lsb_mv is not None]
    if not measured:
        raise StudyError("no measured margin to take the least of")
    best = measured[0]
    for item in measured[1:]:
        if item.margin_mv < best.margin_mv:
            best = item
    return best


def describe_crossing(crossing):
    if crossing.res == crossing.cap:
        passives = f"passives {crossing.res}"
    else:
        passives = f"resistors {crossing.res}, capacitors {crossing.cap}"
    return f"{crossing.process}, {crossing.temp:g} C, {passives}"


def decimals(value, places):
    return "not measured" if value is None else f"{value:.{places}f}"


def trim_block(items, floor, by_name, made):
    """The LSB's margin over its floor at every crossing corner, and the least of them."""
    found = margins(items, floor)
    worst = least(found)
    below = [item for item in found if item.lsb_mv is not None and item.margin_mv < 0]
    lost = [item for item in found if item.lsb_mv is None]
    text = (f"The least margin is {worst.margin_mv:.4f} mV ({worst.margin_pct:.1f} % of the floor) at "
            f"{worst.crossing}, VIN {worst.vin:g} V. ")
    if below:
        text += f"The LSB lies below the floor at {len(below)} of {len(found)} crossing corners."
    else:
        text += f"The LSB stays above the floor at all {len(found) - len(lost)} crossing corners where it was measured."
    if lost:
        text += f" It was not measured at {', '.join(f'{item.crossing}, VIN {item.vin:g} V' for item in lost)}."
    rows = [[item.crossing, describe_crossing(by_name[item.crossing]), f"{item.vin:g}", decimals(item.lsb_mv, 4),
             decimals(item.margin_mv, 4), decimals(item.margin_pct, 1)] for item in found]
    return text + "\n\n" + droop.list_table(
        f"The LSB of {floor.name} over its floor of {floor.minimum:g} {floor.unit}, {made}",
        ["Crossing", "Transistors, temperature and passives", "VIN (V)", f"LSB ({floor.unit})",
         f"Margin ({floor.unit})", "Margin (% of the floor)"], rows)


def blocks(configs, results, crossings=CROSSINGS):
    """The page's generated blocks, by name."""
    made = f"from ``{TARGET}`` on commit {results.commit}"
    by_name = {crossing.name: crossing for crossing in crossings}
    items = judged(configs, results, crossings)
    found = {}

    # Crossings and their benches
    rows = []
    for crossing in crossings:
        benches = []
        for sim in results.outputs:
            if sim.crossing == crossing.name:
                benches += [bench for bench in sim.benches if bench not in benches]
        rows.append([crossing.name, crossing.process, f"{crossing.temp:g}", crossing.res, crossing.cap,
                     ", ".join(f"{vin:g}" for vin in crossing.vins), ", ".join(benches)])
    found["crossings_corners"] = droop.list_table(
        f"Crossings, {made}",
        ["Crossing", "Transistors", "Temperature (C)", "Resistors", "Capacitors", "VIN (V)", "Benches"], rows)

    # Every verdict
    rows = [[item.row.name, item.row.limit(), item.sim.crossing, item.place(), item.figure(), item.outcome()]
            for item in items]
    found["crossings_rows"] = droop.list_table(
        f"Every row at every crossing, the worst over the run's combinations, {made}",
        ["Row", "Limit", "Crossing", "At", "Figure", "Verdict"], rows)

    # Misses
    missed = misses(items)
    if missed:
        rows = [[item.row.name, item.sim.crossing, describe_crossing(by_name[item.sim.crossing]), item.place(),
                 item.figure(), item.row.limit(), "listed, stretch row" if item.row.stretch else "listed"]
                for item in missed]
        found["crossings_misses"] = droop.list_table(
            f"Rows missed or not measured at a crossing, {made}",
            ["Row", "Crossing", "Transistors, temperature and passives", "At", "Figure", "Limit", "Mended or listed"],
            rows)
    else:
        found["crossings_misses"] = f"No row was missed at any crossing ({made})."

    found["crossings_trim"] = trim_block(items, floor_of(configs), by_name, made)

    # Runs
    sims = list(results.outputs)
    rows = []
    for kind, label in GROUPS.items():
        chosen = [sim for sim in sims if group(sim) == kind]
        if not chosen:
            raise StudyError(f"the study ran none of the {label}")
        example = " ".join(results.commands[chosen[0]][3:])
        rows.append([label.capitalize(), str(len(chosen)), f"{sum(results.times[sim] for sim in chosen):.0f}",
                     f"``{example}``"])
    lost = unmeasured(items)
    rows.append(["Whole study, at most three at a time", str(len(sims)), f"{results.wall:.0f} (wall)",
                 f"{len(items)} verdicts, {len(missed) - len(lost)} missed, {len(lost)} not measured"])
    found["crossings_runs"] = (f"The study ran as ``{TARGET}`` ({COMMAND}) on commit {results.commit}.\n\n" +
                               droop.list_table(f"signoff sim runs, {made}",
                                                ["Runs of", "Runs", "Time (s)", "First command, or what was judged"],
                                                rows))
    return found


GROUPS = {"ldo": "regulator's benches", LOOP: "loop bench", "primitives": "primitives' benches"}


def group(sim):
    return LOOP if LOOP in sim.benches else sim.kind


# Figures

def summary(results):
    """Every printed figure as (name, value): corner, bench, combination and figure."""
    rows = []
    for sim, output in results.outputs.items():
        for (bench, combo, mismatch), found in output.figures.items():
            place = "_".join(f"{key}{value:g}" if isinstance(value, float) else f"{key}{value}" for key, value in combo)
            prefix = "_".join(part for part in (sim.corner, bench, place, "mismatch" if mismatch else "") if part)
            for name, value in found.items():
                if isinstance(value, Spread):
                    rows += [(f"{prefix}.{name}_low", value.low), (f"{prefix}.{name}_high", value.high),
                             (f"{prefix}.{name}_sigma", value.sigma)]
                else:
                    rows.append((f"{prefix}.{name}", value))
    return rows


def csv_text(rows, commit):
    return f"# Generated by {COMMAND} ({TARGET}) on commit {commit}\nname,value\n" + \
        "".join(f"{name},{value:.6g}\n" for name, value in rows)


def update_doc(text, found, note):
    """The page with every generated block replaced; a block without its two markers fails."""
    absent = droop.missing_blocks(text, found)
    if absent:
        raise StudyError(f"the page lacks the markers of the generated blocks {', '.join(absent)}")
    for name, block in found.items():
        begin, end = droop.markers(name)
        start, stop = text.index(begin) + len(begin), text.index(end)
        if stop < start:
            raise StudyError(f"the page's end marker of {name} comes before its begin marker")
        text = text[:start] + f"\n\n{note}\n\n{block}\n\n" + text[stop:]
    return text


BLOCKS = ("crossings_corners", "crossings_rows", "crossings_misses", "crossings_trim", "crossings_runs")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the configurations and run folders")
    parser.add_argument("--doc", type=Path, default=DOC, help="page whose generated blocks are refreshed")
    parser.add_argument("--summary", type=Path, default=SUMMARY, help="CSV of every printed figure")
    args = parser.parse_args(argv)

    try:
        absent = droop.missing_blocks(args.doc.read_text() if args.doc.is_file() else "", BLOCKS)
        if absent:
            raise StudyError(f"{args.doc} lacks the markers of the generated blocks {', '.join(absent)}")
        configs, results = study(args.out.resolve())
        rows = summary(results)
        note = f".. Generated by {COMMAND} ({TARGET}) on commit {results.commit}; rerun it to refresh."
        # The page is read again after the runs, so that edits to its text in the meantime are kept
        text = update_doc(args.doc.read_text(), blocks(configs, results), note)
        items = judged(configs, results)
    except StudyError as error:
        print(f"crossing study: {error}", file=sys.stderr)
        return 1

    for item in items:
        print(f"row {item.row.name} at {item.sim.corner}, {item.place()}: {item.figure()} ({item.row.limit()}), "
              f"{item.outcome()}")
    for sim, seconds in results.times.items():
        print(f"time_{sim.name}_s = {seconds:.0f}")
    print(f"time_wall_s = {results.wall:.0f}")
    args.summary.write_text(csv_text(rows, results.commit))
    args.doc.write_text(text)

    # A row that signoff could not measure is a failure, so the target fails once the page lists it
    lost = unmeasured(items)
    if lost:
        print(f"crossing study: rows not measured, which the page lists: " +
              "; ".join(f"{item.row.name} at {item.sim.corner}, {item.place()}" for item in lost), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
