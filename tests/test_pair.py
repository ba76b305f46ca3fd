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


def test_ports_leave_at_the_cell_edge_mirrored_about_the_centre(pair_build):
    """The drains and the tail leave at the top and the gates at the bottom, each on met2 at the boundary, with
    each of M1's nets at the mirror place of M2's about the vertical centre line; VSS is labelled on met1."""
    layout = db.Layout()
    layout.read(str(pair_build / "gds" / "pair.gds"))
    top = layout.top_cell()
    edge = top.bbox().to_dtype(layout.dbu)
    centre = (edge.left + edge.right) / 2

    def texts(layer):
        found = {}
        for shape in top.shapes(layout.layer(*LAYERS[layer])).each():
            if shape.is_text():
                spot = shape.dtext.trans.disp
                found.setdefault(shape.text.string, []).append((round(spot.x, 3), round(spot.y, 3)))
        return found

    met2 = texts("met2.label")
    assert set(met2) == {"D1", "D2", "G1", "G2", "S"}
    assert set(texts("met1.label")) == {"VSS"}
    assert all(abs(y - edge.top) < 0.5 for net in ("D1", "D2", "S") for _, y in met2[net])
    assert all(abs(y - edge.bottom) < 0.5 for net in ("G1", "G2") for _, y in met2[net])
    for left, right in (("D1", "D2"), ("G1", "G2")):
        (x1, y1), = met2[left]
        (x2, y2), = met2[right]
        assert x1 < centre < x2
        assert x1 + x2 == pytest.approx(2 * centre, abs=0.01)
        assert y1 == y2
    tail = sorted(x for x, _ in met2["S"])
    assert len(tail) == 2 and tail[0] + tail[1] == pytest.approx(2 * centre, abs=0.01)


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
