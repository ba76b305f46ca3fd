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


def traced_pattern(units):
    """The group's rows from the top as pattern letters, A for the first device by name, D for a dummy."""
    devices = sorted({unit.device for unit in units if unit.device and unit.device != DUMMY_NAME})
    letters = {device: chr(ord("A") + index) for index, device in enumerate(devices)}
    inside = [unit for unit in units if unit.device in letters]
    left = min(unit.box.left for unit in inside)
    right = max(unit.box.right for unit in inside)
    bottom = min(unit.box.bottom for unit in inside)
    top = max(unit.box.top for unit in inside)
    rows = {}
    for unit in units:
        x, y = unit.centre
        if not (left <= x <= right and bottom <= y <= top):
            continue
        letter = letters.get(unit.device, "D" if unit.device == DUMMY_NAME else "?")
        rows.setdefault(y, []).append((x, letter))
    pattern = "/".join("".join(letter for _, letter in sorted(rows[y])) for y in sorted(rows, reverse=True))
    key = ", ".join(f"{letter} = {device}" for device, letter in letters.items())
    return pattern, key


def odd_pair_hint(units):
    """Why a pair of an odd number of fingers a side cannot share one centroid as drawn."""
    counts = {}
    for unit in units:
        if unit.device and unit.device != DUMMY_NAME:
            counts[unit.device] = counts.get(unit.device, 0) + 1
    if len(counts) == 2 and all(count % 2 for count in counts.values()):
        return ("a pair of an odd number of fingers a side shares one centroid only with dummies inside "
                "its pattern, as BDA/DAB/ABD does")
    return None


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
        if not group_passed:
            members = [unit for unit in units if unit.group == group]
            pattern, key = traced_pattern(members)
            lines.append(f"{group}: pattern as drawn {pattern} ({key}, rows from the top)")
            hint = odd_pair_hint(members)
            if hint:
                lines.append(f"{group}: {hint}")
    return Result("centroid", cell.name, passed, lines)
