"""The generators refuse bad parameters with a ParameterError that names the parameter. No Magic runs here."""

import pytest

from wadrel.layout.cells import CELLS
from wadrel.layout.guard_ring import ring_cell
from wadrel.layout.mirror import LEAST_WIDTH, parse, plan_rows
from wadrel.layout.params import GRID_UM, ParameterError
from paramcase import changed, refused

N8 = CELLS["mirror_n8"][1]
P100 = CELLS["mirror_p100"][1]
RING = CELLS["ring_n_vin"][1]


@pytest.mark.parametrize("good", [N8, P100], ids=["mirror_n8", "mirror_p100"])
def test_good_mirror_parameters_parse(good):
    assert parse(dict(good))["ratio"] == good["ratio"]


def test_mirror_ratio_under_one():
    refused(parse, changed(N8, ratio=0), "ratio")


def test_mirror_width_kit_minimum():
    under = refused(parse, changed(P100, w=0.415), "w")
    assert "minimum" in under
    # 0.42 passes the kit minimum, then fails the generator's own track rule
    tracks = refused(parse, changed(P100, w=0.42), "w")
    assert "three metal2 tracks" in tracks and tracks != under


@pytest.mark.parametrize("name", ["mirror_n8_least", "mirror_p8_least"])
def test_mirror_least_width(name):
    least = CELLS[name][1]
    device = least["device"]
    assert round(least["w"] / GRID_UM) == LEAST_WIDTH[device]
    assert parse(dict(least))["w"] == LEAST_WIDTH[device]
    under = round(least["w"] - GRID_UM, 3)
    message = refused(parse, changed(least, w=under), "w")
    assert message == (f"w: {under:g} um is under the least width of {least['w']:g} um for a {device} mirror, "
                       "which leaves room for three metal2 tracks under the gate bar")


def test_mirror_length_kit_minimum():
    refused(parse, changed(N8, l=0.495), "l")
    assert parse(changed(N8, l=0.5))["l"] == 100


@pytest.mark.parametrize("key,value", [("w", 5.002), ("l", 0.5025)])
def test_mirror_off_grid(key, value):
    assert "grid" in refused(parse, changed(P100, **{key: value}), key)


def test_mirror_dummies():
    refused(parse, changed(N8, dummies=-1), "dummies")
    assert parse(changed(N8, dummies=0))["dummies"] == 0


@pytest.mark.parametrize("key", sorted(N8))
def test_mirror_missing_key(key):
    assert "missing" in refused(parse, changed(N8, **{key: KeyError}), key)


def test_mirror_unknown_key():
    refused(parse, changed(N8, fingers=4), "fingers")


def test_mirror_unknown_device():
    refused(parse, changed(N8, device="nokit"), "device")


@pytest.mark.parametrize("key,value", [("w", "five"), ("ratio", 2.5), ("diode", "yes")])
def test_mirror_garbled_value(key, value):
    refused(parse, changed(N8, **{key: value}), key)


def plan(p):
    return plan_rows(p["ratio"], p["columns"], p["sense_row"], p["sense_column"])


ROWS_P100 = -(-(P100["ratio"] + 1) // P100["columns"])


@pytest.mark.parametrize("key,value", [
    ("sense_row", 0), ("sense_row", ROWS_P100 - 1),
    ("sense_column", 0), ("sense_column", P100["columns"] - 1),
])
def test_plan_sense_unit_at_an_edge(key, value):
    refused(plan, changed(P100, **{key: value}), key)


def test_plan_too_few_rows():
    # 101 units in rows of 60 leaves 2 rows
    refused(plan, changed(P100, columns=60), "columns")


@pytest.mark.parametrize("name", ["mirror_n8", "mirror_p100", "mirror_p150"])
def test_good_plan(name):
    p = CELLS[name][1]
    rows = plan(p)
    roles = [role for _, row, _ in rows for role in row]
    assert roles.count("pass") == p["ratio"]
    assert roles.count("sense") == 1
    assert rows[p["sense_row"]][1][p["sense_column"]] == "sense"
    for left, row, right in rows:
        assert left + len(row) + right == p["columns"]


def test_good_ring_parameters():
    script, spice = ring_cell(dict(RING))
    assert f".subckt {RING['name']} {RING['net']}" in spice


def test_ring_kind():
    refused(ring_cell, changed(RING, kind="x"), "kind")


def test_ring_width():
    assert "minimum" in refused(ring_cell, changed(RING, width=0.795), "width")
    ring_cell(changed(RING, width=0.8))
    assert "grid" in refused(ring_cell, changed(RING, width=10.002), "width")


def test_ring_net():
    refused(ring_cell, changed(RING, net=KeyError), "net")
    refused(ring_cell, changed(RING, net="V IN"), "net")
