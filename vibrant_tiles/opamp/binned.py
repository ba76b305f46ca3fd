import argparse
import csv
import math
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..ngspice import FIGURE, TIMEOUT, SimulationError, read_values, simulate
from ..tech import kit
from . import sizing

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

# mismatch samples
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")
SWITCH = re.compile(r"^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", re.IGNORECASE)
# the op-amp's devices draw their mismatch from these files of each binned corner
MISMATCH_FILES = ("sky130_fd_pr__nfet_01v8__mismatch.corner.spice", "sky130_fd_pr__pfet_01v8__mismatch.corner.spice")
# A true sigma of 2.0 mV keeps a 40-sample estimate under the 2.5 mV limit in 97.5% of
# sign-offs (2.0 mV times 1 + 1.96/sqrt(78)), so the binned figure is held to it.
SIGMA_GOAL_MV = 2.0
# samples of the first mismatch corner run again with the kit's own mismatch section
CROSS_SAMPLES = 10
CROSS_TOLERANCE_MV = 1e-4

# one-device runs: each finger alone at its share of the design's current
DEVICE_SAMPLES = 400
DEVICE_VDS = 0.9
DEVICE_ROLES = ("M1", "M3")
DEVICE_NAMES = {"M1": "input pair", "M3": "load mirror"}


class BinnedError(SimulationError):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    models: str
    figures: dict = field(default_factory=dict)
    error: str = ""
    sample: int = 0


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


def mismatch_switch(deck, where=""):
    """The value of the deck's last MC_MM_SWITCH card, which ngspice takes; 0 where there is none."""
    values = [found.group(1) for found in map(SWITCH.match, (line.strip() for line in deck.splitlines())) if found]
    if not values:
        return 0
    try:
        return float(values[-1])
    except ValueError:
        raise BinnedError(f"{where}: MC_MM_SWITCH = {values[-1]!r} is not a number") from None


def check_binned_mismatch(root, process, where=""):
    """The binned corner must load the mismatch cards of the op-amp's devices, whose models read MC_MM_SWITCH."""
    corner = Path(root) / "libs.tech/ngspice/corners" / f"{process}.spice"
    if not corner.is_file():
        raise BinnedError(f"{where}: the binned library lacks {corner}")
    text = corner.read_text(errors="replace")
    missing = [name for name in MISMATCH_FILES if name not in text]
    if missing:
        raise BinnedError(f"{where}: {corner} loads no {', '.join(missing)}, so a sample would run without mismatch")
    for device in ("nfet_01v8", "pfet_01v8"):
        model = Path(root) / "libs.ref/sky130_fd_pr/spice" / f"sky130_fd_pr__{device}__{process}.pm3.spice"
        if not model.is_file() or "mc_mm_switch*agauss" not in model.read_text(errors="replace").lower():
            raise BinnedError(f"{where}: {model} draws no mismatch from MC_MM_SWITCH")


def rebind(deck, root, where="", section=None):
    """The same deck with the binned library in place of the continuous models.

    With a section, such as fs_mm, the kit's own card for that section of its
    binned library stands in place of the files, for decks at typical passives.
    """
    process, passives = corner_of(deck, where)
    sample = mismatch_switch(deck, where) != 0
    if section is not None:
        if passives != ("typical", "typical"):
            raise BinnedError(f"{where}: the kit's section {section} loads typical passives, not res {passives[0]} "
                              f"and cap {passives[1]}")
        library = Path(root) / "libs.tech/ngspice/sky130.lib.spice"
        if not library.is_file():
            raise BinnedError(f"the binned library lacks {library}")
        header = [f".lib {library} {section}"]
    else:
        header = binned_header(root, process, passives)
        if sample:
            check_binned_mismatch(root, process, where)
    lines = []
    placed = False
    for line in deck.splitlines():
        stripped = line.strip()
        if CONTINUOUS.match(stripped):
            if not placed:
                lines += header
                placed = True
            continue
        if CONTINUOUS_PARAMS.match(stripped):
            continue
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if sample and mismatch_switch(text, where) != 1:
        raise BinnedError(f"{where}: the binned deck has lost MC_MM_SWITCH = 1")
    return text


