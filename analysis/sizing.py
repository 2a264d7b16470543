# Sizing study of the delay line

import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor

import line_deck as line

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEP = 2e-12


def folder(name, *parts):
    return os.path.join(ROOT, "build", "study", name, "_".join(str(p) for p in parts))


def job_quiet(args):
    name, point, corner, states, seeds = args
    tag = "q_%s_%s" % (corner, "mc%d" % seeds[0] if seeds else "nom")
    return ("quiet", corner, seeds, line.run(folder(name, tag), line.quiet_deck(point, corner, states, STEP, seeds)))


def job_clock(args):
    name, point, corner, state = args
    text, probes = line.clock4_deck(point, corner, state, STEP)
    return ("clock4", corner, probes, line.run(folder(name, "c4", corner, state), text))


def master(values, state):
    return values.get("%s_rise" % state)


def evaluate(name, point, workers, samples=30, corners=("tt", "ss_cold", "ff_hot")):
    jobs = [(job_quiet, (name, point, corner, ["off", "on"], None)) for corner in corners]
    jobs += [(job_clock, (name, point, corner, "on")) for corner in ("ss_cold", "tt")]
    per = 5
    for first in range(1, samples + 1, per):
        seeds = list(range(first, min(first + per, samples + 1)))
        jobs.append((job_quiet, (name, point, "tt", ["c31", "u1"], seeds)))
    results = []
    with ProcessPoolExecutor(workers) as pool:
        futures = [pool.submit(function, arguments) for function, arguments in jobs]
        results = [future.result() for future in futures]

    report = {"name": name, "stages": len(line.line_stages(point))}
    steps = {"rise": [], "fall": []}
    for kind, corner, extra, values in results:
        if kind == "quiet" and not extra:
            for edge in ("rise", "fall"):
                off, on = values.get("off_" + edge), values.get("on_" + edge)
                report["range_%s_%s" % (edge, corner)] = None if off is None or on is None else on - off
            report["off_%s" % corner] = values.get("off_rise")
        elif kind == "quiet":
            for seed in extra:
                for edge in ("rise", "fall"):
                    a, b = values.get("c31_s%d_%s" % (seed, edge)), values.get("u1_s%d_%s" % (seed, edge))
                    if a is not None and b is not None:
                        steps[edge].append(b - a)
        else:
            report["high_%s" % corner] = [line.high_time(values, "r%d" % node, "f%d" % node) for node in extra]
            current = values.get("iavg")
            report["current_%s" % corner] = None if current is None else -current * 1000
    range_tt = report.get("range_rise_tt")
    if range_tt:
        lsb = range_tt / 255
        report["lsb_tt"] = lsb
        for edge in ("rise", "fall"):
            data = steps[edge]
            if len(data) > 2:
                mean, sigma, _ = line.spread(data)
                report["step_%s_mean_lsb" % edge] = mean / lsb
                report["step_%s_sigma_lsb" % edge] = sigma / lsb
                report["step_%s_min_lsb" % edge] = min(data) / lsb
                report["samples"] = len(data)
    return report


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="evaluate sizing points")
    parser.add_argument("points", nargs="+")
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--samples", type=int, default=30)
    arguments = parser.parse_args()
    for path in arguments.points:
        name = os.path.splitext(os.path.basename(path))[0]
        report = evaluate(name, line.load_point(path), arguments.workers, arguments.samples)
        print(json.dumps(report), flush=True)
