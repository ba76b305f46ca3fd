import re
import warnings

import klayout.db as db
import pytest

from vibrant_tiles import tech
from vibrant_tiles.build import DUMMY_GAP, mos_primitive, wiring
from vibrant_tiles.devices import NAME_KEY
from vibrant_tiles.primitive import MOS_SIZES, DefinitionError, Device, Primitive
from vibrant_tiles.tiler import SharingError, tile

PAIR = {
    "A": Device("M1", {"d": "D1", "g": "G1", "s": "S"}),
    "B": Device("M2", {"d": "D2", "g": "G2", "s": "S"}),
}


def make(**changes):
    fields = dict(name="trial", device="nfet_01v8", w=8, l=0.5, fingers=4, pattern="ABBA/BAAB",
                  devices=PAIR, dummies=1, ring="ptap")
    fields.update(changes)
    return Primitive(**fields)


def refused(field_name, *words, **changes):
    with pytest.raises(DefinitionError) as error:
        make(**changes)
    message = str(error.value)
    assert error.value.field == field_name
    assert message.startswith(f"primitive {changes.get('name', 'trial')}: {field_name}: ")
    for word in words:
        assert word in message
    return message


def flat_currents(primitive, amps=10e-6):
    _, instances = wiring(primitive, tile(primitive))
    return {f"{instance.name}:{terminal}": {-40.0: amps, 27.0: amps, 125.0: amps}
            for instance in instances.values() for terminal in "dgs"}


def build(primitive, folder):
    buses = {"left": ["S", "D1", "G1"], "right": ["D2", "G2"]}
    mos_primitive(primitive, folder, flat_currents(primitive), buses)
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{primitive.name}.gds"))
    return layout, layout.top_cell()


# L

@pytest.mark.parametrize("device, ring", [("nfet_01v8", "ptap"), ("pfet_01v8", "ntap")])
def test_shortest_l_is_the_kits(device, ring):
    assert make(device=device, ring=ring, l=0.15).l == 0.15
    refused("l", "0.145", "0.15 to 100", "poly.1a", device=device, ring=ring, l=0.145)
    refused("l", "0.05", device=device, ring=ring, l=0.05)


def test_longest_l_is_the_model_bins():
    assert make(l=100).l == 100
    refused("l", "100.005", "model bins", l=100.005)


@pytest.mark.parametrize("length", [0.352, 0.1525, 1.001])
def test_l_off_the_grid_is_refused_not_rounded(length):
    refused("l", "off the 0.005 um grid", l=length)


# finger width

@pytest.mark.parametrize("total, fingers", [(12.003, 6), (10, 6), (8.01, 4), (8.004, 4)])
def test_finger_width_off_the_grid_is_refused(total, fingers):
    refused("w", "finger width", "off the 0.005 um grid", w=total, fingers=fingers,
            pattern="A" * fingers + "B" * fingers)


def test_finger_width_on_the_grid_is_taken_as_given():
    assert make(w=12, fingers=6, pattern="AAAAAABBBBBB").unit_w == 2.0
    assert make(w=8.02, fingers=4).unit_w == 2.005


def test_finger_width_limits():
    assert make(w=4 * 0.42).unit_w == 0.42
    refused("w", "0.415", "difftap.2", w=4 * 0.415)
    assert make(w=400).unit_w == 100
    refused("w", "100.005", w=4 * 100.005)


def bins(device):
    """(lmin, lmax, wmin, wmax) of every bin of the kit's binned tt model, in um."""
    path = tech.kit().root / "libs.ref/sky130_fd_pr/spice" / f"sky130_fd_pr__{device}__tt.pm3.spice"
    found = re.findall(r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s+wmax\s*=\s*(\S+)",
                       path.read_text(), flags=re.IGNORECASE)
    assert found, f"{path}: no bins"
    return [tuple(float(value) * 1e6 for value in entry) for entry in found]


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_size_limits_lie_inside_the_kits_model_bins(device):
    sizes = MOS_SIZES[device]
    found = bins(device)
    lows = {round(entry[0], 6) for entry in found} | {round(entry[1], 6) for entry in found}
    assert round(min(lows), 6) <= sizes["l"][0] and sizes["l"][1] <= round(max(lows), 6)
    assert min(entry[2] for entry in found) <= sizes["w"][0] + 1e-9
    assert sizes["w"][1] <= max(entry[3] for entry in found) + 1e-9
    # every L band holds bins over the whole W range, so the rectangle has no hole
    for band in {(entry[0], entry[1]) for entry in found}:
        widths = sorted((entry[2], entry[3]) for entry in found if (entry[0], entry[1]) == band)
        assert all(abs(a[1] - b[0]) < 1e-9 for a, b in zip(widths, widths[1:]))
        assert widths[0][0] <= sizes["w"][0] + 1e-9 and widths[-1][1] >= sizes["w"][1] - 1e-9


