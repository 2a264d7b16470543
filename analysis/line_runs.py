# Runs of the chosen line: duty skew, plate-tie return, time-step convergence

import argparse
import hashlib
import os
import resource
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

import line_deck as line
import sizing
from common import AnalysisError

UNARY_CODES = ["off", "c32", "c64", "c96", "c128", "c160", "c192", "c224", "on"]
SINGLES = ["off"] + line.CELLS
CODES = {"off": 0, "c128": 128, "on": 255}
HALF_PERIOD = 125
PERIOD = 250

# A steady-state period more than 10% off means a pulse was swallowed
PERIOD_TOLERANCE = 0.1


def duty_job(arguments):
    name, point, corner, states, seeds = arguments
    tag = "duty_%s_%s" % (corner, seeds[0] if seeds else "nom")
    return line.run(sizing.folder(name, tag), line.duty_deck(point, corner, states, sizing.STEP, seeds))


def timed_run(folder, text):
    """A run with its wall time and the processor time of its ngspice process."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    values = line.run(folder, text)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    processor = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return values, (time.monotonic() - started, processor)


def mc4g_job(arguments):
    name, point, corner, states, seeds, tag = arguments
    values, seconds = timed_run(sizing.folder(name, "mc4g", tag), line.duty_deck(point, corner, states, sizing.STEP, seeds))
    return tag, values, seconds


def single_tag(corner, step, state):
    return "%s_%gp_%s" % (corner, step * 1e12, state)


def single_job(arguments):
    name, point, corner, step, state = arguments
    tag = single_tag(corner, step, state)
    values, seconds = timed_run(sizing.folder(name, "converge", tag), line.quiet_deck(point, corner, [state], step))
    return tag, values, seconds


def return_job(arguments):
    name, point, step = arguments
    return step, line.run(sizing.folder(name, "return", "%gp" % (step * 1e12)), line.return_deck(point, "tt", step))


def run_jobs(function, jobs, workers, label):
    """Run the jobs on a pool, reporting each as it ends; the first error cancels the rest."""
    results = {}
    with ProcessPoolExecutor(workers) as pool:
        futures = [pool.submit(function, job) for job in jobs]
        try:
            for count, future in enumerate(as_completed(futures), 1):
                key, values, seconds = future.result()
                results[key] = (values, seconds)
                print("%s: %s done in %.0f s, %.0f s of processor time (%d of %d)" % (
                    label, key, seconds[0], seconds[1], count, len(jobs)), flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def core_time(results, started, workers):
    wall = sum(seconds[0] for _, seconds in results.values())
    processor = sum(seconds[1] for _, seconds in results.values())
    return ("core time %.1f min, the processor time of the %d ngspice runs (their wall times add up to %.1f min, "
            "%.1f min elapsed on %d workers)" % (processor / 60, len(results), wall / 60,
                                                  (time.monotonic() - started) / 60, workers))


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


def duty_error(values, tag):
    """High time less a half period at the line output, or None when the clock is lost there."""
    high = line.high_time(values, "r_" + tag, "f_" + tag)
    if high is None or values.get("p_" + tag) is None:
        return None
    period = (values["r_" + tag] - values["p_" + tag]) * 1e12
    if abs(period - PERIOD) > PERIOD_TOLERANCE * PERIOD:
        return None
    return high - HALF_PERIOD


def duty_statistics(errors):
    """Count, mean, sample sigma, value farthest from zero and lost count; None marks a lost clock."""
    found = [error for error in errors if error is not None]
    lost = len(errors) - len(found)
    if not found:
        return 0, None, None, None, lost
    if len(found) == 1:
        return 1, found[0], None, found[0], lost
    mean, sigma, worst = line.spread(found)
    return len(found), mean, sigma, worst, lost


def number(value, form="%+.2f"):
    return "-" if value is None else form % value


def mc4g(name, point, workers, samples):
    started = time.monotonic()
    seeds = list(range(1, samples + 1))
    last = len(line.line_stages(point))

    # Mismatch at tt, nominal at the extreme corners, input skew at ss_cold
    jobs = [(name, point, "tt", list(CODES), [seed], "tt_s%d" % seed) for seed in seeds]
    jobs += [(name, point, corner, list(CODES), None, corner) for corner in ("ss_cold", "ff_hot")]
    skews = [120, 130]
    jobs += [(name, dict(point, input_high_ps=high), "ss_cold", ["on"], None, "ss_cold_high%d" % high)
             for high in skews]
    print("mc4g: %d runs on %d workers, %d mismatch samples at tt" % (len(jobs), workers, samples), flush=True)
    results = run_jobs(mc4g_job, jobs, workers, "mc4g")

    # The line inverts when it has an odd number of stages
    def alone(high):
        return (PERIOD - high if last % 2 else high) - HALF_PERIOD

    rows = []
    for state, code in CODES.items():
        errors = [duty_error(results["tt_s%d" % seed][0], "%s_s%d" % (state, seed)) for seed in seeds]
        rows.append(("tt, mismatch", code, errors))
    for corner in ("ss_cold", "ff_hot"):
        for state, code in CODES.items():
            rows.append(("%s, nominal" % corner, code, [duty_error(results[corner][0], state)]))
    for high in skews:
        rows.append(("ss_cold, input high %d ps (alone %+g ps)" % (high, alone(high)), 255,
                     [duty_error(results["ss_cold_high%d" % high][0], "on")]))

    # Duty error table
    print()
    print("duty error at the line output (stage %d), 2LO 4 GHz, high time less %d ps" % (last, HALF_PERIOD))
    print("%-40s %5s %7s %9s %9s %9s %5s" % ("condition", "code", "samples", "mean ps", "sigma ps", "worst ps", "lost"))
    for condition, code, errors in rows:
        count, mean, sigma, worst, lost = duty_statistics(errors)
        print("%-40s %5d %7d %9s %9s %9s %5d" % (condition, code, len(errors), number(mean),
                                                 number(sigma, "%.2f"), number(worst), lost))

    # Change from code 0 to code 255 per sample
    changes = []
    for seed in seeds:
        values = results["tt_s%d" % seed][0]
        low, high = duty_error(values, "off_s%d" % seed), duty_error(values, "on_s%d" % seed)
        changes.append(None if low is None or high is None else high - low)
    count, mean, sigma, _, lost = duty_statistics(changes)
    print()
    print("change of the duty error from code 0 to code 255 at tt, per sample")
    print("%7s %9s %9s %12s %5s" % ("samples", "mean ps", "sigma ps", "3.5 sigma ps", "lost"))
    print("%7d %9s %9s %12s %5d" % (count, number(mean), number(sigma, "%.2f"),
                                    number(None if sigma is None else 3.5 * sigma, "%.2f"), lost))
    print()
    print(core_time(results, started, workers))


def converge(name, point, workers, corner="tt", steps=(4e-12, 2e-12, 1e-12)):
    started = time.monotonic()
    jobs = [(name, point, corner, step, state) for step in steps for state in SINGLES]
    print("converge: %d runs on %d workers at %s, steps %s ps" % (
        len(jobs), workers, corner, ", ".join("%g" % (step * 1e12) for step in steps)), flush=True)
    results = run_jobs(single_job, jobs, workers, "converge")

    # Master-edge increments against the off state
    def master(step, state):
        tag = single_tag(corner, step, state)
        values = results[tag][0]
        if "%s_rise" % state not in values:
            raise line.PointError("no master edge in %s" % sizing.folder(name, "converge", tag))
        return values["%s_rise" % state]

    found = {(step, cell): master(step, cell) - master(step, "off") for step in steps for cell in line.CELLS}
    finest = min(steps)
    lsb = sum(found[(finest, cell)] for cell in line.CELLS) / 255
    print()
    print("LSB from the summed increments at %g ps: %.4f ps" % (finest * 1e12, lsb))
    for coarse, fine in zip(steps, steps[1:]):
        print()
        print("master-edge increments at %s, step %g ps against %g ps" % (corner, coarse * 1e12, fine * 1e12))
        print("%-5s %10s %10s %14s %15s" % ("cell", "%g ps" % (coarse * 1e12), "%g ps" % (fine * 1e12),
                                            "difference ps", "difference LSB"))
        for cell in line.CELLS:
            difference = found[(coarse, cell)] - found[(fine, cell)]
            print("%-5s %10.3f %10.3f %+14.4f %+15.4f" % (cell, found[(coarse, cell)], found[(fine, cell)],
                                                          difference, difference / lsb))
        worst = max(line.CELLS, key=lambda cell: abs(found[(coarse, cell)] - found[(fine, cell)]))
        difference = abs(found[(coarse, worst)] - found[(fine, worst)])
        print("step %g ps against %g ps: largest change of an increment %.4f ps = %.4f LSB (%s)" % (
            coarse * 1e12, fine * 1e12, difference, difference / lsb, worst))
    print()
    print(core_time(results, started, workers))


def plate_return(name, point, workers):
    for step, values in ProcessPoolExecutor(workers).map(return_job, [(name, point, step) for step in (2e-12, 1e-12)]):
        delays = [values.get("delay_%d" % k) for k in range(1, 15)]
        print("step %g ps, master delays by edge: %s" % (step * 1e12, " ".join("%.3f" % d if d else "-" for d in delays)))


def step_list(text):
    """Time steps in ps, coarse to fine."""
    try:
        steps = [float(part) * 1e-12 for part in text.split(",")]
    except ValueError:
        raise line.PointError("--steps %s is not a list of steps in ps" % text)
    if len(steps) < 2 or any(step <= 0 for step in steps) or len(set(steps)) != len(steps):
        raise line.PointError("--steps needs two or more different positive steps, got %s" % text)
    return sorted(steps, reverse=True)


def extracted_point(path, netlist, name):
    """The extracted line, on a copy of its netlist so that a new extraction cannot change a running study."""
    point = line.load_point(path, extracted=netlist)

    # Name the copy by its content, so that studies running side by side keep their own
    with open(netlist, "rb") as stream:
        digest = hashlib.sha256(stream.read()).hexdigest()[:12]
    copy = os.path.join(sizing.ROOT, "build", "study", name, "delay_line_%s.spice" % digest)
    os.makedirs(os.path.dirname(copy), exist_ok=True)
    if not os.path.isfile(copy):
        part = "%s.%d.part" % (copy, os.getpid())
        shutil.copy(netlist, part)
        os.replace(part, copy)
    point["extracted"]["path"] = copy
    print("extracted line from %s, copied to %s" % (netlist, copy), flush=True)
    return point


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("point")
    parser.add_argument("what", choices=["duty", "mc4g", "converge", "return"])
    parser.add_argument("--extracted", metavar="NETLIST", help="run the extracted delay_line of this netlist")
    parser.add_argument("--corner", help="corner of converge (default tt)")
    parser.add_argument("--steps", help="time steps of converge in ps (default 4,2,1, extracted 3,1.5)")
    parser.add_argument("--workers", type=int, help="ngspice processes (default 6 for mc4g, else 4)")
    parser.add_argument("--samples", type=int, default=30)
    arguments = parser.parse_args()
    workers = arguments.workers if arguments.workers is not None else 6 if arguments.what == "mc4g" else 4
    if workers < 1 or arguments.samples < 2:
        parser.error("--workers must be 1 or more and --samples 2 or more")
    if arguments.what != "converge" and (arguments.corner or arguments.steps):
        parser.error("--corner and --steps apply to converge only")

    name = os.path.basename(arguments.point).replace(".json", "")
    try:
        corner = arguments.corner or "tt"
        line.corner_of(corner)
        if arguments.extracted:
            name = os.path.splitext(name)[0] + "_extracted"
            point = extracted_point(arguments.point, arguments.extracted, name)
        else:
            point = line.load_point(arguments.point)
        if arguments.what == "converge":
            steps = step_list(arguments.steps or ("3,1.5" if arguments.extracted else "4,2,1"))
            converge(name, point, workers, corner, steps)
        elif arguments.what == "mc4g":
            mc4g(name, point, workers, arguments.samples)
        else:
            {"duty": lambda: duty(name, point, workers, arguments.samples),
             "return": lambda: plate_return(name, point, workers)}[arguments.what]()
    except (line.PointError, AnalysisError) as error:
        sys.exit("line_runs: %s" % error)


if __name__ == "__main__":
    main()
