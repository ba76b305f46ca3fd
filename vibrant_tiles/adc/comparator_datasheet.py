import argparse
import json
import re
import shutil
import sys
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

from ..datasheet import (TYPICAL_CORNER, DatasheetError, by_row, corner_of, heading, judge, limit_text,
                         list_table, load_corners, load_rows, number_of, parts_of, read_table, read_toml,
                         read_values, shown, sigma_entries, spice_number, whole_run, worst_value)

COLLECT = "python -m vibrant_tiles.adc.comparator_datasheet collect"
BUILD = "python -m vibrant_tiles.adc.comparator_datasheet build"
CONFIG = "signoff/comparator.toml"
PENDING = "signoff/pending"

# the benches whose decks the operating conditions quote
DECIDE = "decide"
OFFSET = "offset"

CLOCK_LINE = re.compile(r"^\s*VCLK\s+clk\s+0\s+PULSE\(\s*0\s+\{vdd\}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\)\s*$",
                        re.IGNORECASE)
TOP_PLATE_LINE = re.compile(r"^\s*CTOP\s+inp\s+0\s+(\S+)\s*$", re.IGNORECASE)
INP_SOURCE_LINE = re.compile(r"^\s*RLEVEL\s+level\s+inp\s+(\S+)\s*$", re.IGNORECASE)
COMMON_MODE_LINE = re.compile(r"^\s*VCM\s+cm\s+0\s+(\S+)\s*$", re.IGNORECASE)
INN_SOURCE_LINE = re.compile(r"^\s*RCM\s+cm\s+inn\s+(\S+)\s*$", re.IGNORECASE)
WIRING_ITEM = re.compile(r"^(\S+) fF and (\d+) resistors of wiring\b")

PORTS = [
    ("VDD", "supply", "supply"),
    ("VSS", "supply", "ground and substrate"),
    ("INP", "input", "sampled input, the top plate of the CDAC"),
    ("INN", "input", "reference input, at VCM"),
    ("CLK", "input", "clock, high to evaluate and low to reset"),
    ("OUTP", "output", "high after a decision with INP above INN, held through reset"),
    ("OUTN", "output", "complement of OUTP, held through reset"),
]

DESCRIPTION = """\
The comparator is a StrongARM latch. An nfet input pair on a clocked nfet tail
discharges the integration nodes, and cross-coupled nfet and pfet pairs
regenerate the difference on the latch nodes. While CLK is low the precharge
devices pull the integration and latch nodes to VDD, and CLK high evaluates.
Inverters from the latch nodes set a NOR set-reset latch, which drives OUTP and
OUTN and holds the decision through the reset phase."""


@dataclass(frozen=True)
class Scope:
    corners: tuple
    reason: str


@dataclass
class Sheet:
    run: str
    verdict: str
    lines: list
    open_rows: list
    scopes: dict
    corners: dict
    conditions: dict
    extraction: dict


# specification

def config_name(config, root=None):
    data, path, _ = parts_of(config, root)[-1]
    return data.get("name", Path(path).stem)


def row_scopes(config, root=None):
    """The corners at which each row is judged, all of them where it names none, and the limits' reason."""
    every = list(load_corners(config, root))
    scopes = {}
    for data, path, _ in parts_of(config, root):
        for entry in data.get("spec", []):
            names = entry.get("corners", every)
            unknown = [name for name in names if name not in every]
            if unknown:
                raise DatasheetError(f"{path}: row {entry.get('name')} names the corner {unknown[0]!r}, "
                                     f"which is no [[corner]]")
            scopes[entry["name"]] = Scope(tuple(names), entry.get("reason", ""))
    return scopes


