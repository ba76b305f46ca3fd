import argparse
import math
import re
import sys
from pathlib import Path

from ..checks.common import CheckError
from ..checks.trace import read_schematic
from ..ngspice import SimulationError
from ..operating import Corner
from ..parasitics import ParasiticError, block_capacitors
from . import sizing
from .binned import BinnedError, run_deck

LEVEL = 0.9
CORNER = Corner("tt_27", "tt", 27)
LEVELS_LINE = re.compile(r"^\s*foreach\s+level\s+.*$", re.MULTILINE)
LOOP_LINE = re.compile(r"^(\s*)let loop_gain = .*$", re.MULTILINE)


def one_level(deck, level=LEVEL):
    """The loop deck at one input level, writing its loop gain to loop.raw."""
    if len(LEVELS_LINE.findall(deck)) != 1 or len(LOOP_LINE.findall(deck)) != 1:
        raise BinnedError("the loop deck has no single 'foreach level' and 'let loop_gain' line")
    deck = LEVELS_LINE.sub(f"foreach level {level}", deck)
    return LOOP_LINE.sub(lambda found: f"{found.group(0)}\n{found.group(1)}write loop.raw loop_gain", deck)


def extracted_loop(run_folder, work, level=LEVEL):
    """Frequency and loop gain of signoff's loop run on the extraction, at one level."""
    run_folder = Path(run_folder)
    deck = run_folder / "run.sp"
    if not deck.is_file():
        raise BinnedError(f"{run_folder}: no run.sp of a loop run")
    run_deck(one_level(deck.read_text(), level), run_folder / "cells.spice", work)
    waves = sizing.read_raw(Path(work) / "loop.raw", ["frequency", "loop_gain"])
    return waves["frequency"].real, waves["loop_gain"]


def block_nets(schematic):
    """The block's own nets: its ports and every net that a device of its cells reaches."""
    try:
        found = read_schematic(schematic)
    except CheckError as error:
        raise ParasiticError(str(error)) from None
    return set(found.ports) | {net for terminals in found.devices.values() for net in terminals.values()}


def compare(schematic, whole, loop_run, work, level=LEVEL):
    """p2, crossover and phase margin of the sizing module with the extraction's wiring, and of the extracted loop."""
    work = Path(work)
    wiring = block_capacitors(whole, block_nets(schematic))
    found = sizing.size(schematic, [CORNER], work / "sizing", levels=(level,), passive=(), noise=False, wiring=wiring)
    hand = found.at("dut", found.variants[0], level)
    frequency, response = extracted_loop(loop_run, work / "loop", level)
    p2_hz, _, _ = sizing.second_pole(frequency, response)
    loop = sizing.loop_figures(frequency, response)
    return {
        "hand": {"pair_mhz": math.sqrt(hand.p2_mhz * hand.rz_pole_mhz), "p2_mhz": hand.p2_mhz,
                 "pm_deg": hand.pm_deg, "crossover_mhz": hand.crossover_mhz},
        "extracted": {"pair_mhz": p2_hz / 1e6, "pm_deg": loop["pm_deg"], "crossover_mhz": loop["unity_hz"] / 1e6},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibrant_tiles.opamp.extracted_sizing",
                                     description="The sizing module on the extraction's wiring against the extracted loop.")
    parser.add_argument("--schematic", default="build/netlist/opamp.spice")
    parser.add_argument("--whole", default="build/extracted/opamp.spice", help="Magic's extraction of the op-amp")
    parser.add_argument("--work", default="build/sizing/extracted")
    parser.add_argument("loop_run", help="signoff's loop run folder at tt_27 (BENCH/CORNER with run.sp)")
    arguments = parser.parse_args(argv)
    try:
        found = compare(arguments.schematic, arguments.whole, arguments.loop_run, arguments.work)
    except (SimulationError, ParasiticError, ValueError) as error:
        print(f"extracted sizing: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"tt_27, {LEVEL} V: sizing module on the schematic with the extraction's wiring against the extracted loop")
    print("the extracted loop's second pole, with RZ in place, is the pole pair, sqrt(p2 x 1/(RZ C1)) in the sizing module")
    print("figure         hand    extracted")
    for name in ("pair_mhz", "crossover_mhz", "pm_deg"):
        print(f"{name:14s} {found['hand'][name]:7.1f} {found['extracted'][name]:9.1f}")
    print(f"p2_mhz         {found['hand']['p2_mhz']:7.1f}         -")
    return 0


if __name__ == "__main__":
    sys.exit(main())
