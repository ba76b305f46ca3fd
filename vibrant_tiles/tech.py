import os
import warnings
from dataclasses import dataclass
from pathlib import Path

GRID = 0.005
DBU = 0.001

KITS = ("sky130A",)

# gds layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly.res": (66, 13),
    "rpm": (86, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "capm": (89, 44),
    "boundary": (235, 4),
}

# rule values used to place shapes, in um, named after the kit's rules
RULES = {
    "difftap.1": 0.15,      # diff/tap width
    "difftap.3": 0.27,      # diff/tap spacing
    "poly.1a": 0.15,        # poly width
    "poly.2": 0.21,         # poly spacing
    "poly.4": 0.075,        # poly to diff spacing
    "poly.5": 0.055,        # poly to tap spacing
    "poly.7": 0.25,         # diff extension past gate
    "poly.8": 0.13,         # poly endcap past diff
    "poly.9": 0.48,         # poly resistor to diff/tap spacing
    "licon.1": 0.17,        # licon size
    "licon.1b": 0.19,       # licon width inside a poly resistor head
    "licon.1c": 2.0,        # licon length inside a poly resistor head
    "licon.2": 0.17,        # licon spacing
    "licon.2c": 0.51,       # slotted licon spacing, long edges facing
    "licon.5a": 0.04,       # diff enclosure of licon
    "licon.5c": 0.06,       # diff enclosure of licon, one direction
    "licon.7": 0.12,        # tap enclosure of licon, one direction
    "licon.8": 0.05,        # poly enclosure of licon
    "licon.8a": 0.08,       # poly enclosure of licon, one direction
    "licon.9": 0.11,        # poly licon to psdm
    "licon.11": 0.055,      # diff licon to gate
    "licon.14": 0.19,       # poly licon to diff
    "npc.1": 0.27,          # npc width
    "npc.enc": 0.10,        # npc enclosure of poly licon
    "rpm.1a": 1.27,         # rpm width
    "rpm.3": 0.20,          # rpm enclosure of the poly resistor
    "rpm.4": 0.11,          # psdm enclosure of the poly resistor
    "rpm.5": 0.095,         # npc enclosure of the poly resistor
    "li.1": 0.17,           # li1 width
    "li.3": 0.17,           # li1 spacing
    "li.5": 0.08,           # li1 enclosure of licon, one direction
    "li.6": 0.0561,         # li1 area
    "ct.1": 0.17,           # mcon size
    "ct.2": 0.19,           # mcon spacing
    "m1.1": 0.14,           # met1 width
    "m1.2": 0.14,           # met1 spacing
    "m1.4": 0.03,           # met1 enclosure of mcon
    "m1.5": 0.06,           # met1 enclosure of mcon, one direction
    "m1.6": 0.083,          # met1 area
    "via.1a": 0.15,         # via size
    "via.2": 0.17,          # via spacing
    "via.4a": 0.055,        # met1 enclosure of via
    "via.5a": 0.085,        # met1 enclosure of via, one direction
    "m2.1": 0.14,           # met2 width
    "m2.2": 0.14,           # met2 spacing
    "m2.4": 0.055,          # met2 enclosure of via
    "m2.5": 0.085,          # met2 enclosure of via, one direction
    "m2.6": 0.0676,         # met2 area
    "via2.1a": 0.2,         # via2 size
    "via2.2": 0.2,          # via2 spacing
    "via2.4a": 0.085,       # met2 enclosure of via2, one direction
    "m3.1": 0.3,            # met3 width
    "m3.2": 0.3,            # met3 spacing
    "via3.1a": 0.2,         # via3 size
    "via3.2": 0.2,          # via3 spacing
    "m4.1": 0.3,            # met4 width
    "m4.2": 0.3,            # met4 spacing
    "m4.5b": 0.4,           # met4 spacing to met4 wider than 3 um
    "capm.1": 1.0,          # capm width
    "capm.2a": 0.84,        # capm spacing
    "capm.3": 0.14,         # met3 enclosure of capm
    "capm.11": 1.34,        # capm to met3 that does not surround it (Magic)
    "nsd.enc": 0.125,       # implant enclosure of diff/tap
    "psd.5a": 0.125,        # psdm enclosure of pdiff
    "nsd.1": 0.38,          # implant width and spacing
    "nwell.1": 0.84,        # nwell width
    "nwell.enc": 0.18,      # nwell enclosure of pdiff and ntap
    "nwell.space.ndiff": 0.34,
}

MODELS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
    "res_high_po_0p35": "sky130_fd_pr__res_high_po_0p35",
}


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def tech_lef(self):
        return self.root / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

    @property
    def model_lib(self):
        return self.root / "libs.tech/combined/sky130.lib.spice"


# where the kit is looked for when neither the call nor PDK_ROOT names a root
DEFAULT_ROOT = "/opt/pdk"


class KitWarning(UserWarning):
    pass


def kit(name=None, pdk_root=None):
    """The kit by name, under pdk_root, else $PDK_ROOT, else DEFAULT_ROOT with a KitWarning that says so."""
    name = name or os.environ.get("PDK", "sky130A")
    if name not in KITS:
        raise KitError(f"kit: unknown kit {name!r}, known kits are {', '.join(KITS)}")
    base = pdk_root or os.environ.get("PDK_ROOT")
    if not base:
        base = DEFAULT_ROOT
        warnings.warn(f"kit: PDK_ROOT is not set, so {name} is looked for under {base}", KitWarning, stacklevel=2)
    root = Path(base) / name
    if not root.is_dir():
        raise KitError(f"kit: {name} is not installed under {root.parent}")
    return Kit(name, root)


def on_grid(value):
    return abs(snap(value) - value) <= 1e-9


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def to_dbu(value):
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{value} um is off the {GRID} um grid")
    return int(round(value / DBU))
