"""The mirror's metal2 tracks stay under the wide-metal rule, and tap rows go into arrays the ring cannot reach.

The tests of track_bands, beyond_reach, needs_taps and tap_clearance run no
Magic. Those of layout() probe the device with Magic, as the build does, and
place each threshold in the generator's own parameters.
"""

import pytest

from wadrel.layout import mirror
from wadrel.layout.cells import CELLS
from wadrel.layout.mirror import (LATCHUP_REACH, TRACK, TRACK_CAP, TRACK_GAP, WIDE_METAL, beyond_reach, layout,
                                  needs_taps, parse, tap_clearance, track_bands)
from paramcase import changed, refused

N8 = CELLS["mirror_n8"][1]
P8 = changed(N8, name="p8", device="pfet_g5v0d10v5", diode=False)
P59 = CELLS["mirror_p59_l0p705"][1]
N59 = CELLS["mirror_n59_l0p72"][1]
P95 = CELLS["mirror_p95_l1p65"][1]


def share(room):
    """The height S and DP had before the cap: what DS and two gaps leave, halved, on the 10 nm grid."""
    return (room - TRACK - 2 * TRACK_GAP) // 4 * 2


def heights(bands):
    return {net: high - low for net, (low, high) in bands.items()}


# Band cap, no Magic

LEAST_ROOM = 3 * TRACK + 2 * TRACK_GAP    # DS and two gaps, and S and DP of one track each


def test_bands_never_wide_and_keep_their_gaps():
    for room in range(LEAST_ROOM, 6001):   # up to strips of 30 um
        bands = track_bands(0, room)
        size = heights(bands)
        assert size["S"] == size["DP"] <= TRACK_CAP < WIDE_METAL, room
        assert size["DS"] == TRACK, room
        assert bands["S"][0] == 0 and bands["DS"][1] <= room, room
        assert bands["DP"][0] - bands["S"][1] == TRACK_GAP, room
        assert bands["DS"][0] - bands["DP"][1] == TRACK_GAP, room


def test_cap_starts_at_a_room_of_1260_units():
    # Up to 6.295 um of room the bands are the old ones; from 6.3 um S and DP stop at 2.8 um
    assert share(1259) == TRACK_CAP
    assert heights(track_bands(0, 1259))["S"] == share(1259)
    assert share(1260) == TRACK_CAP + 2
    assert heights(track_bands(0, 1260))["S"] == TRACK_CAP


def test_old_bands_were_wide_from_a_room_of_1340_units():
    # Magic's met2.3b and the deck's m2.3ab take metal2 over 3 um as wide; 3.00 um was clean, 3.01 um was not
    assert share(1339) == WIDE_METAL
    assert share(1340) == WIDE_METAL + 2
    assert heights(track_bands(0, 1340))["S"] == TRACK_CAP


def test_bands_too_short_still_refused():
    assert heights(track_bands(0, LEAST_ROOM))["S"] == TRACK
    refused(lambda room: track_bands(0, room), LEAST_ROOM - 1, "w")


# Tap rows, no Magic

def test_reach_is_strictly_under_15_um():
    # A point exactly 15 um from a contact's centre line is beyond reach, as in Magic's LU.2 and LU.3
    assert LATCHUP_REACH == 3000
    assert beyond_reach([(0, 100)], [3100]) == [(0, 100)]
    assert beyond_reach([(0, 100)], [3099]) == [(0, 99)]
    assert beyond_reach([(0, 100)], [-2900, 3099]) == []
    assert beyond_reach([(0, 100)], [-2950, 3050]) == [(50, 50)]
    assert beyond_reach([(0, 100)], [-2949, 3050]) == []


# Rows of the PMOS probe at w = 5 um: pitch 1323, diffusion from -536 to 464, ring 150 units out
PITCH, DIFFUSION = 1323, (-536, 464)


def rows_of(count, pitch=PITCH):
    return [(r * pitch + DIFFUSION[0], r * pitch + DIFFUSION[1]) for r in range(count)]


def ring_of(count, pitch=PITCH):
    return -598 - 150, (count - 1) * pitch + 567 + 150


@pytest.mark.parametrize("span, expected", [(2 * LATCHUP_REACH - 1, False), (2 * LATCHUP_REACH, True)])
def test_taps_from_a_ring_30_um_wide(span, expected):
    # Five rows leave the middle row's diffusion out of reach of the ring's bottom and top
    assert needs_taps(span, rows_of(5), *ring_of(5)) is expected


@pytest.mark.parametrize("count, expected", [(4, False), (5, True)])
def test_taps_from_the_fifth_row(count, expected):
    assert needs_taps(10000, rows_of(count), *ring_of(count)) is expected


def test_wide_and_short_needs_no_taps():
    assert not needs_taps(100000, rows_of(3), *ring_of(3))


