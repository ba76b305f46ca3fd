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
