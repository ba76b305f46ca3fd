import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, fsolve, least_squares

from ..datasheet import DatasheetError, read_values
from ..ngspice import SimulationError, simulate
from .binned import BinnedError, read_figures as read_printed

ROOT = Path(__file__).resolve().parents[2]
LEVELS = (0.7, 0.9, 1.1)
LEVEL_NAMES = ("low", "mid", "high")
BIAS_UA = 20.0
CM_WIDTH = 0.02
# the follower's error departure that marks the input swing, as the swing bench takes it
DEPARTURE = 1e-3
# the loop and step benches' load
LOAD = 2e-12
# the share of each stage's drive that bypasses its current limit in the model
LEAK = 1e-3

# the design's own values, where the fit starts: CC of 15 units, and C1, RZ and the gm of M11 at tt_27 from
# the sizing report, with the second stage's 400 uA bias as its sink limit. r2 only splits the gain between
# the stages, and no bench at 2 pF reaches the source limit, so both are round values
DESIGN = {"cc": 1.41e-12, "c1": 0.70e-12, "rz": 820.0, "gm2": 4.47e-3, "r2": 10e3, "sink": 400e-6,
          "source": 1.6e-3, "bias_tau": 8e-9}

# model against extraction: gain in dB, unity-gain frequency and settling as fractions, phase margin in
# degrees, and each edge's overshoot in mV
TOLERANCES = {"gain_db": ("dB", 1.0), "gbw_mhz": ("fraction", 0.10), "pm_deg": ("deg", 3.0),
              "settle_ns": ("fraction", 0.10), "overshoot_rise_mv": ("mV", 2.0), "overshoot_fall_mv": ("mV", 2.0)}
COMPARED = {"loop": ("gain_db", "gbw_mhz", "pm_deg"), "step": ("settle_ns", "overshoot_rise_mv", "overshoot_fall_mv")}
# the rows of the sign-off's values.csv; a figure without one is read from the extraction's run log
ROW_OF = {"gain_db": "dc_gain", "gbw_mhz": "gbw", "pm_deg": "phase_margin", "settle_ns": "settling"}
LOAD_BENCH = "step_load"
LOAD_COMPARED = ("settle_ns",)


class ModelError(RuntimeError):
    """Extraction figures, a model run or a comparison that cannot be read or made."""


def read_figures(text, where=""):
    """Every 'name = number' line of a run's output, each name's values in printed order."""
    try:
        return read_printed(text, where)
    except BinnedError as error:
        raise ModelError(str(error)) from None


def bench_figures(spec, bench, corner, names):
    """The named figures of one signoff run folder's log, each a list in printed order."""
    log = Path(spec) / bench / corner / "run.log"
    if not log.is_file():
        raise ModelError(f"{log}: no run log")
    figures = read_figures(log.read_text(), str(log))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{log}: no {', '.join(missing)} printed")
    return {name: figures[name] for name in names}


def corner_figures(spec, corner):
    """What the fit takes from the extracted op-amp's benches at one corner."""
    figures = {}
    figures.update(bench_figures(spec, "loop", corner, ("gain_db", "gbw_mhz", "pm_deg")))
    figures.update(bench_figures(spec, "step", corner, STEP_FIGURES))
    figures.update(bench_figures(spec, "dc", corner, ("vos_mv", "idd_ua")))
    figures.update(bench_figures(spec, "noise", corner, ("vn_1mhz_nv",)))
    figures.update(bench_figures(spec, "swing", corner, ("out_min_v", "out_max_v", "cm_min_v", "cm_max_v")))
    for name in ("gain_db", "gbw_mhz", "pm_deg"):
        if len(figures[name]) != len(LEVELS):
            raise ModelError(f"{corner}: {name} printed {len(figures[name])} times, not once at each of {LEVELS}")
    # the dc bench prints the supply current at each of its three levels, 0.9 V second
    if len(figures["idd_ua"]) != 3:
        raise ModelError(f"{corner}: idd_ua printed {len(figures['idd_ua'])} times, not 3")
    return figures


