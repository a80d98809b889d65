"""Magic Tcl script writer and batch runner for sky130A."""

import os
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise RuntimeError(f"no Magic start-up file at {path}")
    return path


def run_magic(script, workdir):
    """Run a Tcl script in Magic batch mode and return its output; a nonzero exit raises."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script_path = workdir / "run.tcl"
    script_path.write_text(script)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script_path.name)],
        cwd=workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise RuntimeError(f"magic exited with {result.returncode} on {script_path}:\n{output[-3000:]}")
    return output


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2

    @property
    def cy(self):
        return (self.y1 + self.y2) // 2

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, east, north=None, west=None, south=None):
        north = east if north is None else north
        west = east if west is None else west
        south = north if south is None else south
        return Rect(self.x1 - west, self.y1 - south, self.x2 + east, self.y2 + north)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))


def centred(cx, cy, width, height):
    return Rect(cx - width // 2, cy - height // 2, cx - width // 2 + width, cy - height // 2 + height)


# sky130A's lambda is 10 nm, and the start-up file's "scalegrid 1 2" makes Magic's internal unit 5 nm. A .mag
# file gives its own unit as "magscale N D" of lambda, and Magic leaves that line out, writing in lambda, when
# every coordinate of the cell lies on the 10 nm grid: a device of 1.01 um by 0.5 um is saved so.
INTERNAL_PER_LAMBDA = 2


def mag_scale(text):
    """Internal units (5 nm) in one unit of the coordinates of a .mag file's text."""
    match = re.search(r"^magscale (\d+) (\d+)\s*$", text, re.M)
    n, d = (int(match.group(1)), int(match.group(2))) if match else (1, 1)
    factor, rest = divmod(INTERNAL_PER_LAMBDA * n, d)
    if rest or not factor:
        raise RuntimeError(f"magscale {n} {d} is no whole number of internal units")
    return factor


def read_mag(path):
    """Rectangles of a .mag file by layer, in internal units."""
    return layers_of(Path(path).read_text())


def layers_of(text):
    """Rectangles of a .mag file's text by layer, in internal units."""
    k = mag_scale(text)
    layers = {}
    layer = None
    for line in text.splitlines():
        heading = re.match(r"<< (\S+) >>", line)
        if heading:
            layer = heading.group(1)
            continue
        if line.startswith("rect ") and layer is not None:
            x1, y1, x2, y2 = (k * int(v) for v in line.split()[1:5])
            layers.setdefault(layer, []).append(Rect(x1, y1, x2, y2))
    return layers


def read_cell(path):
    """Bounding box, port labels and own rectangles by layer of a .mag file, in internal units.

    The box takes in the boxes of the subcells as their transforms place them.
    Labels are {name: (layer, Rect)}.
    """
    text = Path(path).read_text()
    k = mag_scale(text)
    layers = layers_of(text)
    boxes = [r for name, rects in layers.items() if name != "checkpaint" for r in rects]
    labels = {}
    transform = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "transform":
            transform = [int(v) for v in words[1:7]]
        elif words[0] == "box" and transform is not None:
            a, b, c, d, e, f = transform
            x1, y1, x2, y2 = (int(v) for v in words[1:5])
            xs = [k * (a * x + b * y + c) for x in (x1, x2) for y in (y1, y2)]
            ys = [k * (d * x + e * y + f) for x in (x1, x2) for y in (y1, y2)]
            boxes.append(Rect(min(xs), min(ys), max(xs), max(ys)))
            transform = None
        elif words[0] == "rlabel":
            x1, y1, x2, y2 = (k * int(v) for v in words[2:6])
            labels[words[-1]] = (words[1], Rect(x1, y1, max(x2, x1 + 1), max(y2, y1 + 1)))
    if not boxes:
        raise RuntimeError(f"{path} holds no geometry")
    box = boxes[0]
    for rect in boxes[1:]:
        box = box.union(rect)
    return box, labels, layers


# Via recipes in internal units (5 nm): cut area, then the extra metal below and above as (e/w, n/s)
VIAS = {
    "via1": (52, "metal1", (10, 0), "metal2", (0, 10)),
    "via2": (56, "metal2", (0, 10), "metal3", (10, 5)),
    "via3": (64, "metal3", (6, 10), "metal4", (2, 2)),
}


@dataclass
class Script:
    cell: str
    lines: list = field(default_factory=list)
    devices: int = 0

    def __post_init__(self):
        self.lines += ["snap internal", f"load {self.cell}", "box values 0 0 0 0"]

    def paint(self, layer, rect):
        self.lines.append(f"box values {rect.x1} {rect.y1} {rect.x2} {rect.y2}")
        self.lines.append(f"paint {layer}")

    def via(self, kind, cx, cy):
        size = VIAS[kind][0]
        self.via_area(kind, centred(cx, cy, size, size))

    def via_area(self, kind, cut):
        """A via over the area cut, which Magic fills with an array of cuts at the kit's pitch."""
        size, below, (bx, by), above, (ax, ay) = VIAS[kind]
        if cut.width < size or cut.height < size:
            raise ValueError(f"{kind} area {cut} is under {size} units")
        self.paint(below, cut.grown(bx, by))
        self.paint(above, cut.grown(ax, ay))
        self.paint(kind, cut)

    def place_device(self, gencell, params, x, y, use=None):
        """Place one gencell device with its origin at (x, y), naming its use if given."""
        self.devices += 1
        variable = f"device{self.devices}"
        words = " ".join(f"{key} {value}" for key, value in params.items())
        self.lines.append(f"set {variable} [magic::gencell_makecell {gencell} {words}]")
        self.lines.append(f"load {self.cell}")
        self.lines.append("box values 0 0 0 0")
        self.lines.append(f"getcell ${variable} child 0 0 parent {x} {y}")
        if use:
            self.lines.append(f"identify {use}")
        self.lines.append("select clear")

    def label(self, name, layer, rect):
        self.lines.append(f"box values {rect.x1} {rect.y1} {rect.x2} {rect.y2}")
        self.lines.append(f"label {name} c {layer}")

    def port(self, name, layer, rect, index):
        self.lines.append(f"box values {rect.x1} {rect.y1} {rect.x2} {rect.y2}")
        self.lines.append(f"label {name} c {layer}")
        self.lines.append(f"port make {index}")

    def text(self, gds_path, save_mag=True):
        out = list(self.lines)
        out.append(f"select top cell")
        if save_mag:
            out.append(f"save {self.cell}")
        out.append(f"gds write {gds_path}")
        out.append("exit 0")
        return "\n".join(out) + "\n"


def write_gds(script, name, folder, gds):
    """Save the script as NAME.tcl in folder and run it in Magic, which must write gds."""
    text = script.text(gds)
    (Path(folder) / f"{name}.tcl").write_text(text)
    run_magic(text, folder)
    if not Path(gds).is_file():
        raise RuntimeError(f"magic wrote no {gds}")


def probe_gencell(gencell, params, workdir=None):
    """Draw one gencell alone and return its rectangles by layer, origin at the device centre."""
    words = " ".join(f"{key} {value}" for key, value in params.items())
    script = "\n".join([
        f"set device [magic::gencell_makecell {gencell} {words}]",
        "load $device",
        "save probe",
        "exit 0",
    ]) + "\n"
    with tempfile.TemporaryDirectory(dir=workdir) as folder:
        run_magic(script, folder)
        return read_mag(Path(folder) / "probe.mag")
