# Binary cell loads sized against the unary cell in the line

import argparse
import copy
import json
from concurrent.futures import ProcessPoolExecutor

import line_deck as line
import sizing

WEIGHTS = {"b1": 1, "b2": 2, "b4": 4, "b8": 8, "b16": 16}


def grid(value):
    return round(value / 0.01) * 0.01


def job(arguments):
    name, point, state, step = arguments
    values = line.run(sizing.folder(name, "calibrate", step, state), line.quiet_deck(point, "tt", ["off", state], sizing.STEP))
    return state, values.get("%s_rise" % state, float("nan")) - values.get("off_rise", float("nan")), \
        values.get("%s_fall" % state, float("nan")) - values.get("off_fall", float("nan"))


def measure(name, point, step, workers):
    states = line.UNARY + list(WEIGHTS)
    with ProcessPoolExecutor(workers) as pool:
        results = pool.map(job, [(name, point, state, step) for state in states])
        return {state: (rise, fall) for state, rise, fall in results}


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("point")
    parser.add_argument("output")
    parser.add_argument("--steps", type=int, default=3)
    parser.add_argument("--workers", type=int, default=6)
    arguments = parser.parse_args()
    point = line.load_point(arguments.point)
    point["cells"] = copy.deepcopy(line.cell_sizes(point))
    name = arguments.output.split("/")[-1].replace(".json", "")
    for step in range(arguments.steps + 1):
        increments = measure(name, point, step, arguments.workers)
        unary = [increments[cell][0] for cell in line.UNARY]
        lsb = sum(unary) / len(unary) / 32
        print("step %d: LSB %.4f ps, unary cells %s ps on the master edge" % (
            step, lsb, " ".join("%.2f" % value for value in unary)), flush=True)
        for cell, weight in WEIGHTS.items():
            rise, fall = increments[cell]
            print("  %-4s rise %7.3f ps = %6.3f LSB  fall %7.3f ps  cap %s x %s" % (
                cell, rise, rise / lsb, fall, point["cells"][cell]["cap_w"], point["cells"][cell]["cap_l"]), flush=True)
            if step < arguments.steps:
                sizes = point["cells"][cell]
                scale = (weight * lsb / rise) ** 1.1
                sizes["cap_l"] = max(0.13, grid(sizes["cap_l"] * scale))
    json.dump(point, open(arguments.output, "w"), indent=1)