# the model's own equations, as models/opamp.va writes them

def window(common, cm_low, cm_high, width=CM_WIDTH):
    return 1 / (1 + math.exp(-(common - cm_low) / width)) / (1 + math.exp((common - cm_high) / width))


def clip_heights(out_min, out_max, middle=0.9):
    return max(math.sqrt(2) * (out_max - middle), 1e-3), max(math.sqrt(2) * (middle - out_min), 1e-3)


def clip(value, out_min, out_max, middle=0.9):
    high, low = clip_heights(out_min, out_max, middle)
    height = high if value >= 0 else low
    return middle + height * math.tanh(value / height)


def clip_slope(level, out_min, out_max, middle=0.9):
    """The output stage's slope where it rests at level."""
    high, low = clip_heights(out_min, out_max, middle)
    height = high if level >= middle else low
    ratio = (level - middle) / height
    if abs(ratio) >= 1:
        raise ModelError(f"an output of {level} V lies beyond the model's swing {out_min} to {out_max} V")
    return 1 - ratio * ratio


def held(level, out_min, out_max, middle=0.9):
    """The second stage's drive over its output conductance that holds OUT at level, at DC."""
    high, low = clip_heights(out_min, out_max, middle)
    height = high if level >= middle else low
    ratio = (level - middle) / height
    brink = math.copysign(0.999, ratio)
    if abs(ratio) < 0.999:
        return height * math.atanh(ratio)
    return height * (math.atanh(brink) + (ratio - brink) / (1 - brink * brink))


def drive_slope(level, out_min, out_max, r2, source, sink, middle=0.9):
    """The second stage's small-signal transconductance over gm2 where OUT rests at level; its current
    limits bend it there already, because it carries the current that holds OUT off the middle."""
    pull = held(level, out_min, out_max, middle) / r2
    limit = source if pull >= 0 else sink
    return (1 + (pull / limit) ** 4) ** -1.25 + LEAK


def loop_response(frequency, gm1, r1, gm2, design, kick=0.0, load=LOAD):
    """The follower's loop gain, INN driven and OUT loaded, of the first stage, Miller network and second stage.

    gm1 and gm2 are the small-signal values at the level, window and output slope included."""
    s = 2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    c1, cc, rz, r2, tau = (design[name] for name in ("c1", "cc", "rz", "r2", "bias_tau"))
    highpass = s * tau / (1 + s * tau)
    matrix = np.zeros((len(s), 3, 3), dtype=complex)
    drive = np.zeros((len(s), 3), dtype=complex)
    # first stage's node, fed by the pair with INN at 1 V
    matrix[:, 0, 0] = 1 / r1 + s * c1 + 1 / rz
    matrix[:, 0, 1] = -1 / rz
    matrix[:, 0, 2] = gm1 * kick * highpass
    drive[:, 0] = gm1
    # between the nulling resistance and the Miller capacitance
    matrix[:, 1, 0] = -1 / rz
    matrix[:, 1, 1] = 1 / rz + s * cc
    matrix[:, 1, 2] = -s * cc
    # OUT
    matrix[:, 2, 0] = gm2
    matrix[:, 2, 1] = -s * cc
    matrix[:, 2, 2] = 1 / r2 + s * (cc + load)
    nodes = np.linalg.solve(matrix, drive[..., None])[..., 0]
    return -nodes[:, 2]


