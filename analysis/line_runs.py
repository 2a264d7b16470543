# Runs of the chosen line: duty skew, plate-tie return, time-step convergence

import argparse
import json
import os
from concurrent.futures import ProcessPoolExecutor

import line_deck as line
import sizing

UNARY_CODES = ["off", "c32", "c64", "c96", "c128", "c160", "c192", "c224", "on"]
SINGLES = ["off"] + line.CELLS


def duty_job(arguments):
    name, point, corner, states, seeds = arguments
    tag = "duty_%s_%s" % (corner, seeds[0] if seeds else "nom")
    return line.run(sizing.folder(name, tag), line.duty_deck(point, corner, states, sizing.STEP, seeds))


def increments_job(arguments):
    name, point, step, states = arguments
    return step, line.run(sizing.folder(name, "converge", "%gp" % (step * 1e12), states[1]),
                          line.quiet_deck(point, "tt", states, step))


def return_job(arguments):
    name, point, step = arguments
    return step, line.run(sizing.folder(name, "return", "%gp" % (step * 1e12)), line.return_deck(point, "tt", step))


def duty_text(values, state):
    high = line.high_time(values, "r_" + state, "f_" + state)
    return "lost" if high is None else "%+.1f" % (high - 125)


def duty(name, point, workers, samples):
    jobs = [(name, point, corner, UNARY_CODES, None) for corner in ("tt", "ss_cold", "ff_hot")]
    groups = [list(range(k, min(k + 5, samples + 1))) for k in range(1, samples + 1, 5)]
    jobs += [(name, point, "tt", ["off", "on"], group) for group in groups]
    results = list(ProcessPoolExecutor(workers).map(duty_job, jobs))
    for corner, values in zip(("tt", "ss_cold", "ff_hot"), results):
        print("duty error at the line output, 2LO 4 GHz, %s: " % corner +
              " ".join("%s %s" % (state, duty_text(values, state)) for state in UNARY_CODES) + " ps")
    for state in ("off", "on"):
        data = [line.high_time(values, "r_%s_s%d" % (state, seed), "f_%s_s%d" % (state, seed))
                for group, values in zip(groups, results[3:]) for seed in group]
        lost = data.count(None)
        data = [high - 125 for high in data if high is not None]
        if lost:
            print("clock lost at the line output at tt, %s, in %d of %d samples" % (state, lost, samples))
        mean, sigma, worst = line.spread(data)
        print("duty error over %d samples at tt, %s: mean %+.2f ps, sigma %.2f ps, worst %+.2f ps" % (
            len(data), state, mean, sigma, worst))


def converge(name, point, workers):
    steps = [4e-12, 2e-12, 1e-12]
    jobs = [(name, point, step, ["off", cell]) for step in steps for cell in line.CELLS]
    found = {}
    for step, values in ProcessPoolExecutor(workers).map(increments_job, jobs):
        for cell in line.CELLS:
            if "%s_rise" % cell in values:
                found[(step, cell)] = values["%s_rise" % cell] - values["off_rise"]
    lsb = sum(found[(1e-12, cell)] for cell in line.CELLS) / 255
    print("LSB from the summed increments at 1 ps: %.4f ps" % lsb)
    for coarse, fine in ((4e-12, 2e-12), (2e-12, 1e-12)):
        worst = max(abs(found[(coarse, cell)] - found[(fine, cell)]) for cell in line.CELLS)
        print("step %g ps against %g ps: largest change of an increment %.4f ps = %.4f LSB" % (
            coarse * 1e12, fine * 1e12, worst, worst / lsb))


def plate_return(name, point, workers):
    for step, values in ProcessPoolExecutor(workers).map(return_job, [(name, point, step) for step in (2e-12, 1e-12)]):
        delays = [values.get("delay_%d" % k) for k in range(1, 15)]
        print("step %g ps, master delays by edge: %s" % (step * 1e12, " ".join("%.3f" % d if d else "-" for d in delays)))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("point")
    parser.add_argument("what", choices=["duty", "converge", "return"])
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--samples", type=int, default=30)
    arguments = parser.parse_args()
    point = line.load_point(arguments.point)
    name = os.path.basename(arguments.point).replace(".json", "")
    {"duty": lambda: duty(name, point, arguments.workers, arguments.samples),
     "converge": lambda: converge(name, point, arguments.workers),
     "return": lambda: plate_return(name, point, arguments.workers)}[arguments.what]()
