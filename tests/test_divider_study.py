# Divider study tests

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))

import divider_study  # noqa: E402
from common import AnalysisError  # noqa: E402

WORK = Path(os.environ.get("ANALYSIS_WORK", ROOT / "build" / "work" / "divider"))
VDD = 1.2
HALF = 100e-12


class Failure(Exception):
    pass


def expect(condition, message):
    if not condition:
        raise Failure(message)


def wave(time, edges, start, low=0.0, high=VDD):
    """A square wave that starts at level start and toggles at each edge, with 20 ps ramps."""
    value = np.full_like(time, high if start else low)
    level = start
    for edge in edges:
        level = not level
        ramp = np.clip((time - edge + 10e-12) / 20e-12, 0, 1)
        target = high if level else low
        other = low if level else high
        value = np.where(time >= edge - 10e-12, other + (target - other) * ramp, value)
    return value


def divider_file(name, qp_lag=0.25, low=0.0, clock_rate=False):
    """An ideal divider's waves in wrdata form: clk toggles every HALF, ip on rising clk, qp qp_lag of an LO period later."""
    time = np.arange(0, divider_study.START + 2 * HALF * divider_study.PERIODS + 50e-12, 1e-12)
    falls = [divider_study.START + 2 * HALF * k for k in range(divider_study.PERIODS + 1)]
    clk_edges = sorted(falls + [fall + HALF for fall in falls])
    toggle = HALF if clock_rate else 2 * HALF
    ip_edges = list(np.arange(divider_study.START + HALF + 30e-12, time[-1], toggle))
    lag = qp_lag * 4 * HALF
    qp_edges = [edge + lag for edge in ip_edges]
    waves = [wave(time, clk_edges, True), wave(time, ip_edges, True, low=low), wave(time, qp_edges, True, low=low),
             wave(time, ip_edges, False, low=low), wave(time, qp_edges, False, low=low)]
    path = WORK / name
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([column for value in waves for column in (time, value)]))
    return path


def test_divides():
    expect(divider_study.judge(divider_file("good.txt"), HALF, VDD) is None, "an ideal divider was judged not to divide")


def test_swing_limit():
    within = divider_study.judge(divider_file("swing_within.txt", low=0.17), HALF, VDD)
    past = divider_study.judge(divider_file("swing_past.txt", low=0.19), HALF, VDD)
    expect(within is None, f"a low level of 0.17 V failed: {within}")
    expect(past is not None and "swings only" in past, f"a low level of 0.19 V passed: {past}")


def test_order_limit():
    within = divider_study.judge(divider_file("lag_within.txt", qp_lag=0.365), HALF, VDD)
    past = divider_study.judge(divider_file("lag_past.txt", qp_lag=0.375), HALF, VDD)
    early = divider_study.judge(divider_file("lag_early.txt", qp_lag=0.125), HALF, VDD)
    expect(within is None, f"qp 0.365 of the LO period after ip failed: {within}")
    expect(past is not None and "qp follows ip" in past, f"qp 0.375 after ip passed: {past}")
    expect(early is not None and "qp follows ip" in early, f"qp 0.125 after ip passed: {early}")


def test_clock_rate_fails():
    reason = divider_study.judge(divider_file("clock_rate.txt", clock_rate=True), HALF, VDD)
    expect(reason is not None and "edges" in reason, f"outputs at the clock rate passed: {reason}")


def test_missing_file():
    try:
        divider_study.judge(WORK / "none.txt", HALF, VDD)
    except AnalysisError as error:
        expect("not found" in str(error), str(error))
        return
    raise Failure("a missing waveform file passed")


def test_garbled_file():
    path = WORK / "garbled.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("0 1.2 x\n")
    try:
        divider_study.judge(path, HALF, VDD)
    except AnalysisError:
        return
    raise Failure("a garbled waveform file passed")


def test_shortest_in_both_orders():
    halves = [150e-12, 100e-12, 75e-12, 50e-12]
    shortest, failure = divider_study.shortest_passing(halves, [None, None, "fails", None])
    expect(shortest == 100e-12 and failure == (75e-12, "fails"), f"got {shortest}, {failure}")
    shortest, failure = divider_study.shortest_passing(halves, [None, "fails", None, None])
    expect(shortest == 150e-12 and failure == (100e-12, "fails"), f"got {shortest}, {failure}")
    shortest, failure = divider_study.shortest_passing(halves, ["fails", None, None, None])
    expect(shortest is None, f"a first failure gave {shortest}")


def test_ports():
    path = WORK / "ports.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(".subckt good vdd vss clk rst ip qp in qn\n.ends\n.subckt short clk rst ip qp in vdd vss\n.ends\n")
    expect(divider_study.subckt_ports(path, "good") == "vdd vss clk rst ip qp in qn".split(), "ports read wrongly")
    for subckt, text in (("short", "expected"), ("absent", "no subcircuit")):
        try:
            divider_study.subckt_ports(path, subckt)
        except AnalysisError as error:
            expect(text in str(error), str(error))
            continue
        raise Failure(f"subcircuit {subckt} passed")


if __name__ == "__main__":
    name = sys.argv[1]
    try:
        globals()["test_" + name]()
    except (Failure, AnalysisError) as error:
        print(f"{name}: {error}")
        sys.exit(1)