def loop_figures(gm1, r1, gm2, design, kick=0.0, load=LOAD):
    """DC gain (dB), unity-gain frequency (MHz) and phase margin (deg), as the loop bench takes them."""
    frequencies = np.logspace(0, 11, 1101)
    response = loop_response(frequencies, gm1, r1, gm2, design, kick, load)
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or len(below) == 0:
        raise ModelError(f"the loop with gm1 {gm1:.4g} S, r1 {r1:.4g} ohm and gm2 {gm2:.4g} S never crosses unity")
    first = below[0]

    def excess(log_frequency):
        return abs(loop_response(10 ** log_frequency, gm1, r1, gm2, design, kick, load)[0]) - 1

    unity = 10 ** brentq(excess, math.log10(frequencies[first - 1]), math.log10(frequencies[first]), xtol=1e-12)
    # continuous phase from 1 Hz, shifted by whole turns as the loop bench shifts it
    phase = np.degrees(np.unwrap(np.angle(np.append(response[:first], loop_response(unity, gm1, r1, gm2, design,
                                                                                      kick, load)))))
    turns = math.floor((phase[0] + 270) / 360)
    return 20 * math.log10(magnitude[0]), unity / 1e6, 180 + phase[-1] - 360 * turns


def solve_level(gain_db, gbw_mhz, pm_deg, design, kick=0.0, load=LOAD):
    """gm1, r1 and gm2 (small-signal) that give the loop its gain, unity-gain frequency and phase margin."""
    def error(logs):
        gm1, r1, gm2 = np.exp(logs)
        try:
            gain, unity, margin = loop_figures(gm1, r1, gm2, design, kick, load)
        except ModelError:
            return [10.0, 10.0, 10.0]
        return [(gain - gain_db) / 20, math.log(unity / gbw_mhz), (margin - pm_deg) / 60]

    gm1 = 2 * math.pi * gbw_mhz * 1e6 * design["cc"]
    gm2 = design["gm2"]
    r1 = 10 ** (gain_db / 20) / (gm1 * gm2 * design["r2"])
    logs, _, done, message = fsolve(error, np.log([gm1, r1, gm2]), full_output=True, xtol=1e-10)
    gm1, r1, gm2 = np.exp(logs)
    try:
        gain, unity, margin = loop_figures(gm1, r1, gm2, design, kick, load)
    except ModelError:
        done = 0
    if done != 1 or abs(gain - gain_db) > 1e-4 or abs(unity / gbw_mhz - 1) > 1e-6 or abs(margin - pm_deg) > 1e-4:
        raise ModelError(f"no first and second stage give {gain_db} dB, {gbw_mhz} MHz and {pm_deg} degrees "
                         f"with rz {design['rz']:.4g} ohm and c1 {design['c1']:.4g} F: {message}")
    return gm1, r1, gm2


def common_edges(cm_min, cm_max, gain_low, gain_high, offset_mv, out_min, out_max):
    """The window's centres that put the follower's 1 mV departures at cm_min and cm_max."""
    def departure(level, centre, low_side):
        low, high = (centre, 10.0) if low_side else (-10.0, centre)
        gain = gain_low if low_side else gain_high
        return abs(follower_error(level, gain, low, high, offset_mv, out_min, out_max)
                   - follower_error(0.9, gain, low, high, offset_mv, out_min, out_max))

    edges = []
    for level, low_side in ((cm_min, True), (cm_max, False)):
        if (low_side and level <= 0) or (not low_side and level >= 1.8):
            # the swing bench prints the supply's end where the follower never departs
            edges.append(-1.0 if low_side else 2.8)
            continue
        edges.append(brentq(lambda centre: departure(level, centre, low_side) - DEPARTURE,
                            level - 0.3, level + 0.3, xtol=1e-9))
    return tuple(edges)


def follower_error(level, gain, cm_low, cm_high, offset_mv, out_min, out_max):
    """The model follower's output less its input at one input level, at DC."""
    def balance(out):
        common = (level + out) / 2
        return clip(gain * window(common, cm_low, cm_high) * (level - out + offset_mv * 1e-3), out_min, out_max) - out

    return brentq(balance, -0.5, 2.3, xtol=1e-12) - level


# model cards

