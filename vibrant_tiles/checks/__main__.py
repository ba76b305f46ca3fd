import sys

from . import GEOMETRY, run
from .common import CheckError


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
