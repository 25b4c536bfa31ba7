"""Add the EXTBlock (111/0) that Magic leaves out of its GDS over each poly resistor."""

import sys

import klayout.db as db

POLY_RESISTOR = (128, 0)
P_IMPLANT = (14, 0)
EXT_BLOCK = (111, 0)


def add_ext_block(path):
    layout = db.Layout()
    layout.read(path)
    body = layout.find_layer(*POLY_RESISTOR)
    implant = layout.find_layer(*P_IMPLANT)
    block = layout.layer(*EXT_BLOCK)
    count = 0
    for cell in layout.each_cell():
        if body is None or cell.shapes(body).is_empty():
            continue
        # The block takes the outline of the resistor's pSD, so it has no edge of its own near pSD (EXTB.c).
        outline = db.Region(cell.shapes(implant)).bbox() if implant is not None else db.Box()
        if outline.empty():
            raise SystemExit(f"{path}: resistor cell {cell.name} has no pSD")
        cell.shapes(block).insert(outline)
        count += 1
    layout.write(path)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py GDS")
    print(f"EXTBlock added to {add_ext_block(sys.argv[1])} resistor cells")
