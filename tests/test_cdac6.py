import pytest

from cells import cdac6
from vibrant_tiles.checks import centroid, dummies, ring
from vibrant_tiles.mim import mim_primitive


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cdac6")
    cdac6.build(folder)
    return folder


def files(folder, name="cdac6"):
    return folder / "gds" / f"{name}.gds", folder / "netlist" / f"{name}.spice", folder / "gds" / f"{name}.grid.json"


def test_every_weight_is_even_and_point_symmetric():
    rows = cdac6.pattern().split("/")
    counts = {letter: "".join(rows).count(letter) for letter in cdac6.LETTERS.values()}
    assert counts == {"A": 2, "T": 2, "B": 4, "C": 8, "E": 16, "F": 32, "G": 64}
    for row, line in enumerate(rows):
        for col, letter in enumerate(line):
            assert rows[len(rows) - 1 - row][len(line) - 1 - col] == letter


def test_netlist_holds_every_unit_top_plate_first(built):
    lines = [line.split() for line in (built / "netlist" / "cdac6.spice").read_text().splitlines()
             if line.startswith("X")]
    assert len(lines) == 10 * 18
    active = [line for line in lines if not line[0].startswith("XDUM_")]
    assert len(active) == 128
    assert all(line[1] == "TOP" and line[2].startswith("B") for line in active)
    assert all(line[1:3] == ["VSS", "VSS"] for line in lines if line[0].startswith("XDUM_"))


def test_clean_cdac6_passes_the_own_checks(built):
    gds, netlist, grid = files(built)
    for result in (centroid.check(gds, netlist), dummies.check(gds, grid, netlist), ring.check(gds, grid)):
        assert result.passed, result.report()


def test_bit_4_in_one_half_fails(tmp_path):
    rows = [list(line) for line in cdac6.pattern().split("/")]
    lower = [(row, col) for row in range(4, 8) for col in range(16) if rows[row][col] == "F"]
    upper = [(row, col) for row in range(4) for col in range(16) if rows[row][col] == "G"]
    for (low_row, low_col), (up_row, up_col) in zip(lower, upper):
        rows[low_row][low_col], rows[up_row][up_col] = "G", "F"
    placement = "/".join("".join(line) for line in rows)
    mim_primitive(cdac6.array(placement=placement), tmp_path)
    gds, netlist, grid = files(tmp_path)
    result = centroid.check(gds, netlist)
    assert not result.passed
    assert any("worst y offset" in line and "C4" in line and "FAIL" in line for line in result.lines)


def test_unit_whose_property_disagrees_with_its_plates_fails(built, tmp_path, editor):
    import shutil
    shutil.copytree(built, tmp_path / "build")
    gds, netlist, grid = files(tmp_path / "build")
    layout = editor(gds)
    for shape in layout.shapes("capm").each():
        properties = dict(layout.layout.properties(shape.prop_id))
        if properties.get(1) == "C5":
            shape.prop_id = layout.layout.properties_id({1: "C4", 2: properties[2]})
            break
    layout.write()
    result = centroid.check(gds, netlist)
    assert not result.passed
    assert any("carries C4" in line and "belong to C5" in line for line in result.lines)
