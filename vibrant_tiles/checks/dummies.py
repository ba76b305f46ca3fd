from ..devices import DUMMY_NAME
from ..tech import DBU
from .common import GRID_DBU, CheckError, Result, load, read_json
from .trace import read_schematic, trace_units

FIELDS = {"name": str, "supply": str, "dummies": int, "rows": int, "cols": int, "x": list, "y": list}


def primitives(grid, path):
    """The grid's primitives, each with every field this check reads."""
    if not isinstance(grid, dict) or not isinstance(grid.get("primitives"), list) or not grid["primitives"]:
        raise CheckError(f"{path}: no primitives in the grid")
    for entry in grid["primitives"]:
        for key, kind in FIELDS.items():
            if not isinstance(entry, dict) or not isinstance(entry.get(key), kind):
                raise CheckError(f"{path}: a primitive without a readable '{key}'")
        rows = entry.get("dummy_rows", entry["dummies"])
        if len(entry["x"]) != entry["cols"] or len(entry["y"]) != entry["rows"] or entry["dummies"] < 0 \
                or not isinstance(rows, int) or rows < 0:
            raise CheckError(f"{path}: {entry['name']} has positions that do not match its rows and columns")
    return grid["primitives"]


def place(units, entry):
    """Units of one primitive by (row, column), and the units at no grid position."""
    xs = [round(value / DBU) for value in entry["x"]]
    ys = [round(value / DBU) for value in entry["y"]]
    placed = {}
    stray = []
    for unit in units:
        cols = [index for index, x in enumerate(xs) if abs(unit.centre[0] - x) <= GRID_DBU]
        rows = [index for index, y in enumerate(ys) if abs(unit.centre[1] - y) <= GRID_DBU]
        if len(cols) == 1 and len(rows) == 1:
            placed.setdefault((rows[0], cols[0]), []).append(unit)
        else:
            stray.append(unit)
    return placed, stray


def outer(entry, row, col):
    """Whether a place is on the dummy edge; a resistor has dummy columns only (dummy_rows 0)."""
    edge = entry["dummies"]
    rows = entry.get("dummy_rows", edge)
    return row < rows or col < edge or row >= entry["rows"] - rows or col >= entry["cols"] - edge


def check(gds, grid_path, netlist):
    layout, cell = load(gds)
    entries = primitives(read_json(grid_path, "grid"), grid_path)
    units = trace_units(layout, cell, read_schematic(netlist))
    lines = []
    passed = True
    for entry in entries:
        name = entry["name"]
        placed, stray = place([unit for unit in units if unit.group == name], entry)
        for unit in stray:
            passed = False
            lines.append(f"{name}: unit {unit.label} at ({unit.centre[0] * DBU:.3f}, {unit.centre[1] * DBU:.3f}) "
                         f"is at no grid position")
        edge_count = 0
        for row in range(entry["rows"]):
            for col in range(entry["cols"]):
                found = placed.get((row, col), [])
                if len(found) != 1:
                    passed = False
                    lines.append(f"{name}: row {row} column {col} holds {len(found)} units")
                    continue
                if not outer(entry, row, col):
                    continue
                edge_count += 1
                unit = found[0]
                if unit.label != DUMMY_NAME or unit.device != DUMMY_NAME or not unit.off_on(entry["supply"]):
                    passed = False
                    lines.append(f"{name}: outer unit at row {row} column {col} is {unit.label} "
                                 f"({unit.describe()}), not a dummy off on {entry['supply']}")
        lines.append(f"{name}: {edge_count} outer units, {entry.get('dummy_rows', entry['dummies'])} dummy rows "
                     f"and {entry['dummies']} dummy columns on each edge")
    return Result("dummies", cell.name, passed, lines)
