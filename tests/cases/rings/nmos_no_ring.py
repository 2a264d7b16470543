# NMOS with its ring deleted
import parts

layout, top = parts.start()
parts.nmos(top, 0, 0)
parts.write(layout)
