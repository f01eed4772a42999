# Magic writes dfpad (41/0) over the passivation opening only, which leaves the
# 2.1 um TopMetal2 rim outside the pad and fails the exit-length rule (Pad.fR).
# The kit's own bondpad marks the whole pad metal, so the same is done here.

import sys

import klayout.db as db

path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/esd_rfin.gds"
layout = db.Layout()
layout.read(path)
top = layout.cell("esd_rfin")

passivation = db.Region(top.begin_shapes_rec(layout.layer(9, 0)))
pad_id = layout.layer(41, 0)
for cell in layout.each_cell():
    cell.shapes(pad_id).clear()
top.shapes(pad_id).insert(passivation.sized(int(round(2.1 / layout.dbu))))

layout.write(path)
