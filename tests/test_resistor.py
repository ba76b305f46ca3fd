import json
from pathlib import Path

import klayout.db as db
import pytest

from cells import rnull
from cells.sweeps import res_high_po_0p35 as sweep
from vibrant_tiles.devices import DUMMY_NAME, GROUP_KEY, NAME_KEY
from vibrant_tiles.ngspice import SimulationError
from vibrant_tiles.primitive import DefinitionError, Device, Primitive
from vibrant_tiles.resistor import (SweepError, cell_deck, fit, fit_sweep, hand_resistance, measure,
                                    read_resistance, read_sweep, resistor_primitive)
from vibrant_tiles.tech import LAYERS, MODELS, kit

CASES = Path(__file__).parent / "cases" / "resistor"
MODEL = MODELS["res_high_po_0p35"]

# figures of the design review, head and body per um at tt and 27 C
HEAD = 963.3
BODY_PER_UM = 994.9
BODY_SHARE_AIM = 0.8
# the kit's model lengthens the body by 0.247 um (leff = l + 0.247), so that
# much body sits in the head of a fit against L
BODY_IN_HEAD = 0.247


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


def line(head, body_per_um, lengths):
    return [head + body_per_um * length for length in lengths]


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
    # six segments in parallel
    legs = [f"XR_{index}" for index in range(1, 7)]
    for leg in legs:
        assert found[leg] == (["RA", "RB", "VSS"], MODEL, {"L": "4"})
    assert sorted(found) == sorted(["XDUM_1", "XDUM_2"] + legs)
    # the kit's 0p35 subcircuit has its width in the name and takes no w or m
    assert rnull.RNULL.w == 0.35 and MODEL.endswith("_0p35")
    assert all({"w", "m", "mult"}.isdisjoint(key.lower() for key in params) for _, _, params in found.values())


@pytest.mark.parametrize("cell, count, edge", [("rnull", 6, 1), ("rfour", 4, 2)])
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
    assert (entry["rows"], entry["cols"], entry["dummies"]) == (1, 8, 1)
    assert len(entry["x"]) == 8 and len(entry["y"]) == 1
    assert entry["supply"] == "VSS" and entry["ring"] == "ptap"
    assert entry["devices"] == {"R": "R"} and entry["centroids"] == {"R": [3.5, 0.0]}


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
    deck = cell_deck(rnull.RNULL, built / "netlist" / "rnull.spice", kit().model_lib)
    measured = measure(deck, tmp_path / "run")
    hand = hand_resistance(rnull.RNULL, fit_sweep(sweep.OUTPUT))
    assert measured == pytest.approx(hand, rel=0.01)
    assert measured == pytest.approx(824, rel=0.05)


@pytest.mark.parametrize("case", ["op_garbled.txt", "op_missing.txt", "op_zero.txt"])
def test_unreadable_output_fails(case):
    with pytest.raises(SimulationError):
        read_resistance((CASES / case).read_text())


def test_committed_sweep_is_the_generator_output():
    lines = sweep.OUTPUT.read_text().splitlines()
    assert lines[0] == f"# generated by {sweep.GENERATED_BY}"
    points = read_sweep(sweep.OUTPUT)
    assert sorted(points) == sorted((sweep.PROCESS, temp) for temp in sweep.TEMPS)
    assert all([length for length, _ in rows] == list(sweep.LENGTHS) for rows in points.values())


def test_generator_repeats_a_committed_row(tmp_path):
    [(process, temp, length, ohms)] = sweep.sweep(tmp_path, jobs=1, temps=(27,), lengths=(0.5,))
    committed = dict(read_sweep(sweep.OUTPUT)[process, temp])
    assert ohms == pytest.approx(committed[length], rel=1e-6)


def test_generator_without_the_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    output = tmp_path / "sweep.csv"
    assert sweep.main(["--out", str(output)]) == 1
    assert not output.exists()
    assert "FAIL" in capsys.readouterr().err


def test_fit_gives_back_the_review_figures():
    segment = fit_sweep(sweep.OUTPUT, "tt", 27)
    assert segment.head == pytest.approx(HEAD, rel=0.001)
    assert segment.body_per_um == pytest.approx(BODY_PER_UM, rel=0.001)


def test_fit_refuses_a_row_doubled():
    with pytest.raises(SweepError, match=r"L = 10 um \(21825.48 Ohm"):
        fit_sweep(CASES / "sweep_one_doubled.csv")


