"""Add the EXTBlock layer (111/0) over the rppd resistors of a GDS written by Magic.

Magic's IHP style writes rppd without EXTBlock; the kit's DRC deck asks for it to enclose the
resistor's GatPoly by at least 0.18 um (Rppd.d) and to be at least 0.31 um wide and apart
(EXTB.a, EXTB.b). The resistor is found by its PolyRes marker (128/0).

    $PYTHON_EXE tools/extblock.py IN.gds OUT.gds
"""
import sys

import klayout.db as db

ENCLOSURE_UM = 0.2      # over the resistor's GatPoly and PolyRes, Rppd.d asks 0.18
MERGE_GAP_UM = 0.32     # closes gaps under EXTB.b (0.31) between neighbouring strips


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cells()
    if len(top) != 1:
        raise SystemExit(f"{source}: expected one top cell, found {len(top)}")
    top = top[0]
    dbu = layout.dbu

    def region(layer, datatype):
        index = layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    polyres = region(128, 0).merged()
    if polyres.is_empty():
        raise SystemExit(f"{source}: no PolyRes (128/0) shapes, so no rppd to mark")
    poly = (region(5, 0) + polyres).merged()
    resistor = poly.interacting(polyres)
    half_gap = int(round(MERGE_GAP_UM / 2 / dbu))
    block = resistor.sized(int(round(ENCLOSURE_UM / dbu))).merged()
    block = block.sized(half_gap).sized(-half_gap).merged()
    top.shapes(layout.layer(111, 0)).insert(block)
    layout.write(target)
    print(f"{target}: EXTBlock over {resistor.count()} resistor polygons, "
          f"{block.count()} EXTBlock polygons")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: extblock.py IN.gds OUT.gds")
    add_extblock(sys.argv[1], sys.argv[2])
