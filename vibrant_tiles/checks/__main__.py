import sys
from pathlib import Path

from ..tech import KitError, kit
from . import centroid, current, dummies, ring
from .common import CheckError

GEOMETRY = ("centroid", "dummies", "ring")


def run(build_dir, cell, names):
    build_dir = Path(build_dir)
    gds = build_dir / "gds" / f"{cell}.gds"
    grid = build_dir / "gds" / f"{cell}.grid.json"
    netlist = build_dir / "netlist" / f"{cell}.spice"
    results = []
    for name in names:
        if name == "centroid":
            results.append(centroid.check(gds, netlist))
        elif name == "dummies":
            results.append(dummies.check(gds, grid, netlist))
        elif name == "ring":
            results.append(ring.check(gds, grid))
        elif name == "current":
            try:
                lef = kit().tech_lef
            except KitError as error:
                raise CheckError(str(error)) from None
            routes = build_dir / "gds" / f"{cell}.routes.json"
            results.append(current.check(gds, routes, build_dir / "op" / f"{cell}.json", lef))
        else:
            raise CheckError(f"no check named {name}")
    return results


def main(argv):
    """python -m vibrant_tiles.checks [--only a,b] BUILD_DIR CELL ..."""
    names = list(GEOMETRY)
    if argv[:1] == ["--only"] and len(argv) > 1:
        names = argv[1].split(",")
        argv = argv[2:]
    if len(argv) < 2:
        print("usage: python -m vibrant_tiles.checks [--only centroid,dummies,ring,current] BUILD_DIR CELL ...",
              file=sys.stderr)
        return 2
    build_dir, cells = argv[0], argv[1:]
    failed = 0
    for cell in cells:
        try:
            results = run(build_dir, cell, names)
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
