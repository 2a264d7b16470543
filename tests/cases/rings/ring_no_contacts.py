# NMOS in a P+ ring without contacts
import parts

layout, top = parts.start()
parts.nmos(top, 0, 0)
parts.p_ring(top, -2, -2, 2, 2, contacts=False)
parts.write(layout)
