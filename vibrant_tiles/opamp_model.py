import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, fsolve, least_squares

from vibrant_tiles.binned import BinnedError, read_figures as read_printed
from vibrant_tiles.datasheet import DatasheetError, read_values
from vibrant_tiles.ngspice import SimulationError, simulate

ROOT = Path(__file__).resolve().parent.parent
LEVELS = (0.7, 0.9, 1.1)
LEVEL_NAMES = ("low", "mid", "high")
BIAS_UA = 20.0
CM_WIDTH = 0.02
# the follower's error departure that marks the input swing, as the swing bench takes it
DEPARTURE = 1e-3

# model against extraction: gain in dB, unity-gain frequency and settling as fractions, phase margin in degrees
TOLERANCES = {"gain_db": ("dB", 1.0), "gbw_mhz": ("fraction", 0.10), "pm_deg": ("deg", 3.0),
              "settle_ns": ("fraction", 0.10)}
COMPARED = {"loop": ("gain_db", "gbw_mhz", "pm_deg"), "step": ("settle_ns",)}
ROW_OF = {"gain_db": "dc_gain", "gbw_mhz": "gbw", "pm_deg": "phase_margin", "settle_ns": "settling"}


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
    figures.update(bench_figures(spec, "step", corner, ("rise_ns", "fall_ns", "settle_ns",
                                                          "slew_rise_vus", "slew_fall_vus")))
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


def loop_response(frequency, gain, pole1, pole2, zero):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return gain * (1 + s / (2 * math.pi * zero)) / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def loop_figures(gain, pole1, pole2, zero):
    """Unity-gain frequency (MHz) and phase margin (deg) of the model's loop."""
    def magnitude(log_frequency):
        return abs(loop_response(10 ** log_frequency, gain, pole1, pole2, zero)) - 1

    top = math.log10(gain * pole1 * 100)
    if magnitude(0) <= 0 or magnitude(top) >= 0:
        raise ModelError(f"the loop gain {gain:.4g} with poles {pole1:.4g} and {pole2:.4g} Hz never crosses unity")
    unity = 10 ** brentq(magnitude, 0, top, xtol=1e-12)
    phase = math.degrees(np.angle(loop_response(unity, gain, pole1, pole2, zero)))
    return unity / 1e6, 180 + phase


