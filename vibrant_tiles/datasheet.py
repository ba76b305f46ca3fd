import argparse
import csv
import json
import math
import os
import re
import shutil
import statistics
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .opamp.binned import meets, read_figures, run_deck, worst
from .ngspice import SimulationError

COLLECT = "python -m vibrant_tiles.datasheet collect"
BUILD = "python -m vibrant_tiles.datasheet build"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SIGMA_WHERE = re.compile(r"^(\S+), sigma of (\d+) samples$")
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")

# rows whose worst corners the plots show, and the typical pass beside them
PHASE_MARGIN = "phase_margin"
SETTLING = "settling"
SIGMA = "offset_sigma"
TYPICAL_CORNER = "tt_27"
TYPICAL_LEVEL = 0.9

# the offset figure that the histogram shows, printed once per sample at 0.9 V
OFFSET_FIGURE = "vos_mv"
OFFSET_LEVEL = "0.9 V"

# rows quoted from the binned-library and crossing reports
QUOTED = ("phase_margin", "gbw", "settling")

# the signoff deck's own lines that the plot output is placed after
LOOP_ANCHOR = "print pm_deg"
LOOP_LEVELS = re.compile(r"^\s*foreach\s+level\s+(.+?)\s*$")
DC_LEVELS = re.compile(r"^\s*dc\s+vin\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
STEP_GRID_NS = 1.0

# the bias and load lines of the loop and step decks, which the operating conditions quote
BIAS_LINE = re.compile(r"^\s*IBIAS\s+\S+\s+\S+\s+(\S+)\s*$", re.IGNORECASE)
TOPUP_LINE = re.compile(r"^\s*let\s+topup_f\s*=\s*(\S+)\s*-\s*array_f\s*$", re.IGNORECASE)
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# the step bench's settling band, and the least error that the settling plot shows
SETTLING_BAND_MV = 0.4
ERROR_FLOOR_MV = 1e-3

# how each bench takes its figures, the one place where the criteria are written
CONDITIONS = [
    ("gain, GBW, phase margin", "loop gain of the follower by double injection at OUT, with INP at 0.7 V, "
     "0.9 V and 1.1 V"),
    ("settling, slew", "follower step from 0.7 V to 1.1 V and back; settling is the time from the edge to "
     f"the output's last exit from {SETTLING_BAND_MV:g} mV of its final value, and slew is taken between 10% "
     "and 90% of each edge"),
    ("offset, supply current", "follower at 0.7 V, 0.9 V and 1.1 V; offset is OUT less INP, and the supply "
     "current includes the bias current"),
    ("noise", "the follower's output noise over its gain from INP, at 1 MHz"),
    ("PSRR, CMRR", "loop closed at DC and open at AC, with INP at 0.9 V; the differential gain over the gain "
     "from VDD, and over the gain from both inputs together, at 1 MHz"),
    ("output swing", "the output levels at which the open-loop gain falls 6 dB below its value at 0.9 V out, "
     "swept by a slow ramp with the loop closed at DC"),
    ("input swing", "the follower's input levels at which OUT less INP moves 1 mV from its value at 0.9 V, "
     "swept by a slow ramp"),
    ("start-up", "VDD and IBIAS ramp from 0 over 1 us, together and with IBIAS over the next microsecond, "
     "follower at 0.9 V; the time of OUT's last exit from 1 mV of its final value, from the start of the ramps"),
]

PORTS = [
    ("VDD", "supply", "supply"),
    ("VSS", "supply", "ground and substrate"),
    ("INP", "input", "non-inverting input"),
    ("INN", "input", "inverting input, tied to OUT in the follower"),
    ("OUT", "output", "output, drives the CDAC"),
    ("IBIAS", "input", "bias current, sunk into the bias diode"),
]

DESCRIPTION = """\
The op-amp is a two-stage Miller-compensated amplifier. The first stage is an
nfet input pair (common-centroid) with a pfet current-mirror load, and the
second stage is a common-source pfet with an nfet current source. A Miller
capacitor in series with a nulling resistor (RZ) joins the first stage's output
to OUT. The bias current flows into IBIAS and a diode-connected nfet, which is
mirrored to the tail and to the second stage's current source.

The op-amp drives the 6-bit capacitor DAC of a SAR ADC as a unity-gain buffer,
with INN tied to OUT. The benches load OUT with the extracted CDAC array topped
up to the load below."""


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    samples: int
    own: bool

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def printed(self):
        return self.figure.partition(".")[2].lower()

    @property
    def limited(self):
        return self.low is not None or self.high is not None


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    text: str
    unit: str
    netlist: str


@dataclass
class Line:
    row: Row
    worst: Value | None
    least: Value
    greatest: Value
    margin: float | None
    status: str
    typical: Value | None = None


# specification

def parts_of(config, root=None):
    """(data, path, own) of the included files first, then of the configuration itself."""
    config = Path(config)
    root = Path(root) if root is not None else Path.cwd()
    data = read_toml(config)
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    return [(read_toml(root / name), root / name, False) for name in included] + [(data, config, True)]


def load_rows(config, root=None):
    """Every row of the specification: the included limits first, then the configuration's own."""
    rows = []
    for data, path, own in parts_of(config, root):
        rows += rows_of(data, path, own=own)
    if not rows:
        raise DatasheetError(f"{config}: no [[spec]] rows")

    names = [row.name for row in rows]
    abouts = [row.about for row in rows]
    for label, items in (("name", names), ("about words", abouts)):
        doubled = sorted({item for item in items if items.count(item) > 1})
        if doubled:
            raise DatasheetError(f"{config}: two rows share the {label} {doubled[0]!r}")
    return rows


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def rows_of(data, path, own):
    rows = []
    for entry in data.get("spec", []):
        try:
            name, figure = entry["name"], entry["figure"]
        except KeyError as error:
            raise DatasheetError(f"{path}: a [[spec]] row has no {error.args[0]}") from None
        if "." not in figure:
            raise DatasheetError(f"{path}: row {name} has no BENCH.NAME figure")
        rows.append(Row(name, figure, entry.get("about", name), entry.get("unit", ""),
                        entry.get("min"), entry.get("max"), bool(entry.get("stretch", False)),
                        int(entry.get("samples", 0)), own))
    return rows


def load_corners(config, root=None):
    """Each [[corner]] of the specification by its name, with its process, vdd and temp."""
    corners = {}
    for data, path, _ in parts_of(config, root):
        for entry in data.get("corner", []):
            try:
                name, process, vdd, temp = entry["name"], entry["process"], entry["vdd"], entry["temp"]
            except KeyError as error:
                raise DatasheetError(f"{path}: a [[corner]] has no {error.args[0]}") from None
            if not all(isinstance(number, (int, float)) for number in (vdd, temp)):
                raise DatasheetError(f"{path}: corner {name} has no numeric vdd and temp")
            if name in corners and corners[name] != (process, vdd, temp):
                raise DatasheetError(f"{path}: corner {name} is given twice, differently")
            corners[name] = (process, vdd, temp)
    return corners


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {row.low:g}")
    if row.high is not None:
        parts.append(f"at most {row.high:g}")
    return ", ".join(parts) or "no limit"


# signoff's files

def read_values(path):
    """signoff's values.csv, one Value a line, every value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, cells in enumerate(lines[1:], start=2):
        if len(cells) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = (cell.strip() for cell in cells)
        if not row or not where:
            raise DatasheetError(f"{path}:{number}: no row name or no corner")
        values.append(Value(row, where, number_of(text, f"{path}:{number}"), text, unit, netlist))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def number_of(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_table(path):
    """signoff's table of rows, the first table in the file, its lines by their Row words."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        if line.strip().startswith("|"):
            lines.append(line.strip())
        elif lines:
            break
    if len(lines) < 3 or cells_of(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: not signoff's table (| {' | '.join(TABLE_HEADER)} |)")
    found = {}
    for line in lines[2:]:
        cells = cells_of(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: garbled line {line!r}")
        entry = dict(zip(TABLE_HEADER, cells))
        if entry["Row"] in found:
            raise DatasheetError(f"{path}: the row {entry['Row']!r} is listed twice")
        found[entry["Row"]] = entry
    return found


def cells_of(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def shown(value):
    """A figure as signoff's table prints it."""
    return f"{value:.5g}"


def same_shown(text, value):
    try:
        return float(text) == float(shown(value))
    except ValueError:
        return False


def by_row(values):
    grouped = {}
    for value in values:
        grouped.setdefault(value.row, []).append(value)
    return grouped


def worst_value(entries, row):
    """The first entry whose value is nearest to failing the row's limit."""
    figure = worst([entry.value for entry in entries], row.low, row.high)
    return next(entry for entry in entries if entry.value == figure)


def margin_of(value, row):
    distances = []
    if row.low is not None:
        distances.append(value - row.low)
    if row.high is not None:
        distances.append(row.high - value)
    return min(distances) if distances else None


def status_of(row, worst_entry):
    if not row.limited:
        word = "measured"
    else:
        word = "met" if meets(worst_entry.value, row.low, row.high) else "missed"
    return f"{word} (stretch)" if row.stretch else word


def judge(rows, values, table, source="values.csv", table_source="table.md"):
    """One Line per row, from values.csv, each held against signoff's own table."""
    grouped = by_row(values)
    known = {row.name for row in rows}
    strange = sorted(set(grouped) - known)
    if strange:
        raise DatasheetError(f"{source}: row {strange[0]} is not in the specification")
    extra = sorted(set(table) - {row.about for row in rows})
    if extra:
        raise DatasheetError(f"{table_source}: the row {extra[0]!r} is not in the specification")

    lines = []
    for row in rows:
        entries = grouped.get(row.name)
        if not entries:
            raise DatasheetError(f"{source}: no value of row {row.name}")
        units = sorted({entry.unit for entry in entries if entry.unit != row.unit})
        if units:
            raise DatasheetError(f"{source}: row {row.name} is in {units[0]!r}, not {row.unit!r}")
        least = min(entries, key=lambda entry: entry.value)
        greatest = max(entries, key=lambda entry: entry.value)
        worst_entry = worst_value(entries, row) if row.limited else None
        line = Line(row, worst_entry, least, greatest,
                    margin_of(worst_entry.value, row) if worst_entry else None, status_of(row, worst_entry))
        agrees_with_table(line, entries, table.get(row.about), table_source)
        lines.append(line)
    return lines


def agrees_with_table(line, entries, entry, source):
    row = line.row
    if entry is None:
        raise DatasheetError(f"{source}: no line for row {row.name} ({row.about!r})")

    def differ(column, ours):
        raise DatasheetError(f"{source}: row {row.name} has {column} {entry[column]!r} where values.csv gives {ours}")

    if entry["Limit"] != limit_text(row):
        differ("Limit", repr(limit_text(row)))
    if entry["Unit"] != row.unit:
        differ("Unit", repr(row.unit))
    for column, value in (("Least", line.least.value), ("Greatest", line.greatest.value)):
        if not same_shown(entry[column], value):
            differ(column, shown(value))
    if line.worst is not None:
        ties = {item.where for item in entries if item.value == line.worst.value}
        if not same_shown(entry["Worst"], line.worst.value):
            differ("Worst", shown(line.worst.value))
        if entry["Where"] not in ties:
            differ("Where", line.worst.where)
    elif not any(item.where == entry["Where"] and same_shown(entry["Worst"], item.value) for item in entries):
        differ("Worst", f"no value {entry['Worst']!r} at {entry['Where']!r}")
    word, stretch = line.status.split(" ")[0], "(stretch)" in line.status
    status = entry["Status"]
    if status.split(" ")[0] != word or ("(stretch)" in status) != stretch:
        differ("Status", repr(line.status))


# typical figures, input levels and operating conditions

def corner_of(value):
    match = SIGMA_WHERE.match(value.where)
    return match[1] if match else value.where


def layout_row(row):
    return row.figure.endswith(".area_um2")


def level_at(entry, entries, levels, row):
    """The input level of a value among its corner's values, None where the corner has one value."""
    same_corner = [item for item in entries if item.where == entry.where]
    if len(same_corner) == 1:
        return None
    bench = levels.get(row.bench)
    if bench is None:
        raise DatasheetError(f"row {row.name} has {len(same_corner)} values at {entry.where}, and runs.toml "
                             f"gives no levels of the {row.bench} bench")
    if len(bench) != len(same_corner):
        raise DatasheetError(f"row {row.name} has {len(same_corner)} values at {entry.where}, not one for each of "
                             f"the {row.bench} bench's levels {', '.join(f'{level:g}' for level in bench)}")
    return bench[next(number for number, item in enumerate(same_corner) if item is entry)]


def place_text(entry, entries, levels, row):
    level = level_at(entry, entries, levels, row)
    return entry.where if level is None else f"{entry.where}, {level:g} V"


def typical_of(row, entries, levels):
    """The row's figure at tt_27, at 0.9 V where its bench runs at several input levels."""
    if layout_row(row):
        if len(entries) != 1:
            raise DatasheetError(f"row {row.name} has {len(entries)} values, not the layout's one")
        return entries[0]
    at_corner = [entry for entry in entries if corner_of(entry) == TYPICAL_CORNER]
    if not at_corner:
        raise DatasheetError(f"values.csv has no value of row {row.name} at {TYPICAL_CORNER}, so no typical figure")
    if len(at_corner) == 1:
        return at_corner[0]
    found = [entry for entry in at_corner if level_at(entry, entries, levels, row) == TYPICAL_LEVEL]
    if len(found) != 1:
        raise DatasheetError(f"row {row.name} has {len(found)} values at {TYPICAL_CORNER} and "
                             f"{TYPICAL_LEVEL:g} V, not one")
    return found[0]


def with_typicals(lines, values, levels):
    grouped = by_row(values)
    for line in lines:
        line.typical = typical_of(line.row, grouped[line.row.name], levels)
    return lines


def span(numbers, unit):
    if min(numbers) == max(numbers):
        return f"{numbers[0]:g} {unit}"
    return f"{min(numbers):g} to {max(numbers):g} {unit}"


def operating_conditions(data, rows, corners):
    """[condition, typical, range] over the corners that the run covers, the input levels, the load and bias."""
    layout = {row.name for row in rows if layout_row(row)}
    used = list(dict.fromkeys(corner_of(value) for value in data.values if value.row not in layout))
    unknown = [name for name in used if name not in corners]
    if unknown:
        raise DatasheetError(f"values.csv: {unknown[0]!r} is not a [[corner]] of the specification")
    if TYPICAL_CORNER not in used:
        raise DatasheetError(f"values.csv has no value at {TYPICAL_CORNER}")
    every = sorted({level for bench in data.levels.values() for level in bench})
    if not every:
        raise DatasheetError("runs.toml gives no input levels")
    process, vdd, temp = corners[TYPICAL_CORNER]
    processes = list(dict.fromkeys(corners[name][0] for name in corners if name in used))
    return [
        ["Supply (VDD)", f"{vdd:g} V", span([corners[name][1] for name in used], "V")],
        ["Temperature", f"{temp:g} °C", span([corners[name][2] for name in used], "°C")],
        ["Process", process, f"{', '.join(processes)} ({len(used)} corners)"],
        ["Input level (INP)", f"{TYPICAL_LEVEL:g} V", span(every, "V")],
        ["Load on OUT", f"{data.load_pf:g} pF", f"{data.load_pf:g} pF"],
        ["Bias current (IBIAS)", f"{data.bias_ua:g} uA", f"{data.bias_ua:g} uA"],
    ]


# mismatch samples

def read_samples(dc_folder, mc_values, figure=OFFSET_FIGURE):
    """Each corner's printed offset of every sample, in sample order, held against the run's sigma."""
    dc_folder = Path(dc_folder)
    sigmas = sigma_entries(mc_values, SIGMA)
    if not sigmas:
        raise DatasheetError(f"the mismatch run has no {SIGMA} sigma")
    found = {}
    for corner, (count, sigma) in sigmas.items():
        folders = {}
        for folder in dc_folder.glob(f"{corner}_sample_*"):
            match = SAMPLE_FOLDER.match(folder.name)
            if match and match[1] == corner:
                folders[int(match[2])] = folder
        if sorted(folders) != list(range(1, count + 1)):
            raise DatasheetError(f"{dc_folder}: {corner} has samples {compact(sorted(folders))}, "
                                 f"not 1 to {count} as its sigma of {count} samples says")
        texts = []
        for number in range(1, count + 1):
            log = folders[number] / "run.log"
            if not log.is_file():
                raise DatasheetError(f"{log}: no such file")
            texts.append(printed_once(log, figure))
        found[corner] = texts
        ours = statistics.stdev(float(text) for text in texts)
        if not math.isclose(ours, sigma, rel_tol=1e-9):
            raise DatasheetError(f"{dc_folder}: the {count} samples at {corner} give a sigma of {ours:.6g} mV "
                                 f"against {sigma:.6g} mV in the run's values.csv")
    return found


def printed_once(log, figure):
    texts = []
    for line in log.read_text().splitlines():
        key, sign, text = line.partition("=")
        if sign and key.strip().lower() == figure:
            texts.append(text.strip())
    if len(texts) != 1:
        raise DatasheetError(f"{log}: {figure} is printed {len(texts)} times, not once")
    number_of(texts[0], f"{log}: {figure}")
    return texts[0]


def sigma_entries(values, row):
    """(samples, sigma) of one row at each corner, from the 'CORNER, sigma of N samples' lines."""
    found = {}
    for value in values:
        if value.row != row:
            continue
        match = SIGMA_WHERE.match(value.where)
        if not match:
            raise DatasheetError(f"row {row} at {value.where!r} is not a sigma of samples")
        if match[1] in found:
            raise DatasheetError(f"row {row} has two sigmas at {match[1]}")
        found[match[1]] = (int(match[2]), value.value)
    return found


def compact(numbers):
    if not numbers:
        return "none"
    if numbers == list(range(numbers[0], numbers[-1] + 1)):
        return f"{numbers[0]} to {numbers[-1]}"
    return ", ".join(str(number) for number in numbers[:5]) + (" and more" if len(numbers) > 5 else "")


# worst corners of the plots

def row_named(rows, name):
    for row in rows:
        if row.name == name:
            return row
    raise DatasheetError(f"the specification has no row {name}")


def worst_place(values, row):
    """(corner, index among the corner's values, value) of the row's worst figure."""
    entries = [entry for entry in values if entry.row == row.name]
    if not entries:
        raise DatasheetError(f"values.csv has no value of row {row.name}")
    chosen = worst_value(entries, row)
    same_corner = [entry for entry in entries if entry.where == chosen.where]
    return chosen.where, same_corner.index(chosen), chosen.value


def loop_levels(deck, where=""):
    found = [LOOP_LEVELS.match(line) for line in deck.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise DatasheetError(f"{where}: {len(found)} 'foreach level' lines, not one")
    texts = found[0][1].split()
    for text in texts:
        number_of(text, f"{where}: level")
    return texts


def deck_levels(deck, where=""):
    """The input levels of a deck, from its one 'foreach level' line or its one 'dc vin' sweep."""
    loops = [match for match in map(LOOP_LEVELS.match, deck.splitlines()) if match]
    sweeps = [match for match in map(DC_LEVELS.match, deck.splitlines()) if match]
    if len(loops) + len(sweeps) != 1:
        raise DatasheetError(f"{where}: {len(loops)} 'foreach level' and {len(sweeps)} 'dc vin' lines, not one")
    if loops:
        return [float(text) for text in loop_levels(deck, where)]
    start, stop, step = (number_of(text, f"{where}: dc vin") for text in sweeps[0].groups())
    count = round((stop - start) / step) + 1 if step else 0
    if count < 2 or not math.isclose(start + (count - 1) * step, stop, abs_tol=1e-9):
        raise DatasheetError(f"{where}: the dc sweep {start:g} to {stop:g} by {step:g} is not whole steps")
    return [round(start + number * step, 9) for number in range(count)]


def spice_number(text, where=""):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise DatasheetError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1)


def deck_conditions(deck, where=""):
    """(bias current in uA, load in pF) that a loop or step deck sets."""
    found = []
    for pattern, name, scale in ((BIAS_LINE, "IBIAS", 1e6), (TOPUP_LINE, "let topup_f", 1e12)):
        matches = [match for match in map(pattern.match, deck.splitlines()) if match]
        if len(matches) != 1:
            raise DatasheetError(f"{where}: {len(matches)} '{name}' lines, not one")
        found.append(round(spice_number(matches[0][1], f"{where}: {name}") * scale, 9))
    return tuple(found)


def run_levels(spec_dir, values, rows):
    """The input levels of each bench whose rows have several values at tt_27, from its deck there."""
    grouped = by_row(values)
    benches = []
    for row in rows:
        count = sum(1 for entry in grouped.get(row.name, []) if entry.where == TYPICAL_CORNER)
        if count > 1 and row.bench not in benches:
            benches.append(row.bench)
    found = {}
    for bench in benches:
        folder = rerun_folder(spec_dir, bench, TYPICAL_CORNER)
        found[bench] = deck_levels((folder / "run.sp").read_text(), f"{bench}/{TYPICAL_CORNER}")
    return found


def level_of(values, row, corner, index, levels):
    count = sum(1 for entry in values if entry.row == row.name and entry.where == corner)
    if count != len(levels):
        raise DatasheetError(f"row {row.name} has {count} values at {corner}, not one for each of "
                             f"the levels {', '.join(f'{float(level):g}' for level in levels)}")
    return float(levels[index])


# reruns

def control_lines(deck, where=""):
    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1:
        raise DatasheetError(f"{where}: {len(starts)} .control and {len(ends)} .endc lines, not one each")
    return lines, starts[0], ends[0]


# numdgt=10 as in signoff's own runs, for a digit-for-digit comparison
WAVE_SETUP = ["set wr_singlescale", "set wr_vecnames", "set numdgt=10"]


def with_loop_output(deck, where=""):
    """The loop deck, writing the loop gain of each level's pass to loop_LEVEL beside it."""
    lines, start, _ = control_lines(deck, where)
    anchors = [index for index, line in enumerate(lines) if line.strip().lower() == LOOP_ANCHOR]
    if len(anchors) != 1:
        raise DatasheetError(f"{where}: {len(anchors)} '{LOOP_ANCHOR}' lines, not one")
    output = ["let plot_phase = loop_phase - 360*turns",
              "wrdata loop_$level vdb(loop_gain) plot_phase"]
    lines = lines[:anchors[0] + 1] + output + lines[anchors[0] + 1:]
    return "\n".join(lines[:start + 1] + WAVE_SETUP + lines[start + 1:]) + "\n"


STEP_VECTORS = ["v(inp)", "v(out)", "miss_high", "miss_low"]


def with_step_output(deck, where=""):
    """The step deck, writing the input and output waves and its distances from each final value to step_wave."""
    lines, start, end = control_lines(deck, where)
    lines = lines[:end] + [f"wrdata step_wave {' '.join(STEP_VECTORS)}"] + lines[end:]
    return "\n".join(lines[:start + 1] + WAVE_SETUP + lines[start + 1:]) + "\n"


def read_wave(path, names):
    """The columns of a wrdata file written with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: ngspice wrote no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != names:
        raise DatasheetError(f"{path}: the columns are not {' '.join(names)}")
    try:
        data = np.array([[float(cell) for cell in line] for line in lines[1:]])
    except ValueError:
        raise DatasheetError(f"{path}: a line is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: not a table of {len(names)} finite columns")
    return data


def same_digits(text, value):
    """Whether the rerun's value rounds to signoff's printed text at that text's own digits."""
    digits = len(re.sub(r"^[-+]?0*", "", text.split("e")[0].split("E")[0].replace(".", ""))) or 1
    return float(f"{value:.{digits}g}") == float(text)


def agree(printed, values, rows, bench, corner, where=""):
    """Every row of the bench must read at the corner exactly as signoff's values.csv holds it."""
    checked = 0
    for row in rows:
        if row.bench != bench or row.samples:
            continue
        theirs = [entry for entry in values if entry.row == row.name and entry.where == corner]
        ours = printed.get(row.printed, [])
        if len(ours) != len(theirs):
            raise DatasheetError(f"{where}: the rerun prints {len(ours)} {row.printed} against "
                                 f"{len(theirs)} values of row {row.name} at {corner} in values.csv")
        for number, (mine, entry) in enumerate(zip(ours, theirs), start=1):
            if not same_digits(entry.text, mine):
                raise DatasheetError(f"{where}: {row.printed} number {number} reads {mine!r} in the rerun "
                                     f"against {entry.text} in values.csv")
        checked += len(theirs)
    if not checked:
        raise DatasheetError(f"{where}: no row of the specification reads the {bench} bench at {corner}")


def rerun_folder(spec_dir, bench, corner):
    folder = Path(spec_dir) / bench / corner
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise DatasheetError(f"{folder}: no {name}")
    return folder


def rerun(spec_dir, values, rows, work, jobs=2):
    """The loop curves at tt_27 and the worst phase margin's corner, and the step at the worst settling's."""
    margin_row, settle_row = row_named(rows, PHASE_MARGIN), row_named(rows, SETTLING)
    margin_corner, margin_index, _ = worst_place(values, margin_row)
    settle_corner, _, _ = worst_place(values, settle_row)
    if not any(entry.where == TYPICAL_CORNER for entry in values if entry.row == margin_row.name):
        raise DatasheetError(f"values.csv has no {margin_row.name} at {TYPICAL_CORNER}")

    tasks = [("loop", TYPICAL_CORNER)]
    if margin_corner != TYPICAL_CORNER:
        tasks.append(("loop", margin_corner))
    tasks.append(("step", settle_corner))
    conditions = {deck_conditions(rerun_folder(spec_dir, bench, corner).joinpath("run.sp").read_text(),
                                  f"{bench}/{corner}") for bench, corner in tasks}
    if len(conditions) != 1:
        raise DatasheetError(f"the rerun decks set {len(conditions)} different bias currents and loads")

    def one(task):
        bench, corner = task
        source = rerun_folder(spec_dir, bench, corner)
        where = f"{bench}/{corner}"
        deck = source.joinpath("run.sp").read_text()
        text = with_loop_output(deck, where) if bench == "loop" else with_step_output(deck, where)
        folder = Path(work) / bench / corner
        output = run_deck(text, source / "cells.spice", folder)
        agree(read_figures(output, where), values, rows, bench, corner, where)
        return deck, folder

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = dict(zip(tasks, pool.map(one, tasks)))

    curves = []
    for corner, index in ((TYPICAL_CORNER, None), (margin_corner, margin_index)):
        deck, folder = done[("loop", corner)]
        levels = loop_levels(deck, f"loop/{corner}")
        level = TYPICAL_LEVEL if index is None else level_of(values, margin_row, corner, index, levels)
        texts = [text for text in levels if float(text) == level]
        if not texts:
            raise DatasheetError(f"loop/{corner}: no pass at {level:g} V")
        if (corner, level) in [(curve[0], curve[1]) for curve in curves]:
            continue
        data = read_wave(folder / f"loop_{texts[0]}", ["frequency", "vdb(loop_gain)", "plot_phase"])
        curves.append((corner, level, data))

    _, folder = done[("step", settle_corner)]
    data = read_wave(folder / "step_wave", ["time"] + STEP_VECTORS)
    grid = np.arange(0.0, data[-1, 0] * 1e9 + STEP_GRID_NS / 2, STEP_GRID_NS)
    wave = np.column_stack([grid] + [np.interp(grid, data[:, 0] * 1e9, data[:, column])
                                     for column in range(1, data.shape[1])])
    typical_deck, _ = done[("loop", TYPICAL_CORNER)]
    return curves, (settle_corner, wave), loop_levels(typical_deck, f"loop/{TYPICAL_CORNER}"), conditions.pop()


# collect

def whole_run(spec_dir):
    """The verdict of the signoff run whose spec folder this is, which must have run every check."""
    report = Path(spec_dir).parent / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: no report of a signoff run beside the spec folder")
    try:
        data = json.loads(report.read_text())
        verdict, not_run = data["verdict"], data["not_run"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report}: no verdict and not_run ({error})") from None
    if not_run or verdict not in ("PASS", "OPEN", "FAIL"):
        left = f", not run: {', '.join(map(str, not_run))}" if not_run else ""
        raise DatasheetError(f"{report}: verdict {verdict}{left}, not a whole signoff run")
    return verdict


def note(run):
    return f"# generated by {COLLECT} from the {run}"


def collect(spec_dir, run, mc_dir, mc_run, out, config="signoff/opamp.toml", root=None, work=None, jobs=2):
    spec_dir, mc_dir, out = Path(spec_dir), Path(mc_dir), Path(out)
    for name, kind in ((run, "signoff"), (mc_run, "mismatch")):
        if name.lower().startswith(f"{kind} run of"):
            raise DatasheetError(f"the run name {name!r} would read '{kind} run of {name}'; give its commit alone")
    rows = load_rows(config, root)
    verdict = whole_run(spec_dir)
    values = read_values(spec_dir / "values.csv")
    judge(rows, values, read_table(spec_dir / "table.md"))
    mc_values = read_values(mc_dir / "values.csv")
    samples = read_samples(mc_dir / "dc", mc_values)

    levels = run_levels(spec_dir, values, rows)
    with tempfile.TemporaryDirectory(prefix="datasheet_") as scratch:
        curves, (settle_corner, wave), loop, (bias, load) = rerun(spec_dir, values, rows, work or scratch, jobs)
    if levels.get("loop") != [float(text) for text in loop]:
        raise DatasheetError(f"the loop deck's levels differ between {TYPICAL_CORNER} and the rerun")

    out.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spec_dir / "values.csv", out / "values.csv")
    shutil.copyfile(spec_dir / "table.md", out / "table.md")
    shutil.copyfile(mc_dir / "values.csv", out / "mc_values.csv")
    (out / "runs.toml").write_text("\n".join([
        f"# generated by {COLLECT}",
        "# values.csv and table.md are the signoff run's own files and mc_values.csv the mismatch run's, unchanged",
        "[signoff]",
        f"run = {json.dumps(f'signoff run of {run}')}",
        f"verdict = {json.dumps(verdict)}",
        "[mismatch]",
        f"run = {json.dumps(f'mismatch run of {mc_run}')}",
        "[levels]",
        *(f"{bench} = [{', '.join(f'{level:g}' for level in bench_levels)}]"
          for bench, bench_levels in levels.items()),
        "[conditions]",
        f"bias_ua = {bias:g}",
        f"load_pf = {load:g}",
        "",
    ]))

    count = {len(texts) for texts in samples.values()}
    lines = [f"{note(f'mismatch run of {mc_run}')}, {OFFSET_FIGURE} of each of "
             f"{'/'.join(str(number) for number in sorted(count))} samples at {OFFSET_LEVEL}",
             "corner,sample,vos_mv"]
    for corner, texts in samples.items():
        lines += [f"{corner},{number},{text}" for number, text in enumerate(texts, start=1)]
    (out / "offset_samples.csv").write_text("\n".join(lines) + "\n")

    lines = [f"{note(f'signoff run of {run}')}, loop bench rerun with wrdata",
             "corner,level_v,frequency_hz,gain_db,phase_deg"]
    for corner, level, data in curves:
        lines += [f"{corner},{level:g},{frequency:.7g},{gain:.6g},{phase:.6g}" for frequency, gain, phase in data]
    (out / "loop_gain.csv").write_text("\n".join(lines) + "\n")

    lines = [f"{note(f'signoff run of {run}')}, step bench rerun with wrdata, its miss_high and miss_low "
             "the distances from the final values that the bench measures",
             ",".join(STEP_HEADER)]
    lines += [f"{settle_corner},{time:.6g},{vin:.7g},{vout:.7g},{high:.7g},{low:.7g}"
              for time, vin, vout, high, low in wave]
    (out / "step.csv").write_text("\n".join(lines) + "\n")
    return out


# build

STEP_HEADER = ["corner", "time_ns", "in_v", "out_v", "miss_high_v", "miss_low_v"]


@dataclass
class Data:
    run: str
    mc_run: str
    verdict: str
    levels: dict
    bias_ua: float
    load_pf: float
    values: list
    table: dict
    mc_values: list
    samples: dict
    curves: list
    step_corner: str
    wave: np.ndarray


def read_generated(path, run):
    """The rows of a CSV that collect wrote, after its note, which must name the run."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    text = path.read_text().splitlines()
    if not text or not text[0].startswith(f"{note(run)},"):
        raise DatasheetError(f"{path}: the first line does not say that {COLLECT} wrote it from the {run}")
    rows = list(csv.reader(text[1:]))
    if not rows:
        raise DatasheetError(f"{path}: no header")
    return rows[0], rows[1:]


def read_columns(path, run, header, kinds):
    found, lines = read_generated(path, run)
    if found != header:
        raise DatasheetError(f"{path}: the header is not {','.join(header)}")
    if not lines:
        raise DatasheetError(f"{path}: no data")
    parsed = []
    for number, cells in enumerate(lines, start=3):
        if len(cells) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(cells)} fields, not {len(header)}")
        parsed.append([cell if kind is str else number_of(cell, f"{path}:{number}")
                       for cell, kind in zip(cells, kinds)])
    return parsed


def read_data(folder):
    folder = Path(folder)
    runs = read_toml(folder / "runs.toml")
    try:
        run, mc_run, verdict = runs["signoff"]["run"], runs["mismatch"]["run"], runs["signoff"]["verdict"]
        levels = {bench: [float(level) for level in texts] for bench, texts in runs["levels"].items()}
        bias, load = float(runs["conditions"]["bias_ua"]), float(runs["conditions"]["load_pf"])
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise DatasheetError(f"{folder / 'runs.toml'}: no {error}") from None
    if "loop" not in levels:
        raise DatasheetError(f"{folder / 'runs.toml'}: no 'loop' levels")
    if not all(isinstance(text, str) and text.strip() for text in (run, mc_run, verdict)):
        raise DatasheetError(f"{folder / 'runs.toml'}: a run has no name or no verdict")

    samples = {}
    for corner, sample, text in read_columns(folder / "offset_samples.csv", mc_run,
                                             ["corner", "sample", "vos_mv"], [str, float, float]):
        samples.setdefault(corner, []).append((sample, text))
    for corner, items in samples.items():
        if [sample for sample, _ in items] != list(range(1, len(items) + 1)):
            raise DatasheetError(f"offset_samples.csv: the samples at {corner} are not numbered 1 to {len(items)}")
    samples = {corner: [value for _, value in items] for corner, items in samples.items()}

    curves = {}
    for corner, level, frequency, gain, phase in read_columns(
            folder / "loop_gain.csv", run, ["corner", "level_v", "frequency_hz", "gain_db", "phase_deg"],
            [str, float, float, float, float]):
        curves.setdefault((corner, level), []).append((frequency, gain, phase))
    wave = read_columns(folder / "step.csv", run, STEP_HEADER, [str] + [float] * (len(STEP_HEADER) - 1))
    corners = sorted({line[0] for line in wave})
    if len(corners) != 1:
        raise DatasheetError(f"step.csv: the wave is at {len(corners)} corners, not one")

    return Data(run, mc_run, verdict, levels, bias, load, read_values(folder / "values.csv"),
                read_table(folder / "table.md"), read_values(folder / "mc_values.csv"), samples,
                [(corner, level, np.array(points)) for (corner, level), points in curves.items()],
                corners[0], np.array([line[1:] for line in wave]))


def check_plots(data, rows):
    """The plotted corners and levels must be the worst ones that values.csv names."""
    margin_row, settle_row = row_named(rows, PHASE_MARGIN), row_named(rows, SETTLING)
    corner, index, _ = worst_place(data.values, margin_row)
    level = level_of(data.values, margin_row, corner, index, data.levels["loop"])
    wanted = {(TYPICAL_CORNER, TYPICAL_LEVEL), (corner, level)}
    held = {(curve[0], curve[1]) for curve in data.curves}
    if held != wanted:
        have = ", ".join(f"{name} at {volts:g} V" for name, volts in sorted(held))
        raise DatasheetError(f"loop_gain.csv holds {have}, not {TYPICAL_CORNER} at {TYPICAL_LEVEL:g} V "
                             f"and the worst phase margin's {corner} at {level:g} V")
    for name, volts, points in data.curves:
        if len(points) < 2 or np.any(np.diff(points[:, 0]) <= 0):
            raise DatasheetError(f"loop_gain.csv: the frequencies at {name} and {volts:g} V do not rise")
    settle_corner, _, _ = worst_place(data.values, settle_row)
    if data.step_corner != settle_corner:
        raise DatasheetError(f"step.csv is at {data.step_corner}, not at the worst settling's {settle_corner}")
    if len(data.wave) < 2 or np.any(np.diff(data.wave[:, 0]) <= 0):
        raise DatasheetError("step.csv: the times do not rise")
    return corner, level


def settling_edges(wave, band_mv=SETTLING_BAND_MV):
    """(edge, time from the edge, distance from the final value in mV, settling) of each edge of the wave."""
    times, inputs = wave[:, 0], wave[:, 1]
    moving = np.flatnonzero(np.diff(inputs) != 0)
    starts = [int(index) for index in moving if index - 1 not in moving]
    if not starts:
        raise DatasheetError("step.csv: the input never steps")
    edges = []
    for number, start in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else len(times) - 1
        rising = inputs[end] > inputs[start]
        name = "rising" if rising else "falling"
        # miss_high is the distance from the level at the end of the high plateau, miss_low from the low one
        errors = wave[start:end + 1, 3 if rising else 4] * 1e3
        span_ns = times[start:end + 1] - times[start]
        outside = np.flatnonzero(errors > band_mv)
        if not len(outside):
            raise DatasheetError(f"step.csv: the {name} edge at {times[start]:g} ns never leaves the "
                                 f"{band_mv:g} mV band")
        last = int(outside[-1])
        if last == len(errors) - 1:
            raise DatasheetError(f"step.csv: the {name} edge at {times[start]:g} ns is outside the "
                                 f"{band_mv:g} mV band at the end of its plateau")
        fraction = (errors[last] - band_mv) / (errors[last] - errors[last + 1])
        settle = span_ns[last] + fraction * (span_ns[last + 1] - span_ns[last])
        edges.append((name, span_ns, errors, settle))
    return edges


def check_settling(data, rows):
    """The edges of the plotted wave, the slowest of which must settle as the row's figure at that corner does."""
    row = row_named(rows, SETTLING)
    entries = [entry for entry in data.values if entry.row == row.name and entry.where == data.step_corner]
    if len(entries) != 1:
        raise DatasheetError(f"values.csv has {len(entries)} values of row {row.name} at {data.step_corner}, not one")
    edges = settling_edges(data.wave)
    slowest = max(settle for _, _, _, settle in edges)
    # the wave is on a 1 ns grid, so its last exit from the band can be read up to a grid step off
    if abs(slowest - entries[0].value) > STEP_GRID_NS:
        raise DatasheetError(f"step.csv: the wave leaves the {SETTLING_BAND_MV:g} mV band last at {slowest:.2f} ns, "
                             f"against {row.name} of {entries[0].text} ns at {data.step_corner}")
    return edges, entries[0].value


def sigma_table(rows, values, mc_values, samples):
    """(row, corner, samples and sigma of the signoff run, samples and sigma of the mismatch run)."""
    lines = []
    for row in rows:
        if not row.samples:
            continue
        ours, wide = sigma_entries(values, row.name), sigma_entries(mc_values, row.name)
        for corner, (count, sigma) in wide.items():
            if corner not in ours:
                raise DatasheetError(f"values.csv has no {row.name} at {corner}, where the mismatch run has one")
            lines.append((row, corner, ours[corner][0], ours[corner][1], count, sigma))
    if not lines:
        raise DatasheetError("mc_values.csv has no sigma of a row with samples")
    for place, name in ((2, "values.csv"), (4, "mc_values.csv")):
        counts = sorted({line[place] for line in lines})
        if len(counts) != 1:
            raise DatasheetError(f"{name}: the sigmas are over {' and '.join(map(str, counts))} samples, not one count")
    unknown = sorted({value.row for value in mc_values} - {row.name for row in rows})
    if unknown:
        raise DatasheetError(f"mc_values.csv: row {unknown[0]} is not in the specification")

    sigmas = sigma_entries(mc_values, SIGMA)
    if sorted(samples) != sorted(sigmas):
        raise DatasheetError(f"offset_samples.csv is at {', '.join(sorted(samples))}, "
                             f"the mismatch run's {SIGMA} at {', '.join(sorted(sigmas))}")
    for corner, (count, sigma) in sigmas.items():
        if len(samples[corner]) != count:
            raise DatasheetError(f"offset_samples.csv has {len(samples[corner])} samples at {corner}, not {count}")
        if not math.isclose(statistics.stdev(samples[corner]), sigma, rel_tol=1e-9):
            raise DatasheetError(f"offset_samples.csv: the samples at {corner} do not give the mismatch run's sigma")
    return lines


def read_report_head(path):
    """A generated report's title and the run that it names."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    text = path.read_text()
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# "):
        raise DatasheetError(f"{path}: no title line")
    found = re.search(r"^Generated by .*? from (.+?)\. ", text, re.MULTILINE)
    if not found:
        raise DatasheetError(f"{path}: no 'Generated by ... from RUN.' line")
    return lines[0][2:].strip(), found[1], lines


def binned_quotes(path, rows):
    """The worst of each quoted row over the report's corners, under each model set."""
    title, run, lines = read_report_head(path)
    header = "| corner | row | limit | continuous | binned |"
    if header not in lines:
        raise DatasheetError(f"{path}: no table {header}")
    start = lines.index(header) + 2
    found = {}
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        cells = cells_of(line)
        if len(cells) != 5:
            raise DatasheetError(f"{path}: garbled line {line!r}")
        corner, name = cells[0], cells[1]
        for models, cell in (("continuous", cells[3]), ("binned", cells[4])):
            found.setdefault((name, models), []).append((corner, cell))

    quotes = []
    for models in ("continuous", "binned"):
        figures = []
        for name in QUOTED:
            row = row_named(rows, name)
            items = found.get((name, models))
            if not items:
                raise DatasheetError(f"{path}: no {name} under the {models} models")
            failed = [corner for corner, cell in items if cell == "failed"]
            if failed:
                figures.append(f"run failed at {failed[0]}")
                continue
            parsed = [(corner, number_of(cell.removesuffix(" (miss)"), f"{path}: {name} at {corner}"), cell)
                      for corner, cell in items]
            figure = worst([value for _, value, _ in parsed], row.low, row.high)
            corner, value, cell = next(item for item in parsed if item[1] == figure)
            missed = "" if meets(value, row.low, row.high) else " (missed)"
            figures.append(f"{cell.removesuffix(' (miss)')} {row.unit} at {corner}{missed}")
        quotes.append((f"*{title}*, {models} models", run, figures))
    return quotes


def crossing_quotes(path, rows):
    title, run, _ = read_report_head(path)
    table = read_table(path)
    figures = []
    for name in QUOTED:
        row = row_named(rows, name)
        entry = table.get(row.about)
        if entry is None:
            raise DatasheetError(f"{path}: no line for row {name} ({row.about!r})")
        number_of(entry["Worst"], f"{path}: {name}")
        if not entry["Where"]:
            raise DatasheetError(f"{path}: row {name} has no corner")
        missed = "" if entry["Status"].startswith("met") else f" ({entry['Status']})"
        figures.append(f"{entry['Worst']} {entry['Unit']} at {entry['Where']}{missed}")
    return [(f"*{title}*", run, figures)]


# rst

def list_table(title, header, lines, widths=None):
    text = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    text.append("")
    for cells in [header] + lines:
        for number, cell in enumerate(cells):
            text.append(f"   {'*' if number == 0 else ' '} - {cell}")
    return text + [""]


def decimals_of(text):
    if "e" in text.lower():
        return None
    return len(text.partition(".")[2])


def margin_text(line):
    if line.margin is None:
        return "none"
    places = decimals_of(shown(line.worst.value))
    # a margin finer than the shown figure keeps its sign
    if places is None or (line.margin != 0 and round(line.margin, places) == 0):
        return f"{line.margin:.2g}"
    return f"{line.margin:.{places}f}"


def spec_lines(lines, values, levels):
    grouped = by_row(values)
    table = []
    for line in lines:
        row, entries = line.row, grouped[line.row.name]
        if line.typical is None:
            raise DatasheetError(f"row {row.name} has no typical figure")
        if line.worst is None:
            figure = f"{shown(line.least.value)} to {shown(line.greatest.value)}"
            where = (f"{place_text(line.least, entries, levels, row)} to "
                     f"{place_text(line.greatest, entries, levels, row)}")
        else:
            figure, where = shown(line.worst.value), place_text(line.worst, entries, levels, row)
        table.append([f"``{row.name}``", row.about, limit_text(row), shown(line.typical.value), figure,
                      row.unit or "none", where, margin_text(line), line.status])
    return table


def netlist_words(netlists):
    words = {"layout": "on the extracted layout", "schematic": "on the schematic"}
    return " and ".join(words.get(name, f"on the {name} netlist") for name in netlists)


def heading(text, mark):
    return [text, mark * len(text), ""]


def relative(target, base):
    return Path(os.path.relpath(target, base)).as_posix()


def rst(data, lines, conditions, sigmas, worst_margin, settling, quotes, area, out, plots, picture, source):
    base = Path(out).parent
    corners = list(dict.fromkeys(value.where for value in data.values if value.row == PHASE_MARGIN))
    netlists = sorted({value.netlist for value in data.values})
    binding = [line for line in lines if not line.row.stretch]
    missed = [line for line in lines if line.status.startswith("missed")]
    header = ["Row", "About", "Limit", "Typical", "Worst", "Unit", "Corner", "Margin", "Status"]
    widths = [14, 24, 12, 9, 9, 6, 16, 8, 10]
    margin_corner, margin_level = worst_margin
    samples_run, samples_wide = sigmas[0][2], sigmas[0][4]

    text = [f".. generated by {BUILD} from {source}, do not edit", ""]
    text += heading("Op-amp (opamp)", "=")
    text += DESCRIPTION.splitlines() + [""]

    text += heading("Operating conditions", "-")
    text += ["The sign-off runs the op-amp over the ranges below, and the typical column of the specification is "
             "taken at the typical conditions.", ""]
    text += list_table("Operating conditions", ["Condition", "Typical", "Range"], conditions, [20, 14, 30])

    text += heading("Ports", "-")
    text += list_table("Ports of opamp", ["Port", "Direction", "Description"],
                       [list(port) for port in PORTS], [10, 10, 40])

    text += heading("Specification", "-")
    text += [f"Every figure below is read from the {data.run} (verdict {data.verdict}), "
             f"{netlist_words(netlists)}. "
             f"The loop bench ran at {len(corners)} corners ({', '.join(corners)}). "
             f"Of the {len(lines)} rows, {len(binding)} are binding and {len(lines) - len(binding)} are stretch rows, "
             f"which gate nothing. The typical figure is the one at {TYPICAL_CORNER}, and at {TYPICAL_LEVEL:g} V "
             f"where the bench runs at several input levels, in which case the corner column gives the level of "
             f"the worst figure too. The margin is the worst figure's distance inside its limit, negative for a "
             f"row that is missed. A row with no limit shows its range over the corners, least first.", ""]
    own = [line for line in lines if not line.row.own]
    extra = [line for line in lines if line.row.own]
    text += list_table(f"Specification rows, {data.run}", header, spec_lines(own, data.values, data.levels), widths)
    text += ["PSRR and CMRR are taken with INP at 0.9 V only. At 0.7 V the tail leaves saturation, and both are "
             "lower, the common-mode rejection much lower.", ""]
    if extra:
        text += ["The project adds rows of its own to the specification.", ""]
        text += list_table(f"Project rows, {data.run}", header, spec_lines(extra, data.values, data.levels), widths)
    if missed:
        text += ["Rows missed in this run: " + ", ".join(
            f"``{line.row.name}``" + (" (stretch)" if line.row.stretch else "") for line in missed) + ".", ""]
    else:
        text += ["Every row with a limit is met in this run.", ""]

    text += heading("Measurement", "-")
    text += ["Each figure comes from a testbench in ``benches/opamp/`` run on the extracted op-amp, with OUT loaded by "
             f"the extracted CDAC topped up to {data.load_pf:g} pF except in the swing bench.", ""]
    text += list_table("How each figure is taken", ["Figure", "Testbench and criterion"],
                       [list(condition) for condition in CONDITIONS], [20, 60])

    text += heading("Offset over more samples", "-")
    text += [f"The sign-off judges the offset sigma over {samples_run} fixed-seed mismatch samples at each corner, "
             f"which gives the sigma to within about {spread(samples_run):.0f}% at 95% confidence. "
             f"The {data.mc_run} draws {samples_wide} samples at "
             f"{', '.join(dict.fromkeys(item[1] for item in sigmas))}, which give it to within about "
             f"{spread(samples_wide):.0f}%.", ""]
    text += list_table(f"Offset sigma, {data.run} and {data.mc_run}",
                       ["Row", "Corner", f"{samples_run} samples (mV)", f"{samples_wide} samples (mV)", "Limit"],
                       [[f"``{row.name}``", corner, f"{ours:.3f}", f"{wide:.3f}", f"{limit_text(row)} {row.unit}"]
                        for row, corner, _, ours, _, wide in sigmas], [18, 10, 12, 12, 14])
    text += figure(relative(Path(plots) / "offset.png", base),
                   f"Offset at {OFFSET_LEVEL} ({OFFSET_FIGURE}) of each of the {samples_wide} samples per corner, "
                   f"{data.mc_run}.")

    text += heading("Loop gain", "-")
    text += figure(relative(Path(plots) / "loop_gain.png", base),
                   f"Loop gain of the follower at {TYPICAL_CORNER} and {TYPICAL_LEVEL:g} V, and at "
                   f"{margin_corner} and {margin_level:g} V, where the phase margin is least, {data.run}. "
                   f"The curves come from the loop bench's own deck run again at those corners.")

    text += heading("Step response", "-")
    text += figure(relative(Path(plots) / "step.png", base),
                   f"Follower step from 0.7 V to 1.1 V and back at {data.step_corner}, where settling is "
                   f"slowest, {data.run}. The wave comes from the step bench's own deck run again at that corner.")
    edges, slowest = settling
    exits = " and ".join(f"{settle:.1f} ns after the {name} edge" for name, _, _, settle in edges)
    text += figure(relative(Path(plots) / "settling.png", base),
                   f"Settling error at {data.step_corner}, the distance of OUT from each edge's final value "
                   f"against the {SETTLING_BAND_MV:g} mV band, {data.run}. On the plotted wave OUT last leaves the "
                   f"band {exits}, against the settling row's {shown(slowest)} ns.")

    text += heading("Binned library and crossings", "-")
    text += ["Two generated reports in the tree run the benches beyond the sign-off. One runs loop, step and "
             "startup under the kit's binned ngspice library as well as the continuous models, and the other "
             "runs loop, step and dc at the passive crossings that the sign-off's corners leave out. Each figure "
             "below is the worst over that report's corners and input levels, and each report names its own run.", ""]
    text += list_table("Worst figures of the binned-library and crossing reports",
                       ["Report", "Run", "Phase margin", "GBW", "Settling"],
                       [[name, run, *figures] for name, run, figures in quotes], [26, 18, 18, 18, 18])

    text += heading("Layout", "-")
    text += [f"The layout of the op-amp occupies {shown(area.worst.value)} {area.row.unit} ({area.worst.where}) "
             f"against the stretch row ``{area.row.name}`` ({limit_text(area.row)} {area.row.unit}), "
             f"{data.run}.", ""]
    text += [f".. image:: {relative(picture, base)}", "   :alt: layout of opamp", "   :width: 100%", ""]
    return "\n".join(text).rstrip() + "\n"


def spread(samples):
    """Half the 95% confidence interval of a sample sigma, in percent, by the normal approximation."""
    return 100 * 1.96 / math.sqrt(2 * (samples - 1))


def figure(path, caption):
    return [f".. figure:: {path}", "   :alt: " + caption.split(",")[0], "", f"   {caption}", ""]


# readme

README_START = f"<!-- generated by {BUILD} from "
README_END = "<!-- end of the generated figures -->"
README_SECTION = "## Op-amp"


def readme_block(data, lines, sigmas, source):
    """The binding rows' figures in Markdown, with the runs that they come from and the misses."""
    cells = dict(zip((line.row.name for line in lines), spec_lines(lines, data.values, data.levels)))
    text = [f"{README_START}{source}, do not edit -->", "",
            "| row | limit | typical | worst | at |", "|---|---|---|---|---|"]
    for line in lines:
        if line.row.stretch:
            continue
        _, _, limit, typical, worst, _, where, _, _ = cells[line.row.name]
        unit = f" {line.row.unit}" if line.row.unit else ""
        limit = f"{limit}{unit}" if line.row.limited else limit
        text.append(f"| `{line.row.name}` | {limit} | {typical}{unit} | {worst}{unit} | {where} |")
    text += ["", f"The figures come from the {data.run} (verdict {data.verdict}) on the extracted layout, as do "
             f"those of the datasheet, \"Op-amp (opamp)\", under \"Specification\", which gives every row. The "
             f"typical figure is at {TYPICAL_CORNER}, and at {TYPICAL_LEVEL:g} V where a bench runs at several "
             f"input levels."]
    missed = [line for line in lines if line.status.startswith("missed")]
    if missed:
        text[-1] += " Missed in this run: " + ", ".join(
            f"`{line.row.name}`{' (stretch)' if line.row.stretch else ''} at {cells[line.row.name][4]} "
            f"{line.row.unit} ({cells[line.row.name][6]})" for line in missed) + "."
    else:
        text[-1] += " Every row with a limit is met in this run."
    row, corner, _, _, count, sigma = max(sigmas, key=lambda item: item[5])
    text[-1] += (f" The {data.mc_run} gives an offset sigma of {sigma:.3f} mV at worst over {count} samples "
                 f"(`{row.name}`, {corner}).")
    return text + ["", README_END]


def with_readme_block(text, block, where="README"):
    """The README with the lines between its markers in the op-amp section replaced by the block."""
    lines = text.splitlines()
    headings = [number for number, line in enumerate(lines) if line.startswith("#")]
    section = [number for number in headings if lines[number] == README_SECTION]
    if len(section) != 1:
        raise DatasheetError(f"{where}: {len(section)} '{README_SECTION}' headings, not one")
    end = next((number for number in headings if number > section[0]), len(lines))
    starts = [number for number, line in enumerate(lines) if line.startswith(README_START)]
    ends = [number for number, line in enumerate(lines) if line == README_END]
    if len(starts) != 1 or len(ends) != 1 or not section[0] < starts[0] < ends[0] < end:
        raise DatasheetError(f"{where}: no one pair of generated-figure markers in the '{README_SECTION}' "
                             f"section, in order")
    return "\n".join(lines[:starts[0]] + block + lines[ends[0] + 1:]) + "\n"


# plots

def plot_note(data_folder, run):
    return f"generated by {BUILD} from {data_folder}, {run}"


def save(figure_object, path, description):
    figure_object.savefig(path, dpi=100, metadata={"Software": None, "Description": description})


def plots(data, worst_margin, settling, folder, source):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    margin_corner, margin_level = worst_margin

    figure_object = Figure(figsize=(6, 4))
    FigureCanvasAgg(figure_object)
    gain_axes, phase_axes = figure_object.subplots(2, 1, sharex=True)
    for corner, level, points in data.curves:
        label = f"{corner}, {level:g} V"
        if (corner, level) == (margin_corner, margin_level):
            label += " (least phase margin)"
        gain_axes.semilogx(points[:, 0], points[:, 1], label=label)
        phase_axes.semilogx(points[:, 0], points[:, 2], label=label)
    gain_axes.axhline(0, color="grey", linewidth=0.5)
    phase_axes.axhline(-180, color="grey", linewidth=0.5)
    gain_axes.set_ylabel("gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_title(f"Loop gain\n{data.run}", fontsize=9)
    gain_axes.legend(fontsize=7)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="major", linewidth=0.3)
        axes.tick_params(labelsize=7)
    figure_object.tight_layout()
    save(figure_object, folder / "loop_gain.png", plot_note(source, data.run))

    figure_object = Figure(figsize=(6, 4))
    FigureCanvasAgg(figure_object)
    axes = figure_object.subplots()
    axes.plot(data.wave[:, 0], data.wave[:, 1], label="INP")
    axes.plot(data.wave[:, 0], data.wave[:, 2], label="OUT")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"Step at {data.step_corner} (slowest settling)\n{data.run}", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    axes.tick_params(labelsize=7)
    figure_object.tight_layout()
    save(figure_object, folder / "step.png", plot_note(source, data.run))

    edges, slowest = settling
    figure_object = Figure(figsize=(6, 4))
    FigureCanvasAgg(figure_object)
    axes = figure_object.subplots()
    for name, times, errors, settle in edges:
        visible = np.where(errors >= ERROR_FLOOR_MV, errors, np.nan)
        axes.semilogy(times, visible, label=f"{name} edge, {settle:.1f} ns")
    axes.axhline(SETTLING_BAND_MV, color="grey", linestyle="--", linewidth=0.8,
                 label=f"{SETTLING_BAND_MV:g} mV band")
    axes.axvline(slowest, color="grey", linestyle=":", linewidth=0.8, label=f"settling row, {shown(slowest)} ns")
    axes.set_ylim(bottom=ERROR_FLOOR_MV)
    axes.set_xlim(0, min(times[-1] for _, times, _, _ in edges))
    axes.set_xlabel("time from the edge (ns)")
    axes.set_ylabel("|OUT - final value| (mV)")
    axes.set_title(f"Settling error at {data.step_corner} (slowest settling)\n{data.run}", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, which="major", linewidth=0.3)
    axes.tick_params(labelsize=7)
    figure_object.tight_layout()
    save(figure_object, folder / "settling.png", plot_note(source, data.run))

    figure_object = Figure(figsize=(6, 4))
    FigureCanvasAgg(figure_object)
    axes = figure_object.subplots()
    every = np.concatenate([np.array(values) for values in data.samples.values()])
    edges = np.histogram_bin_edges(every, bins=24)
    for corner, values in sorted(data.samples.items()):
        axes.hist(values, bins=edges, histtype="step", linewidth=1.2,
                  label=f"{corner}, sigma {statistics.stdev(values):.3f} mV")
    axes.set_xlabel(f"{OFFSET_FIGURE} at {OFFSET_LEVEL} (mV)")
    axes.set_ylabel("samples")
    count = sorted({len(values) for values in data.samples.values()})
    axes.set_title(f"Offset, {'/'.join(str(number) for number in count)} samples per corner\n{data.mc_run}",
                   fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    axes.tick_params(labelsize=7)
    figure_object.tight_layout()
    save(figure_object, folder / "offset.png", plot_note(source, data.mc_run))


def figures(data_folder, config="signoff/opamp.toml", root=None):
    """The rows, the data and each row's line, with its typical figure, and the sigmas of both runs."""
    rows = load_rows(config, root)
    data = read_data(data_folder)
    lines = with_typicals(judge(rows, data.values, data.table), data.values, data.levels)
    sigmas = sigma_table(rows, data.values, data.mc_values, data.samples)
    return rows, data, lines, sigmas


def readme_figures(data_folder, config="signoff/opamp.toml", root=None):
    _, data, lines, sigmas = figures(data_folder, config, root)
    return readme_block(data, lines, sigmas, data_folder)


@dataclass
class Datasheet:
    text: str
    data: Data
    worst_margin: tuple
    settling: tuple
    readme: list


def compose(data_folder, out, plot_folder, config="signoff/opamp.toml", root=None, binned="doc/binned.md",
            crossings="doc/crossings.md", picture="doc/opamp.png"):
    """The datasheet's text and the data of its plots, every figure read and held against the others."""
    rows, data, lines, sigmas = figures(data_folder, config, root)
    conditions = operating_conditions(data, rows, load_corners(config, root))
    worst_margin = check_plots(data, rows)
    settling = check_settling(data, rows)
    quotes = binned_quotes(binned, rows) + crossing_quotes(crossings, rows)
    area = next((line for line in lines if line.row.figure.endswith(".area_um2")), None)
    if area is None or area.worst is None:
        raise DatasheetError("the specification has no area row with a limit")
    picture = Path(picture)
    if not picture.is_file() or picture.read_bytes()[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{picture}: no PNG picture of the layout")

    text = rst(data, lines, conditions, sigmas, worst_margin, settling, quotes, area, out, plot_folder, picture,
               data_folder)
    return Datasheet(text, data, worst_margin, settling, readme_block(data, lines, sigmas, data_folder))


def build(data_folder, out, plot_folder, readme=None, **options):
    sheet = compose(data_folder, out, plot_folder, **options)
    updated = None
    if readme:
        if not Path(readme).is_file():
            raise DatasheetError(f"{readme}: no such file")
        updated = with_readme_block(Path(readme).read_text(), sheet.readme, readme)
    plots(sheet.data, sheet.worst_margin, sheet.settling, plot_folder, data_folder)
    Path(out).write_text(sheet.text)
    if updated is not None:
        Path(readme).write_text(updated)
    return sheet.text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibrant_tiles.datasheet",
                                     description="The op-amp's datasheet from a signoff run.")
    commands = parser.add_subparsers(dest="command", required=True)
    gather = commands.add_parser("collect", help="copy a run's figures and rerun its worst corners' waves")
    gather.add_argument("--spec", required=True, help="the spec folder of a whole signoff run")
    gather.add_argument("--run", required=True, help="the signoff run's name, such as its commit")
    gather.add_argument("--mc", required=True, help="the spec folder of the mismatch run (make mc)")
    gather.add_argument("--mc-run", required=True, help="the mismatch run's name")
    gather.add_argument("--out", required=True, help="folder of the collected data")
    gather.add_argument("--config", default="signoff/opamp.toml")
    gather.add_argument("--work", help="folder for the reruns, a temporary one if not given")
    gather.add_argument("--jobs", type=int, default=2)
    make = commands.add_parser("build", help="the datasheet and its plots from collected data")
    make.add_argument("data", help="folder of the collected data")
    make.add_argument("--out", required=True, help="the reStructuredText file to write")
    make.add_argument("--plots", required=True, help="folder of the plots")
    make.add_argument("--config", default="signoff/opamp.toml")
    make.add_argument("--binned", default="doc/binned.md")
    make.add_argument("--crossings", default="doc/crossings.md")
    make.add_argument("--picture", default="doc/opamp.png")
    make.add_argument("--readme", help="a README whose op-amp figures to write from the same data")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "collect":
            out = collect(arguments.spec, arguments.run, arguments.mc, arguments.mc_run, arguments.out,
                          arguments.config, work=arguments.work, jobs=arguments.jobs)
            print(f"datasheet: collected into {out}")
        else:
            build(arguments.data, arguments.out, arguments.plots, readme=arguments.readme, config=arguments.config,
                  binned=arguments.binned, crossings=arguments.crossings, picture=arguments.picture)
            print(f"datasheet: {arguments.out} and its plots in {arguments.plots}")
    except (DatasheetError, SimulationError, OSError) as error:
        print(f"datasheet: FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
