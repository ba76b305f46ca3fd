import pytest

from cells.pair import PAIR
from vibrant_tiles import tech
from vibrant_tiles.primitive import Block, DefinitionError, Device, Primitive
from vibrant_tiles.tiler import SharingError, strip_nets, tile

DEVICES = {
    "A": Device("M1", {"d": "D1", "g": "G1", "s": "S"}),
    "B": Device("M2", {"d": "D2", "g": "G2", "s": "S"}),
}


def make(**changes):
    fields = dict(name="pair", device="nfet_01v8", w=20, l=1, fingers=4, pattern="ABBA/BAAB",
                  devices=DEVICES, dummies=1, ring="ptap")
    fields.update(changes)
    return Primitive(**fields)


def test_pair_definition():
    primitive = make()
    assert primitive.unit_w == 5
    assert primitive.multiplier("A") == 1
    assert primitive.supply == "VSS"


@pytest.mark.parametrize("changes, field_name", [
    (dict(device="nfet_99v9"), "device"),
    (dict(pattern="ABBA/BAA"), "pattern"),
    (dict(pattern="ABCA/BAAB"), "pattern"),
    (dict(dummies=-1), "dummies"),
    (dict(ring="nring"), "ring"),
    (dict(fingers=3), "fingers"),
])
def test_bad_field_names_the_field(changes, field_name):
    with pytest.raises(DefinitionError) as error:
        make(**changes)
    assert error.value.field == field_name
    assert f": {field_name}:" in str(error.value)


def test_unknown_kit():
    with pytest.raises(tech.KitError, match="nokit"):
        tech.kit("nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        make(kit="nokit")


def test_block_rejects_unknown_terminal():
    with pytest.raises(DefinitionError, match="nets"):
        Block("opamp", [PAIR], nets={"tail.d": "TAIL"})
    with pytest.raises(DefinitionError, match="primitives"):
        Block("opamp", [PAIR, PAIR])


def test_tiling_has_dummies_on_every_edge():
    tiling = tile(PAIR)
    assert (tiling.rows, tiling.cols) == (4, 18)
    outer = [unit for unit in tiling.units if tiling.outer(unit)]
    assert outer and all(unit.dummy for unit in outer)
    assert tiling.centroids() == {"A": (8.5, 1.5), "B": (8.5, 1.5)}


def test_strips_share_diffusion_with_dummies():
    nets = strip_nets(list("DABBAD"), DEVICES, "VSS")
    assert nets == ["VSS", "D1", "S", "D2", "S", "D1", "VSS"]


def test_row_that_cannot_share_diffusion():
    mirror = {
        "A": Device("MA", {"d": "DA", "g": "G", "s": "S"}),
        "B": Device("MB", {"d": "DB", "g": "G", "s": "S"}),
    }
    with pytest.raises(SharingError):
        strip_nets(list("DABAD"), mirror, "VSS")


def library_imports():
    """Each module of the library and the modules of the library that it imports, anywhere in its text."""
    import ast
    from pathlib import Path

    package = Path(__file__).resolve().parent.parent / "vibrant_tiles"
    graph = {}
    for path in sorted(package.rglob("*.py")):
        parts = list(path.relative_to(package.parent).with_suffix("").parts)
        here = parts[:-1]
        if parts[-1] == "__init__":
            parts = here
        found = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level:
                base = here[:len(here) - node.level + 1]
                names = [node.module] if node.module else [alias.name for alias in node.names]
                found |= {".".join(base + [name]) for name in names}
            elif isinstance(node, ast.ImportFrom):
                found.add(node.module)
            elif isinstance(node, ast.Import):
                found |= {alias.name for alias in node.names}
        graph[".".join(parts)] = found
    return graph


def test_the_library_imports_no_cell_and_no_module_imports_itself_round_a_cycle():
    graph = library_imports()
    assert not [module for module, found in graph.items() if any(name.split(".")[0] == "cells" for name in found)]
    edges = {module: {name for name in found if name in graph and name != module} for module, found in graph.items()}
    assert "vibrant_tiles.tiler" in edges["vibrant_tiles.primitive"]

    def reaches(start):
        seen, todo = set(), list(edges[start])
        while todo:
            module = todo.pop()
            if module not in seen:
                seen.add(module)
                todo += edges[module]
        return seen

    assert [module for module in edges if module in reaches(module)] == []
