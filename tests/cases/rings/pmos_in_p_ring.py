# PMOS in a P+ ring
import parts

layout, top = parts.start()
parts.pmos(top, 0, 0)
parts.p_ring(top, -2, -2, 2, 2)
parts.write(layout)