def test_clearance_pmos_from_the_kit_rules():
    # Probe of pfet_g5v0d10v5 at w = 5 um, l = 0.5 um; gate bar to 567
    extents = {"diffusion": (-536, 464), "poly": (-562, 561), "polycont": (511, 545),
               "locali": (-540, 545), "metal1": (-536, 551)}
    above, below = tap_clearance(extents, "n", 567)
    assert above == 567 + 28 + 23            # metal1 of the gate bar, 0.14 um (met1.2)
    assert below == 536 + 54 + 29            # P-diffusion to n+ tap, 0.27 um (diff/tap.3)


def test_clearance_nmos_from_the_kit_rules():
    # Probe of nfet_g5v0d10v5 at w = 5 um, l = 0.5 um; gate bar to 563
    extents = {"diffusion": (-531, 469), "poly": (-557, 557), "polycont": (507, 541),
               "locali": (-535, 541), "metal1": (-531, 547)}
    above, below = tap_clearance(extents, "p", 563)
    assert above == 541 + 47 + 29            # poly contact to P-diffusion, 0.235 um (licon.9 + psdm.5a)
    assert below == 531 + 74 + 29            # N-diffusion to p+ tap, 0.37 um (diff/tap.15b)


# Thresholds in parameters, with Magic's probe

def room_and_bands(base, w):
    g = layout(parse(changed(base, w=w)))
    return g.room, heights(g.bands)


@pytest.mark.parametrize("base, under, over", [(P8, 6.29, 6.295), (N8, 6.32, 6.325)], ids=["pmos", "nmos"])
def test_cap_starts_between(base, under, over):
    room, size = room_and_bands(base, under)
    assert size["S"] == share(room) <= TRACK_CAP
    room, size = room_and_bands(base, over)
    assert share(room) > TRACK_CAP and size["S"] == size["DP"] == TRACK_CAP


@pytest.mark.parametrize("base, under, over", [(P8, 6.69, 6.695), (N8, 6.72, 6.725)], ids=["pmos", "nmos"])
def test_old_tracks_wide_from(base, under, over):
    room, size = room_and_bands(base, under)
    assert share(room) <= WIDE_METAL and size["S"] == TRACK_CAP
    room, size = room_and_bands(base, over)
    assert share(room) > WIDE_METAL and size["S"] == TRACK_CAP


def check_taps(g, kind):
    """Taps in every gap, clear of the rows on both sides, with every diffusion in reach."""
    rows = len(g.plan)
    assert len(g.taps) == rows - 1
    above, below = tap_clearance(g.shape.extents, kind, g.bar_y2)
    for r, y in enumerate(g.taps):
        assert y - g.origins[r] >= above and g.origins[r + 1] - y >= below
    low, high = g.shape.extents["diffusion"]
    spans = [(y + low, y + high) for y in g.origins]
    assert beyond_reach(spans, [g.ring_box.y1, g.ring_box.y2] + g.taps) == []


@pytest.mark.parametrize("base, kind, under, over", [(P59, "n", 0.70, 0.705), (N59, "p", 0.71, 0.715)],
                         ids=["pmos", "nmos"])
def test_taps_from_an_array_30_um_wide(base, kind, under, over):
    # Twelve columns and two dummies a side: 28 fingers, whose width grows with l
    g = layout(parse(changed(base, l=under)))
    assert g.ring_box.width < 2 * LATCHUP_REACH and g.taps == []
    g = layout(parse(changed(base, l=over)))
    assert g.ring_box.width >= 2 * LATCHUP_REACH
    check_taps(g, kind)


def test_taps_keep_the_pitch():
    # The tap rows fit in the gap that the rows keep anyway
    plain = layout(parse(changed(P59, l=0.70)))
    tapped = layout(parse(P59))
    assert tapped.pitch == plain.pitch


@pytest.mark.parametrize("ratio, sense_row, tapped", [(47, 1, False), (59, 2, True)])
def test_review_array_taps_from_five_rows(ratio, sense_row, tapped):
    g = layout(parse(changed(P95, ratio=ratio, sense_row=sense_row)))
    assert len(g.plan) == (5 if tapped else 4)
    assert bool(g.taps) is tapped


def test_review_case_tapped():
    check_taps(layout(parse(P95)), "n")


@pytest.mark.parametrize("w, message", [(27.95, None), (27.955, "15 um")])
def test_rows_too_tall_for_taps_refused(w, message):
    # A wide PMOS array of 28 um rows puts the middle of a row 15 um from the tap rows above and below
    parameters = changed(P59, w=w, l=1.0)
    if message is None:
        check_taps(layout(parse(parameters)), "n")
    else:
        assert message in refused(lambda p: layout(parse(p)), parameters, "w")


@pytest.mark.parametrize("name", ["mirror_p100", "mirror_p150", "mirror_p191", "mirror_n8"])
def test_earlier_cells_unchanged(name):
    g = layout(parse(CELLS[name][1]))
    assert g.taps == []
    assert heights(g.bands)["S"] == share(g.room)
