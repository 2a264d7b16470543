#!/usr/bin/env python3
# Alpha-power fit table

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import devices
from common import LIMITS, AnalysisError, job_count, read_corners, select_corners


def fit_table(corners, width, length, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda corner: devices.fit_corner(corner, width, width, length), corners))
    return dict(zip((corner.name for corner in corners), results))


def print_table(corners, fits, width, length):
    print(f"Alpha-power fits of sg13_lv_nmos and sg13_lv_pmos, W = {width:g} um, L = {length:g} um, PMOS in magnitudes")
    header = f"{'corner':<9} {'device':<6} {'alpha':>6} {'V_TH':>7} {'I_D0':>8} {'V_D0':>7} {'slope':>7} {'rms Vgs':>8} {'rms Vds':>8}"
    units = f"{'':<9} {'':<6} {'':>6} {'V':>7} {'uA':>8} {'V':>7} {'1/V':>7} {'% I_D0':>8} {'% I_D0':>8}"
    print(header)
    print(units)
    for corner in corners:
        for device, model in fits[corner.name].items():
            print(f"{corner.name:<9} {device:<6} {model.alpha:6.3f} {model.vth:7.3f} {1e6 * model.id0:8.1f} "
                  f"{model.vd0:7.3f} {model.slope:7.3f} {100 * model.rms_vgs:8.2f} {100 * model.rms_vds:8.2f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the alpha-power model to DC sweeps at the corners.")
    parser.add_argument("--corners", default="all", help="comma list of corner names, or all")
    parser.add_argument("--width", type=float, default=1.0, help="device width in um, both types")
    parser.add_argument("--length", type=float, default=0.13, help="channel length in um")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file with the [[corner]] tables")
    parser.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs, at most 3")
    options = parser.parse_args(arguments)

    start = time.monotonic()
    try:
        corners = select_corners(read_corners(options.limits), options.corners)
        fits = fit_table(corners, options.width, options.length, job_count(options.jobs))
    except AnalysisError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    print_table(corners, fits, options.width, options.length)
    print(f"time: fit {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
