import json
from dataclasses import dataclass
from pathlib import Path

from .definition import DUMMY, DefinitionError


@dataclass(frozen=True)
class Unit:
    row: int
    col: int
    letter: str

    @property
    def dummy(self):
        return self.letter == DUMMY


@dataclass
class Tiling:
    rows: int
    cols: int
    units: list
    dummies: int

    def row(self, index):
        return [unit for unit in self.units if unit.row == index]

    def centroids(self):
        """Each device letter's centroid in unit steps (column, row)."""
        found = {}
        for unit in self.units:
            if not unit.dummy:
                found.setdefault(unit.letter, []).append((unit.col, unit.row))
        return {letter: (sum(c for c, _ in cells) / len(cells), sum(r for _, r in cells) / len(cells))
                for letter, cells in sorted(found.items())}

    def outer(self, unit):
        edge = self.dummies
        return (unit.row < edge or unit.col < edge or unit.row >= self.rows - edge
                or unit.col >= self.cols - edge)


def tile(primitive):
    """Expand the pattern into a grid with dummies on all four edges."""
    pattern = primitive.rows
    edge = primitive.dummies
    cols = len(pattern[0]) + 2 * edge
    rows = len(pattern) + 2 * edge
    units = []
    for row in range(rows):
        for col in range(cols):
            inner_row = row - edge
            inner_col = col - edge
            if 0 <= inner_row < len(pattern) and 0 <= inner_col < len(pattern[0]):
                letter = pattern[inner_row][inner_col]
            else:
                letter = DUMMY
            units.append(Unit(row, col, letter))
    return Tiling(rows, cols, units, edge)


class SharingError(DefinitionError):
    """A row whose neighbouring fingers have no drain or source net in common."""

    def __init__(self, owner, message):
        super().__init__(owner, "pattern", message)


def strip_nets(letters, devices, supply, owner="primitive", row=None):
    """Nets of the contact strips of one row of gates on shared diffusion.

    A strip between two gates must carry a drain or source net of both. A
    dummy takes its active neighbour's net on the strip they share, and the
    ring's supply everywhere else. Where the row leaves the choice, each run
    of fingers starts with its first device's outer terminal (the drain
    unless the Device says otherwise) on its left strip. Returns
    len(letters) + 1 nets. A row that cannot share its diffusion raises
    SharingError, which names the two fingers and the nets that each could
    put on the strip between them.
    """
    count = len(letters)
    active = [index for index, letter in enumerate(letters) if letter != DUMMY]
    choices = {}
    for index in active:
        device = devices[letters[index]]
        drain_left = [(device.net("d"), device.net("s")), (device.net("s"), device.net("d"))]
        choices[index] = drain_left if device.outer == "d" else drain_left[::-1]

    # nets that the strip right of each active finger can carry, left to right
    reachable = None
    for position, index in enumerate(active):
        previous = active[position - 1] if position else None
        if previous is None or previous != index - 1:
            reachable = {right for _, right in choices[index]}
            continue
        offered = reachable
        reachable = {right for left, right in choices[index] if left in offered}
        if not reachable:
            where = f"row {row} ({''.join(letters)})" if row is not None else f"row {''.join(letters)}"
            left_device, device = devices[letters[previous]], devices[letters[index]]
            raise SharingError(owner, f"{where} cannot share its diffusion: no net fits the strip between "
                                      f"{left_device.name} (column {previous}), which can put "
                                      f"{' or '.join(sorted(offered))} on it, and {device.name} (column {index}), "
                                      f"whose drain and source are {device.net('d')} and {device.net('s')}")

    def solve(position, left_net):
        if position == len(active):
            return []
        index = active[position]
        for left, right in choices[index]:
            previous = active[position - 1] if position else None
            if previous is not None and previous == index - 1 and left != left_net:
                continue
            rest = solve(position + 1, right)
            if rest is not None:
                return [(left, right)] + rest
        return None

    solution = solve(0, None)
    if solution is None:
        raise SharingError(owner, f"row {''.join(letters)} cannot share its diffusion")
    nets = [supply] * (count + 1)
    for index, (left, right) in zip(active, solution):
        nets[index] = left
        nets[index + 1] = right
    return nets


def write_grid(gds_dir, primitive, xs, ys, pitch, centroids, dummy_rows=None):
    """The placement sidecar CELL.grid.json that the own checks read beside the GDS.

    xs and ys are the unit centres of each column and row in um; dummy_rows,
    where given, is the count of dummy rows on the top and bottom edges when it
    differs from the dummy columns'.
    """
    entry = {
        "name": primitive.name,
        "device": primitive.device,
        "ring": primitive.ring,
        "supply": primitive.supply,
        "dummies": primitive.dummies,
    }
    if dummy_rows is not None:
        entry["dummy_rows"] = dummy_rows
    entry.update({
        "rows": len(ys),
        "cols": len(xs),
        "x": list(xs),
        "y": list(ys),
        "pitch": list(pitch),
        "devices": {device.name: letter for letter, device in primitive.devices.items()},
        "centroids": centroids,
    })
    grid = {"cell": primitive.name, "primitives": [entry]}
    path = Path(gds_dir) / f"{primitive.name}.grid.json"
    path.write_text(json.dumps(grid, indent=1) + "\n")
    return path
