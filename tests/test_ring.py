import pytest

from conftest import edit_json, ring_edges
from vibrant_tiles.checks import ring
from vibrant_tiles.checks.common import CheckError

STEP = 0.005


def run(files):
    return ring.check(files["gds"], files["grid"])


def damaged(files, editor, change):
    gds = editor(files["gds"])
    change(gds)
    gds.write()
    return run(files)


def test_clean_pair_passes(pair_copy):
    result = run(pair_copy)
    assert result.passed, result.report()


@pytest.mark.parametrize("side", ["left", "top"])
def test_tap_gap_of_one_grid_step_fails(pair_copy, editor, side):
    outer, inner = ring_edges(pair_copy)
    if side == "left":
        gap = (outer[0] - 0.1, 14.0, inner[0] + 0.05, 14.0 + STEP)
    else:
        gap = (5.0, inner[3] - 0.05, 5.0 + STEP, outer[3] + 0.1)
    result = damaged(pair_copy, editor, lambda gds: gds.cut("tap", *gap))
    assert not result.passed
    assert any("no closed tap loop" in line for line in result.lines)


@pytest.mark.parametrize("layer", ["met1", "li1"])
def test_metal_gap_of_one_grid_step_fails(pair_copy, editor, layer):
    outer, inner = ring_edges(pair_copy)
    gap = (outer[0] - 0.1, 14.0, inner[0], 14.0 + STEP)
    result = damaged(pair_copy, editor, lambda gds: gds.cut(layer, *gap))
    assert not result.passed
    assert any(f"{layer} leaves the tap loop bare" in line for line in result.lines)


def test_ring_removed_fails(pair_copy, editor):
    result = damaged(pair_copy, editor, lambda gds: gds.shapes("tap").clear())
    assert not result.passed


def test_side_without_licon_fails(pair_copy, editor):
    outer, inner = ring_edges(pair_copy)
    result = damaged(pair_copy, editor, lambda gds: gds.cut("licon", outer[0] - 1, inner[3], outer[2] + 1, outer[3] + 1))
    assert not result.passed
    assert any("no licon on the top side" in line for line in result.lines)


def test_nsdm_over_a_ptap_ring_fails(pair_copy, editor):
    outer, inner = ring_edges(pair_copy)
    result = damaged(pair_copy, editor, lambda gds: gds.add("nsdm", outer[0] - 0.2, 10.0, inner[0] - 0.1, 11.0))
    assert not result.passed
    assert any("nsdm over the ptap ring" in line for line in result.lines)


def test_nwell_over_a_ptap_ring_fails(pair_copy, editor):
    outer, inner = ring_edges(pair_copy)
    result = damaged(pair_copy, editor, lambda gds: gds.add("nwell", outer[0] - 1, 10.0, inner[0] - 0.1, 11.0))
    assert not result.passed


def test_grid_that_states_ntap_fails(pair_copy):
    edit_json(pair_copy["grid"], lambda grid: grid["primitives"][0].update(ring="ntap"))
    result = run(pair_copy)
    assert not result.passed
    assert any("not covered by nsdm" in line for line in result.lines)
    assert any("outside the nwell" in line for line in result.lines)


def test_diff_outside_the_ring_fails(pair_copy, editor):
    outer, inner = ring_edges(pair_copy)
    result = damaged(pair_copy, editor, lambda gds: gds.add("diff", outer[2] + 1, 5.0, outer[2] + 2, 6.0))
    assert not result.passed
    assert any(line.startswith("diff at") and "in no ring" in line for line in result.lines)


def test_missing_supply_label_fails(pair_copy, editor):
    result = damaged(pair_copy, editor, lambda gds: gds.shapes("met1.label").clear())
    assert not result.passed
    assert any("no VSS label" in line for line in result.lines)


def test_unknown_ring_type_fails(pair_copy):
    edit_json(pair_copy["grid"], lambda grid: grid["primitives"][0].update(ring="ring"))
    with pytest.raises(CheckError, match="unknown ring type"):
        run(pair_copy)


@pytest.mark.parametrize("text", ["", "{}", '{"primitives": [{"name": "pair"}]}'])
def test_garbled_grid_fails(pair_copy, text):
    pair_copy["grid"].write_text(text)
    with pytest.raises(CheckError):
        run(pair_copy)


def test_missing_gds_fails(pair_copy):
    pair_copy["gds"].unlink()
    with pytest.raises(CheckError):
        run(pair_copy)


def test_garbled_gds_fails(pair_copy):
    pair_copy["gds"].write_bytes(bytes(range(256)))
    with pytest.raises(CheckError):
        run(pair_copy)