def card(corner, parameters, run):
    lines = [f"* fitted model of the op-amp at {corner}, generated by python -m vibrant_tiles.opamp.model fit",
             f"* from the extracted op-amp's benches ({run}); load models/opamp.va compiled with OpenVAF",
             ".subckt opamp VDD VSS INP INN OUT IBIAS",
             "N1 VDD VSS INP INN OUT IBIAS opamp_fitted",
             ".model opamp_fitted opamp_va"]
    for name in sorted(parameters):
        lines.append(f"+ {name}={parameters[name]:.6g}")
    lines.append(".ends opamp")
    return "\n".join(lines) + "\n"


# model runs

def subckt(text, name):
    """One .subckt of a netlist, from its line to its .ends."""
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise ModelError(f"no subckt {name}")
    return found[0]


def run_model(run_sp, model_text, load_text, folder, osdi):
    """A signoff run deck again, with the model in place of the extracted op-amp among its cells."""
    deck = Path(run_sp).read_text()
    includes = re.findall(r"^\.include cells\.spice\s*$", deck, re.MULTILINE)
    if len(includes) != 1:
        raise ModelError(f"{run_sp}: {len(includes)} lines include cells.spice, not one")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(model_text + "\n" + load_text + "\n")
    return read_figures(simulate(deck, folder, name="run.sp", osdi=[osdi]), str(folder))


# fit

def level_parameters(figures, design, kicks, cm_low, cm_high, out_min, out_max):
    """gm1, r1 and gm2 at each input level, from the extraction's loop figures there."""
    parameters = {}
    for index, (level, name) in enumerate(zip(LEVELS, LEVEL_NAMES)):
        # OUT rests at the input level, where the output conductance has risen by the swing's slope
        resting = dict(design, r2=design["r2"] * clip_slope(level, out_min, out_max))
        gm1, r1, gm2 = solve_level(figures["gain_db"][index], figures["gbw_mhz"][index], figures["pm_deg"][index],
                                   resting, kicks[index])
        parameters[f"gm1_{name}"] = gm1 / (window(level, cm_low, cm_high) * (1 + LEAK))
        parameters[f"r1_{name}"] = r1
        parameters[f"gm2_{name}"] = gm2 / drive_slope(level, out_min, out_max, design["r2"], design["source"],
                                                      design["sink"])
    return parameters


def static_parameters(figures):
    """Swing, offset, supply and noise, read straight from the extraction's figures."""
    gain_low = 10 ** (figures["gain_db"][0] / 20)
    gain_high = 10 ** (figures["gain_db"][2] / 20)
    offset = figures["vos_mv"][0]
    out_min, out_max = figures["out_min_v"][0], figures["out_max_v"][0]
    cm_low, cm_high = common_edges(figures["cm_min_v"][0], figures["cm_max_v"][0], gain_low, gain_high, offset,
                                   out_min, out_max)
    return {"out_min": out_min, "out_max": out_max, "cm_low": cm_low,
            "cm_high": cm_high, "cm_width": CM_WIDTH, "offset": offset * 1e-3,
            "supply": (figures["idd_ua"][1] - BIAS_UA) * 1e-6, "noise": figures["vn_1mhz_nv"][0] * 1e-9}


# the step figures that the fit matches, with their weights. The overshoots are taken in mV where the
# others are taken as ratios, settling counts twice because the comparison holds it to 10%, and the slew
# rates count four times, because the overshoots at 1 pF and 3 pF otherwise bought their match with
# slew rates up to 30% off
STEP_FIGURES = ("rise_ns", "fall_ns", "slew_rise_vus", "slew_fall_vus", "settle_ns",
                "overshoot_rise_mv", "overshoot_fall_mv")
STEP_WEIGHTS = (1, 1, 4, 4, 2, 0.5, 0.5)
LOAD_FIGURES = ("settle_ns", "overshoot_rise_mv", "overshoot_fall_mv")
LOAD_WEIGHTS = (1, 0.5, 0.5)
# the fitted values: the first stage's current limits, the bias line's recovery time and its kick at
# the low and high input levels, the nulling resistance, and C1 where steps at other loads set it
FITTED = ("rise_current", "fall_current", "bias_tau", "bias_kick_low", "bias_kick_high", "rz")
# a trial whose loop cannot be solved stands this far off in every residual
PENALTY = 3.0


