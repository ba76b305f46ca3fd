import sys
from pathlib import Path

from . import centroid, dummies, ring
from .common import CheckError


def run(build_dir, cell):
    gds = Path(build_dir) / "gds" / f"{cell}.gds"
    grid = Path(build_dir) / "gds" / f"{cell}.grid.json"
    netlist = Path(build_dir) / "netlist" / f"{cell}.spice"
    return [
        centroid.check(gds, netlist),
        dummies.check(gds, grid, netlist),
        ring.check(gds, grid),
    ]


def main(argv):
    if len(argv) < 2:
        print("usage: python -m vibrant_tiles.checks BUILD_DIR CELL ...", file=sys.stderr)
        return 2
    build_dir, cells = argv[0], argv[1:]
    failed = 0
    for cell in cells:
        try:
            results = run(build_dir, cell)
        except CheckError as error:
            print(f"cannot check {cell}: {error}")
            failed += 1
            continue
        for result in results:
            print(result.report())
            failed += not result.passed
    print(f"own checks: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
