# Divider candidates: shortest half period, current and slow-clock check

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

import ngspice
from common import MAX_JOBS, AnalysisError, job_count, read_corners

PORTS = "clk rst ip qp in qn vdd vss"
LO_CORNERS = ("ff_hot",)

# Resistor corner of each process corner, as the specification's corners pair them
RESISTOR_CORNERS = {"tt": "typ", "ff": "bcs", "ss": "wcs"}
START = 1.0e-9
PERIODS = 12
WINDOW = 8
SWING = 0.15

# Edges of one sense may stand this fraction of an LO period off its length
SPACING_TOLERANCE = 0.15

# Order of the outputs after a rising ip, as fractions of the LO period
ORDER = {"qp": 0.25, "in": 0.5, "qn": 0.75}
ORDER_TOLERANCE = 0.12


def subckt_ports(netlist, subckt):
    """Port names of the subcircuit, in the order of its .subckt line."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == subckt:
            ports = words[2:]
            missing = [port for port in PORTS.split() if port not in ports]
            if missing or len(ports) != len(PORTS.split()):
                raise AnalysisError(f"{netlist}: {subckt} has ports {' '.join(ports)}, expected {PORTS} in any order")
            return ports
    raise AnalysisError(f"{netlist} has no subcircuit {subckt}")


def deck(netlist, subckt, corner, half, step, ports):
    """The candidate clocked through two inverters from a source that rests high, as the quiet line does."""
    edge = min(20e-12, 0.4 * half)
    stop = START + 2 * half * PERIODS
    lines = [
        f"* divider study: {subckt} at {corner.name}, half period {half * 1e12:g} ps",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerRES.lib res_{RESISTOR_CORNERS[corner.process]}",
        f".temp {corner.temp:g}",
        f".include {Path(netlist).resolve()}",
        f"vdd vdd 0 {corner.vdd:g}",
        "vsense vdd vdut 0",
        f"vclk src 0 pulse({corner.vdd:g} 0 {START:g} {edge:g} {edge:g} {half - edge:g} {2 * half:g})",
        f"vrst rst 0 pwl(0 {corner.vdd:g} {START - 200e-12:g} {corner.vdd:g} {START - 180e-12:g} 0)",
    ]

    # The line's last stage and the stand-in's first inverter drive clk
    for name, source, drain in (("a", "src", "mid"), ("b", "mid", "clk")):
        lines.append(f"xmp{name} {drain} {source} vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1")
        lines.append(f"xmn{name} {drain} {source} 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1")
    nodes = {"vdd": "vdut", "vss": "0"}
    lines.append(f"xdut {' '.join(nodes.get(port, port) for port in ports)} {subckt}")

    # Each output loaded by an inverter of 1 um and 2 um, as a swap gate and buffer would
    for output in ("ip", "qp", "in", "qn"):
        lines.append(f"xlp{output} l{output} {output} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1")
        lines.append(f"xln{output} l{output} {output} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1")
    settle = START + 2 * half * (PERIODS - WINDOW)
    lines += [
        ".control",
        "set num_threads=1",
        f"tran {step:g} {stop:g}",
        f"meas tran supply_current avg i(vsense) from={settle:g} to={stop:g}",
        "print supply_current",
        "wrdata waves.txt v(clk) v(ip) v(qp) v(in) v(qn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossings(time, value, level):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    return times[above[index + 1]], times[~above[index + 1]]


def judge(path, half, vdd):
    """None when the outputs divide with the expected order, else the reason."""
    if not Path(path).is_file():
        raise AnalysisError(f"waveform file {path} not found")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise AnalysisError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 10 or data.shape[0] < 10:
        raise AnalysisError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not time and value of five waves")
    time = data[:, 0]
    waves = dict(zip(("clk", "ip", "qp", "in", "qn"), (data[:, 2 * k + 1] for k in range(5))))
    start = START + 2 * half * (PERIODS - WINDOW)
    window = time >= start
    level = vdd / 2
    for name in ("ip", "qp", "in", "qn"):
        value = waves[name][window]
        if value.min() > SWING * vdd or value.max() < (1 - SWING) * vdd:
            return f"{name} swings only {value.min():.2f} to {value.max():.2f} V"
        rises, falls = crossings(time[window], value, level)
        for sense, times in (("rising", rises), ("falling", falls)):
            if len(times) < WINDOW // 2 - 1:
                return f"{name} has {len(times)} {sense} edges in {WINDOW} clock periods"
            spacing = np.diff(times) / (4 * half)
            if len(spacing) and np.max(np.abs(spacing - 1)) > SPACING_TOLERANCE:
                return f"{name} has {sense} edges {np.max(spacing):.2f} and {np.min(spacing):.2f} LO periods apart"

    # Each output follows ip by its share of the LO period
    period = 4 * half
    ip_rises, _ = crossings(time[window], waves["ip"][window], level)
    for name, share in ORDER.items():
        rises, _ = crossings(time[window], waves[name][window], level)
        for rise in ip_rises[:-1]:
            later = rises[rises > rise]
            if not len(later):
                return f"no {name} edge after ip at {rise * 1e12:.0f} ps"
            fraction = (later[0] - rise) / period
            if abs(fraction - share) > ORDER_TOLERANCE:
                return f"{name} follows ip by {fraction:.2f} of the LO period, not {share}"
    return None


def shortest_passing(halves, reasons):
    """The shortest of the half periods, longest first, before the first that fails, and that failure."""
    shortest = None
    for half, reason in zip(halves, reasons):
        if reason is not None:
            return shortest, (half, reason)
        shortest = half
    return shortest, None


def job(arguments):
    netlist, subckt, corner, half, step, ports = arguments
    tag = f"{subckt}_{corner.name}_{half * 1e12:g}"
    folder = ngspice.run_folder("divider_study", tag)
    log = ngspice.run(folder, "divider", deck(netlist, subckt, corner, half, step, ports))
    current = ngspice.read_values(log, ["supply_current"], folder)["supply_current"]
    reason = judge(folder / "waves.txt", half, corner.vdd)
    return corner.name, half, reason, current


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="SPICE file with the candidate's subcircuit, ports " + PORTS + " in any order")
    parser.add_argument("subckt")
    parser.add_argument("--corners", default="all")
    parser.add_argument("--from", dest="longest", type=float, default=150)
    parser.add_argument("--to", dest="shortest", type=float, default=30)
    parser.add_argument("--by", type=float, default=5)
    parser.add_argument("--step", type=float, default=1e-12)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    arguments = parser.parse_args()

    if not Path(arguments.netlist).is_file():
        raise AnalysisError(f"netlist {arguments.netlist} not found")
    corners = read_corners()
    if arguments.corners != "all":
        wanted = arguments.corners.split(",")
        unknown = [name for name in wanted if name not in {corner.name for corner in corners}]
        if unknown:
            raise AnalysisError(f"unknown corner {', '.join(unknown)}")
        corners = [corner for corner in corners if corner.name in wanted]
    if arguments.by <= 0 or arguments.shortest <= 0 or arguments.longest < arguments.shortest:
        raise AnalysisError("the half periods must run down from --from to --to by a positive --by")
    count = int(round((arguments.longest - arguments.shortest) / arguments.by)) + 1
    halves = [(arguments.longest - k * arguments.by) * 1e-12 for k in range(count)]

    # Every half period at every corner, and 2LO 2 GHz where dynamic nodes leak most
    ports = subckt_ports(arguments.netlist, arguments.subckt)
    jobs = [(arguments.netlist, arguments.subckt, corner, half, arguments.step, ports)
            for corner in corners for half in halves]
    jobs += [(arguments.netlist, arguments.subckt, corner, 250e-12, arguments.step, ports)
             for corner in corners if corner.name in LO_CORNERS]
    results = {}
    with ProcessPoolExecutor(job_count(arguments.jobs)) as pool:
        for name, half, reason, current in pool.map(job, jobs):
            results[name, round(half * 1e12, 3)] = (reason, current)

    print(f"divider study of {arguments.subckt} ({arguments.netlist})")
    for corner in corners:
        reasons = [results[corner.name, round(half * 1e12, 3)][0] for half in halves]
        shortest, failure = shortest_passing(halves, reasons)
        if failure is not None:
            print(f"{corner.name}: fails at {failure[0] * 1e12:g} ps: {failure[1]}")
        text = "none" if shortest is None else f"{shortest * 1e12:g}"
        print(f"{corner.name}: min_half_period_ps = {text}")
        if (corner.name, 125) in results:
            print(f"{corner.name}: current_4g_ma = {results[corner.name, 125][1] * 1e3:.3f}")
        if (corner.name, 250) in results and corner.name in LO_CORNERS:
            reason = results[corner.name, 250][0]
            print(f"{corner.name}: divides_2g = {'yes' if reason is None else 'no: ' + reason}")


if __name__ == "__main__":
    try:
        main()
    except AnalysisError as error:
        sys.exit(f"divider_study: {error}")