def sample_of(name):
    """(corner, sample) of a run folder's name, sample 0 for a run without mismatch."""
    found = SAMPLE.match(name)
    if not found:
        return name, 0
    return found.group(1), int(found.group(2))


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


def rerun_tasks(spec_dir, out, root):
    """(run, deck, cells, folder) of every signoff run under both model sets."""
    tasks = []
    for bench, name, folder in runs_under(spec_dir):
        deck = (folder / "run.sp").read_text()
        where = f"{bench}/{name}"
        corner, sample = sample_of(name)
        if sample and mismatch_switch(deck, where) != 1:
            raise BinnedError(f"{where}: signoff's sample deck does not set MC_MM_SWITCH = 1")
        if bench == "step":
            deck = with_step_measures(deck, where)
        for models in MODEL_SETS:
            # signoff's own run of a sample stands for the continuous one; the runs without
            # mismatch, run again here, show that a rerun prints what signoff printed
            if models == "continuous" and sample:
                text = None
            else:
                text = deck if models == "continuous" else rebind(deck, root, where)
            tasks.append((Run(bench, corner, models, sample=sample), text, folder / "cells.spice",
                          Path(out) / models / bench / name))
    return tasks


def run_one(task, timeout=TIMEOUT):
    run, text, cells, folder = task
    log = cells.parent / "run.log"
    try:
        if text is None:
            if not log.is_file():
                raise BinnedError(f"{cells.parent}: no signoff log")
            run.figures = read_figures(log.read_text(), str(log))
            return run
        run.figures = read_figures(run_deck(text, cells, folder, timeout), str(folder))
        if run.models == "continuous":
            agrees(run.figures, log, str(folder))
    except SimulationError as error:
        run.error = str(error)
    return run


def rerun(spec_dir, out, root=None, jobs=2, timeout=TIMEOUT):
    """Every signoff run again under both model sets, one run folder each."""
    tasks = rerun_tasks(spec_dir, out, Path(root or kit().root))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda task: run_one(task, timeout), tasks))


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


def spec_entries(limits_path):
    """The [[spec]] entries of a configuration, those of any included file first."""
    data = tomllib.loads(Path(limits_path).read_text())
    included = data.get("include", [])
    entries = []
    for name in [included] if isinstance(included, str) else included:
        entries += tomllib.loads(Path(name).read_text()).get("spec", [])
    return entries + data.get("spec", [])


def spec_rows(limits_path, benches):
    """The binding rows whose figures these benches print, those of any included file first."""
    rows = []
    for row in spec_entries(limits_path):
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
    by_key = {(run.bench, run.corner, run.models): run for run in runs if not run.sample}
    corners = sorted({corner for _, corner, _ in by_key})
    lines, misses = [], []
    for corner in corners:
        for name, bench, figure, low, high, unit in rows:
            if not any((bench, corner, models) in by_key for models in MODEL_SETS):
                continue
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


def sigma_rows(limits_path):
    """The rows that judge a sigma over mismatch samples, those of any included file first."""
    rows = []
    for row in spec_entries(limits_path):
        bench, _, name = row.get("figure", "").partition(".")
        if "samples" in row and row.get("statistic") == "sigma" and not row.get("stretch"):
            if row.get("max") is None:
                raise BinnedError(f"{limits_path}: {row['name']} judges a sigma with no max")
            rows.append((row["name"], bench, name.lower(), row["max"], row.get("unit", "")))
    if not rows:
        raise BinnedError(f"{limits_path}: no row of the specification judges a sigma over samples")
    return rows


