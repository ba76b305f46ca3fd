import json
import re
from pathlib import Path

import pytest

from vibrant_tiles import checks, tech
from vibrant_tiles.build import mos_primitive, wiring, write_netlist
from vibrant_tiles.cross import cross_coupled
from vibrant_tiles.definition import DefinitionError
from vibrant_tiles.operating import Corner, cell_design_currents
from vibrant_tiles.primitive import Device, Primitive
from vibrant_tiles.tiler import SharingError, strip_nets, tile

CASES = Path(__file__).parent / "cases" / "cross_coupled"

# the StrongARM's two latches: nfets on the integration nodes, pfets on VDD
NLATCH = dict(name="nlatch", device="nfet_01v8", w=4, l=0.15, fingers=4, pattern="AADBB/BBDAA",
              drains=("LP", "LN"), sources=("XP", "XN"), devices=("M3", "M4"), dummies=1, ring="ptap")
PLATCH = dict(name="platch", device="pfet_01v8", w=4, l=0.15, fingers=4, pattern="ABBA/BAAB",
              drains=("LP", "LN"), sources=("VDD", "VDD"), devices=("M5", "M6"), dummies=1, ring="ntap")
BUSES = {"nlatch": {"left": ["XP", "LP"], "right": ["XN", "LN"]}, "platch": {"left": ["LP"], "right": ["LN"]}}
CORNERS = [Corner("tt_27", "tt", 27), Corner("ss_125", "ss", 125), Corner("ff_m40", "ff", -40)]


def make(base, **changes):
    return cross_coupled(**{**base, **changes})


def refused(base, field_name, *words, **changes):
    with pytest.raises(DefinitionError) as error:
        make(base, **changes)
    message = str(error.value)
    assert error.value.field == field_name
    assert message.startswith(f"primitive {base['name']}: {field_name}: ")
    for word in words:
        assert word in message
    return error.value


# definitions

@pytest.mark.parametrize("base", [NLATCH, PLATCH], ids=["nlatch", "platch"])
def test_each_gate_sits_on_the_other_drain(base):
    primitive = make(base)
    a, b = primitive.devices["A"], primitive.devices["B"]
    assert isinstance(primitive, Primitive)
    assert (a.name, b.name) == base["devices"]
    assert (a.net("d"), a.net("g"), a.net("s")) == ("LP", "LN", base["sources"][0])
    assert (b.net("d"), b.net("g"), b.net("s")) == ("LN", "LP", base["sources"][1])
    assert primitive.multiplier("A") == primitive.multiplier("B") == 1


def test_ring_defaults_to_the_one_that_suits_the_device():
    assert make(NLATCH, ring=None).ring == "ptap"
    assert make(PLATCH, ring=None).ring == "ntap"


@pytest.mark.parametrize("pattern", ["ABCA/BAAB", "abba/baab", "ABBA BAAB", "ABBA/BAA1"])
def test_pattern_takes_a_b_and_d_only(pattern):
    refused(PLATCH, "pattern", "A, B and D only", pattern=pattern)


def test_pattern_that_is_not_a_string():
    refused(PLATCH, "pattern", "must be a string", pattern=["ABBA", "BAAB"])


@pytest.mark.parametrize("pattern, counts", [("ABBA/BAAD", "4 fingers of A (M5) and 3 of B (M6)"),
                                             ("ABBD/BAAB", "3 fingers of A (M5) and 4 of B (M6)")])
def test_sides_of_one_finger_more_or_less_are_refused(pattern, counts):
    refused(PLATCH, "pattern", counts, "must be equal", pattern=pattern)


def test_unequal_multipliers_are_refused_though_primitive_takes_them():
    pattern = "AABB/BBAA/AADD"
    Primitive(name="platch", device="pfet_01v8", w=2, l=0.15, fingers=2, pattern=pattern, ring="ntap",
              devices={"A": Device("M5", {"d": "LP", "g": "LN", "s": "VDD"}),
                       "B": Device("M6", {"d": "LN", "g": "LP", "s": "VDD"})})
    refused(PLATCH, "pattern", "6 fingers of A (M5) and 4 of B (M6)", w=2, fingers=2, pattern=pattern)


