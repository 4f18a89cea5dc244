import sys

import klayout.db as db

# Magic writes no EXTBlock on rppd and rhigh and no nSD on rhigh. The kit's
# PCells draw both exactly over the resistor's pSD, so they are copied from it.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)

for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        targets = [extblock]
    elif cell.name.startswith("rhigh_"):
        targets = [extblock, nsd]
    else:
        continue
    region = db.Region(cell.shapes(psd))
    for target in targets:
        cell.shapes(target).insert(region)

layout.write(path)
