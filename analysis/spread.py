# Mismatch spread of each cell's increment at tt

import argparse
import json
from concurrent.futures import ProcessPoolExecutor

import line_deck as line
import sizing

STATES = ["off", "b1", "b2", "b4", "b8", "b16", "u1", "c31"]


def job(arguments):
    name, point, seeds = arguments
    text = line.quiet_deck(point, "tt", STATES, sizing.STEP, seeds)
    return seeds, line.run(sizing.folder(name, "spread", seeds[0]), text)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("point")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--workers", type=int, default=6)
    arguments = parser.parse_args()
    point = json.load(open(arguments.point))
    name = arguments.point.split("/")[-1].replace(".json", "")
    groups = [list(range(k, min(k + 5, arguments.samples + 1))) for k in range(1, arguments.samples + 1, 5)]
    data = {}
    with ProcessPoolExecutor(arguments.workers) as pool:
        for seeds, values in pool.map(job, [(name, point, group) for group in groups]):
            for seed in seeds:
                for edge in ("rise", "fall"):
                    off = values.get("off_s%d_%s" % (seed, edge))
                    for state in STATES[1:]:
                        value = values.get("%s_s%d_%s" % (state, seed, edge))
                        if off is not None and value is not None:
                            data.setdefault((state, edge), []).append(value - off)
    for (state, edge), increments in sorted(data.items()):
        mean, sigma, _ = line.spread(increments)
        print("%-4s %-4s n=%2d increment %7.3f ps  sigma %.3f ps  (%.2f%%)" % (state, edge, len(increments), mean, sigma, 100 * sigma / mean))
