import importlib
import sys


def main(argv):
    """python -m cells [--netlists] BUILD_DIR CELL ..."""
    netlists = argv[:1] == ["--netlists"]
    if netlists:
        argv = argv[1:]
    build_dir, names = argv[0], argv[1:]
    for name in names:
        module = importlib.import_module(f"cells.{name}")
        if netlists:
            module.netlist(build_dir)
        else:
            module.build(build_dir)


if __name__ == "__main__":
    main(sys.argv[1:])
