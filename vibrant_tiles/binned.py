import argparse
import math
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .ngspice import FIGURE, TIMEOUT, SimulationError, simulate
from .tech import kit

# the continuous set-up that signoff writes at the top of every deck
CONTINUOUS = re.compile(r"^\.include\s+\S*/libs\.tech/combined/(\S+)\s*$", re.IGNORECASE)
PROCESS = re.compile(r"^continuous/parameters_fet_(tt|ss|ff|sf|fs)\.spice$")
PASSIVES = re.compile(r"^rescap/res_(typical|high|low)__cap_(typical|high|low)\.spice$")
# parameters that only the continuous models read
CONTINUOUS_PARAMS = re.compile(r"^\.param\s+(corner_factor|process_mc_factor|mismatch_factor)\s*=", re.IGNORECASE)

# the step is drawn from 10 ns to 150 ns up and from 150 ns to 290 ns down;
# the peak past each final value tells ringing apart from a clean settle
STEP_MEASURES = """\
meas tran rise_peak max v(out) from=10n to=150n
meas tran fall_trough min v(out) from=150n to=290n
let overshoot_rise_pct = 100*(rise_peak - out_high)/(out_high - out_start)
let overshoot_fall_pct = 100*(out_low - fall_trough)/(out_high - out_low)
print overshoot_rise_pct overshoot_fall_pct
"""
# a step that overshoots by more than this, or does not settle, rings
RING_PCT = 10.0
# the start-up run ends at 3 us, 1 us after the later ramp; an output that has not stayed
# within 1 mV of its final value by this time oscillates or has not started
START_BOUND_NS = 2500.0

MODEL_SETS = ("continuous", "binned")


class BinnedError(SimulationError):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    models: str
    figures: dict = field(default_factory=dict)
    error: str = ""


def corner_of(deck, where=""):
    """Process and passive section that signoff's continuous header loads."""
    process = passives = None
    for line in deck.splitlines():
        found = CONTINUOUS.match(line.strip())
        if not found:
            continue
        name = found.group(1)
        if PROCESS.match(name):
            process = PROCESS.match(name).group(1)
        elif PASSIVES.match(name):
            passives = PASSIVES.match(name).groups()
    if process is None or passives is None:
        raise BinnedError(f"{where}: no continuous process and passive includes to replace")
    return process, passives