def pending_keys(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return [line.split()[0] for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]


def is_open(keys, names, row):
    """Whether a NAME:spec or NAME:spec:ITEM key of the pending list covers the row."""
    for key in keys:
        parts = key.split(":", 2)
        if len(parts) < 2 or parts[1] != "spec":
            continue
        if not any(fnmatchcase(name, parts[0]) for name in names):
            continue
        if len(parts) == 2 or fnmatchcase(row, parts[2]):
            return True
    return False


# figures

def typical(row, entries):
    """The row's figure at tt_27, the worst there, or the range there for a row with no limit."""
    found = [entry for entry in entries if corner_of(entry) == TYPICAL_CORNER]
    if not found:
        return None
    if row.limited:
        return shown(worst_value(found, row).value)
    least, greatest = min(entry.value for entry in found), max(entry.value for entry in found)
    return shown(least) if least == greatest else f"{shown(least)} to {shown(greatest)}"


def split_rows(rows, scopes, values, open_rows, exact=True):
    """The rows measured at every corner that they name, and the open ones, which must be those that are not.

    With exact unset, a row on the open list that has every value is taken as measured, as collect does with
    the pending list."""
    grouped = by_row(values)
    unknown = sorted(set(grouped) - {row.name for row in rows})
    if unknown:
        raise DatasheetError(f"values.csv: row {unknown[0]} is not in the specification")
    strange = sorted(set(open_rows) - {row.name for row in rows})
    if strange:
        raise DatasheetError(f"row {strange[0]} is open but not in the specification")

    measured, missing = [], []
    for row in rows:
        entries = grouped.get(row.name, [])
        wanted = scopes[row.name].corners
        held = {corner_of(entry) for entry in entries}
        extra = sorted(held - set(wanted))
        if extra:
            raise DatasheetError(f"values.csv: row {row.name} has a value at {extra[0]}, which it does not name")
        if row.samples and entries:
            sigmas = sigma_entries(entries, row.name)
            counts = sorted({count for count, _ in sigmas.values()} - {row.samples})
            if counts:
                raise DatasheetError(f"values.csv: row {row.name} has a sigma of {counts[0]} samples, "
                                     f"not {row.samples}")
        absent = [corner for corner in wanted if corner not in held]
        if not absent:
            if exact and row.name in open_rows:
                raise DatasheetError(f"row {row.name} is open but has a value at each of its corners")
            measured.append(row)
        elif row.name in open_rows:
            missing.append(row)
        else:
            raise DatasheetError(f"values.csv: row {row.name} has no value at {', '.join(absent)}, and no "
                                 f"open item covers it")
    return measured, missing


def open_line_agrees(row, entries, entry, source="table.md"):
    if entry is None:
        raise DatasheetError(f"{source}: no line for row {row.name} ({row.about!r})")
    if entry["Limit"] != limit_text(row) or entry["Unit"] != row.unit:
        raise DatasheetError(f"{source}: row {row.name} has limit {entry['Limit']!r} in {entry['Unit']!r}, "
                             f"not {limit_text(row)!r} in {row.unit!r}")
    if not entries and (entry["Worst"] or entry["Least"] or entry["Greatest"]
                        or not entry["Status"].startswith("not measured")):
        raise DatasheetError(f"{source}: row {row.name} has no value in values.csv but reads "
                             f"{entry['Worst']!r}, {entry['Status']!r}")


def judged(rows, scopes, values, table, open_rows):
    """Each row's Line, with its typical figure as text, the open rows' without figures."""
    measured, missing = split_rows(rows, scopes, values, open_rows)
    names = {row.name for row in measured}
    abouts = {row.about for row in rows}
    extra = sorted(set(table) - abouts)
    if extra:
        raise DatasheetError(f"table.md: the row {extra[0]!r} is not in the specification")

    grouped = by_row(values)
    found = {}
    if measured:
        kept = [value for value in values if value.row in names]
        ours = {about: entry for about, entry in table.items() if about in {row.about for row in measured}}
        for line in judge(measured, kept, ours):
            line.typical = typical(line.row, grouped[line.row.name])
            found[line.row.name] = line
    for row in missing:
        open_line_agrees(row, grouped.get(row.name, []), table.get(row.about))
        found[row.name] = None
    return [(row, found[row.name]) for row in rows]


# the decks' conditions

def deck_number(deck, pattern, group, where):
    matches = [match for match in map(pattern.match, deck.splitlines()) if match]
    if len(matches) != 1:
        raise DatasheetError(f"{where}: {len(matches)} lines like {pattern.pattern!r}, not one")
    return spice_number(matches[0][group], where)


def clock_of(deck, where):
    delay, rise, fall, width, period = (deck_number(deck, CLOCK_LINE, group, where) for group in range(1, 6))
    if min(rise, fall, width, period) <= 0 or width + rise + fall > period:
        raise DatasheetError(f"{where}: the clock's pulse does not fit its period")
    return {"period_ns": round(period * 1e9, 9), "evaluation_ns": round((width + (rise + fall) / 2) * 1e9, 9),
            "rise_ps": round(rise * 1e12, 9), "fall_ps": round(fall * 1e12, 9)}


def deck_conditions(deck, bench, where):
    found = clock_of(deck, where)
    found["common_mode_v"] = deck_number(deck, COMMON_MODE_LINE, 1, where)
    found["inn_ohm"] = deck_number(deck, INN_SOURCE_LINE, 1, where)
    if bench == DECIDE:
        found["top_plate_pf"] = round(deck_number(deck, TOP_PLATE_LINE, 1, where) * 1e12, 9)
    else:
        found["inp_ohm"] = deck_number(deck, INP_SOURCE_LINE, 1, where)
    return found


def bench_conditions(spec_dir, bench):
    """The conditions of the bench's decks, which must be the same at every corner and sample."""
    decks = sorted(Path(spec_dir, bench).glob("*/run.sp"))
    if not decks:
        raise DatasheetError(f"{Path(spec_dir, bench)}: no run.sp of the {bench} bench")
    found = {}
    for deck in decks:
        where = f"{bench}/{deck.parent.name}"
        found[where] = deck_conditions(deck.read_text(), bench, where)
    first, conditions = next(iter(found.items()))
    for where, other in found.items():
        if other != conditions:
            raise DatasheetError(f"{where}: the deck's conditions differ from {first}'s")
    return conditions


def extraction_of(report, cell):
    """The wiring capacitance and resistor count of the cell's extraction, from the run's pex check."""
    try:
        items = report["checks"]["pex"]["items"]
        texts = [item["text"] for item in items if item["name"] == cell]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"report.json: no pex item ({error})") from None
    matches = [WIRING_ITEM.match(text) for text in texts]
    if len(matches) != 1 or not matches[0]:
        raise DatasheetError(f"report.json: no one pex item of {cell} giving its wiring")
    return {"cell": cell, "wiring_ff": number_of(matches[0][1], "report.json: pex"),
            "resistors": int(matches[0][2])}


