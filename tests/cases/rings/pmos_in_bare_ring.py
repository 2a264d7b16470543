# PMOS in an N+ ring without n-well
import parts

layout, top = parts.start()
parts.pmos(top, 0, 0)
parts.ring(top, -2, -2, 2, 2, gap=False, contacts=True, implant=False)
parts.write(layout)
