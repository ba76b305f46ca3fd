import json
import re
from itertools import permutations
from pathlib import Path

import klayout.db as db
import pytest

from vibrant_tiles import electromigration as em
from vibrant_tiles import router
from vibrant_tiles.checks import current
from vibrant_tiles.checks.common import CheckError
from vibrant_tiles.devices import DUMMY_NAME, GROUP_KEY, NAME_KEY, Drawing
from vibrant_tiles.tech import LAYERS, kit

CASES = Path(__file__).parent / "cases" / "current"

# 0.14 um x 2.8 mA/um x 0.2825 at 125 C
STRAP_LIMIT = 110.7e-6


@pytest.fixture(scope="module")
def lef():
    return kit().tech_lef


@pytest.fixture(scope="module")
def limits(lef):
    return em.read_limits(lef)


def case(name):
    """One case: GDS shapes, gates and dummy gates, the routing record and the operating points."""
    return json.loads((CASES / f"{name}.json").read_text())


def write(data, folder):
    """The case's three input files, written as the build would."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(data["cell"])
    for layer, *box in data["shapes"]:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    for name, key in (("M1", "gates"), (DUMMY_NAME, "dummies")):
        properties = layout.properties_id({NAME_KEY: name, GROUP_KEY: "group"})
        for box in data.get(key, []):
            cell.shapes(layout.layer(*LAYERS["poly"])).insert(db.DBox(*box).to_itype(layout.dbu), properties)
    files = {
        "gds": folder / f"{data['cell']}.gds",
        "routes": folder / f"{data['cell']}.routes.json",
        "currents": folder / f"{data['cell']}.op.json",
    }
    layout.write(str(files["gds"]))
    files["routes"].write_text(json.dumps(data["routes"]))
    files["currents"].write_text(json.dumps({"cell": data["cell"], "corners": data["corners"]}))
    return files


def run(data, folder, lef):
    return current.check(**write(data, folder), lef=lef)


def lines_with(result, text):
    return [line for line in result.lines if text in line]


def set_current(data, corner, terminal, amps):
    data["corners"][corner]["terminals"][terminal] = amps


# derating

@pytest.mark.parametrize("temp", [-40, 27, 90])
def test_no_derating_at_or_below_90(temp):
    assert em.derate(temp) == 1.0


def test_derating_at_125(limits):
    assert em.derate(125) == pytest.approx(0.28, abs=0.005)
    assert 0.14 * em.limit(limits, "met1", 125) == pytest.approx(STRAP_LIMIT, abs=0.1e-6)


def test_derating_falls_above_90():
    factors = [em.derate(temp) for temp in range(90, 176, 5)]
    assert all(hotter < cooler for cooler, hotter in zip(factors, factors[1:]))


# limits from the kit's LEF

def test_kit_limits(limits):
    per_um = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17}
    per_cut = {"mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}
    assert set(limits) == set(per_um) | set(per_cut)
    assert limits.cuts == set(per_cut)
    for layer, milliamps in {**per_um, **per_cut}.items():
        assert limits[layer] == pytest.approx(milliamps * 1e-3)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(ValueError, match="no technology LEF"):
        em.read_limits(tmp_path / "none.tlef")


def test_lef_without_current_density_fails(lef, tmp_path):
    stripped = tmp_path / "stripped.tlef"
    stripped.write_text("".join(line for line in lef.read_text().splitlines(True) if "DCCURRENTDENSITY" not in line))
    with pytest.raises(ValueError, match="no DCCURRENTDENSITY"):
        em.read_limits(stripped)


@pytest.mark.parametrize("figure", ["2,8", "", "-2.8", "WIDTH 0.14 1 ; TABLEENTRIES 2.8 2.8"])
def test_unreadable_figure_fails(lef, tmp_path, figure):
    text = lef.read_text()
    assert text.count("DCCURRENTDENSITY AVERAGE 2.8 ;") == 2
    garbled = tmp_path / "garbled.tlef"
    garbled.write_text(text.replace("DCCURRENTDENSITY AVERAGE 2.8 ;", f"DCCURRENTDENSITY AVERAGE {figure} ;", 1))
    with pytest.raises(ValueError, match="met1"):
        em.read_limits(garbled)


# sizing for the router

def test_width_for(limits):
    assert em.width_for(300e-6, "met1", [27, 125], limits, 0.14) == 0.38
    assert em.width_for(300e-6, "met1", [27], limits, 0.14) == 0.14
    assert em.width_for(1e-6, "met2", [125], limits, 0.14) == 0.14
    assert em.width_for(STRAP_LIMIT, "met1", [125], limits, 0.14) == 0.14
    assert em.width_for(111.0e-6, "met1", [125], limits, 0.14) == 0.145


def test_width_carries_its_current(limits):
    for step in range(1, 400):
        amps = step * 7.3e-6
        width = em.width_for(amps, "met1", [125, -40], limits, 0.14)
        assert width * em.limit(limits, "met1", 125) >= amps
        assert width == 0.14 or (width - 0.005) * em.limit(limits, "met1", 125) < amps
        assert round(width / 0.005, 6) == round(width / 0.005)


def test_cuts_for(limits):
    assert em.cuts_for(300e-6, "via", [27, 125], limits) == 4
    assert em.cuts_for(300e-6, "via", [27], limits) == 2
    assert em.cuts_for(0.0, "mcon", [125], limits) == 1
    with pytest.raises(ValueError):
        em.cuts_for(1e-6, "met1", [27], limits)
    with pytest.raises(ValueError):
        em.width_for(1e-6, "via", [27], limits, 0.15)


@pytest.fixture
def sizer(limits):
    return router.Sizer({"M1_1:d": {27.0: 100e-6, 125.0: 200e-6}, "M1_2:d": {27.0: 0.0, 125.0: 0.0}}, limits)


def test_sizer_sizes_for_the_derated_current(sizer):
    # 1.25 x 200 uA at 125 C needs 0.316 um of met1 and 3.05 via cuts
    assert sizer.width("met1", ["M1_1:d"]) == 0.32
    assert sizer.cuts("via", ["M1_1:d"]) == 4
    assert sizer.width("met1", ["M1_2:d"]) == router.TRACK
    assert sizer.cuts("via", ["M1_2:d"]) == 1


@pytest.mark.parametrize("feeds", [[], ["M1_3:d"]])
def test_sizer_without_a_design_current_fails(sizer, feeds):
    with pytest.raises(router.RoutingError):
        sizer.width("met1", feeds)
    with pytest.raises(router.RoutingError):
        sizer.cuts("via", feeds)


def test_sizer_with_a_terminal_of_no_temperatures_fails(limits):
    with pytest.raises(router.RoutingError, match="no design current for M1_1:d"):
        router.Sizer({"M1_1:d": {}}, limits).width("met1", ["M1_1:d"])


def test_recording_an_item_that_feeds_nothing_fails(sizer):
    routes = router.Router(Drawing("case"), sizer)
    with pytest.raises(router.RoutingError, match="met1 segment of D1 from .0.0, 0.5. to .3.0, 0.5. feeds no terminal"):
        routes.segment("D1", "met1", 0.0, 0.5, 3.0, 0.5, 0.14, [])
    with pytest.raises(router.RoutingError, match="via group of D1 at .0.555, 0.075. feeds no terminal"):
        routes.group("D1", "via", 4, (0.0, 0.0, 1.11, 0.15), [])
    with pytest.raises(router.RoutingError, match="via group of D1 at .0.555, 0.075. feeds no terminal"):
        routes.via_row("D1", 0.555, 0.075, 4, [])
    assert routes.segments == [] and routes.vias == []
    assert routes.drawing.cell.is_empty()

    routes.segment("D1", "met1", 0.0, 0.5, 3.0, 0.5, 0.14, ["M1_1:d"])
    routes.group("D1", "via", 4, (0.0, 0.0, 1.11, 0.15), ["M1_1:d"])
    assert len(routes.segments) == 1 and len(routes.vias) == 1


# metal segments

def test_strap_at_300_ua_at_ss_125_fails(tmp_path, lef):
    result = run(case("strap"), tmp_path, lef)
    assert not result.passed
    assert lines_with(result, "met1 segment 0 (net D1, (0.000, 0.500) to (3.000, 0.500)) carries 300.0 uA at ss_125")


@pytest.mark.parametrize("amps, passed", [(110.5e-6, True), (111.0e-6, False)])
def test_strap_at_the_derated_limit(tmp_path, lef, amps, passed):
    data = case("strap")
    set_current(data, "ss_125", "M1_1:d", amps)
    result = run(data, tmp_path, lef)
    assert result.passed == passed, result.report()
    assert " at ss_125, " in lines_with(result, "met1: worst")[0]


@pytest.mark.parametrize("loads, worst, passed", [
    ({"tt_27": 50e-6, "ss_125": 100e-6, "ff_m40": 300e-6}, "ss_125", True),
    ({"tt_27": 50e-6, "ss_125": 120e-6, "ff_m40": 380e-6}, "ss_125", False),
    ({"tt_27": 50e-6, "ss_125": 100e-6, "ff_m40": 400e-6}, "ff_m40", False),
])
def test_worst_corner_in_every_order(tmp_path, lef, loads, worst, passed):
    data = case("strap")
    for corner, amps in loads.items():
        set_current(data, corner, "M1_1:d", amps)
    for order in permutations(data["corners"]):
        data["corners"] = {corner: data["corners"][corner] for corner in order}
        result = run(data, tmp_path, lef)
        assert result.passed == passed, result.report()
        assert f" at {worst}, " in lines_with(result, "met1: worst")[0], result.report()
        assert all(f"at {worst}" in line for line in lines_with(result, "carries"))


@pytest.mark.parametrize("width, worst, share", [
    (0.14, "(net D2, (0.000, 1.500) to (3.000, 1.500))", "0.813"),
    (0.28, "(net D1, (0.000, 0.500) to (3.000, 0.500))", "0.542"),
])
def test_worst_segment_of_a_layer_in_either_order(tmp_path, lef, width, worst, share):
    data = case("two_straps")
    segments = data["routes"]["segments"]
    segments[1]["width"] = width
    data["shapes"][1] = ["met1", 0.0, 1.5 - width / 2, 3.0, 1.5 + width / 2]
    for order in ((0, 1), (1, 0)):
        data["routes"]["segments"] = [segments[index] for index in order]
        result = run(data, tmp_path, lef)
        assert result.passed, result.report()
        lines = lines_with(result, "met1: worst")
        assert len(lines) == 1 and lines[0].startswith(f"met1: worst {share} of its limit at ss_125, ")
        assert worst in lines[0], result.report()


def test_strap_missing_from_the_gds_fails(tmp_path, lef):
    data = case("strap")
    set_current(data, "ss_125", "M1_1:d", 10e-6)
    data["shapes"] = [["met1", 0.0, 0.43, 2.9, 0.57]]
    result = run(data, tmp_path, lef)
    assert not result.passed
    assert lines_with(result, "met1 segment 0 (net D1, (0.000, 0.500) to (3.000, 0.500)) is not drawn in full")


def test_strap_narrower_in_the_gds_fails(tmp_path, lef):
    data = case("strap")
    set_current(data, "ss_125", "M1_1:d", 10e-6)
    data["shapes"] = [["met1", 0.0, 0.435, 3.0, 0.57]]
    result = run(data, tmp_path, lef)
    assert not result.passed
    assert lines_with(result, "is not drawn in full")


def test_strap_on_a_layer_without_limit_fails(tmp_path, lef):
    data = case("strap")
    set_current(data, "ss_125", "M1_1:d", 10e-6)
    data["shapes"].append(["poly", 0.0, 0.43, 3.0, 0.57])
    data["routes"]["segments"][0]["layer"] = "poly"
    result = run(data, tmp_path, lef)
    assert not result.passed
    assert lines_with(result, "poly segment 0 (net D1, (0.000, 0.500) to (3.000, 0.500)) is on a layer with no current")


# via groups

@pytest.mark.parametrize("cuts, passed", [(1, False), (3, False), (4, True)])
def test_via_cuts_at_300_ua(tmp_path, lef, cuts, passed):
    data = case("via")
    data["routes"]["vias"][0]["cuts"] = cuts
    result = run(data, tmp_path, lef)
    assert result.passed == passed, result.report()
    if not passed:
        assert lines_with(result, f"via group 0 (net D1, at (0.555, 0.075), {cuts} cut")
        assert lines_with(result, "above its limit")


def test_single_via_cut_at_300_ua_fails(tmp_path, lef):
    data = case("via")
    data["routes"]["vias"][0].update(cuts=1, at=[0.075, 0.075], box=[0.0, 0.0, 0.15, 0.15])
    data["shapes"] = [shape for shape in data["shapes"] if shape[0] != "via" or shape[1] == 0.0]
    result = run(data, tmp_path, lef)
    assert not result.passed
    assert lines_with(result, "carries 300.0 uA at ss_125, above its limit of 81.9 uA (1 cut x 0.082 mA per cut)")


def test_via_group_with_a_cut_missing_from_the_gds_fails(tmp_path, lef):
    data = case("via")
    data["shapes"].pop()
    result = run(data, tmp_path, lef)
    assert not result.passed
    assert lines_with(result, "via group 0 (net D1, at (0.555, 0.075), 4 cuts) has 3 via cuts in the GDS")


def test_via_group_without_box_fails(tmp_path, lef):
    data = case("via")
    del data["routes"]["vias"][0]["box"]
    result = run(data, tmp_path, lef)
    assert not result.passed
    assert lines_with(result, "via group 0 (net D1, at (0.555, 0.075), 4 cuts) has no box")


# contact strips

def test_strip_between_two_gates_passes(tmp_path, lef):
    result = run(case("strip"), tmp_path, lef)
    assert result.passed, result.report()
    assert lines_with(result, "li1: worst 1.000 of its limit at ss_125")
    assert lines_with(result, "licon: worst 1.000 of its limit at ss_125")


@pytest.mark.parametrize("gap, passed", [(0.35, True), (0.355, False)])
def test_strip_counts_gates_within_the_gap(tmp_path, lef, gap, passed):
    data = case("strip")
    data["gates"][0] = [-1.06 - gap, 0.0, 0.06 - gap, 2.0]
    result = run(data, tmp_path, lef)
    assert result.passed == passed, result.report()


def row_end(data):
    """The strip between the last finger and the row's dummy."""
    data["dummies"] = [data["gates"].pop(0)]
    return data


