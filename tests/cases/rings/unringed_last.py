# Unringed NMOS drawn after a ringed one
import klayout.db as db

import parts

layout, top = parts.start()
guarded = layout.create_cell("guarded")
parts.nmos(guarded, 0, 0)
parts.p_ring(guarded, -2, -2, 2, 2)
top.insert(db.DCellInstArray(guarded.cell_index(), db.DTrans(db.DVector(0, 0))))
loose = layout.create_cell("loose")
parts.nmos(loose, 0, 0)
top.insert(db.DCellInstArray(loose.cell_index(), db.DTrans(db.DVector(6, 0))))
parts.write(layout)