# rings

@pytest.mark.parametrize("device, ring, wanted", [("pfet_01v8", "ptap", "ntap"), ("nfet_01v8", "ntap", "ptap")])
def test_ring_must_suit_the_device(device, ring, wanted):
    refused("ring", f"a {device} takes a {wanted} ring", device=device, ring=ring)


def test_pfet_in_its_ntap_ring_is_drawn_in_the_nwell(tmp_path):
    layout, cell = build(make(name="ppair", device="pfet_01v8", ring="ntap"), tmp_path)
    well = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["nwell"])))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))
    assert not diff.is_empty()
    assert (diff - well).is_empty()


# names and types

@pytest.mark.parametrize("name", ["my pair", "1pair", "pair-2", "", "pair.x"])
def test_cell_name_must_be_a_spice_identifier(name):
    refused("name", "SPICE identifier", name=name)


def test_cell_name_of_letters_digits_and_underscores_is_taken():
    assert make(name="_pair_2").name == "_pair_2"


@pytest.mark.parametrize("names", [("M1", "M1"), ("M1", "m1")])
def test_two_letters_with_one_device_name(names):
    devices = {"A": Device(names[0], PAIR["A"].nets), "B": Device(names[1], PAIR["B"].nets)}
    refused("devices", "letters A and B both name device", devices=devices)


def test_dummy_instance_name_is_reserved():
    devices = {"A": Device("DUM", PAIR["A"].nets), "B": PAIR["B"]}
    refused("devices", "dummies' own", devices=devices)


@pytest.mark.parametrize("field_name, value", [
    ("w", "12"), ("w", None), ("w", float("nan")), ("w", True), ("l", "0.5"), ("l", float("inf")),
    ("fingers", 4.0), ("fingers", True), ("dummies", "1"), ("dummies", 1.0),
])
def test_field_of_the_wrong_type_is_refused(field_name, value):
    refused(field_name, **{field_name: value})


def test_net_name_with_a_space_is_refused():
    devices = {"A": Device("M1", {"d": "D 1", "g": "G1", "s": "S"}), "B": PAIR["B"]}
    refused("devices", "'D 1'", devices=devices)


def test_extra_terminal_is_refused():
    devices = {"A": Device("M1", {"d": "D1", "g": "G1", "s": "S", "b": "VSS"}), "B": PAIR["B"]}
    refused("devices", "no terminal b", devices=devices)


# dummies

def test_zero_dummies_are_refused():
    refused("dummies", "one or more", dummies=0)


@pytest.mark.parametrize("count", [1, 2, 3])
def test_dummy_rows_facing_one_way_clear_each_other(tmp_path, count):
    primitive = make(name=f"trial_{count}", l=0.15, dummies=count)
    layout, cell = build(primitive, tmp_path)
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"]))).merged()
    rows = sorted({(box.bottom, box.top) for box in (polygon.bbox() for polygon in diff.each())})
    assert len(rows) == 2 + 2 * count
    gaps = [(upper[0] - lower[1]) * layout.dbu for lower, upper in zip(rows, rows[1:])]
    outer = gaps[:count - 1] + gaps[len(gaps) - count + 1:]
    assert all(gap >= DUMMY_GAP - 1e-9 for gap in outer)


# short gates