def test_strip_at_a_row_end_with_two_fingers_fails(tmp_path, lef):
    data = row_end(case("strip"))
    result = run(data, tmp_path, lef)
    assert not result.passed
    for item in ("li1 segment 0 (net S, ", "licon group 0 (net S, "):
        lines = [line for line in result.lines if line.startswith(item)]
        assert lines == [line for line in lines if line.endswith("limit of 50.0 uA (1 gate edge x 50.0 uA)")]
        assert lines and "carries 100.0 uA at ss_125" in lines[0]


@pytest.mark.parametrize("amps, passed", [(0.0, True), (-0.1e-6, False)])
def test_strip_at_a_row_end_with_one_finger(tmp_path, lef, amps, passed):
    data = row_end(case("strip"))
    for corner in data["corners"]:
        set_current(data, corner, "M1_2:s", amps)
    result = run(data, tmp_path, lef)
    assert result.passed == passed, result.report()


def to_dummy(data, feed, amps):
    """Hand a strip's feed to a dummy (DUM_1) that leaks the given current at every corner."""
    dummy = "DUM_1:" + feed.split(":")[1]
    for kind in ("segments", "vias"):
        for entry in data["routes"][kind]:
            entry["feeds"] = [dummy if name == feed else name for name in entry["feeds"]]
    for corner in data["corners"].values():
        del corner["terminals"][feed]
        corner["terminals"][dummy] = amps
    return data


