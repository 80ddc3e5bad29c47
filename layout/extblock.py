#-------------------------------------------------------------------------------
# extblock.py   EXTBlock over every rppd body in a GDS
#-------------------------------------------------------------------------------
import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def add_extblock(path):
    """Cover each rppd's poly, heads included, as the kit's own PCell does."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    polyres = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES))).merged()
    if polyres.is_empty():
        sys.exit(f"extblock: no rppd body (PolyRes) in {path}")
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY))).merged()
    grow = round(ENCLOSURE_UM / layout.dbu)
    blocks = db.Region()
    for body in polyres.each():
        resistor = poly.interacting(db.Region(body)) + db.Region(body)
        blocks.insert(resistor.bbox().enlarged(grow, grow))
    top.shapes(layout.layer(*EXTBLOCK)).insert(blocks.merged())
    layout.write(path)
    return blocks.count()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py LAYOUT.gds")
    print(f"extblock: {add_extblock(sys.argv[1])} rppd bodies covered in {sys.argv[1]}")
