import json

import klayout.db as db
import pytest

from vibrant_tiles import netlister
from vibrant_tiles.tech import LAYERS


def instances(path):
    lines = [line.split() for line in path.read_text().splitlines() if line.startswith("X")]
    return {line[0]: line[1:] for line in lines}


def test_netlist_holds_every_finger_and_dummy(pair_build):
    found = instances(pair_build / "netlist" / "pair.spice")
    assert len(found) == 72
    m1 = [nets for name, nets in found.items() if name.startswith("XM1_")]
    m2 = [nets for name, nets in found.items() if name.startswith("XM2_")]
    assert len(m1) == len(m2) == 16
    assert all(nets[:4] == ["D1", "G1", "S", "VSS"] for nets in m1)
    assert all(nets[:4] == ["D2", "G2", "S", "VSS"] for nets in m2)
    dummies = [nets for name, nets in found.items() if name.startswith("XDUM_")]
    assert all(nets[1] == "VSS" for nets in dummies)
    shared = sorted(net for nets in dummies for net in (nets[0], nets[2]) if net != "VSS")
    assert shared == ["D1", "D1", "D2", "D2"]


def test_every_port_is_labelled_on_met1(pair_build):
    layout = db.Layout()
    layout.read(str(pair_build / "gds" / "pair.gds"))
    labels = layout.layer(*LAYERS["met1.label"])
    texts = {shape.text.string for shape in layout.top_cell().shapes(labels).each() if shape.is_text()}
    assert texts == {"D1", "D2", "G1", "G2", "S", "VSS"}


def test_routing_record_names_nets_and_terminals(pair_build):
    record = json.loads((pair_build / "gds" / "pair.routes.json").read_text())
    assert record["segments"] and record["vias"]
    for item in record["segments"] + record["vias"]:
        assert item["net"] and item["feeds"]
    gates = {feed for item in record["segments"] for feed in item["feeds"] if feed.endswith(":g")}
    assert len([gate for gate in gates if gate.startswith("M")]) == 32
    assert len(gates) == 72


def test_port_without_device_is_refused(tmp_path):
    instance = netlister.Instance("M1_1", "nfet_01v8", ("D", "G", "S", "B"), {"L": 1, "W": 5})
    with pytest.raises(ValueError, match="X"):
        netlister.write(tmp_path / "bad.spice", "bad", ["D", "G", "S", "B", "X"], [instance])