# centroid

@pytest.mark.parametrize("base, good, bad, words", [
    (PLATCH, "ABBA/BAAB", "ABBA/BBAA", ["column 2, row 0.5", "column 1, row 0.5"]),
    (NLATCH, "AADBBD/DBBDAA", "AADBBD/BBDDAA", ["A's centroid at column 2.5, row 0.5", "B's at column 2, row 0.5"]),
], ids=["platch", "nlatch"])
def test_pattern_one_group_off_the_common_centroid_is_refused(base, good, bad, words):
    assert make(base, pattern=good).pattern == good
    refused(base, "pattern", "one common centroid", *words, pattern=bad)


def test_pattern_whose_rows_are_off_centroid_is_refused():
    assert make(PLATCH, w=3, fingers=3, pattern="BDA/DAB/ABD").pattern == "BDA/DAB/ABD"
    refused(PLATCH, "pattern", "column 1, row 0.666667", "column 1, row 0.333333", w=3, fingers=3,
            pattern="ABB/BAA")


# nets

@pytest.mark.parametrize("drains", [("LP", "LP"), ("LP", "lp")])
def test_drains_on_one_net_are_refused(drains):
    refused(NLATCH, "drains", "both drain into", drains=drains)


@pytest.mark.parametrize("drains, sources, words", [
    (("XP", "LN"), ("XP", "XN"), "A's drain XP"),
    (("LP", "XP"), ("XP", "XN"), "B's drain XP"),
    (("XN", "LN"), ("XP", "XN"), "A's drain XN"),
    (("LP", "xn"), ("XP", "XN"), "B's drain xn"),
    (("LP", "VDD"), ("VDD", "VDD"), "B's drain VDD"),
])
def test_drain_on_a_source_net_is_refused(drains, sources, words):
    base = PLATCH if sources[0] == "VDD" else NLATCH
    refused(base, "drains", words, "is a source net", drains=drains, sources=sources)


@pytest.mark.parametrize("base, drains, supply", [
    (NLATCH, ("VSS", "LN"), "VSS"),
    (NLATCH, ("LP", "vss"), "vss"),
    (dict(PLATCH, sources=("XP", "XN"), pattern="AADBB/BBDAA"), ("VDD", "LN"), "VDD"),
], ids=["nfet A", "nfet B lower case", "pfet"])
def test_drain_on_the_ring_supply_is_refused(base, drains, supply):
    refused(base, "drains", f"drain {supply} is the ring's supply", drains=drains)


def test_sources_that_differ_in_case_only_are_refused():
    refused(PLATCH, "sources", "one net to ngspice", sources=("VDD", "vdd"))


@pytest.mark.parametrize("field_name, value, words", [
    ("drains", "LP", "must be a pair"),
    ("drains", ("LP", "LN", "LX"), "must be a pair"),
    ("drains", ("LP", 3), "not a SPICE identifier"),
    ("sources", ("XP",), "must be a pair"),
    ("sources", ("X P", "XN"), "not a SPICE identifier"),
    ("sources", ("GND", "XN"), "ground node"),
    ("devices", ["M3"], "must be a pair"),
    ("devices", ("M3", "m3"), "both name device"),
    ("devices", ("M3", "3M"), "not a SPICE identifier"),
])
def test_pairs_of_names(field_name, value, words):
    refused(NLATCH, field_name, words, **{field_name: value})


@pytest.mark.parametrize("device", ["cap_mim_m3_1", "res_high_po_0p35", "nfet_99v9", None])
def test_device_must_be_a_transistor(device):
    refused(NLATCH, "device", "nfet_01v8 or pfet_01v8", device=device)


@pytest.mark.parametrize("base, ring", [(NLATCH, "ntap"), (PLATCH, "ptap")], ids=["nfet", "pfet"])
def test_ring_must_suit_the_device(base, ring):
    refused(base, "ring", "takes a", ring=ring)


