import pytest

from wadrel.layout import pair
from wadrel.layout.cells import CELLS
from wadrel.layout.params import GRID_UM, ParameterError

GOOD = CELLS["pair_p320"][1]
SMALL = CELLS["pair_n8"][1]


def changed(base=GOOD, **values):
    parameters = dict(base)
    parameters.update(values)
    return parameters


@pytest.mark.parametrize("key, value", [
    ("fingers", 0), ("fingers", 31), ("fingers", -2), ("rows", 0), ("w", 0.415), ("l", 0.495),
    ("w", 10.002), ("l", 1.0025), ("dummies", -1), ("device", "nokit"), ("pattern", "abab"),
    ("ring", "yes"), ("fingers", 32.0),
])
def test_bad_value_names_parameter(key, value):
    with pytest.raises(ParameterError) as error:
        pair.parse(changed(**{key: value}))
    assert str(error.value).startswith(f"{key}:")


@pytest.mark.parametrize("key", sorted(GOOD))
def test_missing_parameter_named(key):
    parameters = dict(GOOD)
    del parameters[key]
    with pytest.raises(ParameterError) as error:
        pair.parse(parameters)
    assert str(error.value).startswith(f"{key}:")


def test_pattern_needs():
    # 32 fingers are 16 units a side: 8 rows leave 2 a row, 16 rows leave 1, which ABBA cannot use
    assert pair.parse(changed(rows=8))
    with pytest.raises(ParameterError, match="^fingers:"):
        pair.parse(changed(rows=16))
    with pytest.raises(ParameterError, match="^rows:"):
        pair.parse(changed(rows=3))
    with pytest.raises(ParameterError, match="^rows:"):
        pair.parse(changed(SMALL, rows=1))


def test_every_pair_in_its_ring():
    with pytest.raises(ParameterError, match="^ring: a PMOS pair .* well tie"):
        pair.parse(changed(ring=False))
    with pytest.raises(ParameterError, match="^ring: an NMOS pair .* substrate tap.*LU.2"):
        pair.parse(changed(SMALL, ring=False))
    assert pair.parse(changed(SMALL, ring=True))["ring"]


@pytest.mark.parametrize("name", ["pair_n8_least", "pair_p8_least"])
def test_least_width(name):
    least = CELLS[name][1]
    device = least["device"]
    assert round(least["w"] / GRID_UM) == pair.LEAST_WIDTH[device]
    assert pair.parse(dict(least))["w"] == pair.LEAST_WIDTH[device]
    under = round(least["w"] - GRID_UM, 3)
    with pytest.raises(ParameterError) as error:
        pair.parse(changed(least, w=under))
    assert str(error.value) == (f"w: {under:g} um is under the least width of {least['w']:g} um for a {device} pair, "
                                "which leaves room for three metal2 tracks between the gate contacts")


@pytest.mark.parametrize("pattern, rows, per_row", [("abba", 4, 4), ("abba", 1, 2), ("interdigitated", 2, 2),
                                                    ("interdigitated", 4, 3)])
def test_centroids_coincide(pattern, rows, per_row):
    plan = pair.plan_rows(pattern, rows, per_row)
    positions = {"A": [], "B": []}
    for r, roles in enumerate(plan):
        assert len(roles) == 2 * per_row
        for column, side in enumerate(roles):
            positions[side].append((column, r))
    assert len(positions["A"]) == len(positions["B"]) == rows * per_row
    for axis in (0, 1):
        assert sum(p[axis] for p in positions["A"]) == sum(p[axis] for p in positions["B"])


def test_interdigitated_single_row_is_off_centre():
    roles = pair.plan_rows("interdigitated", 1, 2)[0]
    a = sum(i for i, side in enumerate(roles) if side == "A")
    b = sum(i for i, side in enumerate(roles) if side == "B")
    assert a != b