# collect

def collect(run_dir, run, out, config=CONFIG, pending=PENDING, root=None):
    run_dir, out = Path(run_dir), Path(out)
    spec_dir = run_dir / "spec"
    if run.lower().startswith("signoff run of"):
        raise DatasheetError(f"the run name {run!r} would read 'signoff run of {run}'; give its commit alone")
    rows = load_rows(config, root)
    scopes = row_scopes(config, root)
    verdict = whole_run(spec_dir)
    report = json.loads((run_dir / "report.json").read_text())
    name = config_name(config, root)
    if report.get("name") != name:
        raise DatasheetError(f"{run_dir / 'report.json'}: a run of {report.get('name')!r}, not of {name!r}")

    values = read_values(spec_dir / "values.csv")
    table = read_table(spec_dir / "table.md")
    keys = pending_keys(pending)
    names = {name, Path(config).stem}
    listed = [row.name for row in rows if is_open(keys, names, row.name)]
    _, missing = split_rows(rows, scopes, values, listed, exact=False)
    open_rows = [row.name for row in missing]
    judged(rows, scopes, values, table, open_rows)

    cells = sorted({entry.get("cell") for data, _, _ in parts_of(config, root) for entry in data.get("spec", [])})
    if len(cells) != 1 or not cells[0]:
        raise DatasheetError(f"{config}: the rows name the cells {cells}, not one")
    extraction = extraction_of(report, cells[0])
    benches = {bench: bench_conditions(spec_dir, bench) for bench in (DECIDE, OFFSET)}

    out.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spec_dir / "values.csv", out / "values.csv")
    shutil.copyfile(spec_dir / "table.md", out / "table.md")
    lines = [f"# generated by {COLLECT}",
             "# values.csv and table.md are the signoff run's own files, unchanged",
             "[signoff]",
             f"run = {json.dumps(f'signoff run of {run}')}",
             f"verdict = {json.dumps(verdict)}",
             f"open = [{', '.join(json.dumps(name) for name in open_rows)}]",
             "[extraction]",
             f"cell = {json.dumps(extraction['cell'])}",
             f"wiring_ff = {extraction['wiring_ff']:g}",
             f"resistors = {extraction['resistors']}"]
    for bench, conditions in benches.items():
        lines += [f"[{bench}]"] + [f"{key} = {value:g}" for key, value in conditions.items()]
    (out / "runs.toml").write_text("\n".join(lines) + "\n")
    return out


# build

CONDITION_KEYS = {
    DECIDE: ["period_ns", "evaluation_ns", "rise_ps", "fall_ps", "common_mode_v", "inn_ohm", "top_plate_pf"],
    OFFSET: ["period_ns", "evaluation_ns", "rise_ps", "fall_ps", "common_mode_v", "inn_ohm", "inp_ohm"],
}


