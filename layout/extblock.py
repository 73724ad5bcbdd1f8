"""Adds EXTBlock (111/0) over every rppd body of a GDS written by Magic.

Magic writes rppd without it, and LVS sees no resistor without it. The block
follows the pSD that Magic draws around each resistor, which encloses the poly
by 0.18 um as rule Rppd.d asks.

    python3 layout/extblock.py MAGIC.gds OUT.gds
"""
import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(source, path):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged()
    polyres = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if polyres.is_empty():
        sys.exit(f"{source}: no rppd body (128/0) found")
    block = psd.interacting(polyres)
    if block.count() == 0:
        sys.exit(f"{source}: no pSD around the rppd bodies")
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"{path}: EXTBlock over {polyres.count()} rppd bodies")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
