"""One 20 um cap_cmim unit with labelled plates, for the extraction check of its bottom plate (make mim-check)."""

import os
import sys

PCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [PCELLS, os.path.join(PCELLS, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("mim_unit")
unit = layout.create_cell("cmim", "SG13_dev", {"w": "20u", "l": "20u"})
top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(0, 0)))

# bottom plate pin on the Metal5 rim, top plate pin on TopMetal1 over the centre
plate = top.dbbox()
corner, centre = db.DPoint(plate.left + 0.3, plate.bottom + 0.3), plate.center()
for (layer, label, pin), point, net in (((67, 25, 2), corner, "bot"), ((126, 25, 2), centre, "top")):
    top.shapes(layout.layer(layer, label)).insert(db.DText(net, point.x, point.y))
    top.shapes(layout.layer(layer, pin)).insert(db.DBox(point.x - 0.2, point.y - 0.2, point.x + 0.2, point.y + 0.2))
print(f"Metal5 plate {plate.width():.2f} x {plate.height():.2f} um")
layout.write(sys.argv[1])
