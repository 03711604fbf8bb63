import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly_layer = layout.layer(*POLY)
res_layer = layout.layer(*POLYRES)
block_layer = layout.layer(*EXTBLOCK)

# Each resistor cell gets its own, so that a reader of the cell alone sees it.
# Magic's rule: the resistor's whole poly grown by 0.18 um, gaps under 0.31 um closed.
count = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(res_layer))
    if bodies.is_empty():
        continue
    poly = db.Region(cell.shapes(poly_layer))
    resistor = (poly.interacting(bodies) + bodies).merged()
    block = resistor.sized(180).sized(155).sized(-155).merged()
    cell.shapes(block_layer).insert(block)
    count += 1
layout.write(path)
print(f"{path}: EXTBlock in {count} resistor cells")
