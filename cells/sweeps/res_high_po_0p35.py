import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from vibrant_tiles.ngspice import SimulationError
from vibrant_tiles.resistor import measure, segment_deck, write_sweep
from vibrant_tiles.tech import KitError, kit

DEVICE = "res_high_po_0p35"
PROCESS = "tt"
TEMPS = (-40, 27, 125)
LENGTHS = (0.5, 1, 2, 5, 10, 20, 40)
OUTPUT = Path(__file__).with_suffix(".csv")
GENERATED_BY = "make sweeps (python -m cells.sweeps.res_high_po_0p35)"


def sweep(work, jobs=2, temps=TEMPS, lengths=LENGTHS, model_lib=None):
    """Rows of (process, temp, L, ohms), one ngspice run a point."""
    model_lib = model_lib or kit().model_lib
    points = [(temp, length) for temp in temps for length in lengths]

    def one(point):
        temp, length = point
        deck = segment_deck(length, model_lib, PROCESS, temp, DEVICE)
        return measure(deck, Path(work) / f"{PROCESS}_{temp:g}_{length:g}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        ohms = list(pool.map(one, points))
    return [(PROCESS, temp, length, value) for (temp, length), value in zip(points, ohms)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cells.sweeps.res_high_po_0p35",
                                     description=f"Resistance of one {DEVICE} segment against L and temperature.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default 2)")
    parser.add_argument("--out", default=OUTPUT, type=Path, help="output file (default beside this script)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error(f"jobs must be at least 1, not {arguments.jobs}")

    with tempfile.TemporaryDirectory(prefix="sweep_") as work:
        try:
            rows = sweep(work, arguments.jobs)
        except (SimulationError, KitError) as error:
            print(f"{DEVICE} sweep: FAIL: {error}", file=sys.stderr)
            return 1
    write_sweep(arguments.out, rows, GENERATED_BY)
    print(f"{DEVICE} sweep: {len(rows)} points written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
