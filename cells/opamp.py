import sys
from pathlib import Path

from cells import bias_mirror, load_mirror, miller_cap, pair, rnull
from cells.bias_mirror import BIAS_MIRROR
from cells.load_mirror import LOAD_MIRROR
from cells.miller_cap import MILLER_CAP
from cells.pair import PAIR
from cells.rnull import RNULL
from vibrant_tiles import electromigration, router
from vibrant_tiles.assembly import Assembly, TrackChannel, pin_end
from vibrant_tiles.block import write_netlist
from vibrant_tiles.build import load_currents
from vibrant_tiles.primitive import Block
from vibrant_tiles.ring import WIDTH as RING_WIDTH
from vibrant_tiles.tech import kit, snap
from vibrant_tiles.views import write_views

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

CELLS = (pair, load_mirror, bias_mirror, miller_cap, rnull)
CURRENTS = Path(__file__).parent / "currents" / "opamp.json"

# floorplan, in um: the NMOS row (pair, bias mirror) at the bottom, the PMOS
# row (load mirror) above the channel that joins them, the nulling resistor
# beside the load and the Miller capacitor, turned so that its pins face the
# rest, at the right
EDGE = 3.0              # block edge to the cells, room for the pins' wires
GAP = 3.0               # between neighbouring cells' boundaries
CHANNEL = 5.0           # height of the channel between the rows
PIN = 0.5               # length of a pin at the block's edge
SUPPLY = 1.0            # met1 that joins the rings


def feeds_of(currents, cell, device, terminal):
    """Every terminal of one device's fingers in a cell, as the routing record names them."""
    prefix = f"{cell}/{device}_"
    found = sorted(name for name in currents if name.startswith(prefix) and name.endswith(f":{terminal}"))
    if not found:
        raise router.RoutingError(f"no design current for {cell}/{device} at {terminal}")
    return found


def netlist(build_dir="build"):
    return write_netlist(OPAMP, build_dir)


