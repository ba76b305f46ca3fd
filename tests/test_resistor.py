import json
from pathlib import Path

import klayout.db as db
import pytest

from cells import rnull
from vibrant_tiles import operating
from vibrant_tiles.devices import DUMMY_NAME, GROUP_KEY, NAME_KEY
from vibrant_tiles.primitive import DefinitionError, Device, Primitive
from vibrant_tiles.resistor import resistor_primitive
from vibrant_tiles.tech import LAYERS, MODELS, kit

CASES = Path(__file__).parent / "cases" / "resistor"
MODEL = MODELS["res_high_po_0p35"]

# straight-line fit of the kit's res_high_po_0p35 at tt and 27 C over L from 0.5 to 40 um
BODY_PER_UM = 994.9
HEAD = 963.3


def make(**changes):
    fields = dict(name="rfour", device="res_high_po_0p35", w=0.35, l=3.5, fingers=4, pattern="RRRR",
                  devices={"R": Device("R", {"r0": "A", "r1": "B"})}, dummies=2, ring="ptap")
    fields.update(changes)
    return Primitive(**fields)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistor")
    rnull.build(folder)
    resistor_primitive(make(), folder)
    return folder


def instances(path):
    """Nets, model and parameters of every instance line, by name."""
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            params = dict(word.split("=", 1) for word in words[5:])
            found[words[0]] = (words[1:4], words[4], params)
    return found


def series_path(found, start):
    """Instance names from the start net to the far end, one unit after another."""
    path = []
    net = start
    while True:
        step = [name for name, (nets, _, _) in found.items()
                if name not in path and net in nets[:2] and not name.startswith("XDUM_")]
        if not step:
            return path, net
        assert len(step) == 1, f"net {net} branches to {step}"
        path.append(step[0])
        nets = found[step[0]][0]
        net = nets[1] if nets[0] == net else nets[0]


def within(value, target, fraction):
    return abs(value - target) <= fraction * abs(target)


def resistance(output):
    """Ohms between RA and RB from the bench's printout of v(ra) at 1 uA."""
    volts = operating.read_values(output, ["v(ra)"])["v(ra)"]
    if not volts > 0:
        raise operating.OperatingError(f"v(ra) = {volts} is no resistor drop")
    return volts / 1e-6


def test_netlist_holds_every_segment_and_dummy_in_series(built):
    found = instances(built / "netlist" / "rfour.spice")
    assert len(found) == 8
    path, end = series_path(found, "A")
    assert path == ["XR_1", "XR_2", "XR_3", "XR_4"] and end == "B"
    dummies = [name for name in found if name.startswith("XDUM_")]
    assert len(dummies) == 4
    assert all(found[name][0] == ["VSS", "VSS", "VSS"] for name in dummies)
    for nets, model, params in found.values():
        assert nets[2] == "VSS"
        assert model == MODEL
        assert params == {"L": "3.5"}


def test_rnull_netlist(built):
    found = instances(built / "netlist" / "rnull.spice")
    # two legs of one segment, in parallel
    assert found["XR_1"] == (["RA", "RB", "VSS"], MODEL, {"L": "1.345"})
    assert found["XR_2"] == (["RA", "RB", "VSS"], MODEL, {"L": "1.345"})
    assert sorted(found) == ["XDUM_1", "XDUM_2", "XR_1", "XR_2"]
    # the kit's 0p35 subcircuit has its width in the name and takes no w or m
    assert rnull.RNULL.w == 0.35 and MODEL.endswith("_0p35")
    assert all({"w", "m", "mult"}.isdisjoint(key.lower() for key in params) for _, _, params in found.values())


@pytest.mark.parametrize("cell, count, edge", [("rnull", 2, 1), ("rfour", 4, 2)])
def test_bodies_carry_their_properties(built, cell, count, edge):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{cell}.gds"))
    top = layout.top_cell()
    bodies = []
    for shape in top.shapes(layout.layer(*LAYERS["poly"])).each():
        if shape.prop_id:
            properties = dict(layout.properties(shape.prop_id))
            bodies.append((shape.box.left, shape.box, properties[NAME_KEY], properties[GROUP_KEY]))
    markers = {shape.box for shape in top.shapes(layout.layer(*LAYERS["poly.res"])).each()}
    assert {box for _, box, _, _ in bodies} == markers
    names = [name for _, _, name, _ in sorted(bodies, key=lambda body: body[0])]
    assert names == [DUMMY_NAME] * edge + ["R"] * count + [DUMMY_NAME] * edge
    assert {group for _, _, _, group in bodies} == {cell}