def read_runs(path):
    runs = read_toml(path)
    try:
        run, verdict, open_rows = runs["signoff"]["run"], runs["signoff"]["verdict"], runs["signoff"]["open"]
        extraction = {key: runs["extraction"][key] for key in ("cell", "wiring_ff", "resistors")}
        conditions = {bench: {key: runs[bench][key] for key in keys} for bench, keys in CONDITION_KEYS.items()}
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no {error}") from None
    if not all(isinstance(text, str) and text.strip() for text in (run, verdict, extraction["cell"])):
        raise DatasheetError(f"{path}: the run has no name or no verdict")
    if not isinstance(open_rows, list) or not all(isinstance(name, str) for name in open_rows):
        raise DatasheetError(f"{path}: open is not a list of row names")
    numbers = [extraction["wiring_ff"], extraction["resistors"]]
    numbers += [value for bench in conditions.values() for value in bench.values()]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value >= 0 for value in numbers):
        raise DatasheetError(f"{path}: a condition or the extraction is not a number")
    return run, verdict, open_rows, extraction, conditions


def compose(data_folder, config=CONFIG, root=None):
    folder = Path(data_folder)
    run, verdict, open_rows, extraction, conditions = read_runs(folder / "runs.toml")
    rows = load_rows(config, root)
    scopes = row_scopes(config, root)
    values = read_values(folder / "values.csv")
    lines = judged(rows, scopes, values, read_table(folder / "table.md"), open_rows)
    sheet = Sheet(run, verdict, lines, open_rows, scopes, load_corners(config, root), conditions, extraction)
    return rst(sheet, values, data_folder)


def build(data_folder, out, config=CONFIG, root=None):
    text = compose(data_folder, config, root)
    Path(out).write_text(text)
    return text


# rst

def words(items):
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def corner_text(corners):
    """The corners' processes, temperatures and supplies in words."""
    processes = list(dict.fromkeys(process for process, _, _ in corners.values()))
    temps = sorted({temp for _, _, temp in corners.values()})
    supplies = sorted({vdd for _, vdd, _ in corners.values()})
    supply = f"{supplies[0]:g} V" if len(supplies) == 1 else f"{supplies[0]:g} to {supplies[-1]:g} V"
    if len(corners) != len(processes) * len(temps) * len(supplies):
        return f"{len(corners)} corners ({', '.join(corners)}), with VDD at {supply}"
    return (f"{len(corners)} process and temperature corners, the {words(processes)} processes at "
            f"{words(f'{temp:g}' for temp in temps)} °C, with VDD at {supply}")


def edges(conditions):
    rise, fall = conditions["rise_ps"], conditions["fall_ps"]
    return f"{rise:g} ps" if rise == fall else f"{rise:g} ps rise, {fall:g} ps fall"


def bench_table(conditions, rows):
    decide, offset = conditions[DECIDE], conditions[OFFSET]
    named = {bench: words(f"``{row.name}``" for row in rows if row.bench == bench) for bench in (DECIDE, OFFSET)}
    return [
        ["Clock period", f"{decide['period_ns']:g} ns ({1e3 / decide['period_ns']:.3g} MHz)",
         f"{offset['period_ns']:g} ns ({1e3 / offset['period_ns']:.3g} MHz)"],
        ["Evaluation (CLK high)", f"{decide['evaluation_ns']:g} ns", f"{offset['evaluation_ns']:g} ns"],
        ["Clock edges", edges(decide), edges(offset)],
        ["INP", f"sampled onto {decide['top_plate_pf']:g} pF, floating while CLK is high",
         f"each trial's level through {offset['inp_ohm']:g} ohm"],
        ["INN", f"{decide['common_mode_v']:g} V through {decide['inn_ohm']:g} ohm",
         f"{offset['common_mode_v']:g} V through {offset['inn_ohm']:g} ohm"],
        ["Rows", named[DECIDE], named[OFFSET]],
    ]


def spec_table(sheet):
    table = []
    for row, line in sheet.lines:
        stretch = " (stretch)" if row.stretch else ""
        if line is None:
            table.append([f"``{row.name}``", row.about, limit_text(row), "none", "none", "none",
                          row.unit or "none", f"open{stretch}", "none"])
            continue
        if line.worst is None:
            figure = f"{shown(line.least.value)} to {shown(line.greatest.value)}"
            where = f"{corner_of(line.least)} to {corner_of(line.greatest)}"
        else:
            figure, where = shown(line.worst.value), corner_of(line.worst)
        table.append([f"``{row.name}``", row.about, limit_text(row), figure, where, line.typical or "none",
                      row.unit or "none", line.status, sheet.run])
    return table