def trial_parameters(trial, fixed, figures, design=DESIGN):
    """A whole card from the fitted values, the loop solved at each level around them."""
    shared = dict(design, **{name: trial[name] for name in ("rz", "bias_tau", "c1") if name in trial})
    # the step runs only at 0.7 V and 1.1 V, so the middle kick lies on their geometric mean
    kicks = (trial["bias_kick_low"], math.sqrt(trial["bias_kick_low"] * trial["bias_kick_high"]),
             trial["bias_kick_high"])
    parameters = dict(fixed, c1=shared["c1"], cc=shared["cc"], rz=shared["rz"], r2=shared["r2"],
                      source=shared["source"], sink=shared["sink"], bias_tau=shared["bias_tau"],
                      rise_current=trial["rise_current"], fall_current=trial["fall_current"],
                      bias_kick_low=kicks[0], bias_kick_mid=kicks[1], bias_kick_high=kicks[2])
    parameters.update(level_parameters(figures, shared, kicks, fixed["cm_low"], fixed["cm_high"],
                                       fixed["out_min"], fixed["out_max"]))
    return parameters


def residuals_of(found, targets, names, weights):
    """Weighted residuals of the model's step figures against the extraction's."""
    residuals = []
    for name, target, weight in zip(names, targets, weights):
        value = found[name]
        residuals.append(weight * (value - target if name.startswith("overshoot") else math.log(value / target)))
    return residuals


def trial_residuals(trial, fixed, figures, benches, card_of, folder, osdi):
    """One trial's weighted residuals over its bench runs, each (deck, cells, names, targets, weights).

    A trial whose loop cannot be solved, such as one for which no second stage gives the phase margin,
    runs nothing and stands far off in every residual."""
    try:
        parameters = trial_parameters(trial, fixed, figures)
    except ModelError:
        return np.full(sum(len(bench[2]) for bench in benches), PENALTY)
    text = card_of(parameters)
    residuals = []
    for index, (deck, cells, names, targets, weights) in enumerate(benches):
        found = run_model(deck, text, cells, Path(folder) / str(index), osdi)
        residuals += residuals_of({name: found[name][0] for name in names}, targets, names, weights)
    return np.array(residuals)


def load_figures(spec, corner, load):
    """The extraction's figures of the step_load bench at one corner and load."""
    figures = bench_figures(spec, LOAD_BENCH, load_folder(corner, load), LOAD_FIGURES)
    for name in LOAD_FIGURES:
        if len(figures[name]) != 1:
            raise ModelError(f"{spec}: {name} printed {len(figures[name])} times at {load_folder(corner, load)}")
    return {name: values[0] for name, values in figures.items()}


def fit_corner(spec, corner, osdi, work, run, evaluations=60, start=None, loads=(), loads_spec=None):
    """The model card at one corner, fitted to the step by simulation, and to the steps at other loads."""
    if loads and loads_spec is None:
        raise ModelError("loads to fit, but no runs of the extraction at them")
    spec = Path(spec)
    figures = corner_figures(spec, corner)
    fixed = static_parameters(figures)
    # each bench run of a trial: its deck, its cells beside the model, and its targets
    step = spec / "step" / corner
    benches = [(step / "run.sp", subckt((step / "cells.spice").read_text(), "cdac6"), STEP_FIGURES,
                [figures[name][0] for name in STEP_FIGURES], STEP_WEIGHTS)]
    for load in loads:
        found = load_figures(loads_spec, corner, load)
        benches.append((Path(loads_spec) / LOAD_BENCH / load_folder(corner, load) / "run.sp", "",
                        LOAD_FIGURES, [found[name] for name in LOAD_FIGURES], LOAD_WEIGHTS))
    fitted = FITTED + (("c1",) if loads else ())
    count = {"runs": 0}

    # the fit moves each value's ratio to its start, so that the gradient's steps of 2% of the
    # value keep the step bench's time grid out of it
    if start is None:
        start = {"rise_current": figures["slew_rise_vus"][0] * 1e6 * DESIGN["cc"],
                 "fall_current": figures["slew_fall_vus"][0] * 1e6 * DESIGN["cc"],
                 "bias_tau": DESIGN["bias_tau"], "bias_kick_low": 0.02, "bias_kick_high": 0.01,
                 "rz": DESIGN["rz"], "c1": DESIGN["c1"]}

    def trial(ratios):
        return {name: start[name] * ratio for name, ratio in zip(fitted, ratios)}

    def residual(ratios):
        count["runs"] += 1
        return trial_residuals(trial(ratios), fixed, figures, benches, card_of=lambda parameters: card(
            corner, parameters, run), folder=Path(work) / corner / f"trial_{count['runs']}", osdi=osdi)

    ones = np.ones(len(fitted))
    result = least_squares(residual, ones, bounds=(ones / 10, ones * 10), diff_step=2e-2, max_nfev=evaluations)
    return trial_parameters(trial(result.x), fixed, figures), figures, result


