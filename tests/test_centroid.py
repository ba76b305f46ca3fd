import math

import klayout.db as db
import pytest

from vibrant_tiles.checks import centroid
from vibrant_tiles.checks.common import CheckError

from conftest import grid_positions

# the next float above the 5 dbu limit
PAST = math.nextafter(5, math.inf)


class Unit:
    def __init__(self, device, x, y, area=100):
        self.device = device
        self.centre = (x, y)
        self.area = area


def test_clean_pair_passes(pair_copy):
    result = centroid.check(pair_copy["gds"], pair_copy["netlist"])
    assert result.passed, result.report()


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("offset, passes", [(5, True), (-5, True), (PAST, False), (-PAST, False), (10, False)])
def test_offset_up_to_one_grid_step_passes(axis, offset, passes):
    moved = [offset, 0] if axis == 0 else [0, offset]
    units = [Unit("M1", 0, 0), Unit("M2", *moved)]
    lines, passed = centroid.judge("pair", units)
    assert passed is passes, lines


@pytest.mark.parametrize("names", [("A", "B", "C"), ("C", "B", "A")])
def test_worst_of_three_is_found_in_either_order(names):
    units = [Unit(names[0], 0, 0), Unit(names[1], 5, 4), Unit(names[2], 10, -3)]
    for order in (units, list(reversed(units))):
        worst = centroid.worst_offsets(centroid.centroids(order))
        assert worst["x"][0] == 10 and set(worst["x"][1]) == {names[0], names[2]}
        assert worst["y"][0] == 7 and set(worst["y"][1]) == {names[1], names[2]}
        assert not centroid.judge("group", order)[1]


def test_centroid_is_area_weighted():
    units = [Unit("M1", 0, 0, area=300), Unit("M1", 40, 0, area=100), Unit("M2", 10, 0)]
    assert centroid.centroids(units)["M1"] == (10, 0)
    assert centroid.judge("pair", units)[1]


@pytest.mark.parametrize("dx, offset, passes", [
    (0.08, "5.00", True), (0.081, "5.06", False), (0.096, "6.00", False), (0.12, "7.50", False),
    (-0.08, "5.00", True), (-0.081, "5.06", False), (-0.096, "6.00", False), (-0.12, "7.50", False),
])
def test_moved_gate_in_the_gds(pair_copy, editor, dx, offset, passes):
    # one of sixteen equal fingers moved by 16 nm moves its device's centroid by 1 nm, and 81 nm is the
    # least move past the limit. only x is moved, because a gate moved along its width would leave
    # diffusion joining drain and source, and no further than 0.12 um, where it would reach the licon
    # of the strip beside it.
    # an M1 finger of the first pattern row
    xs, ys = grid_positions(pair_copy)
    gds = editor(pair_copy["gds"])
    shape, name, group = gds.unit_at(xs[1], ys[1])
    assert name == "M1"
    shape.transform(db.DTrans(db.DVector(dx, 0)))
    gds.write()
    result = centroid.check(pair_copy["gds"], pair_copy["netlist"])
    assert result.passed is passes, result.report()
    line = f"pair: worst x offset {offset} nm (M1 and M2), limit 5 nm{'' if passes else ': FAIL'}"
    assert line in result.lines, result.report()
    assert "pair: worst y offset 0.00 nm (all devices), limit 5 nm" in result.lines


def test_property_that_disagrees_with_the_wiring_fails(pair_copy, editor):
    # an M1 finger of the first pattern row
    xs, ys = grid_positions(pair_copy)
    gds = editor(pair_copy["gds"])
    shape, name, group = gds.unit_at(xs[1], ys[1])
    gds.relabel(shape, "M2", group)
    gds.write()
    result = centroid.check(pair_copy["gds"], pair_copy["netlist"])
    assert not result.passed
    assert any("carries M2" in line and "belong to M1" in line for line in result.lines)


def test_missing_gds_fails(pair_copy):
    with pytest.raises(CheckError, match="no such file"):
        centroid.check(pair_copy["gds"].with_name("none.gds"), pair_copy["netlist"])


def test_garbled_gds_fails(pair_copy):
    pair_copy["gds"].write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(CheckError):
        centroid.check(pair_copy["gds"], pair_copy["netlist"])


def test_gds_without_units_fails(pair_copy, editor):
    gds = editor(pair_copy["gds"])
    for shape, name, group in gds.units():
        shape.prop_id = 0
    gds.write()
    with pytest.raises(CheckError, match="no gate, capm or resistor body"):
        centroid.check(pair_copy["gds"], pair_copy["netlist"])


def test_missing_netlist_fails(pair_copy):
    pair_copy["netlist"].unlink()
    with pytest.raises(CheckError, match="no netlist"):
        centroid.check(pair_copy["gds"], pair_copy["netlist"])


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".ends", ""),
    lambda text: text.replace("XM2_2 D2", "XM2_2 D2 extra words here", 1),
    lambda text: text + "garbage line\n",
    lambda text: "",
])
def test_garbled_netlist_fails(pair_copy, change):
    pair_copy["netlist"].write_text(change(pair_copy["netlist"].read_text()))
    with pytest.raises(CheckError):
        centroid.check(pair_copy["gds"], pair_copy["netlist"])