def rst(sheet, values, source):
    rows = [row for row, _ in sheet.lines]
    fewer = [row for row in rows if len(sheet.scopes[row.name].corners) < len(sheet.corners)]
    sampled = [row for row in rows if row.samples]
    missed = [row for row, line in sheet.lines if line is not None and line.status.startswith("missed")]
    netlists = sorted({value.netlist for value in values})
    extraction = sheet.extraction
    kind = "RC" if extraction["resistors"] else "capacitance"

    text = [f".. generated by {BUILD} from {source}, do not edit", ""]
    text += heading("Comparator (comparator)", "=")
    text += DESCRIPTION.splitlines() + [""]

    text += heading("Ports", "-")
    text += list_table("Ports of comparator", ["Port", "Direction", "Description"],
                       [list(port) for port in PORTS], [10, 10, 40])

    text += heading("Operating conditions", "-")
    place = (f"The benches run on the {kind} extraction of the layout" if netlists == ["layout"]
             else f"The {kind} extraction of the layout")
    text += [f"The sign-off runs the comparator at {corner_text(sheet.corners)}. {place}, whose wiring holds "
             f"{extraction['wiring_ff']:g} fF and {extraction['resistors']} resistors.", ""]
    if fewer:
        text += ["Some rows are judged at fewer corners, for the reasons that the limits give.", ""]
        text += list_table("Rows judged at fewer corners", ["Row", "Corners", "Reason"],
                           [[f"``{row.name}``", ", ".join(sheet.scopes[row.name].corners),
                             sheet.scopes[row.name].reason or "none given"] for row in fewer], [14, 30, 40])
    text += [f"The {DECIDE} bench decides a series of cases, each after a decision of the other sign, and the "
             f"{OFFSET} bench finds the offset by bisection, one trial in each clock cycle. Both inputs of the "
             f"{OFFSET} bench are driven through a resistor, to keep the kickback out of the offset.", ""]
    text += list_table("Conditions of the testbenches", ["Condition", DECIDE, OFFSET],
                       bench_table(sheet.conditions, rows), [18, 30, 30])

    text += heading("Specification", "-")
    note = (f"Every figure below is read from the {sheet.run} (verdict {sheet.verdict}), on the "
            f"{'extracted layout' if netlists == ['layout'] else ' and '.join(netlists) + ' netlists'}. "
            f"The worst figure is the one nearest its limit over the row's corners, and a row with no limit shows "
            f"its least and greatest figures with their corners. The typical figure is the one at "
            f"{TYPICAL_CORNER}. Where a bench gives several values at a corner, one for each of the "
            f"{DECIDE} bench's cases, the typical figure is the worst of them, or their range for a row with no "
            f"limit.")
    for row in sampled:
        note += (f" The ``{row.name}`` row holds one value at each corner, the sigma of {row.samples} fixed-seed "
                 f"mismatch samples there.")
    note += (" An open row has no figure in this run and stands on the project's list of open items. Stretch "
             "rows gate nothing.")
    text += [note, ""]
    text += list_table(f"Specification rows, {sheet.run}",
                       ["Row", "About", "Limit", "Worst", "Corner", "Typical", "Unit", "Status", "Run"],
                       spec_table(sheet), [12, 26, 10, 12, 12, 12, 6, 10, 14])
    closing = []
    if missed:
        closing.append("Missed in this run: " + ", ".join(
            f"``{row.name}``" + (" (stretch)" if row.stretch else "") for row in missed) + ".")
    if sheet.open_rows:
        closing.append("Open in this run: " + ", ".join(f"``{name}``" for name in sheet.open_rows) + ".")
    if not closing:
        closing.append("Every row with a limit is met in this run.")
    text += [" ".join(closing), ""]
    return "\n".join(text).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibrant_tiles.adc.comparator_datasheet",
                                     description="The comparator's datasheet section from a signoff run.")
    commands = parser.add_subparsers(dest="command", required=True)
    gather = commands.add_parser("collect", help="copy a whole signoff run's figures and conditions")
    gather.add_argument("run_dir", metavar="RUN", help="the folder of a whole signoff run")
    gather.add_argument("--run", required=True, help="the run's name, such as its commit")
    gather.add_argument("--out", required=True, help="folder of the collected data")
    gather.add_argument("--config", default=CONFIG)
    gather.add_argument("--pending", default=PENDING)
    make = commands.add_parser("build", help="the section from collected data")
    make.add_argument("data", help="folder of the collected data")
    make.add_argument("--out", required=True, help="the reStructuredText file to write")
    make.add_argument("--config", default=CONFIG)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "collect":
            out = collect(arguments.run_dir, arguments.run, arguments.out, arguments.config, arguments.pending)
            print(f"comparator datasheet: collected into {out}")
        else:
            build(arguments.data, arguments.out, arguments.config)
            print(f"comparator datasheet: {arguments.out}")
    except (DatasheetError, OSError, ValueError) as error:
        print(f"comparator datasheet: FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
