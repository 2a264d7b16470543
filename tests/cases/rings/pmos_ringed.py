# PMOS in an N+ ring
import parts

layout, top = parts.start()
parts.pmos(top, 0, 0)
parts.n_ring(top, -2, -2, 2, 2)
parts.write(layout)
