"""Adds the nSD (7/0) and EXTBlock (111/0) that Magic leaves out of every rhigh cell it writes.

Both cover the resistor's poly, heads included, by 0.18 um, as the kit's own rhigh cell does.
Gaps narrower than the EXTBlock spacing rule, as between the units of one array, are closed.
"""

import sys

import klayout.db as db

GATPOLY, POLYRES, NSD, EXTBLOCK = (5, 0), (128, 0), (7, 0), (111, 0)
MARGIN_UM = 0.18
SPACE_UM = 0.31  # EXTB.b


def main(path):
    layout = db.Layout()
    layout.read(path)
    layers = {spec: layout.layer(*spec) for spec in (GATPOLY, POLYRES, NSD, EXTBLOCK)}
    margin = round(MARGIN_UM / layout.dbu)
    close = round(SPACE_UM / 2 / layout.dbu) + 1
    mended = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh") or cell.shapes(layers[POLYRES]).is_empty():
            continue
        poly = db.Region(cell.shapes(layers[GATPOLY])) + db.Region(cell.shapes(layers[POLYRES]))
        cover = poly.merged().sized(margin).sized(close).sized(-close)
        cell.shapes(layers[NSD]).insert(cover)
        cell.shapes(layers[EXTBLOCK]).insert(cover)
        mended += 1
    if mended:
        layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
