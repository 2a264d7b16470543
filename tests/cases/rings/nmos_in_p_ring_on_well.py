# NMOS in a P+ ring drawn on an n-well band
import parts

layout, top = parts.start()
parts.nmos(top, 0, 0)
parts.p_ring(top, -2, -2, 2, 2)
parts.well_band(top, -2, -2, 2, 2)
parts.write(layout)
