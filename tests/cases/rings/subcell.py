# Unringed NMOS two cells down
import klayout.db as db

import parts

layout, top = parts.start()
device = layout.create_cell("device")
parts.nmos(device, 0, 0)
stage = layout.create_cell("stage")
stage.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(1, 0))))
top.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(db.DVector(2, 3))))
parts.write(layout)
