# ------------------------------------------------------------------------------
# kit_shapes.py : boxes of one kit cell's layers, for the template
# ------------------------------------------------------------------------------
# Run as: klayout -b -r tech/kit_shapes.py -rd gds=FILE -rd cell=NAME -rd layers=31/0,1/0

import sys
import klayout.db as db

layout = db.Layout()
layout.read(gds)
cell = layout.cell(cell)
if cell is None:
    sys.stderr.write("kit_shapes: no cell of that name in the GDS\n")
    sys.exit(1)

dbu = layout.dbu
for spec in layers.split(","):
    number, datatype = (int(field) for field in spec.split("/"))
    index = layout.find_layer(number, datatype)
    if index is None:
        continue
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    for polygon in region.each():
        box = polygon.bbox()
        rectangle = "box" if polygon.is_box() else "polygon"
        print(f"{number}/{datatype} {rectangle} {box.left * dbu:.3f} {box.bottom * dbu:.3f}"
              f" {box.right * dbu:.3f} {box.top * dbu:.3f}")
