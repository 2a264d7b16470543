# Sizing study tests

import json
import os
import sys

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(root, "analysis"))
import line_deck as line  # noqa: E402

WORK = os.environ.get("STUDY_WORK", os.path.join(root, "build", "work", "study"))
SIZES = os.path.join(root, "layout", "sizes.tcl")
CASES = os.path.join(root, "tests", "cases", "study")


def fails(function, *arguments):
    try:
        function(*arguments)
    except line.PointError as error:
        print("refused as expected: %s" % error)
        return True
    return False


def codes_decode():
    expected = {
        "c31": ["b1", "b2", "b4", "b8", "b16"],
        "c32": ["u1"],
        "c224": ["u%d" % k for k in range(1, 8)],
        "c97": ["b1", "u1", "u2", "u3"],
        "u4+u6": ["u4", "u6"],
        "off": [],
    }
    found = {state: line.state_cells(state) for state in expected}
    print(found)
    return found == expected and sorted(line.state_cells("on")) == sorted(line.CELLS)


def bad_states_fail():
    return all(fails(line.state_cells, state) for state in ("c256", "x7", "u8", "u1+x"))


def project_line():
    point = line.load_point(SIZES)
    stages = line.line_stages(point)
    controlled = [cell for cell, _ in stages if cell != "spacer"]
    print("%d stages, %d with a control" % (len(stages), len(controlled)))
    return len(stages) == 45 and len(controlled) == 37 and stages[0] == ("u1", "unary") and stages[-1] == ("spacer", "bare")


def bad_orders_fail():
    point = line.load_point(SIZES)
    missing = dict(point, order=[cell for cell in point["order"] if cell != "b4"])
    twice = dict(point, order=point["order"] + ["u3"])
    return fails(line.line_stages, missing) and fails(line.line_stages, twice)


def mixed_inverters_fail():
    return fails(line.load_point, os.path.join(CASES, "mixed_inverters.tcl"))


def ngspice_error_fails():
    folder = os.path.join(WORK, "bad_deck")
    text = open(os.path.join(CASES, "bad_deck.spice")).read().splitlines()
    return fails(line.run, folder, [text[0]] + text[1:-1])


def missing_ngspice_fails():
    path = os.environ["PATH"]
    os.environ["PATH"] = "/nonexistent"
    try:
        return fails(line.run, os.path.join(WORK, "no_ngspice"), ["* empty", "v1 a 0 1"])
    finally:
        os.environ["PATH"] = path


def corners_from_limits():
    # The study takes its corners from the locked limits, not a table of its own
    point = line.load_point(SIZES)
    text = line.quiet_deck(point, "ss_cold", ["off"], 2e-12)
    ok = ".lib cornerMOSlv.lib mos_ss" in text and ".temp -40" in text and ".param vdd=1.2" in text \
        and "meas tran tin_rise when v(lo2_p)=0.6 rise=1" in text \
        and not any("HALF" in entry or "SUPPLY" in entry for entry in text)
    return ok and fails(line.corner_of, "nokit")


def spread_by_hand():
    # Mean of 1, 2, 3, 4 is 2.5; squares about it sum to 5, so the sample
    # sigma is sqrt(5 / 3) = 1.2910; the value farthest from zero is 4
    mean, sigma, worst = line.spread([1, 2, 3, 4])
    ok = abs(mean - 2.5) < 1e-9 and abs(sigma - 1.290994) < 1e-6 and worst == 4
    return ok and line.spread([-3, 2])[2] == -3 and line.spread([2, -3])[2] == -3 \
        and fails(line.spread, [1.0]) and line.spread([5, None, 7])[0] == 6


def range_against_bench():
    # Second simulation: the study's deck of the same sizes against the endpoints bench
    point = line.load_point(SIZES)
    values = line.run(os.path.join(WORK, "range"), line.quiet_deck(point, "tt", ["off", "on"], 2e-12))
    study = values["on_rise"] - values["off_rise"]
    bench = float(open(os.path.join(WORK, "bench_range.txt")).read())
    print("study %.2f ps, endpoints bench %.2f ps" % (study, bench))
    return abs(study / bench - 1) < 0.01


def high_time_by_hand():
    # A 100 ps high input (40% at 4 GHz) through four unloaded-state stages
    # comes out near 100 ps high; a swapped edge would read 150 ps, a factor
    # of two 50 or 200 ps
    point = dict(line.load_point(SIZES), input_high_ps=100)
    text, probes = line.clock4_deck(point, "tt", "off", 2e-12)
    values = line.run(os.path.join(WORK, "high"), text)
    high = line.high_time(values, "r%d" % probes[0], "f%d" % probes[0])
    print("high time at stage %d: %s ps" % (probes[0], high))
    return high is not None and abs(high - 100) < 8


if __name__ == "__main__":
    os.makedirs(WORK, exist_ok=True)
    sys.exit(0 if globals()[sys.argv[1]]() else 1)
