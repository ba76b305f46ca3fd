import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .datasheet import DatasheetError, Value, by_row, read_toml, read_values

COMMAND = "python -m vibrant_tiles.stretch"


class StretchError(DatasheetError):
    pass


@dataclass(frozen=True)
class Figure:
    row: str
    sweep: str
    figure: str
    unit: str
    corners: tuple
    # "max" or "min", the side of the row's limit, or None for a row without one
    limit: str = None
    bound: float = None


@dataclass
class Extremes:
    figure: Figure
    least: Value
    greatest: Value
    ci_least: Value
    ci_greatest: Value

    @property
    def least_held(self):
        return self.ci_least.value == self.least.value

    @property
    def greatest_held(self):
        return self.ci_greatest.value == self.greatest.value

    @property
    def held(self):
        return self.least_held and self.greatest_held

    @property
    def judged_held(self):
        """Whether the CI corners hold the side that the row's limit judges, or both sides where it has none."""
        if self.figure.limit == "max":
            return self.greatest_held
        if self.figure.limit == "min":
            return self.least_held
        return self.held


# specification

def specification(config, root=None, seen=None):
    """Corner names and [[spec]] entries of a configuration and of every file that it includes."""
    root = Path(root) if root is not None else Path.cwd()
    seen = set() if seen is None else seen
    path = Path(config)
    if path.resolve() in seen:
        raise StretchError(f"{path}: included twice")
    seen.add(path.resolve())

    data = read_toml(path)
    included = data.get("include", [])
    corners, entries = [], []
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_entries = specification(root / name, root, seen)
        corners += more_corners
        entries += more_entries
    corners += [corner.get("name") for corner in data.get("corner", [])]
    entries += data.get("spec", [])
    return corners, entries


def figures(config, root=None):
    """Every corner, and each stretch row that names fewer corners paired with its row over all of them."""
    corners, entries = specification(config, root)
    if not corners:
        raise StretchError(f"{config}: no corners")
    found = []
    for entry in entries:
        if not entry.get("stretch") or "corners" not in entry:
            continue
        name, figure = entry.get("name"), entry.get("figure")
        outside = [corner for corner in entry["corners"] if corner not in corners]
        if outside:
            raise StretchError(f"{config}: row {name} names {outside[0]}, which is not a corner")
        sweeps = [other.get("name") for other in entries
                  if other.get("figure") == figure and "corners" not in other and "samples" not in other]
        if not sweeps:
            raise StretchError(f"{config}: no row of {figure} over every corner beside {name}")
        limits = [side for side in ("max", "min") if side in entry]
        if len(limits) > 1:
            raise StretchError(f"{config}: row {name} has both a max and a min")
        limit = limits[0] if limits else None
        found.append(Figure(name, sweeps[0], figure, entry.get("unit", ""), tuple(entry["corners"]), limit,
                            entry[limit] if limit else None))
    if not found:
        raise StretchError(f"{config}: no stretch row names fewer corners than the specification")
    return corners, found


# values

def extremes(values, figure, corners, source="values.csv"):
    """Least and greatest of one figure over every corner and over its CI corners."""
    entries = by_row(values).get(figure.sweep)
    if not entries:
        raise StretchError(f"{source}: no value of row {figure.sweep}")
    strange = sorted({entry.where for entry in entries} - set(corners))
    if strange:
        raise StretchError(f"{source}: row {figure.sweep} has a value at {strange[0]}, which is not a corner")
    for corner in corners:
        if not any(entry.where == corner for entry in entries):
            raise StretchError(f"{source}: row {figure.sweep} has no value at {corner}")

    chosen = [entry for entry in entries if entry.where in figure.corners]
    return Extremes(figure,
                    min(entries, key=lambda entry: entry.value), max(entries, key=lambda entry: entry.value),
                    min(chosen, key=lambda entry: entry.value), max(chosen, key=lambda entry: entry.value))