def build(build_dir="build"):
    build_dir = Path(build_dir)
    for module in CELLS:
        module.build(build_dir)
        write_views(module.__name__.split(".")[-1], build_dir)
    netlist(build_dir)

    currents = load_currents(CURRENTS)
    sizer = router.Sizer(currents, electromigration.read_limits(kit().tech_lef))
    block = Assembly("opamp", sizer, build_dir)

    # what each wire carries: the drains' current on N1 and N2, the tail's on
    # TAIL, M12's on OUT, MB's on IBIAS, and while slewing the tail's through
    # CC on NZ; the supplies carry the whole supply current
    carries = {
        "N1": feeds_of(currents, "pair", "M1", "d"), "N2": feeds_of(currents, "pair", "M2", "d"),
        "TAIL": feeds_of(currents, "bias_mirror", "M0", "d"), "OUT": feeds_of(currents, "bias_mirror", "M12", "d"),
        "NZ": feeds_of(currents, "bias_mirror", "M0", "d"), "IBIAS": feeds_of(currents, "bias_mirror", "MB", "d"),
        "INN": feeds_of(currents, "pair", "M1", "g"), "INP": feeds_of(currents, "pair", "M2", "g"),
        "VDD": sum((feeds_of(currents, "load_mirror", device, "s") for device in ("M3", "M4", "M11")), []),
        "VSS": sum((feeds_of(currents, "bias_mirror", device, "s") for device in ("MB", "M0", "M12")), []),
    }

    # the NMOS row
    paired = block.place("pair", EDGE + 12.0, EDGE)
    biased = block.place("bias_mirror", snap(paired.boundary.right + GAP), EDGE)
    channel_bottom = snap(max(paired.boundary.top, biased.boundary.top))

    # the load centred on the pair's centre line, so that N1 and N2 mirror D1 and D2
    drain_left, _, _ = pin_end(paired, "D1", "met2", "top")
    drain_right, _, _ = pin_end(paired, "D2", "met2", "top")
    centre = (drain_left + drain_right) / 2
    _, load_box, load_pins = block.footprint("load_mirror")
    load_mid = sum(box.center().x for net in ("N1", "N2") for _, box in load_pins[net]) / 2
    loaded = block.place("load_mirror", snap(centre - load_mid + load_box.left), snap(channel_bottom + CHANNEL))
    nulled = block.place("rnull", snap(loaded.boundary.right + GAP), snap(channel_bottom + CHANNEL))
    capped = block.place("miller_cap", snap(max(biased.boundary.right, nulled.boundary.right) + GAP), EDGE,
                         mirror=True)

    # the channel between the rows
    channel = TrackChannel("rows", channel_bottom, snap(channel_bottom + CHANNEL))
    for placed, net, local, side, which in (
            (paired, "N1", "D1", "top", None), (paired, "N2", "D2", "top", None),
            (paired, "TAIL", "S", "top", "right"), (biased, "TAIL", "TAIL", "top", None),
            (biased, "OUT", "OUT", "top", None), (loaded, "N1", "N1", "bottom", None),
            (loaded, "N2", "N2", "bottom", None), (loaded, "OUT", "OUT", "bottom", None)):
        x, y, width = pin_end(placed, local, "met2", side, which)
        channel.add(net, x, y, width, carries[net])

    # RZ hangs from N2's track, and N1's track reaches as far the other way
    resistor_x, resistor_y = pin_centre(nulled, "RA", "met1")
    channel.add("N2", resistor_x, channel.top, 0.0, carries["N2"])
    # OUT leaves its track short of the Miller capacitor and reaches its BOT pin in met2, because Magic holds
    # met3 of another net 1.34 um from any capm, the dummy units' included
    bus_x, bus_y = pin_centre(capped, "BOT", "met2")
    out_x = snap(capped.boundary.left - GAP / 2)
    channel.tap("OUT", out_x, carries["OUT"])
    levels = channel.route(block, [["TAIL"], ["OUT"], ["N1", "N2"]], stretch={"N1": snap(2 * centre - resistor_x)})
    # the block's own checks and LVS name the inner nets by these texts
    block.name_net("N1", "met3", drain_left, levels["N1"])
    block.name_net("N2", "met3", drain_right, levels["N2"])
    block.name_net("TAIL", "met3", pin_end(paired, "S", "met2", "top", "right")[0], levels["TAIL"])
    block.wire("OUT", "met2", [(out_x, levels["OUT"]), (out_x, bus_y), (bus_x, bus_y)], 0.0, carries["OUT"])
    block.wire("N2", "met2", [(resistor_x, channel.top), (resistor_x, resistor_y)], 0.0, carries["N2"])
    block.stack("N2", resistor_x, resistor_y, "met1", "met2", carries["N2"], along="y")

    # NZ in met4 from RZ's far end to the Miller capacitor's TOP pin on its top-plate spine, clear of its array
    zero_x, zero_y = pin_centre(nulled, "RB", "met1")
    spine_x, spine_y = pin_centre(capped, "TOP", "met4")
    block.stack("NZ", zero_x, zero_y, "met1", "met4", carries["NZ"], along="y")
    block.wire("NZ", "met4", [(zero_x, zero_y), (zero_x, spine_y), (spine_x, spine_y)], 0.0, carries["NZ"])
    block.name_net("NZ", "met4", zero_x, zero_y)

    # the outline: pins leave by its bottom and top edges
    cells = [placed.boundary for placed in block.placed.values()]
    left = snap(min(min(box.left for box in cells), 2 * centre - resistor_x) - EDGE)
    outline = (left, 0.0, snap(max(box.right for box in cells) + EDGE), snap(max(box.top for box in cells) + EDGE))

    # inputs and bias at the bottom, the output at the top
    for placed, net, local, side in ((paired, "INN", "G1", "bottom"), (paired, "INP", "G2", "bottom"),
                                     (biased, "IBIAS", "IBIAS", "bottom"), (loaded, "OUT", "OUT", "top")):
        x, y, width = pin_end(placed, local, "met2", side)
        edge_pin(block, net, "met2", x, y, outline, side, width, carries[net])

    # supplies: the rings of VSS joined in met1 and brought to the bottom edge, VDD's ring to the top edge
    joins = [(paired, biased, "right"), (biased, capped, "right")]
    for first, second, _ in joins:
        y = snap(EDGE + 2.0)
        block.wire("VSS", "met1", [(ring_edge(first, "right"), y), (ring_edge(second, "left"), y)], SUPPLY,
                   carries["VSS"])
    resistor_ring = ring_edge(nulled, "bottom")
    x = snap(nulled.boundary.left + 1.0)
    block.wire("VSS", "met1", [(x, resistor_ring), (x, ring_edge(biased, "top"))], SUPPLY, carries["VSS"])
    edge_pin(block, "VSS", "met1", snap(paired.boundary.center().x), ring_edge(paired, "bottom"), outline, "bottom",
             SUPPLY, carries["VSS"])
    edge_pin(block, "VDD", "met1", snap(loaded.boundary.center().x), ring_edge(loaded, "top"), outline, "top",
             SUPPLY, carries["VDD"])

    block.drawing.box("boundary", *outline)
    block.write(build_dir / "gds")
    return block


def edge_pin(block, net, layer, x, y, outline, side, width, feeds):
    """A wire from (x, y) to the outline's bottom or top edge, labelled as the block's pin there."""
    edge = outline[1] if side == "bottom" else outline[3]
    inward = 1 if side == "bottom" else -1
    width = block.wire(net, layer, [(x, y), (x, snap(edge + inward * width / 2))], width, feeds)
    block.drawing.label(net, layer, x - width / 2, min(edge, edge + inward * PIN), x + width / 2,
                        max(edge, edge + inward * PIN))


def pin_centre(placed, net, layer):
    box = placed.pin(net, layer)[0][1]
    return snap(box.center().x), snap(box.center().y)


def ring_edge(placed, side, width=SUPPLY):
    """Where a wire of the given width into a cell's guard ring must end, so that it ends flush with the ring's inside."""
    box = placed.ring
    inside = RING_WIDTH - width / 2
    return snap({"left": box.left + inside, "right": box.right - inside, "bottom": box.bottom + inside,
                 "top": box.top - inside}[side])


if __name__ == "__main__":
    build(*sys.argv[1:])
