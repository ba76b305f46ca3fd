import sys
from pathlib import Path

from vibrant_tiles import checks
from vibrant_tiles.build import mos_primitive, write_netlist
from vibrant_tiles.checks.common import CheckError
from vibrant_tiles.operating import Corner, OperatingError, cell_design_currents
from vibrant_tiles.primitive import Device, Primitive
from vibrant_tiles.router import RoutingError
from vibrant_tiles.views import ViewError, write_views

HERE = Path(__file__).resolve().parent

# MA and MB in 2/1 um unit fingers, two of MA to eight of MB. Each row holds
# one finger of MA, at opposite ends so that the two rows share one centroid,
# because a lone MA finger between two of MB would need VDD on both of its
# strips.
PMOS_MIRROR = Primitive(
    name="pmos_mirror",
    device="pfet_01v8",
    w=4,
    l=1,
    fingers=2,
    pattern="ABBBB/BBBBA",
    devices={
        "A": Device("MA", {"d": "IREF", "g": "IREF", "s": "VDD"}),
        "B": Device("MB", {"d": "OUT", "g": "IREF", "s": "VDD"}),
    },
    dummies=1,
    ring="ntap",
)

BENCH = HERE / "op_pmos_mirror.spice"
CORNERS = [Corner("tt_27", "tt", 27), Corner("ss_125", "ss", 125), Corner("ff_m40", "ff", -40)]

BUSES = {"left": ["IREF"], "right": ["OUT"]}
OWN_CHECKS = ("centroid", "dummies", "ring", "current")
EXITS = (("IREF", "left", "bottom"), ("OUT", "right", "top"))


def build(build_dir, primitive=PMOS_MIRROR, bench=BENCH, buses=BUSES, exits=EXITS):
    build_dir = Path(build_dir)
    name = primitive.name

    # netlist, then the currents that size its wiring
    write_netlist(primitive, build_dir)
    currents = cell_design_currents(name, build_dir / "netlist" / f"{name}.spice", bench, CORNERS,
                                    build_dir / "op" / "run", jobs=2, out=build_dir / "currents" / f"{name}.json",
                                    op_out=build_dir / "op")

    # layout and views
    mos_primitive(primitive, build_dir, currents, buses, exits=exits)
    return write_views(name, build_dir)


def check(build_dir, name=PMOS_MIRROR.name):
    """The own checks that signoff does not make, as the library's cells get them."""
    results = checks.run(build_dir, name, OWN_CHECKS)
    for result in results:
        print(result.report())
    return all(result.passed for result in results)


def main(argv):
    if len(argv) != 1:
        print("usage: python examples/pmos_mirror.py BUILD_DIR", file=sys.stderr)
        return 2
    try:
        written = build(argv[0])
        print(f"pmos_mirror: built under {argv[0]}, LEF {written['lef']}")
        passed = check(argv[0])
    except (OperatingError, RoutingError, ViewError, CheckError) as error:
        print(f"pmos_mirror: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"pmos_mirror: own checks {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
