import importlib
import sys

from cells import comparator_parts, demos


def main(argv):
    """python -m cells [--netlists] BUILD_DIR CELL ..."""
    netlists = argv[:1] == ["--netlists"]
    if netlists:
        argv = argv[1:]
    build_dir, names = argv[0], argv[1:]
    for name in names:
        for group in (demos.DEMOS, comparator_parts.PARTS):
            if name in group:
                break
        else:
            group = None
        if group is demos.DEMOS:
            if netlists:
                demos.netlist(name, build_dir)
            else:
                demos.build(name, build_dir)
            continue
        if group is comparator_parts.PARTS:
            if netlists:
                comparator_parts.netlist(name, build_dir)
            else:
                comparator_parts.build(name, build_dir)
            continue
        module = importlib.import_module(f"cells.{name}")
        if netlists:
            module.netlist(build_dir)
        else:
            module.build(build_dir)


if __name__ == "__main__":
    main(sys.argv[1:])