def sigma(values):
    """The samples' standard deviation about their mean, with n - 1 as signoff takes it."""
    if len(values) < 2:
        raise BinnedError(f"a sigma needs two samples, not {len(values)}")
    return float(np.std(values, ddof=1))


def sample_values(runs, bench, figure, corner, models):
    """{sample: value} of one figure over the mismatch samples of one corner and model set."""
    values, failed = {}, []
    for run in runs:
        if (run.bench, run.corner, run.models) != (bench, corner, models) or not run.sample:
            continue
        if run.error:
            failed.append((run.sample, run.error))
            continue
        printed = run.figures.get(figure)
        if not printed or len(printed) != 1:
            raise BinnedError(f"{bench}/{corner} sample {run.sample} ({models}) printed {figure} "
                              f"{len(printed or [])} times, not once")
        values[run.sample] = printed[0]
    return values, failed


def judge_sigma(runs, rows, goal=SIGMA_GOAL_MV):
    """Lines of the sigma table and the misses, both model sets over the same samples at each corner."""
    corners = sorted({run.corner for run in runs if run.sample})
    if not corners:
        raise BinnedError("no mismatch samples to take a sigma of")
    lines, misses, sigmas = [], [], {}
    for corner in corners:
        for name, bench, figure, high, unit in rows:
            found = {models: sample_values(runs, bench, figure, corner, models) for models in MODEL_SETS}
            ran = {models: set(values) | {index for index, _ in failed} for models, (values, failed) in found.items()}
            if ran["continuous"] != ran["binned"]:
                raise BinnedError(f"{bench}/{corner}: the model sets ran different samples "
                                  f"({len(ran['continuous'])} continuous, {len(ran['binned'])} binned)")
            continuous = found["continuous"][0]
            failed = [f"{models}, sample {index}: {text}" for models in MODEL_SETS for index, text in found[models][1]]
            if failed:
                misses.append(f"{name} at {corner}: {len(failed)} sample runs failed, first {failed[0]}")
                count = len(ran["continuous"])
                lines.append(f"| {corner} | {name} | at most {high:g} {unit} | {count} | failed | failed | |")
                continue
            order = sorted(continuous)
            pair = {}
            for models in MODEL_SETS:
                values = [found[models][0][index] for index in order]
                if len(values) > 1 and max(values) == min(values):
                    raise BinnedError(f"{bench}/{corner} ({models}): {figure} is the same in all {len(order)} samples, "
                                      "so the runs carry no mismatch")
                pair[models] = sigma(values)
            sigmas[corner, name] = pair
            cells = []
            for models in MODEL_SETS:
                value = pair[models]
                cells.append(f"{value:.3f}" + ("" if value <= high else " (miss)"))
                if value > high:
                    misses.append(f"{name} at {corner} ({models}): sigma {value:.3f} {unit} over {len(order)} samples")
            if pair["binned"] > goal:
                misses.append(f"{name} at {corner} (binned): sigma {pair['binned']:.3f} {unit} over {len(order)} "
                              f"samples, above the goal of {goal:g} {unit}")
            ratio = pair["binned"] / pair["continuous"]
            lines.append(f"| {corner} | {name} | at most {high:g} {unit} | {len(order)} | {cells[0]} | {cells[1]} | "
                         f"{ratio:.2f} |")
    return lines, misses, sigmas


def signoff_sigmas(values_csv):
    """{(row, corner): (sigma, samples)} from the sigma lines of signoff's values.csv."""
    path = Path(values_csv)
    if not path.is_file():
        raise BinnedError(f"{path}: no values.csv of the mismatch run")
    found = {}
    with path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            where = re.match(r"^(\S+), sigma of (\d+) samples$", line.get("where") or "")
            if not where:
                continue
            try:
                found[line["row"], where.group(1)] = (float(line["value"]), int(where.group(2)))
            except (KeyError, ValueError):
                raise BinnedError(f"{path}: unreadable line {line}") from None
    if not found:
        raise BinnedError(f"{path}: no sigma over samples")
    return found


