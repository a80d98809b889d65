import pytest

from wadrel.layout import pair
from wadrel.layout.cells import CELLS
from wadrel.layout.mirror import LATCHUP_REACH, beyond_reach, tap_clearance
from wadrel.layout.params import GRID_UM, ParameterError
from paramcase import refused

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


# Tap rows, with Magic's probe. The ring and tap-row rules are the mirror's (mirror.stack_rows).

UNDER = CELLS["pair_n64_w6p12"][1]
OVER = CELLS["pair_n64_w6p125"][1]
REVIEW = changed(OVER, name="pair_review", w=7.795)


def check_taps(g, kind):
    """Taps in every gap, clear of the rows and of the via1s over their gate pads, with every diffusion in reach."""
    assert len(g.taps) == len(g.plan) - 1
    shape = g.shape
    extents = dict(shape.extents)
    extents["metal1"] = (shape.bottom_pads[0].cy - 26, shape.pads[0].cy + 26)
    above, below = tap_clearance(extents, kind, extents["metal1"][1])
    for r, y in enumerate(g.taps):
        assert y - g.origins[r] >= above and g.origins[r + 1] - y >= below
    low, high = shape.extents["diffusion"]
    spans = [(y + low, y + high) for y in g.origins]
    assert beyond_reach(spans, [g.ring_box.y1, g.ring_box.y2] + g.taps) == []


def test_taps_from_rows_30_um_tall():
    # Four rows of 22 fingers at l = 1.88 um are 84 um wide; from w = 6.125 um (drawn 6.13 um) the
    # second and third rows reach 15 um from the ring's bottom and top. The old generator drew
    # pair_n64_w6p12 clean and pair_n64_w6p125 with LU.2 errors.
    g = pair.layout(pair.parse(UNDER))
    assert g.ring_box.width >= 2 * LATCHUP_REACH and g.taps == []
    low, high = g.shape.extents["diffusion"]
    assert beyond_reach([(y + low, y + high) for y in g.origins], [g.ring_box.y1, g.ring_box.y2]) == []
    check_taps(pair.layout(pair.parse(OVER)), "p")


@pytest.mark.parametrize("under, over", [(6.05, 6.055)])
def test_taps_pmos_threshold(under, over):
    pmos = changed(OVER, device="pfet_g5v0d10v5")
    assert pair.layout(pair.parse(changed(pmos, w=under))).taps == []
    check_taps(pair.layout(pair.parse(changed(pmos, w=over))), "n")


def test_review_case_tapped_in_its_pitch():
    # The review's case left diffusion 18.2 um from the ring; its tap rows fit in the rows' own gap
    g = pair.layout(pair.parse(REVIEW))
    check_taps(g, "p")
    assert g.pitch == g.high - g.low + pair.ROW_GAP


@pytest.mark.parametrize("w, message", [(28.01, None), (28.015, "15 um")])
def test_rows_too_tall_for_taps_refused(w, message):
    parameters = changed(OVER, w=w)
    if message is None:
        check_taps(pair.layout(pair.parse(parameters)), "p")
    else:
        text = refused(lambda p: pair.layout(pair.parse(p)), parameters, "w")
        assert message in text and "LU.2" in text and "84.25 um wide" in text


@pytest.mark.parametrize("name", ["pair_p320", "pair_n8", "pair_n8_least", "pair_p8_least"])
def test_earlier_pairs_untapped(name):
    assert pair.layout(pair.parse(CELLS[name][1])).taps == []