def test_strip_beside_a_dummy_may_carry_its_leakage(tmp_path, lef):
    data = to_dummy(row_end(case("strip")), "M1_1:s", -1.2e-10)
    result = run(data, tmp_path, lef)
    assert result.passed, result.report()
    assert lines_with(result, "li1: worst 1.000 of its limit at ss_125")
    assert lines_with(result, "(1 gate edge x 50.0 uA + 0.00012 uA through 1 dummy edge)")


def test_dummy_leakage_without_a_dummy_gate_fails(tmp_path, lef):
    data = to_dummy(case("strip"), "M1_1:s", -1.2e-10)
    data["gates"] = data["gates"][1:]
    result = run(data, tmp_path, lef)
    assert not result.passed
    lines = [line for line in result.lines if line.startswith("li1 segment 0 (net S, ")]
    assert lines and lines[0].endswith("carries 40.0 uA at tt_27, above its limit of 40.0 uA (1 gate edge x 40.0 uA)")


def test_strip_between_two_dummies_carries_only_leakage(tmp_path, lef):
    data = to_dummy(to_dummy(case("strip"), "M1_1:s", -1.2e-10), "M1_2:s", -1.1e-10)
    data["dummies"], data["gates"] = data["gates"], []
    result = run(data, tmp_path, lef)
    assert result.passed, result.report()

    data = to_dummy(case("strip"), "M1_1:s", -1.2e-10)
    data["dummies"], data["gates"] = data["gates"], []
    result = run(data, tmp_path, lef)
    assert not result.passed
    assert len(lines_with(result, "borders no gate of a finger")) == 2


