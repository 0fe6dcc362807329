"""Add the implant marks Magic leaves out of its GDS to every poly resistor of a cell."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)


def mark(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    count = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        # Magic writes the resistor's body as PolyRes alone and its heads as GatPoly
        shape = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).merged()
        if shape.is_empty():
            raise SystemExit(f"{path}: {cell.name} has no poly")
        grown = shape.sized(int(round(0.18 / layout.dbu)))
        cell.shapes(layout.layer(*EXTBLOCK)).insert(grown)
        if kind == "rhigh":
            cell.shapes(layout.layer(*NSD)).insert(grown)
        count += 1
    layout.write(path)
    print(f"{path}: marks on {count} resistor cells")


for path in sys.argv[1:]:
    mark(path)
