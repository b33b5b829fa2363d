import sys

import klayout.db as db

# Magic draws rppd without EXTBlock, so the deck would see no resistor. Cover each body and its
# poly heads, grown 0.18 um (Rppd.d).
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
body_layer = layout.layer(128, 0)
poly_layer = layout.layer(5, 0)
block_layer = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))

for cell in layout.each_cell():
    body = db.Region(cell.shapes(body_layer))
    if body.is_empty():
        continue
    heads = db.Region(cell.shapes(poly_layer)).interacting(body)
    cell.shapes(block_layer).insert((body + heads).merged().sized(grow))

layout.write(path)
