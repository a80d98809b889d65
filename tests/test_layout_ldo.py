"""The regulator's floorplan and routing arithmetic, without Magic."""

from types import SimpleNamespace

import pytest

from wadrel.layout import channel, ldo, mirror, rows
from wadrel.layout.channel import Channel, Port, RoutingError, order_tracks, route
from wadrel.layout.magic import Rect, Script
from wadrel.layout.params import ParameterError
from wadrel.schematic import Element, read_subckt

ELEMENTS = {e.name: e for e in read_subckt(ldo.NETLIST, "ldo").elements}
CELLS = {"mirror_p191", "pair_p320", "divider_11", "mim_10p", "mim_5p", "rlow_triode", "rfilter_750"}


def up(net, x1, x2=None, y=-1000):
    return Port(net, x1, x1 if x2 is None else x2, y, "up", f"{net} up")


def down(net, x1, x2=None, y=5000):
    return Port(net, x1, x1 if x2 is None else x2, y, "down", f"{net} down")


# Tracks

def test_tracks_by_side():
    order = order_tracks([up("b", 0), up("both", 500), down("both", 900), down("a", 2000)])
    assert order == ["b", "both", "a"]


@pytest.mark.parametrize("rising, falling", [("zeta", "alpha"), ("alpha", "zeta")])
def test_fixed_lanes_put_the_rising_net_lower(rising, falling):
    # Both nets reach the channel from both sides; the pair in x decides, whatever the names
    ports = [up(rising, 0), down(falling, 100), down(rising, 3000), up(falling, 6000)]
    assert order_tracks(ports) == [rising, falling]


def test_lanes_just_apart_leave_the_order_to_the_names():
    gap = channel.STUB + channel.SPACE
    ports = [up("zeta", 0), down("alpha", gap), down("zeta", 3000), up("alpha", 6000)]
    assert order_tracks(ports) == ["alpha", "zeta"]
    ports[1] = down("alpha", gap - 1)
    assert order_tracks(ports) == ["zeta", "alpha"]


def test_crossed_lanes_refused():
    ports = [up("a", 0), down("b", 0), up("b", 3000), down("a", 3000)]
    with pytest.raises(RoutingError, match="no order"):
        order_tracks(ports)


def test_channel_pitch_and_one_track_a_net():
    chan = Channel(100, ["a", "b", "c"])
    assert chan.tracks == {"a": (100, 180), "b": (240, 320), "c": (380, 460)}
    assert chan.y2 == 460
    with pytest.raises(RoutingError, match="two tracks"):
        Channel(0, ["a", "b", "a"])


# Lanes

def test_spacing_between_stubs_and_to_drawn_metal():
    stub = Rect(0, 0, 80, 1000)
    assert channel.clear(stub, "a", [(Rect(140, 0, 220, 1000), "b", 180)])
    assert not channel.clear(stub, "a", [(Rect(139, 0, 219, 1000), "b", 179)])
    assert channel.clear(stub, "a", [(Rect(160, 0, 900, 1000), "b", None)])
    assert not channel.clear(stub, "a", [(Rect(159, 0, 900, 1000), "b", None)])


def test_same_net_shares_a_lane_or_keeps_apart():
    stub = Rect(0, 0, 80, 1000)
    assert channel.clear(stub, "a", [(Rect(0, 500, 80, 2000), "a", 40)])
    assert not channel.clear(stub, "a", [(Rect(100, 0, 180, 1000), "a", 140)])
    # Drawn metal of the net may be met, but not nearly met
    assert channel.clear(stub, "a", [(Rect(80, 0, 900, 1000), "a", None)])
    assert not channel.clear(stub, "a", [(Rect(100, 0, 900, 1000), "a", None)])


def test_lanes_from_the_middle_outwards():
    assert channel.lanes(Port("a", 100, 140, 0, "up")) == [120, 110, 130, 100, 140]
    assert channel.lanes(Port("a", 55, 55, 0, "up")) == [55]


def test_second_net_moves_aside():
    chan = Channel(0, ["a", "b"])
    order, stubs = route([up("a", 0, 1000), up("b", 0, 1000)], chan, [])
    lanes = {net: lane for _, net, lane in stubs}
    assert abs(lanes["a"] - lanes["b"]) >= channel.STUB + channel.SPACE


