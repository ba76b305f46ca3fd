import sys

from cells.bias_mirror import BIAS_MIRROR
from cells.load_mirror import LOAD_MIRROR
from cells.miller_cap import MILLER_CAP
from cells.pair import PAIR
from cells.rnull import RNULL
from vibrant_tiles.block import write_netlist
from vibrant_tiles.primitive import Block

# M2's gate is the non-inverting input: it pulls N2, the gate of the inverting
# second stage M11, down. RZ and CC run from N2 to OUT, with CC's bottom plate
# on the low-impedance OUT.
OPAMP = Block(
    name="opamp",
    primitives=[PAIR, LOAD_MIRROR, BIAS_MIRROR, MILLER_CAP, RNULL],
    nets={
        "pair.D1": "N1", "pair.D2": "N2", "pair.G1": "INN", "pair.G2": "INP", "pair.S": "TAIL", "pair.VSS": "VSS",
        "load_mirror.N1": "N1", "load_mirror.N2": "N2", "load_mirror.OUT": "OUT", "load_mirror.VDD": "VDD",
        "bias_mirror.IBIAS": "IBIAS", "bias_mirror.OUT": "OUT", "bias_mirror.TAIL": "TAIL", "bias_mirror.VSS": "VSS",
        "rnull.RA": "N2", "rnull.RB": "NZ", "rnull.VSS": "VSS",
        "miller_cap.TOP": "NZ", "miller_cap.BOT": "OUT", "miller_cap.VSS": "VSS",
    },
    spec="opamp",
    ports=("VDD", "VSS", "INP", "INN", "OUT", "IBIAS"),
)


def netlist(build_dir="build"):
    return write_netlist(OPAMP, build_dir)


def build(build_dir="build"):
    # no layout yet: the block is its netlist
    return netlist(build_dir)


if __name__ == "__main__":
    build(*sys.argv[1:])