def test_unknown_kit():
    with pytest.raises(tech.KitError, match="nokit"):
        make(NLATCH, kit="nokit")


def test_distinct_sources_need_a_dummy_between_the_sides():
    with pytest.raises(SharingError) as error:
        make(NLATCH, pattern="AABB/BBAA")
    assert error.value.field == "pattern"
    assert "M3 (column 2), which can put" in str(error.value) and "M4 (column 3)" in str(error.value)


# strips

def strips(primitive):
    return wiring(primitive, tile(primitive))[0]


def test_distinct_sources_lie_outside_with_a_dummy_between_them():
    found = strips(make(NLATCH))
    assert found[1] == ["VSS", "XP", "LP", "XP", "XN", "LN", "XN", "VSS"]
    assert found[2] == ["VSS", "XN", "LN", "XN", "XP", "LP", "XP", "VSS"]


def test_shared_source_lies_between_the_sides():
    found = strips(make(PLATCH))
    assert found[1] == ["VDD", "LP", "VDD", "LN", "VDD", "LP", "VDD"]
    assert found[2] == ["VDD", "LN", "VDD", "LP", "VDD", "LN", "VDD"]


@pytest.mark.parametrize("letters, drain_outer, source_outer", [
    ("DAAD", ["VSS", "D1", "S", "D1", "VSS"], ["VSS", "S", "D1", "S", "VSS"]),
    ("DAAAD", ["VSS", "D1", "S", "D1", "S", "VSS"], ["VSS", "S", "D1", "S", "D1", "VSS"]),
])
def test_outer_terminal_of_a_run(letters, drain_outer, source_outer):
    nets = {"d": "D1", "g": "G1", "s": "S"}
    assert strip_nets(list(letters), {"A": Device("M1", nets)}, "VSS") == drain_outer
    assert strip_nets(list(letters), {"A": Device("M1", nets, outer="s")}, "VSS") == source_outer


def test_outer_terminal_must_be_drain_or_source():
    with pytest.raises(DefinitionError, match=r": devices: device M5 has outer 'g'"):
        Primitive(name="platch", device="pfet_01v8", w=4, l=0.15, fingers=4, pattern="AAAA", ring="ntap",
                  devices={"A": Device("M5", {"d": "LP", "g": "LN", "s": "VDD"}, outer="g")})
    with pytest.raises(DefinitionError, match=r": devices: .* has no drain or source"):
        Primitive(name="cap", device="cap_mim_m3_1", w=3, l=3, fingers=1, pattern="AA",
                  devices={"A": Device("C1", {"top": "TOP", "bottom": "BOT"}, outer="s")})


# built cells