def solve_poles(gain, gbw_mhz, pm_deg, zero):
    """The two poles that give the loop gain its unity-gain frequency and phase margin."""
    def error(logs):
        pole1, pole2 = 10 ** logs
        unity = gbw_mhz * 1e6
        response = loop_response(unity, gain, pole1, pole2, zero)
        return [math.log(abs(response)), math.degrees(np.angle(response)) + 180 - pm_deg]

    start = [math.log10(gbw_mhz * 1e6 / gain), math.log10(gbw_mhz * 1e6 * 2)]
    logs, _, done, message = fsolve(error, start, full_output=True, xtol=1e-12)
    pole1, pole2 = 10 ** logs
    unity, margin = loop_figures(gain, pole1, pole2, zero)
    if done != 1 or abs(unity / gbw_mhz - 1) > 1e-6 or abs(margin - pm_deg) > 1e-4:
        raise ModelError(f"no poles give {gbw_mhz} MHz and {pm_deg} degrees with a zero at {zero:.4g} Hz: {message}")
    return pole1, pole2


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
    lines = [f"* fitted model of the op-amp at {corner}, generated by python -m vibrant_tiles.opamp_model fit",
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

def level_parameters(figures, zero, cm_low, cm_high, out_min, out_max):
    """Gain and poles at each input level, from the extraction's loop figures there."""
    parameters = {}
    for index, (level, name) in enumerate(zip(LEVELS, LEVEL_NAMES)):
        loop_gain = 10 ** (figures["gain_db"][index] / 20)
        pole1, pole2 = solve_poles(loop_gain, figures["gbw_mhz"][index], figures["pm_deg"][index], zero)
        scale = window(level, cm_low, cm_high) * clip_slope(level, out_min, out_max)
        parameters[f"gain_{name}"] = loop_gain / scale
        parameters[f"pole1_{name}"] = pole1
        parameters[f"pole2_{name}"] = pole2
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


def fit_corner(spec, corner, osdi, work, run, evaluations=40):
    """The model card at one corner, its zero and slew limits fitted to the step by simulation."""
    spec = Path(spec)
    figures = corner_figures(spec, corner)
    fixed = static_parameters(figures)
    load = subckt((spec / "step" / corner / "cells.spice").read_text(), "cdac6")
    step_sp = spec / "step" / corner / "run.sp"
    # settling counts twice, because the comparison holds it to 10%
    names = ("rise_ns", "fall_ns", "slew_rise_vus", "slew_fall_vus", "settle_ns")
    weights = np.array([1, 1, 1, 1, 2])
    targets = np.array([figures[name][0] for name in names])
    count = {"runs": 0}

    def parameters_of(values):
        zero, rise, fall = 10 ** values
        parameters = dict(fixed, zero=zero, slew_rise=rise, slew_fall=fall)
        parameters.update(level_parameters(figures, zero, fixed["cm_low"], fixed["cm_high"],
                                           fixed["out_min"], fixed["out_max"]))
        return parameters

    def residual(values):
        # a zero so low that no poles give the loop's phase margin stands far from the targets
        try:
            parameters = parameters_of(values)
        except ModelError:
            return weights * 3.0
        count["runs"] += 1
        found = run_model(step_sp, card(corner, parameters, run), load,
                          Path(work) / corner / f"step_{count['runs']}", osdi)
        model = np.array([found[name][0] for name in names])
        return weights * np.log(model / targets)

    # a zero below the crossover makes a doublet with the second pole, whose slow tail the
    # extraction's settling shows; steps of 2% keep the step bench's time grid out of the gradient
    gbw = figures["gbw_mhz"][1] * 1e6
    start = np.log10([0.5 * gbw, figures["slew_rise_vus"][0] * 1.2e6, figures["slew_fall_vus"][0] * 1.2e6])
    bounds = (np.log10([0.02 * gbw, 1e6, 1e6]), np.log10([100 * gbw, 1e10, 1e10]))
    result = least_squares(residual, start, bounds=bounds, diff_step=1e-2, max_nfev=evaluations)
    return parameters_of(result.x), figures, result


def fit(spec, corners, osdi, work, out, run):
    cards = {}
    for corner in corners:
        parameters, _, result = fit_corner(spec, corner, osdi, work, run)
        path = Path(out) / f"opamp_{corner}.spice"
        path.write_text(card(corner, parameters, run))
        cards[corner] = path
        print(f"{corner}: step residuals {', '.join(f'{value:+.3f}' for value in result.fun)} after {result.nfev} runs")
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


def compare(model_runs, values_csv, corners):
    """(corner, figure, level index, model, extraction, within) of every compared figure.

    model_runs holds one signoff sim output folder for each corner, named after it."""
    values = signoff_values(values_csv)
    rows = []
    for corner in corners:
        for bench, names in COMPARED.items():
            model = bench_figures(Path(model_runs) / corner / "spec", bench, corner, names)
            for name in names:
                extracted = values.get((ROW_OF[name], corner))
                if extracted is None:
                    raise ModelError(f"{values_csv}: no {ROW_OF[name]} at {corner}")
                if len(extracted) != len(model[name]):
                    raise ModelError(f"{corner}: {name} has {len(model[name])} model values "
                                     f"against {len(extracted)} of the extraction")
                for index, (found, reference) in enumerate(zip(model[name], extracted)):
                    rows.append((corner, name, index, found, reference, within(name, found, reference)))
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
    parser = argparse.ArgumentParser(prog="python -m vibrant_tiles.opamp_model")
    commands = parser.add_subparsers(dest="command", required=True)
    fitting = commands.add_parser("fit", help="fit the model's cards to a signoff run of the extracted op-amp")
    fitting.add_argument("spec", help="signoff's spec folder with loop, step, dc, noise and swing runs")
    fitting.add_argument("--corners", required=True)
    fitting.add_argument("--osdi", required=True)
    fitting.add_argument("--work", required=True)
    fitting.add_argument("--out", default=str(ROOT / "models"))
    fitting.add_argument("--run", required=True, help="the run's name for the cards, such as 'commit abc1234'")
    comparing = commands.add_parser("compare", help="the model's loop and step figures against the extraction's")
    comparing.add_argument("model_runs", help="a folder of signoff sim outputs of the model, one a corner")
    comparing.add_argument("values", help="spec/values.csv of a signoff run of the extracted op-amp")
    comparing.add_argument("--corners", required=True)
    comparing.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    arguments = parser.parse_args(argv)

    corners = [corner for corner in arguments.corners.split(",") if corner]
    try:
        if arguments.command == "fit":
            fit(arguments.spec, corners, arguments.osdi, arguments.work, arguments.out, arguments.run)
            return 0
        lines, passed = judge(compare(arguments.model_runs, arguments.values, corners),
                              listed_misses(arguments.pending))
    except (ModelError, SimulationError, OSError) as error:
        print(f"model: FAIL: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
