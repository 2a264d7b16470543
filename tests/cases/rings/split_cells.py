# Devices and rings in separate cells
import klayout.db as db

import parts

layout, top = parts.start()
core = layout.create_cell("core")
parts.nmos(core, 0, 0)
parts.pmos(core, 0, 5)
substrate = layout.create_cell("substrate")
parts.p_ring(substrate, -2, -2, 2, 2)
well = layout.create_cell("well")
parts.n_ring(well, -2, 3, 2, 7)
for cell in (core, substrate, well):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(1, 1))))
parts.write(layout)