def misses_of(found):
    """Sides that the CI corners do not hold: those that the rows judge, then those in each figure's favour."""
    misses, favourable = [], []
    for item in found:
        if not item.least_held:
            (favourable if item.figure.limit == "max" else misses).append(f"{item.figure.row}: the least over every corner, {item.least.text} {item.figure.unit} "
                          f"at {item.least.where}, lies below the CI corners' least, "
                          f"{item.ci_least.text} {item.figure.unit} at {item.ci_least.where}")
        if not item.greatest_held:
            (favourable if item.figure.limit == "min" else misses).append(f"{item.figure.row}: the greatest over every corner, {item.greatest.text} "
                          f"{item.figure.unit} at {item.greatest.where}, lies above the CI corners' greatest, "
                          f"{item.ci_greatest.text} {item.figure.unit} at {item.ci_greatest.where}")
    return misses, favourable


# report

def cell(entry):
    return f"{entry.text} ({entry.where})"


def held_text(item):
    if item.held:
        return "yes"
    if not item.least_held and not item.greatest_held:
        return "no, both"
    return "no, least" if not item.least_held else "no, greatest"


def limit_text(figure):
    if figure.limit is None:
        return "none, both sides judged"
    return f"{'at most' if figure.limit == 'max' else 'at least'} {figure.bound:g}"


def report(spec_dir, run_name, config="signoff/stretch.toml", root=None):
    corners, wanted = figures(config, root)
    path = Path(spec_dir) / "values.csv"
    values = read_values(path)
    found = [extremes(values, figure, corners, str(path)) for figure in wanted]
    misses, favourable = misses_of(found)

    ci = []
    for figure in wanted:
        ci += [corner for corner in figure.corners if corner not in ci]
    text = [
        "# The op-amp's stretch rows at every corner",
        "",
        f"Generated by `make stretch` ({COMMAND}) from the `signoff sim` run of {run_name}. The `noise`, `psrr`, "
        f"`swing` and `startup` benches ran once on the extracted op-amp, without mismatch, at all {len(corners)} "
        f"corners of the specification. In CI their stretch rows are judged at {len(ci)} of them only "
        f"({', '.join(ci)}), which the specification chose to bound each figure over the whole sweep. Where a row "
        "has a limit, the side against that limit is the one judged; where it has none, both sides are.",
        "",
        f"| row | figure | unit | least, {len(corners)} corners | greatest, {len(corners)} corners | "
        f"least, CI corners | greatest, CI corners | held by the CI corners | limit | judged side held |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *[f"| {item.figure.row} | `{item.figure.figure}` | {item.figure.unit} | {cell(item.least)} | "
          f"{cell(item.greatest)} | {cell(item.ci_least)} | {cell(item.ci_greatest)} | {held_text(item)} | "
          f"{limit_text(item.figure)} | {'yes' if item.judged_held else 'no'} |"
          for item in found],
        "",
    ]
    if misses:
        text += [f"The CI corners miss these judged sides over the {len(corners)} corners:", ""]
        text += [f"- {miss}" for miss in misses] + [""]
    else:
        text += [f"The CI corners hold every judged side over the {len(corners)} corners.", ""]
    if favourable:
        text += ["They also miss these sides, each in its figure's favour against the row's limit:", ""]
        text += [f"- {miss}" for miss in favourable] + [""]
    elif not misses:
        text += ["They hold the least and the greatest value of every figure as well.", ""]
    text += [
        f"Each figure is read from the row of `{config}` over every corner (`{wanted[0].sweep}` for "
        f"`{wanted[0].row}`), because `signoff sim` records a row's value only at the corners that the row names, "
        "even where its bench runs at more. Rows that CI judges at every corner are not listed.",
        "",
    ]
    return "\n".join(text), misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description="The op-amp's stretch figures at every corner against the CI corners.")
    parser.add_argument("spec_dir", help="the spec folder of the signoff sim run of signoff/stretch.toml")
    parser.add_argument("--run", required=True, help="the run that the report names, such as the commit")
    parser.add_argument("--report", required=True)
    parser.add_argument("--config", default="signoff/stretch.toml")
    arguments = parser.parse_args(argv)
    try:
        text, misses = report(arguments.spec_dir, arguments.run, arguments.config)
        Path(arguments.report).write_text(text)
    except (DatasheetError, OSError) as error:
        print(f"stretch: FAIL: {error}", file=sys.stderr)
        return 1
    print(text)
    if misses:
        for miss in misses:
            print(f"stretch: FAIL: {miss}", file=sys.stderr)
        return 1
    print(f"stretch: the CI corners hold every judged side, report in {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