def sigma_agrees(sigmas, values_csv, tolerance=1e-6):
    """The continuous sigma of every row and corner must be the one that signoff reported."""
    theirs = signoff_sigmas(values_csv)
    for (corner, name), pair in sigmas.items():
        if (name, corner) not in theirs:
            raise BinnedError(f"{values_csv}: signoff reported no sigma of {name} at {corner}")
        value, _ = theirs[name, corner]
        if abs(pair["continuous"] - value) > tolerance * max(abs(value), 1e-30):
            raise BinnedError(f"{name} at {corner}: sigma {pair['continuous']:.6g} here against {value:.6g} "
                              "in signoff's values.csv")


# the kit's own mismatch section

def cross_tasks(spec_dir, out, root, samples=CROSS_SAMPLES):
    """The first samples of the first corner with typical passives, under the kit's PROCESS_mm section."""
    chosen = []
    for bench, name, folder in runs_under(spec_dir):
        corner, sample = sample_of(name)
        if not sample:
            continue
        deck = (folder / "run.sp").read_text()
        process, passives = corner_of(deck, f"{bench}/{name}")
        if passives == ("typical", "typical"):
            chosen.append((corner, sample, bench, name, folder, process, deck))
    if not chosen:
        raise BinnedError(f"{spec_dir}: no sample at typical passives to run under the kit's mismatch section")
    first = min(corner for corner, *_ in chosen)
    tasks = []
    for corner, sample, bench, name, folder, process, deck in sorted(chosen, key=lambda item: (item[0], item[1])):
        if corner != first or len(tasks) == samples:
            continue
        text = rebind(deck, root, f"{bench}/{name}", section=f"{process}_mm")
        tasks.append((Run(bench, corner, "section", sample=sample), text, folder / "cells.spice",
                      Path(out) / "section" / bench / name))
    return tasks


def cross_check(section_runs, runs, figure="vos_mv", tolerance=CROSS_TOLERANCE_MV):
    """Each sample under the kit's section must print what it printed under the rebound files."""
    if not section_runs:
        raise BinnedError("no samples under the kit's mismatch section")
    binned = {(run.bench, run.corner, run.sample): run for run in runs if run.models == "binned" and run.sample}
    largest = 0.0
    for run in section_runs:
        if run.error:
            raise BinnedError(f"{run.bench}/{run.corner} sample {run.sample} under the kit's section: {run.error}")
        other = binned.get((run.bench, run.corner, run.sample))
        if other is None or other.error:
            raise BinnedError(f"{run.bench}/{run.corner} sample {run.sample}: no binned run to compare with")
        ours, theirs = run.figures.get(figure), other.figures.get(figure)
        if not ours or not theirs:
            raise BinnedError(f"{run.bench}/{run.corner} sample {run.sample}: no {figure} to compare")
        largest = max(largest, abs(ours[0] - theirs[0]))
        if largest > tolerance:
            raise BinnedError(f"{run.bench}/{run.corner} sample {run.sample}: {figure} reads {ours[0]:.6g} under the "
                              f"kit's section against {theirs[0]:.6g} with the rebound files")
    return len(section_runs), section_runs[0].corner, largest


# one-device runs

@dataclass
class Device:
    role: str
    model: str
    width: float
    length: float
    fingers: int
    current: float


def devices_of(schematic_path):
    """The pair's and the load's finger shape and count, and each finger's share of the tail current."""
    schematic = sizing.Schematic.read(schematic_path)
    tail = sizing.IBIAS * schematic.device_ratio("M0") / schematic.device_ratio("MB")
    found = []
    for role in DEVICE_ROLES:
        fingers = schematic.fingers(role)
        shapes = {(element.model, element.param("W"), element.param("L")) for element in fingers}
        if len(shapes) != 1:
            raise BinnedError(f"{schematic_path}: the fingers of {role} differ in shape")
        model, width, length = shapes.pop()
        found.append(Device(role, model, width, length, len(fingers), tail / 2 / len(fingers)))
    return found