def test_strip_that_borders_no_gate_fails(tmp_path, lef):
    data = case("strip")
    data["gates"] = []
    result = run(data, tmp_path, lef)
    assert not result.passed
    assert len(lines_with(result, "borders no gate")) == 2


def test_report_states_both_assumptions(tmp_path, lef):
    result = run(case("strip"), tmp_path, lef)
    assert len(lines_with(result, "one finger's current")) == 1
    assert len(lines_with(result, "Black's law with n = 2 and Ea = 0.9 eV")) == 1


# the built pair

def test_every_item_of_the_pair_is_in_its_gds(pair_copy, tmp_path, lef):
    routes = pair_copy["gds"].with_suffix(".routes.json")
    record = json.loads(routes.read_text())
    feeds = {feed for kind in ("segments", "vias") for entry in record[kind] for feed in entry["feeds"]}
    terminals = {feed: 0.0 if feed.endswith(":g") else 1e-6 for feed in feeds}
    currents = tmp_path / "pair.op.json"
    currents.write_text(json.dumps({"cell": "pair", "corners": {
        "tt_27": {"process": "tt", "temp": 27, "terminals": terminals}}}))
    result = current.check(pair_copy["gds"], routes, currents, lef)
    assert not lines_with(result, "not drawn"), result.report()
    assert not lines_with(result, "cuts in the GDS"), result.report()
    assert lines_with(result, "met1: worst") and lines_with(result, "met2: worst")


