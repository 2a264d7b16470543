# Rings without transistors
import parts

layout, top = parts.start()
parts.p_ring(top, -2, -2, 2, 2)
parts.n_ring(top, 4, -2, 8, 2)
parts.write(layout)
