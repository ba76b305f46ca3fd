import sys
from pathlib import Path

from vibrant_tiles.build import load_currents, mos_primitive, write_netlist
from vibrant_tiles.primitive import Device, Primitive

# MB, M0 and M12 (1:5:20) in 2.5/1.25 unit fingers, in pairs that share a
# drain, in four rows of which the last two are the first two turned by 180
# degrees, so every device shares the array's centre. A W/L of 8 keeps M0's saturation voltage low for
# the tail's headroom. L is kept short because the gates of all three load the
# bias node, which MB's 20 uA must recharge after every step: at L = 2 um the
# node settled in about 25 ns and left a slow tail on the step.
OUTER = "CCCCBBCCCCCCAACCCCCCBBCCCC"
INNER = "CCCCBBCCCCBBCCCCBBCCCCCCCC"

BIAS_MIRROR = Primitive(
    name="bias_mirror",
    device="nfet_01v8",
    w=10,
    l=1.25,
    fingers=4,
    pattern=f"{OUTER}/{INNER}/{INNER[::-1]}/{OUTER[::-1]}",
    devices={
        "A": Device("MB", {"d": "IBIAS", "g": "IBIAS", "s": "VSS"}),
        "B": Device("M0", {"d": "TAIL", "g": "IBIAS", "s": "VSS"}),
        "C": Device("M12", {"d": "OUT", "g": "IBIAS", "s": "VSS"}),
    },
    dummies=1,
    ring="ptap",
)


CURRENTS = Path(__file__).parent / "currents" / "bias_mirror.json"

# the tail leaves at the top towards the pair, OUT at the top towards the load
# and the Miller capacitor, and IBIAS at the bottom for the op-amp's pin
BUSES = {"left": ["TAIL", "IBIAS"], "right": ["OUT"]}
EXITS = (("TAIL", "left", "top"), ("OUT", "right", "top"), ("IBIAS", "left", "bottom"))


def build(build_dir="build"):
    return mos_primitive(BIAS_MIRROR, build_dir, load_currents(CURRENTS), BUSES, exits=EXITS)


def netlist(build_dir="build"):
    write_netlist(BIAS_MIRROR, build_dir)


if __name__ == "__main__":
    build(*sys.argv[1:])
