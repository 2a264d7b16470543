# PMOS in a P+ ring inside the n-well
import parts

layout, top = parts.start()
parts.pmos(top, 0, 0)
parts.p_ring(top, -2, -2, 2, 2)
parts.box(top, parts.NWELL, -2.3, -2.3, 2.3, 2.3)
parts.write(layout)