def test_narrow_port_routed_first_after_a_retry():
    # b can only use lane 500, which a takes first unless b moves ahead
    chan = Channel(0, ["a", "b"])
    order, stubs = route([up("a", 300, 700), up("b", 500, 510)], chan, [])
    lanes = {net: lane for _, net, lane in stubs}
    assert lanes["b"] in (500, 510) and abs(lanes["a"] - lanes["b"]) >= 140


def test_blocked_port_refused():
    chan = Channel(0, ["a"])
    wall = (Rect(-1000, -3000, 3000, -100), None)
    with pytest.raises(RoutingError, match="a up: no clear lane for a between x 0 and 1000"):
        route([up("a", 0, 1000)], chan, [wall])


def test_port_beyond_its_track_refused():
    chan = Channel(0, ["a"])
    with pytest.raises(RoutingError, match="above its track"):
        route([up("a", 0, y=500)], chan, [])
    with pytest.raises(RoutingError, match="below its track"):
        route([down("a", 0, y=-500)], chan, [])


def test_track_reached_once_refused():
    chan = Channel(0, ["a"])
    ports = [up("a", 0)]
    order, stubs = route(ports, chan, [])
    with pytest.raises(RoutingError, match="only 1"):
        channel.draw(Script("t"), chan, order, stubs, {})
    channel.draw(Script("t"), chan, order, stubs, {"a": [2000]})


def test_merged_trunk_is_one_box():
    pieces = [(Rect(0, 0, 100, 50), "a"), (Rect(0, 50, 100, 60), "a"), (Rect(0, 60, 100, 200), "a"),
              (Rect(500, 0, 600, 10), "a"), (Rect(0, 0, 100, 200), None)]
    merged = channel.merged(pieces)
    assert (Rect(0, 0, 100, 200), "a") in merged and (Rect(500, 0, 600, 10), "a") in merged
    assert len(merged) == 3


# Rows

