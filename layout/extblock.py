"""Add the EXTBlock layer that Magic leaves out of rppd and rhigh resistors.

The kit's KLayout deck and Magic's GDS reader both recognise these resistors
only under EXTBlock (111/0), which must enclose the whole GatPoly of the body
and its heads by 0.18 um (Rppd.d, Rhi.e).
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def add_extblock(layout):
    """Cover every resistor body of every cell; return the boxes added."""
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = round(ENCLOSURE_UM / layout.dbu)
    added = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres)).merged()
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(gatpoly))
        present = db.Region(cell.shapes(extblock))
        for body in bodies.each():
            piece = db.Region(body)
            piece += heads.interacting(piece)
            cover = db.Region(piece.bbox()).sized(grow)
            if (cover - present).is_empty():
                continue
            cell.shapes(extblock).insert(cover.bbox())
            added += 1
    return added


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: extblock.py LAYOUT.gds")
    path = argv[1]
    layout = db.Layout()
    layout.read(path)
    added = add_extblock(layout)
    layout.write(path)
    print(f"extblock: {added} resistor bodies covered in {path}")


if __name__ == "__main__":
    main(sys.argv)
