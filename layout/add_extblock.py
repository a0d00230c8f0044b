# Adds EXTBlock (111/0) over every rppd, the shape of its pSD, which Magic's GDS leaves out.
# Usage: $PYTHON_EXE layout/add_extblock.py build/layout/jiaro_core.gds
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(extblock).insert(db.Region(cell.begin_shapes_rec(psd)).merged())
layout.write(sys.argv[1])
