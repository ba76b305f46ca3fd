from itertools import combinations

from ..devices import DUMMY_NAME
from ..tech import DBU
from .common import GRID_DBU, Result, load
from .trace import read_schematic, trace_units


def centroids(units):
    """Area-weighted centroid of each device's units, in dbu."""
    sums = {}
    for unit in units:
        area, x, y = sums.get(unit.device, (0, 0.0, 0.0))
        sums[unit.device] = (area + unit.area, x + unit.area * unit.centre[0], y + unit.area * unit.centre[1])
    return {device: (x / area, y / area) for device, (area, x, y) in sums.items()}


def worst_offsets(points):
    """The largest x and y distance between any two devices, each with the pair that gives it."""
    worst = {"x": (0.0, None), "y": (0.0, None)}
    for first, second in combinations(sorted(points), 2):
        for axis, index in (("x", 0), ("y", 1)):
            distance = abs(points[first][index] - points[second][index])
            if distance > worst[axis][0]:
                worst[axis] = (distance, (first, second))
    return worst


def judge(group, units, limit=GRID_DBU):
    """Lines of the report and whether the group's centroids agree within the limit."""
    points = centroids(units)
    lines = []
    for device in sorted(points):
        x, y = points[device]
        lines.append(f"{group} {device}: centroid ({x * DBU:.4f}, {y * DBU:.4f}) um")
    if len(points) < 2:
        lines.append(f"{group}: one device, nothing to match")
        return lines, True
    passed = True
    for axis, (distance, pair) in worst_offsets(points).items():
        within = distance <= limit
        passed &= within
        names = " and ".join(pair) if pair else "all devices"
        lines.append(f"{group}: worst {axis} offset {distance * DBU * 1000:.2f} nm ({names}), "
                     f"limit {limit * DBU * 1000:.0f} nm{'' if within else ': FAIL'}")
    return lines, passed


def check(gds, netlist):
    layout, cell = load(gds)
    schematic = read_schematic(netlist)
    units = trace_units(layout, cell, schematic)
    lines = []
    passed = True

    # each unit's property against the device its nets belong to
    for unit in units:
        if unit.label != unit.device:
            passed = False
            where = f"({unit.centre[0] * DBU:.3f}, {unit.centre[1] * DBU:.3f})"
            owner = unit.device or "no device"
            lines.append(f"unit at {where} carries {unit.label} but its nets ({unit.describe()}) belong to {owner}")

    # centroids of the traced devices in each group
    groups = {}
    for unit in units:
        if unit.device and unit.device != DUMMY_NAME:
            groups.setdefault(unit.group, []).append(unit)
    if not groups:
        lines.append("no traced device in any group")
        passed = False
    for group in sorted(groups):
        group_lines, group_passed = judge(group, groups[group])
        lines += group_lines
        passed &= group_passed
    return Result("centroid", cell.name, passed, lines)
