# Sizing study tests

import json
import os
import sys

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(root, "analysis"))
import line_deck as line  # noqa: E402
import line_runs  # noqa: E402
import sizes  # noqa: E402

WORK = os.environ.get("STUDY_WORK", os.path.join(root, "build", "work", "study"))
SIZES = os.path.join(root, "layout", "sizes.tcl")
CASES = os.path.join(root, "tests", "cases", "study")
TABLE = os.path.join(root, "doc", "delay_line.md")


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
    # Two stages for each spacer instance of the sizes file, the rest controlled
    point = line.load_point(SIZES)
    stages = line.line_stages(point)
    controlled = [cell for cell, _ in stages if cell != "spacer"]
    text = open(SIZES).read()
    pairs = line.sizes_list(text, "line_instances", SIZES)
    cell_of = dict(zip(pairs[0::2], pairs[1::2]))
    spacers = [name for name in line.sizes_list(text, "line_order", SIZES) if cell_of[name] == "spacer"]
    spacer_stages = int(line.sizes_list(text, "spacer", SIZES)[1])
    print("%d stages, %d with a control, %d spacers of %d stages" % (
        len(stages), len(controlled), len(spacers), spacer_stages))
    return len(stages) == 37 + spacer_stages * len(spacers) and len(controlled) == 37 and spacer_stages == 2 \
        and stages[0] == ("u1", "unary") and stages[-1] == ("spacer", "bare")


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


def extracted_port_order():
    # The case line: b1 u1 b2 u2 sp1 b4 u3 b8 u4 b16 u5 u6 u7 sp2 with two-stage
    # unary cells gives 23 controls and 27 stages, and the case netlist lists
    # vss c1..c12 in c13..c23 vdd out over continuation lines
    netlist = os.path.join(CASES, "extracted_line.spice")
    point = line.load_point(os.path.join(CASES, "line_sizes.tcl"), extracted=netlist)
    text, last = line.netlist(point, "tt")
    instance = [entry for entry in text if entry.startswith("xdut ")]
    print("\n".join(instance))
    expected = ("xdut 0 c_b1 c_u1 c_u1 c_b2 c_b2 c_u2 c_u2 c_b4 c_b4 c_u3 c_u3 c_b8 n0 c_b8 c_u4 c_u4 "
                "c_b16 c_b16 c_u5 c_u5 c_u6 c_u6 c_u7 c_u7 vdd n27 delay_line")
    load = ["xmpload1 load1 n27 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1",
            "xmnload1 load1 n27 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1",
            "xmpload2 load2 load1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1",
            "xmnload2 load2 load1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1"]
    sources = ["vc_%s c_%s 0 0" % (cell, cell) for cell in line.CELLS]
    ok = last == 27 and instance == [expected] and all(entry in text for entry in load + sources)
    ok = ok and ".include %s" % os.path.abspath(netlist) in text and "vlink lo2_p n0 0" in text
    ok = ok and not any(entry.startswith(".subckt") for entry in text)

    # The mismatch library and the duty deck follow the extracted form
    deck = line.duty_deck(point, "tt", ["off", "on"], 2e-12, [1])
    ok = ok and ".lib cornerMOSlv.lib mos_tt_mismatch" in deck and "mc_source" in deck \
        and "meas tran r_on_s1 when v(n27)=0.6 rise=12" in deck and "alter vc_u7 dc=$&vdd_value" in deck
    return ok and fails(line.clock4_deck, point, "tt", "on", 2e-12)


def extracted_bad_ports_fail():
    sizes_path = os.path.join(CASES, "line_sizes.tcl")
    missing = fails(line.load_point, sizes_path, os.path.join(CASES, "extracted_missing_port.spice"))
    unknown = fails(line.load_point, sizes_path, os.path.join(CASES, "extracted_unknown_port.spice"))
    absent = fails(line.load_point, sizes_path, os.path.join(CASES, "no_such_netlist.spice"))
    wrong_point = fails(line.load_point, os.path.join(CASES, "bad_deck.spice"), os.path.join(CASES, "extracted_line.spice"))
    return missing and unknown and absent and wrong_point


