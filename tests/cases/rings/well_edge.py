# NMOS gate across the n-well edge
import parts

layout, top = parts.start()
parts.nmos(top, 0, 0)
parts.p_ring(top, -2, -2, 2, 2)
parts.box(top, parts.NWELL, -1, 0, 1, 1.5)
parts.write(layout)
