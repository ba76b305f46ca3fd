import json
from pathlib import Path

import klayout.db as db
import pytest

from vibrant_tiles import electromigration
from vibrant_tiles.assembly import AREA, Assembly, AssemblyError, TrackChannel, pin_end, read_pins
from vibrant_tiles.devices import Drawing
from vibrant_tiles.router import Sizer
from vibrant_tiles.tech import LAYERS, kit

CASES = Path(__file__).parent / "cases" / "assembly"
# one terminal at 50 uA and one at 400 uA at every corner temperature
CURRENTS = {"A_1:d": {27.0: 50e-6, 125.0: 50e-6}, "B_1:d": {27.0: 400e-6, 125.0: 400e-6}}


@pytest.fixture(scope="module")
def limits():
    return electromigration.read_limits(kit().tech_lef)


def cell(folder, name, width=10.0, height=6.0, pins=()):
    """A cell of a boundary and labelled pins, with its pin list, as make writes them."""
    drawing = Drawing(name)
    drawing.box("tap", 0.5, 0.5, width - 0.5, height - 0.5)
    drawing.box("boundary", 0, 0, width, height)
    lines = ["# pins"]
    for net, layer, box in pins:
        drawing.box(layer, *box)
        drawing.label(net, layer, *box)
        lines.append(f"{net} INOUT SIGNAL {layer} " + " ".join(f"{value:.3f}" for value in box))
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "views").mkdir(parents=True, exist_ok=True)
    drawing.write(folder / "gds" / f"{name}.gds")
    grid = {"name": name, "device": "nfet_01v8", "ring": "ptap", "supply": "VSS", "dummies": 1, "rows": 1,
            "cols": 2, "x": [2.0, 7.0], "y": [3.0], "pitch": [5.0, 1.0], "devices": {}, "centroids": {}}
    (folder / "gds" / f"{name}.grid.json").write_text(json.dumps({"cell": name, "primitives": [grid]}))
    (folder / "views" / f"{name}.pins").write_text("\n".join(lines) + "\n")