def flat_currents(primitive, amps=10e-6):
    _, instances = wiring(primitive, tile(primitive))
    return {f"{instance.name}:{terminal}": {-40.0: amps, 27.0: amps, 125.0: amps}
            for instance in instances.values() for terminal in "dgs"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The nfet latch sized from its operating points, the pfet latch from a flat 10 uA."""
    folder = tmp_path_factory.mktemp("cross")
    nlatch, platch = make(NLATCH), make(PLATCH)
    write_netlist(nlatch, folder)
    currents = cell_design_currents("nlatch", folder / "netlist" / "nlatch.spice", CASES / "op_nlatch.spice",
                                    CORNERS, folder / "op" / "run", jobs=1, op_out=folder / "op")
    mos_primitive(nlatch, folder, currents, BUSES["nlatch"])
    mos_primitive(platch, folder, flat_currents(platch), BUSES["platch"])
    return folder


def instances(path):
    return {words[0][1:]: words[1:5] for words in map(str.split, path.read_text().splitlines())
            if words and words[0].startswith("X")}


@pytest.mark.parametrize("name, first, second", [("nlatch", "M3", "M4"), ("platch", "M5", "M6")])
def test_netlist_puts_each_gate_on_the_other_drain(built, name, first, second):
    found = instances(built / "netlist" / f"{name}.spice")
    fingers = {device: [nets for instance, nets in found.items() if re.fullmatch(rf"{device}_\d+", instance)]
               for device in (first, second)}
    assert len(fingers[first]) == len(fingers[second]) == 4
    assert {(nets[0], nets[1]) for nets in fingers[first]} == {("LP", "LN")}
    assert {(nets[0], nets[1]) for nets in fingers[second]} == {("LN", "LP")}


def test_netlist_holds_an_off_dummy_between_the_sources_and_none_on_the_drains(built):
    found = instances(built / "netlist" / "nlatch.spice")
    dummies = [nets for instance, nets in found.items() if instance.startswith("DUM_")]
    assert all(nets[1] == "VSS" for nets in dummies)
    assert sum({nets[0], nets[2]} == {"XP", "XN"} for nets in dummies) == 2
    assert not [nets for nets in dummies if {"LP", "LN"} & {nets[0], nets[2]}]


@pytest.mark.parametrize("name", ["nlatch", "platch"])
def test_own_geometry_checks_pass(built, name):
    for result in checks.run(built, name, ["centroid", "dummies", "ring"]):
        assert result.passed, result.report()


# current density of the nfet latch

METAL_WORST = re.compile(r"^\s*(met\d|mcon|via\d?): worst ([0-9.]+) of its limit", re.M)


def current_result(folder):
    [result] = checks.run(folder, "nlatch", ["current"])
    return result


def scale(path, factor):
    data = json.loads(path.read_text())
    for corner in data["corners"].values():
        corner["terminals"] = {name: amps * factor for name, amps in corner["terminals"].items()}
    path.write_text(json.dumps(data))


def test_current_density_passes_at_the_design_currents(built):
    result = current_result(built)
    assert result.passed, result.report()
    assert METAL_WORST.findall(result.report())


@pytest.mark.parametrize("margin, passed", [(0.95, True), (1.05, False)])
def test_current_density_at_currents_scaled_to_the_limit(built, tmp_path, margin, passed):
    """Every current is scaled so that the worst metal or via item carries margin times its limit."""
    worst = max(float(share) for _, share in METAL_WORST.findall(current_result(built).report()))
    folder = tmp_path / "build"
    for part in ("gds", "netlist", "op"):
        (folder / part).mkdir(parents=True)
    for name in ("gds/nlatch.gds", "gds/nlatch.routes.json", "gds/nlatch.grid.json", "netlist/nlatch.spice",
                 "op/nlatch.json"):
        (folder / name).write_bytes((built / name).read_bytes())
    scale(folder / "op" / "nlatch.json", margin / worst)
    result = current_result(folder)
    assert result.passed == passed, result.report()
    assert bool(re.search(r"carries .* uA at \w+, above its limit", result.report())) != passed


def test_current_density_without_operating_points_fails(built, tmp_path):
    folder = tmp_path / "build"
    (folder / "gds").mkdir(parents=True)
    for name in ("nlatch.gds", "nlatch.routes.json"):
        (folder / "gds" / name).write_bytes((built / "gds" / name).read_bytes())
    with pytest.raises(checks.CheckError):
        current_result(folder)


def test_readme_example_is_the_nfet_latch(tmp_path, monkeypatch):
    blocks = re.findall(r"^```python\n(.*?)^```", (Path(__file__).parent.parent / "README.md").read_text(),
                        re.S | re.M)
    [block] = [block for block in blocks if "cross_coupled(" in block]
    monkeypatch.chdir(tmp_path)
    scope = {}
    exec(compile(block, "README.md", "exec"), scope)
    assert scope["latch"] == make(NLATCH)
    write_netlist(make(NLATCH), tmp_path / "expected")
    assert (tmp_path / "build" / "mine" / "netlist" / "nlatch.spice").read_text() == \
        (tmp_path / "expected" / "netlist" / "nlatch.spice").read_text()
