# EXTBlock (111/0) over every rppd and rhigh of a GDS that Magic wrote (the kit's LVS sees no
# resistor without it): in each cell with a PolyRes marker (128/0), over the marker and the GatPoly
# (5/0) heads it touches, grown 0.18 um (Rppd.d); over an rhigh (cell named rhigh_*) also nSD (7/0),
# which Magic leaves out. Usage: $PYTHON_EXE layout/fix_gds.py IN.gds OUT.gds [CELL]
# (with CELL, OUT holds that cell and what it uses, as its top cell).
import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
GROW_UM = 0.18


def fix(src: str, dst: str, cell_name: str | None = None) -> int:
    ly = db.Layout()
    ly.read(src)
    polyres = ly.layer(*POLYRES)
    gatpoly = ly.layer(*GATPOLY)
    extblock = ly.layer(*EXTBLOCK)
    nsd = ly.layer(*NSD)
    grow = int(round(GROW_UM / ly.dbu))
    n = 0
    for cell in ly.each_cell():
        marks = db.Region(cell.shapes(polyres))
        if marks.is_empty():
            continue
        poly = db.Region(cell.shapes(gatpoly))
        for mark in marks.each():
            body = db.Region(mark) + poly.interacting(db.Region(mark))
            cell.shapes(extblock).insert(db.Region(body.bbox()).sized(grow))
            if cell.name.startswith("rhigh"):
                cell.shapes(nsd).insert(db.Region(body.bbox()).sized(grow))
            n += 1
    if cell_name:
        keep = ly.cell(cell_name)
        if keep is None:
            raise SystemExit(f"fix_gds: no cell {cell_name} in {src}")
        for top in list(ly.top_cells()):
            if top.cell_index() != keep.cell_index():
                ly.delete_cell(top.cell_index())
    ly.write(dst)
    return n


if __name__ == "__main__":
    count = fix(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else None)
    print(f"fix_gds: EXTBlock over {count} rppd and rhigh")