def test_ports_are_labelled_on_met1(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "rnull.gds"))
    top = layout.top_cell()
    labels = top.shapes(layout.layer(*LAYERS["met1.label"]))
    texts = {shape.text.string for shape in labels.each() if shape.is_text()}
    assert texts == {"RA", "RB", "VSS"}
    assert top.shapes(layout.layer(*LAYERS["met1.pin"])).size() == 3


def test_grid_sidecar(built):
    entry = json.loads((built / "gds" / "rnull.grid.json").read_text())["primitives"][0]
    assert (entry["rows"], entry["cols"], entry["dummies"]) == (1, 4, 1)
    assert len(entry["x"]) == 4 and len(entry["y"]) == 1
    assert entry["supply"] == "VSS" and entry["ring"] == "ptap"
    assert entry["devices"] == {"R": "R"} and entry["centroids"] == {"R": [1.5, 0.0]}


@pytest.mark.parametrize("changes, field_name", [
    (dict(pattern="RRXR"), "pattern"),
    (dict(dummies=-1), "dummies"),
    (dict(w=0.69), "w"),
    (dict(l=3.502), "l"),
    (dict(l=0.505), "l"),
    (dict(pattern="RRDR", fingers=1), "pattern"),
    (dict(pattern="RR/RR"), "pattern"),
    (dict(ring="ntap"), "ring"),
    (dict(fingers=3), "fingers"),
    (dict(devices={"R": Device("R", {"r0": "A"})}), "devices"),
    (dict(pattern="RRSS", fingers=2, devices={"R": Device("R", {"r0": "A", "r1": "B"}),
                                   "S": Device("S", {"r0": "C", "r1": "D"})}), "devices"),
])
def test_bad_field_names_the_field(changes, field_name):
    with pytest.raises(DefinitionError) as error:
        make(**changes)
    assert error.value.field == field_name
    assert f": {field_name}:" in str(error.value)


def test_cell_resistance_against_hand_figure(built, tmp_path):
    deck = "\n".join([
        "* rnull resistance at tt and 27 C",
        f".lib {kit().model_lib} tt",
        f".include {(built / 'netlist' / 'rnull.spice').resolve()}",
        "XCELL ra 0 0 rnull",
        "IFORCE 0 ra dc 1u",
        ".temp 27",
        ".control",
        "set num_threads=1",
        "op",
        "print v(ra)",
        ".endc",
        ".end",
    ]) + "\n"
    measured = resistance(operating.simulate(deck, tmp_path / "run"))
    legs = len(rnull.RNULL.pattern) // rnull.RNULL.fingers
    hand = rnull.RNULL.fingers * (BODY_PER_UM * rnull.RNULL.l + HEAD) / legs
    assert within(measured, hand, 0.10)
    assert within(measured, 1150, 0.05)


@pytest.mark.parametrize("case", ["op_garbled.txt", "op_missing.txt"])
def test_unreadable_output_fails(case):
    with pytest.raises(operating.OperatingError):
        resistance((CASES / case).read_text())


def test_tolerance_edges():
    assert within(2199, 2000, 0.10)
    assert not within(2201, 2000, 0.10)
    assert not within(1799, 2000, 0.10)


@pytest.mark.xfail(strict=True, reason="each segment brings about 963 Ohm of head, so a segment of 2.3 kOhm "
                                        "(two in parallel for RZ) has only 58% body")
def test_body_dominates_the_heads():
    body = BODY_PER_UM * rnull.RNULL.l
    total = body + HEAD
    assert body >= 0.8 * total


def test_own_checks_pass_on_rnull(built):
    from vibrant_tiles.checks import centroid, dummies, ring

    gds, grid, netlist = (built / "gds" / "rnull.gds", built / "gds" / "rnull.grid.json",
                          built / "netlist" / "rnull.spice")
    for result in (centroid.check(gds, netlist), dummies.check(gds, grid, netlist), ring.check(gds, grid)):
        assert result.passed, result.report()


def test_dummy_segment_labelled_as_the_resistor_fails(built, tmp_path):
    from vibrant_tiles.checks import centroid, dummies

    layout = db.Layout()
    layout.read(str(built / "gds" / "rnull.gds"))
    for shape in layout.top_cell().shapes(layout.layer(*LAYERS["poly"])).each():
        if shape.prop_id and dict(layout.properties(shape.prop_id)).get(NAME_KEY) == DUMMY_NAME:
            shape.prop_id = layout.properties_id({NAME_KEY: "R", GROUP_KEY: "rnull"})
            break
    gds = tmp_path / "rnull.gds"
    layout.write(str(gds))
    netlist = built / "netlist" / "rnull.spice"
    assert not dummies.check(gds, built / "gds" / "rnull.grid.json", netlist).passed
    result = centroid.check(gds, netlist)
    assert not result.passed
    assert any("carries R but its nets (ends VSS/VSS) belong to dummy" in line for line in result.lines)