def binned_header(root, process, passives):
    """The binned library's files for one process and passive corner, as its own sections load them."""
    library = Path(root) / "libs.tech/ngspice"
    res, cap = passives
    files = [library / "corners" / f"{process}.spice",
             library / "r+c" / f"res_{res}__cap_{cap}.spice",
             library / "r+c" / f"res_{res}__cap_{cap}__lin.spice",
             library / "corners" / process / "specialized_cells.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BinnedError(f"the binned library lacks {', '.join(missing)}")
    return [f".include {path}" for path in files]


def rebind(deck, root, where=""):
    """The same deck with the binned library in place of the continuous models."""
    process, passives = corner_of(deck, where)
    lines = []
    placed = False
    for line in deck.splitlines():
        stripped = line.strip()
        if CONTINUOUS.match(stripped):
            if not placed:
                lines += binned_header(root, process, passives)
                placed = True
            continue
        if CONTINUOUS_PARAMS.match(stripped):
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def with_step_measures(deck, where=""):
    """The step deck with the overshoot of each edge printed before its .endc."""
    lines = deck.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise BinnedError(f"{where}: the step deck has {len(ends)} .endc lines, not one")
    return "\n".join(lines[:ends[0]] + STEP_MEASURES.splitlines() + lines[ends[0]:]) + "\n"


def read_figures(output, where=""):
    """Every 'name = number' line, each name's values in printed order."""
    figures = {}
    for line in output.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise BinnedError(f"{where}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise BinnedError(f"{where}: {name} = {text} is not finite")
        figures.setdefault(name.lower(), []).append(value)
    return figures


def run_deck(deck, cells, folder, timeout=TIMEOUT):
    """One ngspice run as signoff makes it: the deck and its cells in a folder, in the kit's compatibility mode."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(cells, folder / "cells.spice")
    return simulate(deck, folder, timeout, name="run.sp")


def runs_under(spec_dir):
    """(bench, corner, folder) of every signoff run folder, in sorted order."""
    spec_dir = Path(spec_dir)
    found = []
    for deck in sorted(spec_dir.glob("*/*/run.sp")):
        folder = deck.parent
        if not (folder / "cells.spice").is_file():
            raise BinnedError(f"{folder}: no cells.spice beside run.sp")
        found.append((folder.parent.name, folder.name, folder))
    if not found:
        raise BinnedError(f"{spec_dir}: no run folders (BENCH/CORNER/run.sp)")
    return found


def rerun(spec_dir, out, root=None, jobs=2, timeout=TIMEOUT):
    """Every signoff run again under both model sets, one run folder each."""
    root = Path(root or kit().root)
    tasks = []
    for bench, corner, folder in runs_under(spec_dir):
        deck = (folder / "run.sp").read_text()
        where = f"{bench}/{corner}"
        if bench == "step":
            deck = with_step_measures(deck, where)
        for models in MODEL_SETS:
            text = deck if models == "continuous" else rebind(deck, root, where)
            tasks.append((Run(bench, corner, models), text, folder / "cells.spice",
                          Path(out) / models / bench / corner))

    def one(task):
        run, text, cells, folder = task
        try:
            run.figures = read_figures(run_deck(text, cells, folder, timeout), str(folder))
            if run.models == "continuous":
                agrees(run.figures, cells.parent / "run.log", str(folder))
        except SimulationError as error:
            run.error = str(error)
        return run

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, tasks))


def agrees(figures, signoff_log, where="", tolerance=1e-5):
    """The rerun under the continuous models must print what signoff's own run printed."""
    if not Path(signoff_log).is_file():
        raise BinnedError(f"{where}: no signoff log {signoff_log} to compare with")
    theirs = read_figures(Path(signoff_log).read_text(), str(signoff_log))
    common = sorted(set(theirs) & set(figures))
    if not common:
        raise BinnedError(f"{where}: no figure in common with signoff's own run")
    for name in common:
        ours, printed = figures[name], theirs[name]
        if len(ours) != len(printed) or any(abs(a - b) > tolerance * max(abs(a), abs(b), 1e-30)
                                            for a, b in zip(ours, printed)):
            raise BinnedError(f"{where}: {name} reads {ours} here against {printed} in signoff's own run")


def spec_rows(limits_path, benches):
    """The binding rows whose figures these benches print, those of any included file first."""
    data = tomllib.loads(Path(limits_path).read_text())
    included = data.get("include", [])
    entries = []
    for name in [included] if isinstance(included, str) else included:
        entries += tomllib.loads(Path(name).read_text()).get("spec", [])
    entries += data.get("spec", [])
    rows = []
    for row in entries:
        bench, _, name = row.get("figure", "").partition(".")
        if bench in benches and "samples" not in row and not row.get("stretch"):
            rows.append((row["name"], bench, name.lower(), row.get("min"), row.get("max"), row.get("unit", "")))
    if not rows:
        raise BinnedError(f"{limits_path}: no row of the specification reads {', '.join(sorted(benches))}")
    return rows


def worst(values, low, high):
    """The value nearest to failing its limit: the least against a minimum, the greatest against a maximum."""
    if not values:
        raise BinnedError("no values to judge")
    if low is not None and high is None:
        return min(values)
    if high is not None and low is None:
        return max(values)
    return max(values, key=lambda value: max(low - value, value - high))


def meets(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def judge(runs, rows):
    """Lines of the report's table, and the misses, from the runs of both model sets."""
    by_key = {(run.bench, run.corner, run.models): run for run in runs}
    corners = sorted({run.corner for run in runs})
    lines, misses = [], []
    for corner in corners:
        for name, bench, figure, low, high, unit in rows:
            cells = []
            for models in MODEL_SETS:
                run = by_key.get((bench, corner, models))
                if run is None:
                    raise BinnedError(f"no {bench} run at {corner} under the {models} models")
                if run.error:
                    cells.append("failed")
                    misses.append(f"{name} at {corner} ({models}): the run failed: {run.error}")
                    continue
                values = run.figures.get(figure)
                if not values:
                    raise BinnedError(f"{bench}/{corner} ({models}) printed no {figure}")
                value = worst(values, low, high)
                cells.append(f"{value:.4g}" + ("" if meets(value, low, high) else " (miss)"))
                if not meets(value, low, high):
                    misses.append(f"{name} at {corner} ({models}): {value:.4g} {unit}")
            limit = " to ".join(f"{bound:g}" for bound in (low, high) if bound is not None)
            sense = "at least" if high is None else "at most" if low is None else "from"
            lines.append(f"| {corner} | {name} | {sense} {limit} {unit} | {cells[0]} | {cells[1]} |")
        for models in MODEL_SETS:
            run = by_key.get(("step", corner, models))
            if run is None or run.error:
                continue
            for edge in ("rise", "fall"):
                values = run.figures.get(f"overshoot_{edge}_pct")
                if not values:
                    raise BinnedError(f"step/{corner} ({models}) printed no overshoot of the {edge}")
                if values[0] > RING_PCT:
                    misses.append(f"ringing at {corner} ({models}): the {edge} overshoots by {values[0]:.1f}%")
            run = by_key.get(("startup", corner, models))
            if run is None or run.error:
                continue
            for name, order in (("start_ns", "together"), ("start_late_ns", "with IBIAS late")):
                values = run.figures.get(name)
                if not values:
                    raise BinnedError(f"startup/{corner} ({models}) printed no {name}")
                if values[0] > START_BOUND_NS:
                    misses.append(f"no settled start-up at {corner} ({models}), {order}: "
                                  f"the output left 1 mV of its final value at {values[0]:.0f} ns")
    return lines, misses


def overshoot_lines(runs):
    lines = []
    for run in sorted((run for run in runs if run.bench == "step" and not run.error),
                      key=lambda run: (run.corner, run.models)):
        rise = run.figures["overshoot_rise_pct"][0]
        fall = run.figures["overshoot_fall_pct"][0]
        settle = max(run.figures["settle_ns"])
        lines.append(f"| {run.corner} | {run.models} | {rise:.1f} | {fall:.1f} | {settle:.1f} |")
    return lines


def startup_lines(runs):
    lines = []
    for run in sorted((run for run in runs if run.bench == "startup" and not run.error),
                      key=lambda run: (run.corner, run.models)):
        figures = [run.figures[name][0] for name in ("start_ns", "start_late_ns", "reached_mv")]
        lines.append(f"| {run.corner} | {run.models} | {figures[0]:.1f} | {figures[1]:.1f} | {figures[2]:.3f} |")
    return lines


def report(runs, rows, run_name):
    lines, misses = judge(runs, rows)
    text = [
        "# The op-amp under the kit's binned models",
        "",
        f"Generated by `make binned` (python -m vibrant_tiles.binned) from {run_name}. Each deck that `signoff sim` "
        "wrote for the extracted op-amp is run twice by ngspice: as written, with the kit's continuous models, and "
        "with the binned library of `libs.tech/ngspice` (the process corner and the res and cap section that the "
        "deck names) in their place. Each figure is the worst over the deck's input levels.",
        "",
        "| corner | row | limit | continuous | binned |",
        "|---|---|---|---|---|",
        *lines,
        "",
        f"A step rings where an edge overshoots its final value by more than {RING_PCT:g}% of the step, and "
        "oscillates where it does not settle.",
        "",
        "| corner | models | rise overshoot (%) | fall overshoot (%) | settling (ns) |",
        "|---|---|---|---|---|",
        *overshoot_lines(runs),
        "",
    ]
    started = startup_lines(runs)
    if started:
        text += [
            "Start-up ramps VDD and IBIAS from 0 V over 1 us, together and with IBIAS over the microsecond "
            f"after VDD. A start-up oscillates or fails where its output has not stayed within 1 mV of its final "
            f"value by {START_BOUND_NS:g} ns, 0.5 us before the run ends.",
            "",
            "| corner | models | start (ns) | start, IBIAS late (ns) | final distance from 0.9 V (mV) |",
            "|---|---|---|---|---|",
            *started,
            "",
        ]
    if misses:
        text += ["Misses:", ""] + [f"- {miss}" for miss in misses] + [""]
    else:
        text += ["Every row is met under both model sets, no step rings and every start-up settles.", ""]
    return "\n".join(text), misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibrant_tiles.binned",
                                     description="signoff's decks again under the kit's binned models.")
    parser.add_argument("spec_dir", help="the spec folder of a signoff sim run (BENCH/CORNER/run.sp)")
    parser.add_argument("out", help="run folder")
    parser.add_argument("--limits", default="signoff/opamp.toml", help="a configuration or limits file")
    parser.add_argument("--run", required=True, help="the run that the report names, such as the commit")
    parser.add_argument("--report", required=True, help="the report to write")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        runs = rerun(arguments.spec_dir, arguments.out, jobs=arguments.jobs)
        benches = {run.bench for run in runs}
        text, misses = report(runs, spec_rows(arguments.limits, benches), arguments.run)
    except (SimulationError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"binned models: FAIL: {error}", file=sys.stderr)
        return 1
    Path(arguments.report).write_text(text)
    print(text)
    print(f"binned models: {len(misses)} misses, report in {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
