#!/usr/bin/env python3
"""Adds EXTBlock over every rppd of a Magic GDS: python3 layout/extblock.py IN.gds OUT.gds"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    poly = layout.find_layer(*GATPOLY)
    polyres = layout.find_layer(*POLYRES)
    if poly is None or polyres is None:
        sys.exit(f"extblock: {source} holds no rppd (no PolyRes)")
    block_layer = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))

    # Each resistor's poly, heads included, grown by the pSD enclosure of the
    # kit's own rppd cell, in the cell that draws it: Magic's GDS reader finds
    # an rppd only where its own cell holds the EXTBlock.
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).merged().interacting(bodies)
        block = (heads + bodies).merged().sized(grow).merged()
        cell.shapes(block_layer).insert(block)
        count += 1
    if not count:
        sys.exit(f"extblock: {source} holds no rppd (no PolyRes)")
    layout.write(target)
    print(f"extblock: EXTBlock added in {count} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