def project_controls():
    # The control map against the ports table of the delay_line document,
    # which is written by the stage table generator from the same sizes
    controls = line.control_map(SIZES)
    rows = {}
    for entry in open(TABLE):
        cells = [cell.strip() for cell in entry.strip().strip("|").split("|")]
        if len(cells) > 2 and cells[0][:1] == "c" and cells[0][1:].isdigit():
            rows[int(cells[0][1:])] = cells[1]
    table = [rows.get(number) for number in range(1, len(rows) + 1)]
    print("%d controls, %d rows in the table" % (len(controls), len(rows)))

    # Expected places from the line order and the stage counts of the sizes file
    text = open(SIZES).read()
    order = line.sizes_list(text, "line_order", SIZES)
    pairs = line.sizes_list(text, "line_instances", SIZES)
    cell_of = dict(zip(pairs[0::2], pairs[1::2]))
    stages = {name: entry.stages for name, entry in sizes.read_sizes(SIZES).items()}
    loaded = [instance for instance in order if cell_of[instance] != "spacer"]
    first = loaded[0]
    b1_control = 1 + sum(stages[cell_of[instance]] for instance in loaded[:loaded.index("b1")])
    print("c1 to c%d on %s, c%d on b1" % (stages[cell_of[first]], first, b1_control))
    ok = len(controls) == 37 and controls == table
    ok = ok and controls[:stages[cell_of[first]]] == [first] * stages[cell_of[first]] and controls[b1_control - 1] == "b1"
    return ok and all(controls.count(instance) == stages[cell_of[instance]] for instance in loaded)


def mc4g_statistics_by_hand():
    # Found 3, -5 and 1 with two lost: mean -1/3; deviations 10/3, -14/3 and
    # 4/3 square to 104/3, so the sample sigma is sqrt(52/3) = 4.163332
    count, mean, sigma, worst, lost = line_runs.duty_statistics([3.0, None, -5.0, 1.0, None])
    print(count, mean, sigma, worst, lost)
    ok = count == 3 and abs(mean + 1 / 3) < 1e-9 and abs(sigma - 4.163332) < 1e-6 and worst == -5.0 and lost == 2

    # Worst by its size, whichever sign and order
    ok = ok and line_runs.duty_statistics([5.0, -5.5])[3] == -5.5 and line_runs.duty_statistics([-5.5, 5.0])[3] == -5.5
    ok = ok and line_runs.duty_statistics([-4.0, 4.5])[3] == 4.5 and line_runs.duty_statistics([4.5, -4.0])[3] == 4.5

    # One sample has no sigma, none has no figures
    ok = ok and line_runs.duty_statistics([2.0]) == (1, 2.0, None, 2.0, 0)
    return ok and line_runs.duty_statistics([None, None]) == (0, None, None, None, 2)


def swallowed_pulse_is_lost():
    # Rising crossings at 5.0 and 5.25 ns and a fall 130 ps after: +5 ps;
    # a period of 300 ps or a missing crossing counts as a lost clock
    steady = {"p_on": 5.0e-9, "r_on": 5.25e-9, "f_on": 5.38e-9}
    error = line_runs.duty_error(steady, "on")
    print("duty error %s ps" % error)
    ok = error is not None and abs(error - 5) < 1e-6
    ok = ok and line_runs.duty_error(dict(steady, p_on=4.95e-9), "on") is None
    return ok and line_runs.duty_error({"r_on": 5.25e-9, "f_on": 5.38e-9}, "on") is None


if __name__ == "__main__":
    os.makedirs(WORK, exist_ok=True)
    sys.exit(0 if globals()[sys.argv[1]]() else 1)
