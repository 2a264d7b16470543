# Device DC sweeps

import numpy as np

import alpha_power
import ngspice
from common import AnalysisError

STEP = 0.01
DEVICES = ("nmos", "pmos")


def sweep_deck(corner, nmos_width, pmos_width, length, fingers):
    vdd = corner.vdd
    return f"""* Id against Vgs and Vds of sg13_lv_nmos and sg13_lv_pmos at {corner.name}
.lib cornerMOSlv.lib mos_{corner.process}
.temp {corner.temp:g}

* PMOS biased from a grounded source, so every voltage and current is negative
XN dn gn 0 0 sg13_lv_nmos w={nmos_width:g}u l={length:g}u ng={fingers} m=1
XP dp gp 0 0 sg13_lv_pmos w={pmos_width:g}u l={length:g}u ng={fingers} m=1
Vgn gn 0 {vdd:g}
Vdn dn 0 {vdd:g}
Vgp gp 0 {-vdd:g}
Vdp dp 0 {-vdd:g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgn 0 {vdd:g} {STEP:g}
wrdata nmos_vgs.dat i(vdn)
dc vdn 0 {vdd:g} {STEP:g}
wrdata nmos_vds.dat i(vdn)
dc vgp 0 {-vdd:g} {-STEP:g}
wrdata pmos_vgs.dat i(vdp)
dc vdp 0 {-vdd:g} {-STEP:g}
wrdata pmos_vds.dat i(vdp)
.endc
.end
"""


def sweep(corner, nmos_width=1.0, pmos_width=1.0, length=0.13, fingers=1):
    for name, value in (("NMOS width", nmos_width), ("PMOS width", pmos_width), ("length", length)):
        if not value > 0:
            raise AnalysisError(f"{name} {value} um is not positive")
    label = f"sweep_n{nmos_width:g}_p{pmos_width:g}_l{length:g}_f{fingers}"
    folder = ngspice.run_folder(corner.name, label)
    ngspice.run(folder, "sweep", sweep_deck(corner, nmos_width, pmos_width, length, fingers))

    curves = {}
    for device in DEVICES:
        curves[device] = {}
        for kind in ("vgs", "vds"):
            voltage, current = ngspice.read_table(folder / f"{device}_{kind}.dat", 2)
            curves[device][kind] = (np.abs(voltage), np.abs(current))
    return curves


def fit_corner(corner, nmos_width=1.0, pmos_width=1.0, length=0.13, fingers=1):
    curves = sweep(corner, nmos_width, pmos_width, length, fingers)
    fits = {}
    for device in DEVICES:
        try:
            fits[device] = alpha_power.fit(*curves[device]["vgs"], *curves[device]["vds"], corner.vdd)
        except AnalysisError as error:
            raise AnalysisError(f"{device} at {corner.name}: {error}") from None
    return fits