def test_slots_share_the_room():
    inner = 3000 + 2 * rows.DEVICE_GAP
    assert rows.slots([1000, 2000], inner) == [(rows.DEVICE_GAP // 2, rows.EXTEND),
                                                (1000 + 3 * rows.DEVICE_GAP // 2, rows.EXTEND)]
    with pytest.raises(ParameterError, match="does not fit"):
        rows.slots([1000, 2000], inner - 2)


def test_strip_nets():
    assert rows.strip_nets(1) == ["S", "D"]
    assert rows.strip_nets(4) == ["S", "D", "S", "D", "S"]


def test_parts_add_up_to_m():
    parts = rows.parts_of(ELEMENTS["XT"], (4, 4, 4, 4, 4))
    assert [p.fingers for p in parts] == [4] * 5 and parts[0].name == "XT.0"
    assert (parts[0].w, parts[0].l) == (400, 800)
    with pytest.raises(ParameterError, match="do not add up to m=20"):
        rows.parts_of(ELEMENTS["XT"], (4, 4, 4, 4))
    with pytest.raises(ParameterError, match="not a kit device"):
        rows.parts_of(ELEMENTS["Xpass"])


def test_row_of_both_polarities_refused():
    parts = rows.parts_of(ELEMENTS["XI0P"]) + rows.parts_of(ELEMENTS["XI0N"])
    with pytest.raises(ParameterError, match="mixes NMOS and PMOS"):
        rows.row_kind(parts)


# Banks

BANK = {"name": "bank", "device": "nfet_g5v0d10v5", "w": 2.0, "l": 4.0, "rows": [["G", 1], ["D1", 1], ["D2", 3]],
        "dummies": 1, "trunk": 0.5}


@pytest.mark.parametrize("rows_, message", [
    ([["D1", 1]], "needs a diode"),
    ([["G", 1]], "at least one output"),
    ([["G", 1], ["D2", 1]], "not numbered"),
    ([["G", 1], ["Q1", 1]], "neither G"),
    ([["G", 0], ["D1", 1]], "at least 1"),
    ([["G", 1], ["D1"]], "each row"),
    ("G", "must be a list"),
])
def test_bank_refusals(rows_, message):
    with pytest.raises(ParameterError, match=message):
        mirror.parse_bank(dict(BANK, rows=rows_))


def test_bank_dummies_follow_the_last_strip():
    assert mirror.bank_strip_nets(1, 1) == ["S", "S", "D", "D"]
    assert mirror.bank_strip_nets(2, 1) == ["S", "S", "D", "S", "S"]
    spice = mirror.bank_spice(mirror.parse_bank(BANK), ["G", "S", "D1", "D2"])
    assert "Xdummy_S S S S S" in spice and " mult=3 m=3\n" in spice
    assert "Xdummy_G G G G S" in spice and "Xdummy_D2 D2 D2 D2 S" in spice


def test_bank_of_the_schematic():
    parameters, nets = ldo.bank_parameters("ldo_bias_p", ["XBP", "XT", "XPL"], ELEMENTS)
    assert parameters["rows"] == [["G", 1]] + [["D1", 4]] * 5 + [["D2", 4], ["D2", 3], ["D2", 3], ["D2", 3]]
    assert nets == {"G": "pb", "S": "VIN", "D1": "tail", "D2": "lim"}
    assert mirror.parse_bank(parameters)["outputs"] == ["D1", "D2"]


def element(name, nets, **params):
    return Element(name, nets, "sky130_fd_pr__nfet_g5v0d10v5", {"w": "2", "l": "4", "m": "1", **params}, 0)


@pytest.mark.parametrize("members, message", [
    ({"A": ["a", "a", "S", "S"], "B": ["b", "x", "S", "S"]}, "gate or source"),
    ({"A": ["a", "a", "S", "S"], "B": ["b", "a", "S", "GND"]}, "body on GND"),
    ({"A": ["a", "g", "S", "S"], "B": ["b", "g", "S", "S"]}, "0 diodes"),
    ({"A": ["g", "g", "S", "S"], "B": ["g", "g", "S", "S"]}, "2 diodes"),
])
def test_bank_of_devices_that_are_no_mirror_refused(members, message):
    elements = {name: element(name, nets) for name, nets in members.items()}
    with pytest.raises(ParameterError, match=message):
        ldo.bank_parameters("bank", list(members), elements)


def test_bank_of_two_sizes_refused():
    elements = {"A": element("A", ["a", "a", "S", "S"]), "B": element("B", ["b", "a", "S", "S"], l="2")}
    with pytest.raises(ParameterError, match="device, size"):
        ldo.bank_parameters("bank", ["A", "B"], elements)


# Floorplan

def test_every_device_placed_once():
    instances, parts = ldo.assign(ELEMENTS, CELLS)
    assert set(instances) == {"Xea", "Xpass", "Xcf", "Xdiv", "Xff", "Xrlow", "Xrf"}
    banked = {name for members in ldo.BANKS.values() for name in members}
    devices = {part.device for part in parts.values()}
    assert devices | banked | set(instances) == set(ELEMENTS)
    assert not devices & banked and not set(instances) & (devices | banked)


def test_device_left_out_refused():
    stacks = {name: rows_ for name, rows_ in ldo.STACKS.items() if name != "clamp"}
    with pytest.raises(ParameterError, match=r"leaves out \['XPC'\]"):
        ldo.assign(ELEMENTS, CELLS, stacks=stacks)


def test_device_placed_twice_refused():
    stacks = dict(ldo.STACKS, extra=[["XPC"]])
    with pytest.raises(ParameterError, match=r"places \['XPC'\] twice"):
        ldo.assign(ELEMENTS, CELLS, stacks=stacks)
    banks = dict(ldo.BANKS, again=["XB0", "XB1"])
    with pytest.raises(ParameterError, match="banked twice"):
        ldo.assign(ELEMENTS, CELLS, banks=banks)


def test_unknown_device_refused():
    stacks = dict(ldo.STACKS, extra=[["XQ9"]])
    with pytest.raises(ParameterError, match="XQ9"):
        ldo.assign(ELEMENTS, CELLS, stacks=stacks)


def test_strap_width():
    # 150 mA at 6.8 mA/um needs 22.06 um, so 23 um; 136 mA needs exactly 20 um
    assert ldo.strap_um(150, 6.8) == 23
    assert ldo.strap_um(136, 6.8) == 20
    assert ldo.strap_um(136.1, 6.8) == 21
    assert ldo.STRAP == 23 * ldo.UM
    for bad in ((0, 6.8), (150, 0), (-1, 6.8)):
        with pytest.raises(ParameterError, match="strap"):
            ldo.strap_um(*bad)


def test_floorplan_csv_from_the_block_corner():
    summary = {"box": Rect(-200, -400, 1800, 1600),
               "blocks": {"b": Rect(0, 0, 1000, 200), "a": Rect(-200, -400, 0, 0)}}
    assert ldo.floorplan_csv(summary).splitlines() == [
        "part,x1_um,y1_um,x2_um,y2_um,area_um2",
        "ldo,0.00,0.00,10.00,10.00,100",
        "a,0.00,0.00,1.00,2.00,2",
        "b,1.00,2.00,6.00,3.00,5",
    ]


# Cells with metal1 ports

def fake_cell(labels, layers, box=Rect(0, -2000, 2000, 200)):
    return SimpleNamespace(name="fake", box=box, labels=labels, layers=layers)


def test_upside_down_placement():
    rect = Rect(10, 20, 30, 60)
    assert ldo.placed(rect, (100, 200)) == Rect(110, 220, 130, 260)
    assert ldo.placed(rect, (100, 200), upside_down=True) == Rect(110, 140, 130, 180)


def test_pieces_of_touching_rectangles():
    a, b, c = Rect(0, 0, 10, 10), Rect(10, 0, 20, 10), Rect(40, 0, 50, 10)
    groups = sorted(ldo.pieces([c, a, b]), key=len)
    assert groups == [[c], [b, a]] or groups == [[c], [a, b]]


def test_use_names_drop_the_x():
    assert ldo.use_name("Xpass") == "pass"
    assert ldo.use_name("xrf") == "rf"
    assert ldo.use_name("X") == "X"
    assert ldo.use_name("bank") == "bank"


def test_track_label_between_via2s():
    assert ldo.track_label("pm", [300, 0, 96], (0, 80)) == Rect(28, 20, 68, 60)
    assert ldo.track_label("pm", [96, 0], (0, 80)) == Rect(28, 20, 68, 60)
    with pytest.raises(RuntimeError, match="pm"):
        ldo.track_label("pm", [0, 95, 95], (0, 80))
    with pytest.raises(RuntimeError, match="pm"):
        ldo.track_label("pm", [40, 40], (0, 80))


def test_port_on_a_metal3_line_goes_on_from_it():
    line = Rect(960, -1500, 1040, -600)
    cell = fake_cell({"BOT": ("metal1", Rect(980, -620, 1020, -600))}, {"metal3": [line]})
    script = Script("x")
    ports, obstacles = ldo.metal1_ports(script, cell, (0, 0), {"BOT": "GND"})
    assert [(p.net, p.x1, p.x2, p.y) for p in ports] == [("GND", 1000, 1000, -640)]
    assert obstacles == [(line, "GND")]


def test_stack_on_a_bar_clear_of_metal3():
    bar = Rect(0, -62, 2000, 0)
    wall = Rect(1000, -1000, 1080, 100)
    cell = fake_cell({"G": ("metal1", Rect(920, -52, 960, -10))}, {"metal1": [bar], "metal3": [wall]})
    ports, obstacles = ldo.metal1_ports(Script("x"), cell, (0, 0), {"G": "VOUT"})
    # A stub 80 units wide keeps 80 units from the wall, so its centre lies 120 units or more from it
    assert [(p.x1, p.y) for p in ports] == [(880, 89)]
    assert obstacles == [(wall, None)]
    moved = fake_cell(cell.labels, {"metal1": [bar], "metal3": [wall.moved(10, 0)]})
    assert ldo.metal1_ports(Script("x"), moved, (0, 0), {"G": "VOUT"})[0][0].x1 == 890


def test_two_stubs_keep_apart_and_the_fixed_port_chooses_first():
    bar = Rect(0, -62, 2000, 0)
    labels = {"A": ("metal1", Rect(980, -52, 1020, -10)), "B": ("metal1", Rect(1100, -52, 1140, -10))}
    cell = fake_cell(labels, {"metal1": [bar, Rect(1040, -900, 1200, -700)]})
    ports, _ = ldo.metal1_ports(Script("x"), cell, (0, 0), {"A": "a", "B": "b"})
    lanes = {p.net: p.x1 for p in ports}
    assert abs(lanes["a"] - lanes["b"]) >= channel.STUB + channel.SPACE


def test_port_without_room_refused():
    bar = Rect(0, -62, 200, 0)
    cell = fake_cell({"G": ("metal1", Rect(80, -52, 120, -10))},
                     {"metal1": [bar], "metal3": [Rect(60, 100, 140, 300)]}, box=Rect(0, -100, 200, 400))
    with pytest.raises(RuntimeError, match="G: no place"):
        ldo.metal1_ports(Script("x"), cell, (0, 0), {"G": "VOUT"})
