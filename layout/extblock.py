# ----------------------------------------------------------------------------
# extblock.py: EXTBlock and nSD over the resistors of Magic's GDS
# ----------------------------------------------------------------------------
"""EXTBlock (111/0) over each rppd and rhigh, and nSD (7/0) over each rhigh, written into the GDS
in place.

Magic writes rppd and rhigh without the EXTBlock layer that the kit's rules and LVS expect, and
rhigh without its nSD: EXTBlock is drawn here over the resistor's poly (body and heads) grown by
0.18 um, and a rhigh's nSD over its pSD (as the kit's rhigh PCell draws both), in the cell that holds it.
Usage: python layout/extblock.py build/layout/hurvo_core.gds
"""
import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(5, 0)
    polyres = layout.layer(128, 0)
    extblock = layout.layer(111, 0)
    psd = layout.layer(14, 0)
    nsd = layout.layer(7, 0)
    grow = int(round(0.18 / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(body)
        block = (body + heads).merged().sized(grow)
        cell.shapes(extblock).insert(block)
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).insert(db.Region(cell.shapes(psd)).merged())
        count += 1
    layout.write(path)
    print(f"{path}: EXTBlock added in {count} resistor cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
