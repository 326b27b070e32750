#!/usr/bin/env python3
# ==============================================================================
# rhigh_layers.py    EXTBlock and nSD over Magic's rhigh resistors
# ==============================================================================

import sys

import klayout.db as db

BODY = (128, 0)
PSD = (14, 0)
ADDED = ((111, 0), (7, 0))


def main(path):
    layout = db.Layout()
    layout.read(path)
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(layout.layer(*BODY)))
        if bodies.is_empty():
            continue
        # Magic writes pSD over the whole resistor, heads included, which is
        # where the kit's PCell also draws EXTBlock and nSD.
        cover = db.Region(cell.shapes(layout.layer(*PSD))).interacting(bodies)
        for layer in ADDED:
            cell.shapes(layout.layer(*layer)).insert(cover)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rhigh_layers.py GDS")
    main(sys.argv[1])
