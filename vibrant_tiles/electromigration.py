import math
import re
from pathlib import Path

from .tech import GRID, snap

# black's law, from the Tj of the kit's figures
EXPONENT = 2
ACTIVATION_EV = 0.9
BOLTZMANN_EV = 8.617333262e-5
REFERENCE_C = 90.0
KELVIN = 273.15

LAYER_START = re.compile(r"^\s*LAYER\s+(\S+)\s*$", re.MULTILINE)
STATEMENT = re.compile(r"\b(TYPE|DCCURRENTDENSITY)\b([^;]*);")
FIGURE = re.compile(r"^\s*AVERAGE\s+([-+0-9.eE]+)\s*$")


class LimitError(ValueError):
    pass


class Limits(dict):
    """Average current limit of each layer at 90 C, in A per um of width or, on cut layers, A per cut."""

    def __init__(self, figures, cuts):
        super().__init__(figures)
        self.cuts = frozenset(cuts)


def read_limits(lef_path):
    path = Path(lef_path)
    if not path.is_file():
        raise LimitError(f"{path}: no technology LEF")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise LimitError(f"{path}: unreadable technology LEF ({error})") from None
    text = re.sub(r"#.*", "", text)

    figures = {}
    cuts = set()
    for start in LAYER_START.finditer(text):
        name = start.group(1)
        end = re.compile(rf"^\s*END\s+{re.escape(name)}\s*$", re.MULTILINE).search(text, start.end())
        if end is None:
            raise LimitError(f"{path}: LAYER {name} has no END")
        kind = None
        densities = []
        for statement in STATEMENT.finditer(text, start.end(), end.start()):
            if statement.group(1) == "TYPE":
                kind = kind or statement.group(2).strip()
            else:
                densities.append(statement.group(2))
        averages = [body for body in densities if body.split()[:1] == ["AVERAGE"]]
        if not averages:
            continue
        if len(averages) > 1 or kind not in ("ROUTING", "CUT"):
            raise LimitError(f"{path}: LAYER {name} has {len(averages)} DCCURRENTDENSITY AVERAGE figures "
                             f"on a layer of type {kind}")
        match = FIGURE.match(averages[0])
        try:
            value = float(match.group(1)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise LimitError(f"{path}: LAYER {name}: cannot read DCCURRENTDENSITY{averages[0]}")

        # the kit's comments give its cut-layer figures in mA per via, so they are taken per cut, not per um2
        figures[name] = value * 1e-3
        if kind == "CUT":
            cuts.add(name)
    if not figures:
        raise LimitError(f"{path}: no DCCURRENTDENSITY AVERAGE figure on any layer")
    return Limits(figures, cuts)


def derate(temp_c):
    """Factor on the 90 C limit at a junction temperature; the 90 C figure stands below 90 C."""
    if temp_c <= REFERENCE_C:
        return 1.0
    hot = temp_c + KELVIN
    reference = REFERENCE_C + KELVIN
    return math.exp(ACTIVATION_EV / (EXPONENT * BOLTZMANN_EV) * (1 / hot - 1 / reference))


def limit(limits, layer, temp_c):
    if layer not in limits:
        raise LimitError(f"no current limit for {layer}")
    return limits[layer] * derate(temp_c)


def hottest_limit(limits, layer, temps):
    temps = list(temps)
    if not temps:
        raise LimitError(f"{layer}: no temperature to size for")
    return limit(limits, layer, max(temps))


def width_for(current_a, layer, temps, limits, minimum):
    if layer in limits.cuts:
        raise LimitError(f"{layer} is a cut layer, sized in cuts")
    per_um = hottest_limit(limits, layer, temps)
    current = abs(current_a)
    least = math.ceil(round(minimum / GRID, 6))
    steps = max(least, math.ceil(round(current / per_um / GRID, 6)))

    # settle on exactly the product that the check computes from the recorded width
    while snap(steps * GRID) * per_um < current:
        steps += 1
    while steps > least and snap((steps - 1) * GRID) * per_um >= current:
        steps -= 1
    return snap(steps * GRID)


def cuts_for(current_a, layer, temps, limits):
    if layer not in limits.cuts:
        raise LimitError(f"{layer} is not a cut layer")
    per_cut = hottest_limit(limits, layer, temps)
    current = abs(current_a)
    cuts = max(1, math.ceil(current / per_cut))
    while cuts * per_cut < current:
        cuts += 1
    while cuts > 1 and (cuts - 1) * per_cut >= current:
        cuts -= 1
    return cuts
