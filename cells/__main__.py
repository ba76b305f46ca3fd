import importlib
import sys


def main(argv):
    build_dir, names = argv[0], argv[1:]
    for name in names:
        importlib.import_module(f"cells.{name}").build(build_dir)


if __name__ == "__main__":
    main(sys.argv[1:])
