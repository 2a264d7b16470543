# NMOS in an N+ ring
import parts

layout, top = parts.start()
parts.nmos(top, 0, 0)
parts.n_ring(top, -2, -2, 2, 2, filled=False)
parts.write(layout)
