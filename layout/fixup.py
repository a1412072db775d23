# GDS fix-up after Magic

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Grow the resistor's poly by as much as Magic's own EXTBlock rule would
EXTBLOCK_MARGIN_UM = 0.18


def add_extblock(layout):
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(EXTBLOCK_MARGIN_UM / layout.dbu))
    added = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        poly = (db.Region(cell.shapes(gatpoly)) + bodies).merged()
        block = poly.interacting(bodies).sized(margin)
        cell.shapes(extblock).insert(block)
        added += bodies.count()
    return added


def main(path):
    layout = db.Layout()
    layout.read(path)
    added = add_extblock(layout)
    if added:
        layout.write(path)
    print(f"{path}: EXTBlock over {added} rppd bodies")


if __name__ == "__main__":
    main(sys.argv[1])
