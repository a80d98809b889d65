"""Magic's .mag files read in internal units (5 nm), whatever unit a file was saved in. No Magic runs here."""

import pytest

from wadrel.layout.magic import Rect, mag_scale, read_cell, read_mag

# One cell as Magic saves it in 5 nm units, and the same cell in lambda (10 nm), as Magic saves a cell
# whose every coordinate lies on the 10 nm grid: no magscale line
CELL = """magic
tech sky130A
{scale}timestamp 1
<< metal1 >>
rect {a} {b} {c} {d}
<< checkpaint >>
rect {e} {e} {f} {f}
use probe probe_0
timestamp 1
transform 1 0 {g} 0 1 {h}
box {a} {b} {c} {d}
rlabel metal1 {a} {b} {c} {d} 0 P
port 1 nsew
<< end >>
"""


def cell(tmp_path, scale, k):
    values = dict(a=-66, b=-132, c=70, d=148, e=-200, f=200, g=1000, h=-400)
    text = CELL.format(scale=scale, **{key: value // k for key, value in values.items()})
    path = tmp_path / f"cell_{k}.mag"
    path.write_text(text)
    return path


def test_scale_of_each_unit():
    assert mag_scale("magic\ntech sky130A\nmagscale 1 2\n") == 1
    assert mag_scale("magic\ntech sky130A\ntimestamp 1\n") == 2
    assert mag_scale("magic\nmagscale 1 1\n") == 2
    with pytest.raises(RuntimeError):
        mag_scale("magic\nmagscale 1 4\n")


def test_read_in_lambda_as_in_internal_units(tmp_path):
    fine = read_mag(cell(tmp_path, "magscale 1 2\n", 1))
    coarse = read_mag(cell(tmp_path, "", 2))
    assert fine == coarse
    assert fine["metal1"] == [Rect(-66, -132, 70, 148)]


def test_read_cell_in_lambda_as_in_internal_units(tmp_path):
    fine = read_cell(cell(tmp_path, "magscale 1 2\n", 1))
    coarse = read_cell(cell(tmp_path, "", 2))
    assert fine == coarse
    box, labels, _ = fine
    assert labels["P"] == ("metal1", Rect(-66, -132, 70, 148))
    # metal1 and the use moved by (1000, -400); the checkpaint is left out
    assert box == Rect(-66, -532, 1070, 148)