def regions(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return {name: db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged() for name, pair in LAYERS.items()}


@pytest.fixture
def block(tmp_path, limits):
    cell(tmp_path, "lower", pins=[("A", "met2", (2.0, 5.5, 2.26, 6.0)), ("B", "met2", (7.0, 5.5, 7.26, 6.0))])
    cell(tmp_path, "upper", pins=[("A", "met2", (2.0, 0.0, 2.26, 0.5)), ("B", "met2", (7.0, 0.0, 7.26, 0.5))])
    return Assembly("block", Sizer(CURRENTS, limits), tmp_path)


# placing

def test_placed_pins_follow_the_cell(block):
    lower = block.place("lower", 20.0, 0.0)
    upper = block.place("upper", 20.0, 10.0, mirror=True)
    assert lower.pin("A")[0][1] == db.DBox(22.0, 5.5, 22.26, 6.0)
    # mirrored in x about the cell's own boundary
    assert upper.pin("A")[0][1] == db.DBox(27.74, 10.0, 28.0, 10.5)
    assert upper.boundary == db.DBox(20.0, 10.0, 30.0, 16.0)
    with pytest.raises(AssemblyError, match="placed twice"):
        block.place("lower", 0.0, 0.0)


def test_pin_end_picks_the_side_and_the_pin(block):
    lower = block.place("lower", 0.0, 0.0)
    assert pin_end(lower, "B", "met2", "top") == (7.13, 6.0, 0.26)
    with pytest.raises(AssemblyError, match="no pin C"):
        pin_end(lower, "C", "met2", "top")


@pytest.mark.parametrize("text, message", [
    ("A INOUT SIGNAL met2 0 0 1\n", "cannot read"),
    ("A INOUT SIGNAL met2 0 0 one 1\n", "cannot read"),
])
def test_garbled_pin_list_fails(tmp_path, text, message):
    path = tmp_path / "cell.pins"
    path.write_text(text)
    with pytest.raises(AssemblyError, match=message):
        read_pins(path)
    with pytest.raises(AssemblyError, match="no pin list"):
        read_pins(tmp_path / "absent.pins")


def test_unbuilt_cell_fails(block):
    with pytest.raises(AssemblyError, match="not built"):
        block.place("missing", 0.0, 0.0)


# wires and cuts

def test_wire_is_as_wide_as_its_current_needs(block):
    # 1.25 x 400 uA / (2.8 mA/um x 0.2825 at 125 C) = 0.632 um, in 10 nm steps
    assert block.wire("B", "met2", [(0, 0), (5, 0)], 0.0, ["B_1:d"]) == 0.64
    assert block.wire("A", "met2", [(0, 2), (5, 2)], 0.0, ["A_1:d"]) == 0.14
    with pytest.raises(AssemblyError, match="not straight"):
        block.wire("A", "met2", [(0, 4), (5, 5)], 0.0, ["A_1:d"])


def test_lone_cut_pads_meet_the_metal_areas(block, tmp_path):
    block.stack("A", 0.0, 0.0, "met1", "met4", ["A_1:d"], along="y")
    block.write(tmp_path / "out")
    found = regions(tmp_path / "out" / "block.gds")
    for metal in ("met1", "met2", "met3", "met4"):
        assert found[metal].count() == 1
        assert found[metal].area() * 1e-6 >= AREA[metal] - 1e-9, metal
    record = json.loads((tmp_path / "out" / "block.routes.json").read_text())
    assert [(via["layer"], via["cuts"]) for via in record["vias"]] == [("via", 1), ("via2", 1), ("via3", 1)]


def test_cuts_follow_the_current(block):
    # 400 uA at 125 C: via2 carries 0.48 mA a cut derated to 0.136 mA, so with headroom four cuts
    block.stack("B", 0.0, 0.0, "met2", "met3", ["B_1:d"])
    assert block.routes.vias[-1]["cuts"] == 4
    with pytest.raises(AssemblyError, match="no cuts from met3 up to met2"):
        block.stack("B", 0.0, 0.0, "met3", "met2", ["B_1:d"])


# channel

def test_channel_joins_the_rows(block, tmp_path):
    lower = block.place("lower", 0.0, 0.0)
    upper = block.place("upper", 0.0, 10.0)
    channel = TrackChannel("rows", 6.0, 10.0)
    for placed, side in ((lower, "top"), (upper, "bottom")):
        for net, feeds in (("A", ["A_1:d"]), ("B", ["B_1:d"])):
            x, y, width = pin_end(placed, net, "met2", side)
            channel.add(net, x, y, width, feeds)
    levels = channel.route(block, [["A"], ["B"]])
    assert 6.0 < levels["A"] < levels["B"] < 10.0
    block.write(tmp_path / "out")
    found = regions(tmp_path / "out" / "block.gds")
    # each net's drops meet on its track in one piece of met2, apart from the other net's
    assert found["met3"].count() == 2 and found["met2"].count() == 2


def test_channel_shares_a_track_between_nets_apart_in_x(block):
    channel = TrackChannel("rows", 6.0, 10.0)
    channel.add("A", 1.0, 6.0, 0.26, ["A_1:d"])
    channel.add("B", 8.0, 6.0, 0.26, ["B_1:d"])
    levels = channel.route(block, [["A", "B"]])
    assert levels["A"] == levels["B"]


def test_channel_refuses_nets_that_meet_on_one_track(block):
    channel = TrackChannel("rows", 6.0, 10.0)
    channel.add("A", 1.0, 6.0, 0.26, ["A_1:d"])
    channel.add("A", 4.0, 10.0, 0.26, ["A_1:d"])
    # the tracks' square ends (half of 0.33 um each) then lie 0.29 um apart, past the 0.3 um met3 spacing
    channel.add("B", 4.62, 6.0, 0.26, ["B_1:d"])
    with pytest.raises(AssemblyError, match="overlap on one track"):
        channel.route(block, [["A", "B"]])


def test_channel_takes_nets_just_far_enough_apart_on_one_track(block):
    channel = TrackChannel("rows", 6.0, 10.0)
    channel.add("A", 4.0, 6.0, 0.26, ["A_1:d"])
    channel.add("B", 4.63, 6.0, 0.26, ["B_1:d"])
    levels = channel.route(block, [["A", "B"]])
    assert levels["A"] == levels["B"]


def test_stretch_carries_a_track_beyond_its_pins(block):
    channel = TrackChannel("rows", 6.0, 10.0)
    channel.add("A", 3.0, 6.0, 0.26, ["A_1:d"])
    channel.add("B", 5.0, 6.0, 0.26, ["B_1:d"])
    with pytest.raises(AssemblyError, match="overlap on one track"):
        channel.route(block, [["A", "B"]], stretch={"A": 6.0})


@pytest.mark.parametrize("top, tracks, message", [
    (10.0, [["A"]], "no track for B"),
    (7.0, [["A"], ["B"]], "the tracks need"),
])
def test_channel_refuses_what_it_cannot_route(block, top, tracks, message):
    channel = TrackChannel("rows", 6.0, top)
    channel.add("A", 1.0, 6.0, 0.26, ["A_1:d"])
    channel.add("B", 8.0, 6.0, 0.26, ["B_1:d"])
    with pytest.raises(AssemblyError, match=message):
        channel.route(block, tracks)


def test_pin_inside_the_channel_is_refused():
    channel = TrackChannel("rows", 6.0, 10.0)
    with pytest.raises(AssemblyError, match="inside the channel"):
        channel.add("A", 1.0, 8.0, 0.26, ["A_1:d"])


def test_spread_moves_the_tracks_apart_by_its_amount(block):
    def levels(spread):
        channel = TrackChannel("rows", 6.0, 12.0)
        channel.add("A", 1.0, 6.0, 0.26, ["A_1:d"])
        channel.add("B", 1.5, 12.0, 0.26, ["B_1:d"])
        return channel.route(block, [["A"], ["B"]], spread=spread)

    plain, spread = levels(0.0), levels(0.5)
    assert spread["A"] == plain["A"]
    assert spread["B"] - spread["A"] == pytest.approx(plain["B"] - plain["A"] + 0.5)


def test_spread_counts_against_the_channel_height(block):
    def route(spread):
        channel = TrackChannel("rows", 6.0, 10.0)
        channel.add("A", 1.0, 6.0, 0.26, ["A_1:d"])
        channel.add("B", 1.5, 10.0, 0.26, ["B_1:d"])
        return channel.route(block, [["A"], ["B"]], spread=spread)

    assert route(0.0)["B"] < 10.0
    # 4 um between the two tracks leaves no room in a 4 um channel
    with pytest.raises(AssemblyError, match="the tracks need"):
        route(4.0)


def test_drops_at_one_x_meet_in_their_pads_with_no_track(block, tmp_path):
    channel = TrackChannel("rows", 6.0, 10.0)
    channel.add("A", 2.0, 6.0, 0.26, ["A_1:d"])
    channel.add("A", 2.0, 10.0, 0.26, ["A_1:d"])
    channel.route(block, [["A"]])
    block.write(tmp_path / "out")
    segments = json.loads((tmp_path / "out" / "block.routes.json").read_text())["segments"]
    assert not [segment for segment in segments if segment["layer"] == "met3"]
    assert len([segment for segment in segments if segment["layer"] == "met2"]) == 2