def header_of(deck, where=""):
    """The model set-up of a signoff deck: every line before its cells."""
    lines = deck.splitlines()
    cells = [index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(cells) != 1:
        raise BinnedError(f"{where}: {len(cells)} lines include cells.spice, not one")
    return lines[:cells[0]]


def device_names(device, samples):
    """(gate voltage, threshold) that the one-device deck prints for each sample of a device."""
    return [(f"v(g{device.role}_{sample})".lower(), f"@m.x{device.role}_{sample}.m{device.model}[vth]".lower())
            for sample in range(samples)]


def device_deck(header, devices, samples=DEVICE_SAMPLES):
    """Every finger shape alone at its share of the current and a fixed VDS, once for each sample.

    A source of gain 1000 drives each gate so that its drain, fed by the
    current, sits at DEVICE_VDS from the source; a diode connection would
    move VDS with each sample's own VGS and fold DIBL into the spread.
    """
    lines = [*header, f"VDD vdd 0 {sizing.VDD:g}", f"VLOW low 0 {DEVICE_VDS:g}",
             f"VHIGH high 0 {sizing.VDD - DEVICE_VDS:g}"]
    for device in devices:
        polarity = sizing.POLARITY.get(device.model)
        if polarity is None:
            raise BinnedError(f"{device.role}: no one-device bench for {device.model}")
        for sample in range(samples):
            name = f"{device.role}_{sample}"
            shape = f"{device.model} w={device.width:g} l={device.length:g}"
            if polarity > 0:
                lines += [f"I{name} vdd d{name} {device.current:.6g}", f"E{name} g{name} 0 d{name} low 1000",
                          f"X{name} d{name} g{name} 0 0 {shape}"]
            else:
                lines += [f"I{name} d{name} 0 {device.current:.6g}", f"E{name} g{name} vdd d{name} high 1000",
                          f"X{name} d{name} g{name} vdd vdd {shape}"]
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    for device in devices:
        for gate, threshold in device_names(device, samples):
            lines.append(f"print {gate} {threshold}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_devices(output, devices, samples, where=""):
    """{role: (VT sigma, VGS sigma)} of one finger, in V."""
    names = [name for device in devices for pair in device_names(device, samples) for name in pair]
    try:
        values = read_values(output, names)
    except SimulationError as error:
        raise BinnedError(f"{where}: {error}") from None
    found = {}
    for device in devices:
        pairs = device_names(device, samples)
        threshold = [values[name] for _, name in pairs]
        gate = [values[name] for name, _ in pairs]
        if len(set(threshold)) < 2 or len(set(gate)) < 2:
            raise BinnedError(f"{where}: {device.role} shows no mismatch over {samples} samples")
        found[device.role] = (sigma(threshold), sigma(gate))
    return found


def device_tasks(spec_dir, schematic_path, out, root, samples=DEVICE_SAMPLES):
    """(corner, models, devices, deck, folder) at every corner of the mismatch run, the header of its first sample."""
    devices = devices_of(schematic_path)
    firsts = {}
    for bench, name, folder in runs_under(spec_dir):
        corner, sample = sample_of(name)
        if sample and (corner not in firsts or sample < firsts[corner][0]):
            firsts[corner] = (sample, folder, f"{bench}/{name}")
    if not firsts:
        raise BinnedError(f"{spec_dir}: no mismatch samples whose set-up the one-device runs could take")
    tasks = []
    for corner, (_, folder, where) in sorted(firsts.items()):
        header = "\n".join(header_of((folder / "run.sp").read_text(), where)) + "\n"
        for models in MODEL_SETS:
            text = header if models == "continuous" else rebind(header, root, where)
            deck = device_deck(text.splitlines(), devices, samples)
            tasks.append((corner, models, devices, deck, Path(out) / "devices" / models / corner))
    return tasks


def run_devices(task, samples=DEVICE_SAMPLES, timeout=TIMEOUT):
    corner, models, devices, deck, folder = task
    output = simulate(deck, folder, timeout, name="run.sp")
    return corner, models, read_devices(output, devices, samples, str(folder))


def device_lines(results, devices):
    """Table lines of each device's VT and VGS sigma under both model sets, its fingers averaging their own."""
    found = {(corner, models): spread for corner, models, spread in results}
    lines = []
    for corner in sorted({corner for corner, _ in found}):
        for models in MODEL_SETS:
            if (corner, models) not in found:
                raise BinnedError(f"no one-device run at {corner} under the {models} models")
        for device in devices:
            pair = {models: [value / math.sqrt(device.fingers) * 1e3 for value in found[corner, models][device.role]]
                    for models in MODEL_SETS}
            cells = [f"{pair[models][0]:.3f}" for models in MODEL_SETS]
            cells += [f"{pair[models][1]:.3f}" for models in MODEL_SETS]
            ratio = pair["binned"][1] / pair["continuous"][1]
            lines.append(f"| {corner} | {device.role} ({DEVICE_NAMES[device.role]}) | {device.fingers} x "
                         f"{device.width:g}/{device.length:g} | {device.current * 1e6:.3g} | {' | '.join(cells)} | "
                         f"{ratio:.2f} |")
    return lines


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


@dataclass
class Mismatch:
    runs: list
    rows: list
    section_runs: list
    devices: list
    device_results: list
    values_csv: Path


def mismatch_text(mismatch):
    """The sigma and one-device paragraphs and tables, and the misses of the sigma rows."""
    lines, misses, sigmas = judge_sigma(mismatch.runs, mismatch.rows)
    sigma_agrees(sigmas, mismatch.values_csv)
    count, corner, largest = cross_check(mismatch.section_runs, mismatch.runs)
    samples = sorted({run.sample for run in mismatch.runs if run.sample})
    corners = sorted({run.corner for run in mismatch.runs if run.sample})
    text = [
        f"The `dc` bench runs over {len(samples)} fixed-seed mismatch samples at {', '.join(corners)}. Every sample "
        "deck that `signoff sim` wrote is run under both model sets, so both read the same extracted netlist with "
        "the same seeds, and under the binned library each sample draws its mismatch from the kit's own cards "
        "(MC_MM_SWITCH = 1, which the deck sets). Each sigma is taken about the samples' mean with n - 1, and the "
        "continuous one equals the figure that `signoff sim` reports for the same run. One seed draws other numbers "
        "under each model set, whose mismatch cards differ, so each sigma carries its own sampling spread (5% at "
        "200 samples). A binned sigma above "
        f"{SIGMA_GOAL_MV:g} mV is a miss, because a 40-sample sign-off of a true sigma of {SIGMA_GOAL_MV:g} mV stays "
        "under the 2.5 mV limit in 97.5% of runs.",
        "",
        "| corner | row | limit | samples | continuous (mV) | binned (mV) | binned / continuous |",
        "|---|---|---|---|---|---|---|",
        *lines,
        "",
        f"The first {count} samples at {corner} were run again with the kit's own mismatch section of "
        f"`libs.tech/ngspice/sky130.lib.spice` (the process's `_mm` section) in place of the included files. "
        + ("Their offsets at 0.9 V are the same to every printed digit." if largest == 0 else
           f"Their offsets at 0.9 V differ from those of the included files by {largest * 1e3:.3g} uV at most."),
        "",
        "Each device's mismatch comes from one-device runs at every corner of the samples. Each finger shape of the "
        "pair (M1) and of the load (M3) stands alone with its source on its bulk, a drain-source voltage of "
        f"{DEVICE_VDS:g} V and its share of the design's tail current, {DEVICE_SAMPLES} times in one deck under "
        "each model set, with the set-up and seed of the corner's first sample. VT is the threshold that ngspice "
        "reports for the device at that bias, and VGS the gate voltage that carries the current, which also holds "
        "the binned models' spread of voff and oxide thickness. A device's sigma is its finger's over the square "
        "root of its finger count.",
        "",
        "| corner | device | fingers | current per finger (uA) | VT sigma, continuous (mV) | VT sigma, binned (mV) "
        "| VGS sigma, continuous (mV) | VGS sigma, binned (mV) | binned / continuous, VGS |",
        "|---|---|---|---|---|---|---|---|---|",
        *device_lines(mismatch.device_results, mismatch.devices),
        "",
    ]
    return text, misses


def report(runs, rows, run_name, mismatch=None):
    lines, misses = judge(runs, rows)
    nominal = [run for run in runs if not run.sample]
    text = [
        "# The op-amp under the kit's binned models",
        "",
        f"Generated by `make binned` (python -m vibrant_tiles.opamp.binned) from {run_name}. Each deck that `signoff sim` "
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
        *overshoot_lines(nominal),
        "",
    ]
    started = startup_lines(nominal)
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
    if mismatch is not None:
        more, missed = mismatch_text(mismatch)
        text += more
        misses += missed
    if misses:
        text += ["Misses:", ""] + [f"- {miss}" for miss in misses] + [""]
    else:
        text += ["Every row is met under both model sets, no step rings and every start-up settles.", ""]
    return "\n".join(text), misses


def measure_mismatch(spec_dir, schematic, out, limits, root=None, jobs=2, timeout=TIMEOUT):
    """The mismatch samples under both model sets, some again under the kit's section, and the one-device runs."""
    root = Path(root or kit().root)
    rows = sigma_rows(limits)
    tasks = rerun_tasks(spec_dir, Path(out) / "runs", root)
    section = cross_tasks(spec_dir, Path(out), root)
    devices = device_tasks(spec_dir, schematic, out, root)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        device_results = pool.map(lambda task: run_devices(task, timeout=timeout), devices)
        runs = pool.map(lambda task: run_one(task, timeout), tasks)
        section_runs = pool.map(lambda task: run_one(task, timeout), section)
        return Mismatch(list(runs), rows, list(section_runs), devices[0][2], list(device_results),
                        Path(spec_dir) / "values.csv")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibrant_tiles.opamp.binned",
                                     description="signoff's decks again under the kit's binned models.")
    parser.add_argument("spec_dir", help="the spec folder of a signoff sim run (BENCH/CORNER/run.sp)")
    parser.add_argument("out", help="run folder")
    parser.add_argument("--limits", default="signoff/opamp.toml", help="a configuration or limits file")
    parser.add_argument("--run", required=True, help="the run that the report names, such as the commit")
    parser.add_argument("--report", required=True, help="the report to write")
    parser.add_argument("--mc", help="the spec folder of a signoff sim run of dc over mismatch samples")
    parser.add_argument("--schematic", default="build/netlist/opamp.spice",
                        help="the op-amp's netlist, for the one-device runs' shapes and currents")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        runs = rerun(arguments.spec_dir, arguments.out, jobs=arguments.jobs)
        mismatch = None
        if arguments.mc:
            mismatch = measure_mismatch(arguments.mc, arguments.schematic, Path(arguments.out) / "mc",
                                        arguments.limits, jobs=arguments.jobs)
            runs += [run for run in mismatch.runs if not run.sample]
        benches = {run.bench for run in runs}
        text, misses = report(runs, spec_rows(arguments.limits, benches), arguments.run, mismatch)
    except (SimulationError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"binned models: FAIL: {error}", file=sys.stderr)
        return 1
    Path(arguments.report).write_text(text)
    print(text)
    print(f"binned models: {len(misses)} misses, report in {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