# inputs that cannot be read

@pytest.mark.parametrize("text", [
    "",
    "{}",
    '{"segments": []}',
    '{"segments": [], "vias": []}',
    '{"segments": [{"net": "D1", "layer": "met1", "width": 0.14, "from": [0, 0], "to": [1, 1], "feeds": []}], '
    '"vias": []}',
    '{"segments": [{"net": "D1", "layer": "met1", "width": -0.14, "from": [0, 0], "to": [1, 0], "feeds": []}], '
    '"vias": []}',
    '{"segments": [{"net": "D1", "layer": "met1", "width": 0.14, "from": [0, 0], "to": [1, 0], '
    '"feeds": ["M1_1"]}], "vias": []}',
    '{"segments": [], "vias": [{"net": "D1", "layer": "via", "cuts": 0, "at": [0, 0], "feeds": []}]}',
    '{"segments": [], "vias": [{"net": "D1", "layer": "via", "cuts": 1, "at": [0, 0], "box": [1, 0, 0, 1], '
    '"feeds": []}]}',
])
def test_garbled_routing_record_fails(tmp_path, lef, text):
    files = write(case("strap"), tmp_path)
    files["routes"].write_text(text)
    with pytest.raises(CheckError):
        current.check(**files, lef=lef)


@pytest.mark.parametrize("text", [
    "",
    "[]",
    '{"cell": "strap", "corners": {}}',
    '{"cell": "pair", "corners": {"tt_27": {"temp": 27, "terminals": {"M1_1:d": 1e-5}}}}',
    '{"cell": "strap", "corners": {"tt_27": {"terminals": {"M1_1:d": 1e-5}}}}',
    '{"cell": "strap", "corners": {"tt_27": {"temp": 27, "terminals": {"M1_1:d": "1e-5"}}}}',
    '{"cell": "strap", "corners": {"tt_27": {"temp": 27, "terminals": {"M1_1:d": NaN}}}}',
])
def test_garbled_operating_points_fail(tmp_path, lef, text):
    files = write(case("strap"), tmp_path)
    files["currents"].write_text(text)
    with pytest.raises(CheckError):
        current.check(**files, lef=lef)


