#!/usr/bin/env python3
# Hand analysis against transient

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import chain
import devices
import equations
from common import LIMITS, SIZES, AnalysisError, job_count, read_corners, select_corners
from sizes import cell_sizes

FREQUENCY = 4e9

# Load of one stage in LSB, from the cell table of the architecture
LOAD_LSB = {"delay_stage": 8, "b1": 1, "b2": 1, "b4": 2, "b8": 4, "b16": 8, "unary": 8}


def analyse(sizes, corners, jobs):
    # Start every ngspice run
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        fits = {corner.name: pool.submit(devices.fit_corner, corner, sizes.wn, sizes.wp, sizes.l, sizes.fingers)
                for corner in corners}
        delays = {corner.name: pool.submit(chain.run_delay, corner, sizes) for corner in corners}
        supplies = {corner.name: pool.submit(chain.run_supply, corner, sizes) for corner in corners}
        charges = {corner.name: pool.submit(chain.run_charges, corner, sizes) for corner in corners}

        # Collect the corners in order
        results = []
        for corner in corners:
            fit = fits[corner.name].result()
            prediction = equations.predict(sizes, fit, equations.oxide(corner.process), corner.vdd, FREQUENCY)
            measured = chain.delay_figures(delays[corner.name].result())
            measured["current"] = supplies[corner.name].result()
            measured.update(charges[corner.name].result())
            results.append((corner, fit, prediction, measured))
    return results


def rows(prediction, measured, load_lsb, line):
    ps, ua = 1e12, 1e6
    return [
        ("all-off stage delay", "3.7", ps * prediction.delay_37, ps * measured["delay"], "ps"),
        ("all-off stage delay", "3.11", ps * prediction.delay_311, ps * measured["delay"], "ps"),
        ("  rising output", "3.11", ps * prediction.delay_311_rise, ps * measured["delay_rise"], "ps"),
        ("  falling output", "3.11", ps * prediction.delay_311_fall, ps * measured["delay_fall"], "ps"),
        ("increment of the stage", "3.7", ps * prediction.increment_37, ps * measured["increment"], "ps"),
        ("increment of the stage", "3.17", ps * prediction.increment_311, ps * measured["increment"], "ps"),
        ("  rising output", "3.17", ps * prediction.increment_311_rise, ps * measured["increment_rise"], "ps"),
        ("  falling output", "3.17", ps * prediction.increment_311_fall, ps * measured["increment_fall"], "ps"),
        (f"LSB, load {load_lsb} LSB", "3.7", ps * prediction.increment_37 / load_lsb,
         ps * measured["increment"] / load_lsb, "ps"),
        (f"LSB, load {load_lsb} LSB", "3.17", ps * prediction.increment_311 / load_lsb,
         ps * measured["increment"] / load_lsb, "ps"),
        ("supply current per stage", "3.35", ua * prediction.current, ua * measured["current"], "uA"),
    ] + ([(f"supply current, {line} stages", "3.35", 1e3 * line * prediction.current,
           1e3 * line * measured["current"], "mA")] if line > 1 else [])


def print_report(sizes, results, load_lsb, line):
    print(f"Hand analysis against transient, cell {sizes.cell}: inverter {sizes.wn:g} / {sizes.wp:g} um, "
          f"L = {sizes.l:g} um, {sizes.fingers} finger(s), capacitor {sizes.cap_w:g} x {sizes.cap_l:g} um, "
          f"switch {sizes.switch_w:g} um, tie {sizes.tie_w:g} um")
    print("Edges are named at the output of the stage under test. Currents are all stages on at 2LO 4 GHz.")
    print()
    print(f"{'corner':<9} {'figure':<28} {'equation':>8} {'hand':>9} {'transient':>10} {'unit':>5} {'ratio':>6}")
    for corner, _, prediction, measured in results:
        for figure, equation, hand, simulated, unit in rows(prediction, measured, load_lsb, line):
            print(f"{corner.name:<9} {figure:<28} {equation:>8} {hand:9.3f} {simulated:10.3f} {unit:>5} "
                  f"{hand / simulated:6.2f}")
    print()
    print("Factors of the hand analysis: k_T of 3.12, k_p of 3.18 and k_dp of 3.36")
    print(f"{'corner':<9} {'k_T n':>6} {'k_T p':>6} {'k_p n':>6} {'k_p p':>6} {'k_dp':>6}")
    for corner, fit, prediction, _ in results:
        nmos, pmos = fit["nmos"], fit["pmos"]
        print(f"{corner.name:<9} {equations.transition_factor(nmos):6.3f} {equations.transition_factor(pmos):6.3f} "
              f"{equations.slope_factor(nmos):6.3f} {equations.slope_factor(pmos):6.3f} {prediction.direct_path:6.3f}")

    print()
    print("Capacitances in fF: 3.13 against the charge of a 1 ns ramp from 0 to VDD divided by VDD")
    print(f"{'corner':<9} {'C_L-off':>8} {'C_L-on':>8} {'3.13 load':>10} {'load on':>8} {'load off':>9} "
          f"{'ramp load':>10} {'next input':>11}")
    for corner, _, prediction, measured in results:
        print(f"{corner.name:<9} {1e15 * prediction.c_off:8.2f} {1e15 * prediction.c_on:8.2f} "
              f"{1e15 * (prediction.c_on - prediction.c_off):10.2f} {1e15 * measured['charge_on']:8.2f} "
              f"{1e15 * measured['charge_off']:9.2f} {1e15 * (measured['charge_on'] - measured['charge_off']):10.2f} "
              f"{1e15 * measured['charge_input']:11.2f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compare the thesis hand analysis of one cell with its transient.")
    parser.add_argument("--cell", default="delay_stage", help="cell name in the sizes file")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot", help="comma list of corner names, or all")
    parser.add_argument("--sizes", default=str(SIZES), help="Tcl file with the diglap::sizes array")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file with the [[corner]] tables")
    parser.add_argument("--load-lsb", type=int, help="load of one stage in LSB, for a cell not in the built-in table")
    parser.add_argument("--line", type=int, help="stages in the line for the current row, default the cell's stages")
    parser.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs, at most 3")
    options = parser.parse_args(arguments)

    start = time.monotonic()
    try:
        sizes = cell_sizes(options.cell, options.sizes)
        load_lsb = options.load_lsb or LOAD_LSB.get(sizes.cell)
        if load_lsb is None or load_lsb < 1:
            raise AnalysisError(f"no load in LSB for cell {sizes.cell}, give --load-lsb")
        line = options.line or sizes.stages
        if line < 1:
            raise AnalysisError(f"--line {line} is not a stage count")
        corners = select_corners(read_corners(options.limits), options.corners)
        results = analyse(sizes, corners, job_count(options.jobs))
    except AnalysisError as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1
    print_report(sizes, results, load_lsb, line)
    print(f"time: hand {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