def fit(spec, corners, osdi, work, out, run, loads=(), loads_spec=None):
    cards = {}
    for corner in corners:
        parameters, _, result = fit_corner(spec, corner, osdi, work, run, loads=loads, loads_spec=loads_spec)
        path = Path(out) / f"opamp_{corner}.spice"
        path.write_text(card(corner, parameters, run))
        cards[corner] = path
        print(f"{corner}: residuals {', '.join(f'{value:+.3f}' for value in result.fun)} after {result.nfev} trials")
    return cards


# comparison

def signoff_values(path):
    """The extraction's figures of a signoff spec/values.csv, by row and corner in printed order."""
    try:
        entries = read_values(path)
    except DatasheetError as error:
        raise ModelError(str(error)) from None
    values = {}
    for entry in entries:
        values.setdefault((entry.row, entry.where), []).append(entry.value)
    return values


def load_folder(corner, load):
    """The run folder that signoff sim --at cload=LOAD names for one corner."""
    return f"{corner}_cload_{load}"


def compared_rows(where, name, found, extracted, source):
    if len(extracted) != len(found):
        raise ModelError(f"{where}: {name} has {len(found)} model values against {len(extracted)} of the "
                         f"extraction ({source})")
    return [(where, name, index, model, reference, within(name, model, reference))
            for index, (model, reference) in enumerate(zip(found, extracted))]


def compare(model_runs, extracted, corners, loads=(), load_corner="tt_27", extracted_loads=None):
    """(where, figure, level index, model, extraction, within) of every compared figure.

    model_runs holds one signoff sim output folder for each corner, named after it, and one named loads
    for the step_load bench at each load; extracted is the spec folder of a signoff run or sim of the
    extracted op-amp, and extracted_loads that of its step_load runs."""
    if loads and extracted_loads is None:
        raise ModelError("loads to compare, but no runs of the extraction at them")
    extracted = Path(extracted)
    values = signoff_values(extracted / "values.csv")
    rows = []
    for corner in corners:
        for bench, names in COMPARED.items():
            model = bench_figures(Path(model_runs) / corner / "spec", bench, corner, names)
            logged = [name for name in names if name not in ROW_OF]
            printed = bench_figures(extracted, bench, corner, logged) if logged else {}
            for name in names:
                if name in ROW_OF:
                    reference = values.get((ROW_OF[name], corner))
                    if reference is None:
                        raise ModelError(f"{extracted / 'values.csv'}: no {ROW_OF[name]} at {corner}")
                    source = "values.csv"
                else:
                    reference, source = printed[name], f"{bench}/{corner}/run.log"
                rows += compared_rows(corner, name, model[name], reference, source)
    for load in loads:
        where = load_folder(load_corner, load)
        model = bench_figures(Path(model_runs) / "loads" / "spec", LOAD_BENCH, where, LOAD_COMPARED)
        reference = bench_figures(extracted_loads, LOAD_BENCH, where, LOAD_COMPARED)
        for name in LOAD_COMPARED:
            rows += compared_rows(where, name, model[name], reference[name], f"{LOAD_BENCH}/{where}/run.log")
    return rows


