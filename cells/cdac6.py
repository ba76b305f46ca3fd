import sys

from vibrant_tiles.mim import mim_primitive, write_netlist
from vibrant_tiles.primitive import Device, Primitive

ROWS = 8
COLS = 16
# pattern letter of each bottom plate; D is kept for dummies
LETTERS = {"B0": "A", "B1": "B", "B2": "C", "B3": "E", "B4": "F", "B5": "G", "BT": "T"}


def ruler(index):
    """Bit of the index-th place of one half: every second place is B5, every fourth B4, and so on."""
    if index == 0:
        return "BT"
    zeros = (index & -index).bit_length() - 1
    return f"B{5 - zeros}"


def place(index, rows, cols):
    """Row and column of the index-th place of the upper half, in Z order.

    Column and row bits interleave from the lowest, so every bit of the ruler
    lands on an evenly spread subset. Row 0 of the order is the row next to
    the centre.
    """
    row = col = 0
    row_bit = col_bit = 0
    bit = 0
    while index >> bit:
        if bit % 2 == 0 or row_bit >= (rows // 2).bit_length() - 1:
            col |= ((index >> bit) & 1) << col_bit
            col_bit += 1
        else:
            row |= ((index >> bit) & 1) << row_bit
            row_bit += 1
        bit += 1
    return rows // 2 - 1 - row, (col + cols // 4) % cols


def pattern(rows=ROWS, cols=COLS):
    """Every weight in point-symmetric pairs over the whole array."""
    grid = [[""] * cols for _ in range(rows)]
    for index in range(rows * cols // 2):
        row, col = place(index, rows, cols)
        letter = LETTERS[ruler(index)]
        grid[row][col] = letter
        grid[rows - 1 - row][cols - 1 - col] = letter
    return "/".join("".join(line) for line in grid)


def array(name="cdac6", placement=None):
    return Primitive(
        name=name,
        device="cap_mim_m3_1",
        w=2.2,
        l=2.2,
        fingers=2,
        pattern=placement or pattern(),
        devices={letter: Device(f"C{net[1:]}", {"top": "TOP", "bottom": net}) for net, letter in LETTERS.items()},
        dummies=1,
        ring="ptap",
    )


CDAC6 = array()


def build(build_dir="build"):
    return mim_primitive(CDAC6, build_dir)


def netlist(build_dir="build"):
    write_netlist(CDAC6, build_dir)


if __name__ == "__main__":
    build(*sys.argv[1:])
