import sys
from pathlib import Path

from vibrant_tiles.build import load_currents, mos_primitive, write_netlist
from vibrant_tiles.primitive import Device, Primitive

# MB, M0 and M12 in 4/2 unit fingers, in pairs that share a drain; the second
# row is the first turned by 180 degrees, so every device shares the array's
# centre. Wide units keep M0's saturation voltage low for the tail's headroom,
# and the long ones raise M12's output resistance for the second stage's gain.
ROW = "CCCCBBCCCCBBCCCCBBCCAACCBBCCCCBBCCCCCCCCCC"

BIAS_MIRROR = Primitive(
    name="bias_mirror",
    device="nfet_01v8",
    w=16,
    l=2,
    fingers=4,
    pattern=f"{ROW}/{ROW[::-1]}",
    devices={
        "A": Device("MB", {"d": "IBIAS", "g": "IBIAS", "s": "VSS"}),
        "B": Device("M0", {"d": "TAIL", "g": "IBIAS", "s": "VSS"}),
        "C": Device("M12", {"d": "OUT", "g": "IBIAS", "s": "VSS"}),
    },
    dummies=1,
    ring="ptap",
)


CURRENTS = Path(__file__).parent / "currents" / "bias_mirror.json"


def build(build_dir="build"):
    return mos_primitive(BIAS_MIRROR, build_dir, load_currents(CURRENTS))


def netlist(build_dir="build"):
    write_netlist(BIAS_MIRROR, build_dir)


if __name__ == "__main__":
    build(*sys.argv[1:])
