import pytest

from conftest import edit_json, grid_positions
from vibrant_tiles.checks import dummies
from vibrant_tiles.checks.common import CheckError

def run(files):
    return dummies.check(files["gds"], files["grid"], files["netlist"])


def test_clean_pair_passes(pair_copy):
    result = run(pair_copy)
    assert result.passed, result.report()
    assert "40 outer units, 1 dummy rows and 1 dummy columns" in result.report()


@pytest.mark.parametrize("row, col", [(0, 2), (1, 0), (3, 5)])
def test_one_outer_unit_that_is_not_a_dummy_fails(pair_copy, editor, row, col):
    xs, ys = grid_positions(pair_copy)
    gds = editor(pair_copy["gds"])
    shape, name, group = gds.unit_at(xs[col], ys[row])
    assert name == "dummy"
    gds.relabel(shape, "M1", group)
    gds.write()
    result = run(pair_copy)
    assert not result.passed
    assert sum("not a dummy" in line for line in result.lines) == 1


def test_wider_dummy_edge_than_drawn_fails(pair_copy):
    edit_json(pair_copy["grid"], lambda grid: grid["primitives"][0].update(dummies=2))
    result = run(pair_copy)
    assert not result.passed


def test_unit_missing_from_the_grid_fails(pair_copy, editor):
    xs, ys = grid_positions(pair_copy)
    gds = editor(pair_copy["gds"])
    shape, name, group = gds.unit_at(xs[0], ys[0])
    shape.prop_id = 0
    gds.write()
    result = run(pair_copy)
    assert not result.passed
    assert any("row 0 column 0 holds 0 units" in line for line in result.lines)


@pytest.mark.parametrize("axis, index", [("x", 3), ("y", 1)])
@pytest.mark.parametrize("step, passes", [(0.005, True), (-0.005, True), (0.006, False), (-0.006, False),
                                          (0.01, False)])
def test_grid_position_moved(pair_copy, axis, index, step, passes):
    xs, ys = grid_positions(pair_copy)
    position = {"x": xs, "y": ys}[axis][index] + step
    edit_json(pair_copy["grid"], lambda grid: grid["primitives"][0][axis].__setitem__(index, position))
    result = run(pair_copy)
    assert result.passed is passes, result.report()
    assert any("at no grid position" in line for line in result.lines) is not passes


def test_missing_grid_fails(pair_copy):
    pair_copy["grid"].unlink()
    with pytest.raises(CheckError, match="no grid"):
        run(pair_copy)


@pytest.mark.parametrize("text", ["{", "[]", '{"primitives": []}', '{"primitives": [{"name": "pair"}]}',
                                  '{"primitives": [{"name": "pair", "supply": "VSS", "dummies": 1, "rows": 4, '
                                  '"cols": 6, "x": [0.79], "y": [25.02, 16.76, 11.26, 2.5]}]}'])
def test_garbled_grid_fails(pair_copy, text):
    pair_copy["grid"].write_text(text)
    with pytest.raises(CheckError):
        run(pair_copy)


def test_missing_gds_fails(pair_copy):
    pair_copy["gds"].unlink()
    with pytest.raises(CheckError):
        run(pair_copy)


def test_garbled_gds_fails(pair_copy):
    pair_copy["gds"].write_text("not a layout")
    with pytest.raises(CheckError):
        run(pair_copy)
