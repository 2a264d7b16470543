# NMOS in a P+ ring with a gap
import parts

layout, top = parts.start()
parts.nmos(top, 0, 0)
parts.p_ring(top, -2, -2, 2, 2, gap=True)
parts.write(layout)