def within(name, model, extracted):
    kind, tolerance = TOLERANCES[name]
    if kind == "fraction":
        return abs(model / extracted - 1) <= tolerance
    return abs(model - extracted) <= tolerance


def listed_misses(pending):
    """Corner and figure of each comparison listed as missed in signoff/pending."""
    listed = set()
    for line in Path(pending).read_text().splitlines():
        found = re.match(r"^vibrant-tiles:model:(\S+):(\w+)\s", line)
        if found:
            listed.add((found[1], found[2]))
    return listed


def judge(rows, listed):
    """Report lines and whether the comparison stands: every miss listed, and no listed pair that holds."""
    lines = []
    missed = set()
    for corner, name, index, model, extracted, held in rows:
        kind, tolerance = TOLERANCES[name]
        limit = f"{tolerance:g} {kind}" if kind != "fraction" else f"{tolerance:.0%}"
        status = "within" if held else ("MISS (listed)" if (corner, name) in listed else "MISS")
        lines.append(f"{corner} {name}[{index}]: model {model:.4g}, extraction {extracted:.4g}, tolerance {limit}: {status}")
        if not held:
            missed.add((corner, name))
    unlisted = missed - listed
    stale = {pair for pair in listed if pair[0] in {row[0] for row in rows}} - missed
    for corner, name in sorted(stale):
        lines.append(f"{corner} {name}: listed as a miss in signoff/pending but within tolerance: FAIL")
    passed = not unlisted and not stale
    lines.append(f"model against extraction: {'PASS' if passed else 'FAIL'}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibrant_tiles.opamp.model")
    commands = parser.add_subparsers(dest="command", required=True)
    fitting = commands.add_parser("fit", help="fit the model's cards to a signoff run of the extracted op-amp")
    fitting.add_argument("spec", help="signoff's spec folder with loop, step, dc, noise and swing runs")
    fitting.add_argument("--corners", required=True)
    fitting.add_argument("--osdi", required=True)
    fitting.add_argument("--work", required=True)
    fitting.add_argument("--out", default=str(ROOT / "models"))
    fitting.add_argument("--run", required=True, help="the run's name for the cards, such as 'commit abc1234'")
    fitting.add_argument("--loads", default="", help="load capacitances of the step_load bench, such as 1p,3p")
    fitting.add_argument("--loads-spec", help="the spec folder of the extraction's step_load runs at them")
    comparing = commands.add_parser("compare", help="the model's loop and step figures against the extraction's")
    comparing.add_argument("model_runs", help="a folder of signoff sim outputs of the model, one a corner and "
                                              "one named loads")
    comparing.add_argument("extracted", help="the spec folder of a signoff run of the extracted op-amp")
    comparing.add_argument("--corners", required=True)
    comparing.add_argument("--loads", default="", help="load capacitances of the step_load bench, such as 1p,3p")
    comparing.add_argument("--load-corner", default="tt_27")
    comparing.add_argument("--extracted-loads", help="the spec folder of the extraction's step_load runs")
    comparing.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    arguments = parser.parse_args(argv)

    corners = [corner for corner in arguments.corners.split(",") if corner]
    try:
        loads = [load for load in arguments.loads.split(",") if load]
        if arguments.command == "fit":
            fit(arguments.spec, corners, arguments.osdi, arguments.work, arguments.out, arguments.run, loads,
                arguments.loads_spec)
            return 0
        rows = compare(arguments.model_runs, arguments.extracted, corners, loads, arguments.load_corner,
                       arguments.extracted_loads)
        lines, passed = judge(rows, listed_misses(arguments.pending))
    except (ModelError, SimulationError, OSError) as error:
        print(f"model: FAIL: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