@pytest.mark.parametrize("length", [0.15, 0.2, 0.25, 0.27, 0.5])
def test_gate_is_drawn_at_its_l_and_heads_clear_the_diffusion(tmp_path, length):
    primitive = make(name="short", l=length)
    layout, cell = build(primitive, tmp_path)
    dbu = layout.dbu
    poly_layer = layout.layer(*tech.LAYERS["poly"])
    gates = [shape.dbox for shape in cell.shapes(poly_layer).each() if shape.prop_id
             and layout.properties(shape.prop_id)]
    assert gates and all(abs(box.width() - length) < 1e-6 for box in gates)

    # poly beside the diffusion, outside the gates, must lie poly.4 away
    poly = db.Region(cell.begin_shapes_rec(poly_layer)).merged()
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"]))).merged()
    near = (poly - diff) & diff.sized(round(tech.RULES["poly.4"] / dbu) - 1)
    widths = {round(polygon.bbox().width() * dbu, 3) for polygon in near.each()}
    assert widths == {length}


# sharing

def test_row_that_cannot_share_names_primitive_row_devices_and_nets():
    mirror = {
        "A": Device("MA", {"d": "DA", "g": "G", "s": "S"}),
        "B": Device("MB", {"d": "DB", "g": "G", "s": "SB"}),
    }
    refused("pattern", "row 1 (DABD)", "cannot share its diffusion", "MA (column 1)", "DA or S", "MB (column 2)",
            "DB and SB", devices=mirror, pattern="AB", fingers=1)


def test_sharing_error_is_a_definition_error():
    assert issubclass(SharingError, DefinitionError)


# kit root

def test_unset_pdk_root_says_which_root_is_used(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.warns(tech.KitWarning, match=f"PDK_ROOT is not set, so sky130A is looked for under "
                                             f"{tech.DEFAULT_ROOT}"):
        try:
            tech.kit("sky130A")
        except tech.KitError:
            pass


def test_set_pdk_root_is_used_without_a_word(monkeypatch, tmp_path):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        assert tech.kit("sky130A").root == tmp_path / "sky130A"


def test_missing_kit_under_the_root_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="sky130A is not installed under"):
        tech.kit("sky130A")
    with pytest.raises(tech.KitError, match="nokit"):
        tech.kit("nokit")


def test_gate_shapes_carry_the_device_names(tmp_path):
    layout, cell = build(make(name="named", l=0.15, dummies=2), tmp_path)
    names = {dict(layout.properties(shape.prop_id)).get(NAME_KEY)
             for shape in cell.shapes(layout.layer(*tech.LAYERS["poly"])).each() if shape.prop_id}
    assert names == {"M1", "M2", "dummy"}


# definitions that a new user may write

def test_l_just_under_the_shortest_is_reported_as_too_short_not_off_the_grid():
    message = refused("l", "0.149", "outside 0.15 to 100", l=0.149)
    assert "grid" not in message


def test_drain_and_source_on_one_net_are_refused():
    shorted = dict(PAIR, A=Device("M1", {"d": "S", "g": "G1", "s": "S"}))
    refused("devices", "M1", "drain and source on one net (S)", devices=shorted)


@pytest.mark.parametrize("net", ["GND", "gnd", "0"])
def test_a_net_that_ngspice_takes_as_ground_is_refused(net):
    grounded = dict(PAIR, B=Device("M2", {"d": "D2", "g": "G2", "s": net}))
    refused("devices", "M2", "ngspice's ground node", devices=grounded)


@pytest.mark.parametrize("pattern, position", [("ABBA/ BAAB", 5), ("ABBA /BAAB", 4), ("ABBA/BAAB ", 9)])
def test_white_space_in_a_pattern_is_named(pattern, position):
    message = refused("pattern", f"white space at position {position}", pattern=pattern)
    assert "differ in length" not in message


def test_help_names_every_field_and_terminal():
    from dataclasses import fields

    from vibrant_tiles.primitive import TERMINALS
    assert all(re.search(rf"^\s+{item.name}\s", Primitive.__doc__, re.M) for item in fields(Primitive))
    assert all(terminal in Device.__doc__ for terminals in TERMINALS.values() for terminal in terminals)
    assert all(device in Primitive.__doc__ for device in TERMINALS)
