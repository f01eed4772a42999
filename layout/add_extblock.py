"""Add EXTBlock (111/0) over the rppd resistors of a GDS written by Magic.

Magic leaves the layer out, and the kit's decks expect it over each resistor's pSD
and SalBlock, as the kit's own rppd PCell draws it.
"""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
salicide_block = layout.layer(28, 0)
ext_block = layout.layer(111, 0)

resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
for cell in resistors:
    region = db.Region(cell.shapes(psd)) + db.Region(cell.shapes(salicide_block))
    cell.shapes(ext_block).insert(region.merged())

layout.write(path)
print(f"EXTBlock added to {len(resistors)} rppd cells in {path}")
