"""Add EXTBlock (111/0) over the rppd resistors of a GDS that Magic wrote.

Magic writes rppd without EXTBlock, which the kit's PCell draws over the resistor's pSD area and the
kit's rules use to find the resistor's contacts. We draw it over every pSD shape that holds PolyRes.
"""
import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    res = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    block = psd.merged().interacting(res)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"extblock: {block.count()} shapes on 111/0 in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py LAYOUT.gds")
    main(sys.argv[1])
