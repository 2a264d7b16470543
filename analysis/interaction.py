# Interaction of neighbouring cells: a pair on less each alone, plus all off

import argparse
import os
from concurrent.futures import ProcessPoolExecutor

import line_deck as line
import sizing


def job(arguments):
    name, point, corner, states, index = arguments
    return line.run(sizing.folder(name, "pairs", corner, index),
                    line.quiet_deck(point, corner, states, sizing.STEP))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("point")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=6)
    arguments = parser.parse_args()
    point = line.load_point(arguments.point)
    name = os.path.basename(arguments.point).replace(".json", "")
    order = [cell for cell in point["order"] if cell != "spacer"]
    pairs = ["%s+%s" % (a, b) for a, b in zip(order, order[1:])]
    groups = [["off"] + order[k:k + 4] for k in range(0, len(order), 4)] + [pairs[k:k + 3] for k in range(0, len(pairs), 3)]
    values = {}
    with ProcessPoolExecutor(arguments.workers) as pool:
        for result in pool.map(job, [(name, point, arguments.corner, group, index) for index, group in enumerate(groups)]):
            values.update(result)
    total = 0
    for pair in pairs:
        a, b = pair.split("+")
        edge = "rise"
        extra = values[line.state_tag(pair) + "_" + edge] - values[a + "_" + edge] - values[b + "_" + edge] + values["off_" + edge]
        total += extra
        print("%-9s master interaction %+.3f ps" % (pair, extra))
    print("sum over neighbours %+.3f ps" % total)
