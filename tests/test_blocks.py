import json
from pathlib import Path

import klayout.db as db
import pytest

from cells import opamp
from vibrant_tiles import operating
from vibrant_tiles.assembly import CUTS
from vibrant_tiles.checks import centroid, dummies, ring
from vibrant_tiles.checks.common import CheckError, load
from vibrant_tiles.checks.trace import flat_block, read_schematic
from vibrant_tiles.operating import OperatingError
from vibrant_tiles.tech import LAYERS
from vibrant_tiles.views import read_ports, write_views

CASES = Path(__file__).parent / "cases" / "blocks"
NFET = "sky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("opamp")
    opamp.build(folder)
    return folder


# a block's netlist

def test_fingers_of_a_block_run_through_its_cells():
    found = operating.fingers(CASES / "two_cells.spice", "block")
    assert [finger.name for finger in found] == ["half/M1_1", "half/DUM_1"]
    assert found[0].vector("id") == f"@m.xdut.xhalf.xm1_1.m{NFET}[id]"


def test_a_cell_that_instantiates_itself_fails():
    with pytest.raises(OperatingError, match="instantiates itself"):
        operating.fingers(CASES / "self_block.spice", "block")
    with pytest.raises(CheckError, match="cannot read"):
        read_schematic(CASES / "self_block.spice")


def test_schematic_of_a_block_takes_the_block_nets():
    schematic = read_schematic(CASES / "two_cells.spice")
    assert schematic.name == "block" and schematic.ports == ["IN", "OUT", "VSS"]
    assert schematic.devices == {"M1": {"d": "OUT", "g": "IN", "s": "TAIL", "b": "VSS"},
                                 "C": {"top": "OUT", "bottom": "TAIL"}}
    assert schematic.dummy_nets == {"VSS"}


def test_netlist_with_two_blocks_fails():
    with pytest.raises(CheckError, match="2 subcircuits that no other instantiates"):
        read_schematic(CASES / "two_tops.spice")


def test_ports_of_a_block_after_its_cells():
    assert read_ports(CASES / "two_cells.spice", "block") == ["IN", "OUT", "VSS"]
    assert read_ports(CASES / "two_cells.spice", "half") == ["D", "G", "S", "VSS"]


# the op-amp as built

def test_op_amp_passes_its_own_checks(built):
    gds, grid, netlist = (built / "gds" / "opamp.gds", built / "gds" / "opamp.grid.json",
                          built / "netlist" / "opamp.spice")
    for result in (centroid.check(gds, netlist), dummies.check(gds, grid, netlist), ring.check(gds, grid)):
        assert result.passed, result.report()
    names = [entry["name"] for entry in json.loads(grid.read_text())["primitives"]]
    assert sorted(names) == ["bias_mirror", "load_mirror", "miller_cap", "pair", "rnull"]


def test_op_amp_is_traced_by_its_own_labels(built):
    layout, top = load(built / "gds" / "opamp.gds")
    flat, cell = flat_block(layout, top)
    assert not cell.child_cells()
    texts = set()
    for name in ("met1.label", "met2.label", "met3.label", "met4.label"):
        for shape in cell.shapes(flat.layer(*LAYERS[name])).each():
            texts.add(shape.text_string)
    assert texts == {"VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "N1", "N2", "TAIL", "NZ"}
    # the cells keep their labels in the block's own GDS
    assert any(child.name == "pair" for child in layout.each_cell())


def test_op_amp_pins_leave_by_opposite_edges(built):
    written = write_views("opamp", built)
    pins = {line.split()[0]: line.split() for line in written["views"].read_text().splitlines()
            if not line.startswith("#")}
    assert list(pins) == ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]
    layout = db.Layout()
    layout.read(str(built / "gds" / "opamp.gds"))
    outline = layout.top_cell().dbbox_per_layer(layout.layer(*LAYERS["boundary"]))
    bottom = {name for name, words in pins.items() if float(words[5]) == round(outline.bottom, 3)}
    top = {name for name, words in pins.items() if float(words[7]) == round(outline.top, 3)}
    assert {"INP", "INN"} <= bottom and "OUT" in top