@pytest.mark.parametrize("name, kind, item", [
    pytest.param("strap", "segments", "met1 segment 0 (net D1, (0.000, 0.500) to (3.000, 0.500))", id="strap"),
    pytest.param("via", "vias", "via group 0 (net D1, at (0.555, 0.075), 4 cuts)", id="via"),
    pytest.param("strip", "segments", "li1 segment 0 (net S, (0.145, 0.100) to (0.145, 1.900))", id="strip"),
])
def test_item_that_feeds_nothing_fails(tmp_path, lef, name, kind, item):
    data = case(name)
    data["routes"][kind][0]["feeds"] = []
    with pytest.raises(CheckError, match=re.escape(f"{item} feeds no terminal")):
        run(data, tmp_path, lef)


def test_feed_absent_from_one_corner_fails(tmp_path, lef):
    data = case("strap")
    del data["corners"]["ff_m40"]["terminals"]["M1_1:d"]
    with pytest.raises(CheckError, match="ff_m40 has no current for M1_1:d"):
        run(data, tmp_path, lef)


@pytest.mark.parametrize("name", ["gds", "routes", "currents"])
def test_missing_input_fails(tmp_path, lef, name):
    files = write(case("strap"), tmp_path)
    files[name].unlink()
    with pytest.raises(CheckError):
        current.check(**files, lef=lef)


def test_garbled_gds_fails(tmp_path, lef):
    files = write(case("strap"), tmp_path)
    files["gds"].write_bytes(bytes(range(256)))
    with pytest.raises(CheckError):
        current.check(**files, lef=lef)


def test_missing_lef_fails_the_check(tmp_path):
    with pytest.raises(CheckError, match="no technology LEF"):
        run(case("strap"), tmp_path, tmp_path / "none.tlef")


def test_garbled_lef_fails_the_check(tmp_path):
    garbled = tmp_path / "garbled.tlef"
    garbled.write_bytes(bytes(range(256)))
    with pytest.raises(CheckError):
        run(case("strap"), tmp_path, garbled)
