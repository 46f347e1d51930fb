"""Adds EXTBlock (111/0) over every rppd in a GDS written by Magic, which leaves that layer out."""

import sys

import klayout.db as db

POLY = (5, 0)
POLY_RESISTOR = (128, 0)
EXTBLOCK = (111, 0)
GROW = 0.18  # um past the resistor's poly, as the kit's Magic rules draw it


def main(path):
    layout = db.Layout()
    layout.read(path)
    layers = [layout.find_layer(*spec) for spec in (POLY, POLY_RESISTOR)]
    layers = [index for index in layers if index is not None]
    target = layout.layer(*EXTBLOCK)
    cells = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    if not cells or not layers:
        sys.exit(f"{path}: no rppd cell with poly")
    for cell in cells:
        region = db.Region()
        for index in layers:
            region += db.Region(cell.begin_shapes_rec(index))
        if region.is_empty():
            sys.exit(f"{path}: {cell.name} has no poly")
        cell.shapes(target).insert(region.sized(int(round(GROW / layout.dbu))).merged())
    layout.write(path)
    print(f"EXTBlock added to {len(cells)} rppd cells")


if __name__ == "__main__":
    main(sys.argv[1])
