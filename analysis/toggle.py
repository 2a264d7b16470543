# 4 GHz all-on runs of sizing variants: high time at every fourth stage

import argparse
import copy
import json
import os
from concurrent.futures import ProcessPoolExecutor

import line_deck as line
import sizing


def variant(base, changes):
    point = copy.deepcopy(base)
    for key, value in changes.items():
        if key == "switch_scale":
            for sizes in point["loads"].values():
                sizes["switch_w"] = round(max(0.3, sizes["switch_w"] * value) / 0.005) * 0.005
        elif key in ("wn", "ratio", "l", "fingers"):
            point["inverter"][key] = value
        elif key == "tie_w":
            for sizes in point["loads"].values():
                sizes["tie_w"] = value
        else:
            point[key] = value
    return point


def job(arguments):
    name, point, corner = arguments
    text, probes = line.clock4_deck(point, corner, point.get("state", "on"), sizing.STEP)
    values = line.run(sizing.folder("toggle", name, corner), text)
    current = values.get("iavg")
    return name, corner, [line.high_time(values, "r%d" % node, "f%d" % node) for node in probes], \
        None if current is None else -current * 1000


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("base")
    parser.add_argument("variants", help="JSON object: name -> changes")
    parser.add_argument("--corners", default="ss_cold")
    parser.add_argument("--workers", type=int, default=3)
    arguments = parser.parse_args()
    base = line.load_point(arguments.base)
    jobs = [(name, variant(base, changes), corner)
            for name, changes in json.loads(arguments.variants).items()
            for corner in arguments.corners.split(",")]
    with ProcessPoolExecutor(arguments.workers) as pool:
        for name, corner, highs, current in pool.map(job, jobs):
            print(name, corner, "current %s" % current, " ".join("-" if h is None else "%.0f" % h for h in highs), flush=True)
