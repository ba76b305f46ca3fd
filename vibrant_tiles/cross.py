from .definition import DUMMY, DefinitionError
from .primitive import GROUND_NAMES, IDENTIFIER, MOS_RINGS, Device, Primitive
from .tiler import tile

LETTERS = ("A", "B")


def cross_coupled(name, device, w, l, fingers, pattern, drains, sources, devices, dummies=1, ring=None,
                  kit="sky130A"):
    """A common-centroid pair of nfet_01v8 or pfet_01v8 whose gates sit on each other's drains, as a Primitive.

    drains, sources and devices are pairs, A's first. A's drain is B's gate
    and B's drain is A's gate. The sources may be one net (a pfet latch on
    VDD) or two (the nfet latch of a StrongARM). Where they differ, a D must
    stand between A's and B's fingers in every row, and a run of an even
    number of fingers puts its source on both outer strips and its drain
    between its own fingers. ring defaults to the one that suits the device.
    """
    owner = f"primitive {name}"

    def fail(field_name, message):
        raise DefinitionError(owner, field_name, message)

    # device and pattern
    if not isinstance(device, str) or device not in MOS_RINGS:
        fail("device", f"a cross-coupled pair is drawn of {' or '.join(MOS_RINGS)}, not {device!r}")
    if not isinstance(pattern, str):
        fail("pattern", f"must be a string, not {pattern!r}")
    strange = sorted(set(pattern) - {*LETTERS, DUMMY, "/"})
    if strange:
        fail("pattern", f"{pattern!r} holds {', '.join(repr(letter) for letter in strange)}; a cross-coupled "
                        f"pair takes A, B and {DUMMY} only, rows separated by /")

    # the pairs of names
    for field_name, value in (("drains", drains), ("sources", sources), ("devices", devices)):
        if not isinstance(value, (tuple, list)) or len(value) != 2:
            fail(field_name, f"must be a pair, A's first, not {value!r}")
        for entry in value:
            if not isinstance(entry, str) or not IDENTIFIER.fullmatch(entry):
                fail(field_name, f"{entry!r} is not a SPICE identifier")
            if field_name != "devices" and entry.lower() in GROUND_NAMES:
                fail(field_name, f"{entry!r} is ngspice's ground node, so a testbench could not hold it apart; "
                                 f"name it VSS or another net")

    # nets: ngspice ignores case, so LP and lp are one node
    drain_a, drain_b = (net.lower() for net in drains)
    source_nets = {net.lower() for net in sources}
    if drain_a == drain_b:
        fail("drains", f"A and B both drain into {drains[0]}, so each gate would sit on its own drain")
    for letter, drain in zip(LETTERS, drains):
        if drain.lower() in source_nets:
            fail("drains", f"{letter}'s drain {drain} is a source net ({' and '.join(dict.fromkeys(sources))}), "
                           f"so {'B' if letter == 'A' else 'A'}'s gate would sit on a source")
    if len(source_nets) == 1 and sources[0] != sources[1]:
        fail("sources", f"{sources[0]} and {sources[1]} are one net to ngspice; spell them alike")

    # one finger count a side
    counts = [pattern.count(letter) for letter in LETTERS]
    if counts[0] != counts[1]:
        fail("pattern", f"{pattern!r} holds {counts[0]} fingers of A ({devices[0]}) and {counts[1]} of B "
                        f"({devices[1]}); the two sides of a latch must be equal")

    # sources outside, so that each drain is the strip shared between its own fingers
    letter_a, letter_b = LETTERS
    pair = {
        letter_a: Device(devices[0], {"d": drains[0], "g": drains[1], "s": sources[0]}, outer="s"),
        letter_b: Device(devices[1], {"d": drains[1], "g": drains[0], "s": sources[1]}, outer="s"),
    }
    primitive = Primitive(name=name, device=device, w=w, l=l, fingers=fingers, pattern=pattern, devices=pair,
                          dummies=dummies, ring=MOS_RINGS[device] if ring is None else ring, kit=kit)
    for drain in drains:
        if drain.lower() == primitive.supply.lower():
            fail("drains", f"drain {drain} is the ring's supply, which would hold the latch node there")

    # one common centroid, exactly, in unit steps
    places = {letter: [] for letter in LETTERS}
    for unit in tile(primitive).units:
        if unit.letter in places:
            places[unit.letter].append((unit.col, unit.row))
    sums = {letter: (sum(col for col, _ in cells), sum(row for _, row in cells)) for letter, cells in places.items()}
    if sums[letter_a] != sums[letter_b]:
        found = {letter: tuple(total / counts[0] - primitive.dummies for total in sums[letter])
                 for letter in LETTERS}
        fail("pattern", f"{pattern!r} puts A's centroid at column {found['A'][0]:g}, row {found['A'][1]:g} and "
                        f"B's at column {found['B'][0]:g}, row {found['B'][1]:g} (unit steps from the top left "
                        f"of the pattern), and a cross-coupled pair is drawn on one common centroid")
    return primitive