def test_fit_of_a_sweep_doubled_misses_the_review_figures():
    segment = fit_sweep(CASES / "sweep_doubled.csv")
    assert segment.head == pytest.approx(2 * HEAD, rel=0.001)
    assert segment.body_per_um == pytest.approx(2 * BODY_PER_UM, rel=0.001)


def test_head_change_over_temperature_is_not_small():
    # a relative change of the head under a tenth of the body's would count as small
    base = fit_sweep(sweep.OUTPUT, "tt", 27)
    for temp in (-40, 125):
        segment = fit_sweep(sweep.OUTPUT, "tt", temp)
        head = segment.head / base.head - 1
        body = segment.body_per_um / base.body_per_um - 1
        assert abs(head) > 0.1 * abs(body), f"{temp} C"


def test_head_change_is_the_body_in_the_head():
    base = fit_sweep(sweep.OUTPUT, "tt", 27)
    own = base.head - BODY_IN_HEAD * base.body_per_um
    for temp in (-40, 125):
        segment = fit_sweep(sweep.OUTPUT, "tt", temp)
        assert segment.head != pytest.approx(base.head, abs=1.0)
        assert segment.head - BODY_IN_HEAD * segment.body_per_um == pytest.approx(own, abs=0.05)


@pytest.mark.parametrize("case", ["sweep_garbled.csv", "sweep_short_row.csv", "sweep_no_rows.csv",
                                  "sweep_no_header.csv", "sweep_repeated.csv", "sweep_zero_ohms.csv",
                                  "sweep_missing.csv"])
def test_unreadable_sweep_fails(case):
    with pytest.raises(SweepError):
        read_sweep(CASES / case)


def test_sweep_without_the_temperature_fails():
    with pytest.raises(SweepError, match="no rows at tt and 85 C"):
        fit_sweep(sweep.OUTPUT, "tt", 85)


def test_fit_needs_three_lengths():
    with pytest.raises(SweepError, match="2 distinct lengths"):
        fit([1, 2], line(HEAD, BODY_PER_UM, [1, 2]))
    with pytest.raises(SweepError, match="2 distinct lengths"):
        fit([1, 2, 2], line(HEAD, BODY_PER_UM, [1, 2, 2]))
    segment = fit([1, 2, 3], line(HEAD, BODY_PER_UM, [1, 2, 3]))
    assert segment.head == pytest.approx(HEAD) and segment.body_per_um == pytest.approx(BODY_PER_UM)


def test_fit_needs_resistance_rising_with_length():
    with pytest.raises(SweepError, match="does not rise"):
        fit([1, 2, 3], line(HEAD, 0.0, [1, 2, 3]))
    assert fit([1, 2, 3], line(HEAD, 0.01, [1, 2, 3])).body_per_um == pytest.approx(0.01)


@pytest.mark.parametrize("off, passes", [(0.00099, True), (0.00101, False)])
def test_line_tolerance_edge(off, passes):
    """A point 0.099% off the line passes and one 0.101% off fails, whatever the constant says."""
    # the pattern + - - + is orthogonal to a line over 1 to 4 um, so the fit
    # keeps the line and each residual is the offset itself
    lengths = [1, 2, 3, 4]
    offset = off * line(HEAD, BODY_PER_UM, [1])[0]
    ohms = [value + sign * offset for value, sign in zip(line(HEAD, BODY_PER_UM, lengths), [1, -1, -1, 1])]
    if passes:
        assert fit(lengths, ohms).body_per_um == pytest.approx(BODY_PER_UM)
    else:
        with pytest.raises(SweepError, match="L = 1 um") as error:
            fit(lengths, ohms)
        assert "L = 2 um" not in str(error.value)


def test_body_share_edges():
    segment = fit([1, 2, 3], line(HEAD, BODY_PER_UM, [1, 2, 3]))
    edge = segment.length_for_share(BODY_SHARE_AIM)
    assert segment.body_share(edge) == pytest.approx(BODY_SHARE_AIM)
    assert segment.body_share(edge - 0.005) < BODY_SHARE_AIM < segment.body_share(edge + 0.005)
    assert segment.body_share(0.005) > 0
    for length in (0.0, -0.005):
        with pytest.raises(SweepError):
            segment.body_share(length)
    for share in (0.0, 1.0):
        with pytest.raises(SweepError):
            segment.length_for_share(share)


def test_body_dominates_the_heads():
    segment = fit_sweep(sweep.OUTPUT, "tt", 27)
    assert segment.body_share(rnull.RNULL.l) >= BODY_SHARE_AIM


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