def test_mim_cells_obstruct_met5(built):
    for cell in ("miller_cap", "opamp"):
        text = write_views(cell, built)["lef"].read_text()
        obstruction = text[text.index("  OBS"):]
        assert "LAYER met5 ;" in obstruction, cell
    assert "met5" not in write_views("pair", built)["lef"].read_text()


def test_routes_record_the_op_amp_currents(built):
    record = json.loads((built / "gds" / "opamp.routes.json").read_text())
    nets = {item["net"] for kind in ("segments", "vias") for item in record[kind]}
    assert nets == {"N1", "N2", "TAIL", "OUT", "NZ", "INP", "INN", "IBIAS", "VDD", "VSS"}
    out = [item for item in record["segments"] if item["net"] == "OUT"]
    assert out and all(all(feed.startswith("bias_mirror/M12_") for feed in item["feeds"]) for item in out)


def test_every_feed_in_the_routing_record_lies_on_its_item_net(built):
    """Each wire and cut is sized for terminals on its own net; NZ, which no transistor touches, for the tail's."""
    record = json.loads((built / "gds" / "opamp.routes.json").read_text())
    devices = read_schematic(built / "netlist" / "opamp.spice").devices
    items = record["segments"] + record["vias"]
    assert items
    for item in items:
        assert item["feeds"], item
        for feed in item["feeds"]:
            finger, terminal = feed.split(":")
            device = finger.split("/")[-1].rsplit("_", 1)[0]
            net = devices[device][terminal]
            if item["net"] == "NZ":
                # while slewing, the tail's current flows through CC and so through NZ
                assert (device, terminal, net) == ("M0", "d", "TAIL"), feed
            else:
                assert net == item["net"], (item["net"], item["layer"], feed)


def test_every_cut_row_is_enclosed_by_both_metals(built):
    """The metal below and above each recorded cut row covers it with the end and side enclosures."""
    layout = db.Layout()
    layout.read(str(built / "gds" / "opamp.gds"))
    top = layout.top_cell()
    metals = {}
    record = json.loads((built / "gds" / "opamp.routes.json").read_text())
    assert record["vias"]
    for group in record["vias"]:
        rule = CUTS[group["layer"]]
        x0, y0, x1, y1 = group["box"]
        for metal, (side, end) in ((rule["below"], rule["enclose_below"]), (rule["above"], rule["enclose_above"])):
            if metal not in metals:
                metals[metal] = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
            # a row runs along its longer side, and a single cut may run either way
            along_x = db.DBox(x0 - end, y0 - side, x1 + end, y1 + side)
            along_y = db.DBox(x0 - side, y0 - end, x1 + side, y1 + end)
            width, height = round(x1 - x0, 3), round(y1 - y0, 3)
            if width > height:
                shapes = [along_x]
            elif height > width:
                shapes = [along_y]
            else:
                shapes = [along_x, along_y]
            covered = [(db.Region(box.to_itype(layout.dbu)) - metals[metal]).is_empty() for box in shapes]
            assert any(covered), (group["net"], group["layer"], group["at"], metal)


# resistors of segments in series

def test_series_resistor_is_read_by_its_ends():
    schematic = read_schematic(CASES / "series_resistor.spice")
    assert schematic.series == {"R1": frozenset({"RA", "RB"})}
    assert schematic.devices["R1"] == {"r0": "RA", "r1": "RB", "b": "VSS"}


def test_resistor_whose_fingers_reach_three_outer_nets_fails():
    with pytest.raises(CheckError, match="fingers of R1 have different nets"):
        read_schematic(CASES / "split_resistor.spice")


@pytest.mark.parametrize("fingers, pattern", [(2, "RRRR"), (3, "RRRRRR")])
def test_own_checks_pass_a_series_resistor(tmp_path, fingers, pattern):
    from vibrant_tiles.checks import run
    from vibrant_tiles.primitive import Device, Primitive
    from vibrant_tiles.resistor import resistor_primitive, write_netlist

    series = Primitive(name="rseries", device="res_high_po_0p35", w=0.35, l=4, fingers=fingers, pattern=pattern,
                       devices={"R": Device("R1", {"r0": "RA", "r1": "RB"})}, dummies=1, ring="ptap")
    resistor_primitive(series, tmp_path)
    write_netlist(series, tmp_path)
    for result in run(tmp_path, "rseries", ["centroid", "dummies", "ring"]):
        assert result.passed, result.report()
