# Hand analysis tests

import contextlib
import io
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))

import alpha_power  # noqa: E402
import chain  # noqa: E402
import common  # noqa: E402
import devices  # noqa: E402
import equations  # noqa: E402
import hand  # noqa: E402
import ngspice  # noqa: E402
import sizes  # noqa: E402
import thesis_example  # noqa: E402
from alpha_power import AlphaPower  # noqa: E402
from common import AnalysisError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "analysis"
WORK = Path(os.environ.get("ANALYSIS_WORK", ROOT / "build" / "work" / "analysis"))
VDD = 1.2
SWEEP = np.linspace(0, VDD, 121)
NMOS_LIKE = AlphaPower(alpha=1.3, vth=0.35, id0=400e-6, vd0=0.45, slope=0.25, vdd=VDD)
PMOS_LIKE = AlphaPower(alpha=1.75, vth=0.42, id0=210e-6, vd0=0.74, slope=0.33, vdd=VDD)


class Failure(Exception):
    pass


def expect(condition, message):
    if not condition:
        raise Failure(message)


def near(value, target, tolerance, name):
    expect(abs(value - target) <= tolerance * abs(target),
           f"{name} = {value:.6g}, expected {target:.6g} within {100 * tolerance:g}%")


def fails_with(text, function, *arguments, **keywords):
    try:
        function(*arguments, **keywords)
    except AnalysisError as error:
        expect(text in str(error), f"error {str(error)!r} does not name {text!r}")
        print(f"    {error}")
        return
    raise Failure(f"no error, expected one naming {text!r}")


def synthetic(model, vgs=SWEEP, vds=SWEEP):
    return vgs, model.transfer_current(vgs), vds, model.output_current(vds)


def recovers(model):
    fitted = alpha_power.fit(*synthetic(model), VDD)
    for name in ("alpha", "vth", "id0", "vd0"):
        near(getattr(fitted, name), getattr(model, name), 0.01, name)


# Fit on synthetic data

def test_fit_recovers_nmos_like():
    recovers(NMOS_LIKE)


def test_fit_recovers_pmos_like():
    recovers(PMOS_LIKE)


# Put six points below threshold and count points at the top of the sweep
def few_points(count):
    vgs = np.concatenate([np.linspace(0, 0.3, 6), np.linspace(VDD - 0.05 * (count - 1), VDD, count)])
    current = NMOS_LIKE.transfer_current(vgs)
    expect(np.count_nonzero(current >= 0.1 * NMOS_LIKE.id0) == count, "the case does not have the intended count")
    return vgs, current, SWEEP, NMOS_LIKE.output_current(SWEEP)


def test_fit_takes_five_points():
    alpha_power.fit(*few_points(5), VDD)


def test_fit_fails_on_four_points():
    fails_with("4 points above 0.1 of I_D0, at least 5 needed", alpha_power.fit, *few_points(4), VDD)


def test_fit_fails_on_nan():
    vgs, id_vgs, vds, id_vds = synthetic(NMOS_LIKE)
    id_vds = id_vds.copy()
    id_vds[60] = np.nan
    fails_with("Id-Vds: NaN or infinite values", alpha_power.fit, vgs, id_vgs, vds, id_vds, VDD)


def test_fit_fails_on_a_dip():
    vgs, id_vgs, vds, id_vds = synthetic(NMOS_LIKE)
    id_vgs = id_vgs.copy()
    id_vgs[100] = id_vgs[98]
    fails_with("Id-Vgs: the current is not monotonic", alpha_power.fit, vgs, id_vgs, vds, id_vds, VDD)


def test_fit_fails_short_of_vdd():
    vgs, id_vgs, vds, id_vds = synthetic(NMOS_LIKE)
    fails_with("Id-Vgs: the sweep ends at 1.19 V", alpha_power.fit, vgs[:-1], id_vgs[:-1], vds, id_vds, VDD)


def test_fit_rms_limit():
    # Use a square-root output curve, which (2 - x) x and a straight tail cannot follow
    vgs, id_vgs, vds, _ = synthetic(NMOS_LIKE)
    id_vds = NMOS_LIKE.id0 * np.sqrt(vds / VDD)
    rms = alpha_power.fit(vgs, id_vgs, vds, id_vds, VDD, rms_limit=math.inf).rms_vds
    expect(rms > 0.005, f"the distorted curve fits too well ({100 * rms:.3f}%)")
    alpha_power.fit(vgs, id_vgs, vds, id_vds, VDD, rms_limit=1.01 * rms)
    fails_with("Id-Vds: rms fit error", alpha_power.fit, vgs, id_vgs, vds, id_vds, VDD, rms_limit=0.99 * rms)


def test_fit_alpha_limit():
    inside = AlphaPower(alpha=2.95, vth=0.35, id0=400e-6, vd0=0.45, slope=0.25, vdd=VDD)
    outside = AlphaPower(alpha=3.05, vth=0.35, id0=400e-6, vd0=0.45, slope=0.25, vdd=VDD)
    alpha_power.fit(*synthetic(inside), VDD)
    fails_with("alpha = 3.05 is outside 0.5 to 3", alpha_power.fit, *synthetic(outside), VDD)


def test_fit_noise_limit():
    # Dip one point of a flat saturation by 0.5e-6 and 2e-6 of I_D0, either side of the allowed solver noise
    flat = AlphaPower(alpha=1.3, vth=0.35, id0=400e-6, vd0=0.45, slope=0.0, vdd=VDD)
    vgs, id_vgs, vds, id_vds = synthetic(flat)
    for fraction, allowed in ((0.5e-6, True), (2e-6, False)):
        dipped = id_vds.copy()
        dipped[80] -= fraction * flat.id0
        if allowed:
            alpha_power.fit(vgs, id_vgs, vds, dipped, VDD)
        else:
            fails_with("Id-Vds: the current is not monotonic", alpha_power.fit, vgs, id_vgs, vds, dipped, VDD)


def test_garbled_sweep_file():
    fails_with("garbled_sweep.dat line 4: 3 columns, expected 2", ngspice.read_table, CASES / "garbled_sweep.dat", 2)


def test_missing_sweep_file():
    fails_with("not found", ngspice.read_table, CASES / "absent.dat", 2)


# Sizes file

REFERENCE = CASES / "sizes_reference.tcl"


def test_sizes_are_read():
    stage = sizes.cell_sizes("delay_stage", REFERENCE)
    expect((stage.stages, stage.wn, stage.wp, stage.l, stage.cap_w, stage.cap_l, stage.switch_w, stage.tie_w)
           == (1, 1.2, 2.4, 0.13, 0.85, 0.8, 1.0, 0.3), f"delay_stage read as {stage}")
    expect(sizes.cell_sizes("unary", REFERENCE).stages == 4, "unary is not read with 4 stages")
    cells = sizes.read_sizes()
    expect("delay_stage" in cells, f"the project's sizes file has no delay_stage, only {', '.join(cells)}")


def test_sizes_unknown_cell():
    fails_with("unknown cell b3", sizes.cell_sizes, "b3")


def test_sizes_missing_key():
    fails_with("cell b1 has no tie_w", sizes.cell_sizes, "delay_stage", CASES / "sizes_missing_key.tcl")


def test_sizes_garbled_value():
    fails_with("cell delay_stage has wn '1.2um', not a positive number", sizes.cell_sizes, "delay_stage",
               CASES / "sizes_garbled_value.tcl")


# Thesis Section 5.3.1 example

def test_thesis_example():
    load_over_gain, gain = equations.thesis_example(379e-12, 1.2, 4e9)
    near(load_over_gain * 1e12, 454.8, 0.005, "C_L/k in ps V")
    near(gain, -7.94, 0.005, "k_psh")
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        thesis_example.main([])
    expect("compared with the thesis only and are never used to size this design" in output.getvalue(),
           "the example does not say that it is never used for sizing")


# Equations at one point

HAND = AlphaPower(alpha=1.3, vth=0.4, id0=0.4e-3, vd0=0.5, slope=0.0, vdd=1.2)
HAND_OXIDE = {"nmos": equations.Oxide(2.5e-9, 0.010), "pmos": equations.Oxide(2.5e-9, 0.012)}
HAND_SIZES = sizes.Sizes("hand", 1, 1.0, 2.0, 0.13, 1, 1.0, 0.5, 1.0, 0.3)


def test_equation_3_7():
    # 10 fF / (1.2 V x 100 uA/V2) = 83.333 ps
    near(equations.delay_long_channel(10e-15, 1.2, 100e-6), 83.333e-12, 1e-4, "t_p of 3.7")


def test_equation_3_12():
    # C V / I = 10 fF x 1.2 V / 0.4 mA = 30 ps
    # k_T = 0.9/0.8 + 0.5/(0.8 x 1.2) ln(10 x 0.5 / (e x 1.2)) = 1.125 + 0.520833 x ln(1.532831)
    #     = 1.125 + 0.520833 x 0.427116 = 1.347456, so t_T = 30 ps x 1.347456 = 40.4237 ps
    near(equations.transition_factor(HAND), 1.347456, 1e-5, "k_T")
    near(equations.transition_time(10e-15, HAND), 40.4237e-12, 1e-5, "t_T of 3.12")


def test_equation_3_11():
    # k_p = 1/2 - (1 - 0.4/1.2) / (1 + 1.3) = 0.5 - 0.666667 / 2.3 = 0.210145
    # t_p = 0.210145 x 40 ps + 0.5 x 30 ps = 8.4058 ps + 15 ps = 23.4058 ps
    near(equations.slope_factor(HAND), 0.210145, 1e-5, "k_p")
    near(equations.delay_short_channel(10e-15, HAND, 40e-12), 23.4058e-12, 1e-5, "t_p of 3.11")


def test_equation_3_13():
    # Gates: 2/3 x (10 fF/um2 x 1 x 0.13 + 12 fF/um2 x 2 x 0.13) = 2/3 x (1.3 + 3.12) = 2.946667 fF
    # Capacitor: 10 fF/um2 x 1 x 0.5 = 5 fF, so 7.946667 fF on
    near(equations.load_capacitance(HAND_SIZES, HAND_OXIDE, on=False), 2.946667e-15, 1e-5, "C_L-off")
    near(equations.load_capacitance(HAND_SIZES, HAND_OXIDE, on=True), 7.946667e-15, 1e-5, "C_L-on")


def test_equation_3_35():
    # theta = 1e-7 / 2.5e-7 cm = 0.4 1/V; mu ratio = (1 + 0.4 x 0.8) / (1 + 0.4 x 0.2) = 1.32 / 1.08 = 1.222222
    # ((0.6 - 0.4) / (1.2 - 0.4))^1.3 = 0.25^1.3 = 0.164938
    # k_dp = 0.8 x 1.222222 x 0.164938 x 1.347456 = 0.217309
    # P = 7.946667 fF x 1.217309 x 1.44 V2 x 4 GHz = 55.720 uW, I = P / 1.2 V = 46.433 uA
    near(equations.mobility_ratio(HAND, 2.5e-9), 1.222222, 1e-5, "mu_eff2 / mu_eff1")
    near(equations.direct_path_factor(HAND, 2.5e-9), 0.217309, 1e-4, "k_dp of 3.36")
    near(equations.power(7.946667e-15, 0.217309, 1.2, 4e9), 55.720e-6, 1e-4, "P of 3.35")
    prediction = equations.predict(HAND_SIZES, {"nmos": HAND, "pmos": HAND}, HAND_OXIDE, 1.2, 4e9)
    near(prediction.current, 46.433e-6, 1e-4, "supply current per stage")


def test_equation_3_36_below_threshold():
    high_threshold = AlphaPower(alpha=1.3, vth=0.6, id0=0.4e-3, vd0=0.5, slope=0.0, vdd=1.2)
    expect(equations.direct_path_factor(high_threshold, 2.5e-9) == 0.0, "k_dp is not 0 with V_TH at VDD / 2")


def test_equation_3_17():
    # Delta C = 5 fF, Delta C V / I = 15 ps; (k_p k_T + 0.5) = 0.210145 x 1.347456 + 0.5 = 0.783162
    # increment = 0.783162 x 15 ps = 11.7474 ps on each edge, LSB of a 4 LSB load = 2.9369 ps
    prediction = equations.predict(HAND_SIZES, {"nmos": HAND, "pmos": HAND}, HAND_OXIDE, 1.2, 4e9)
    near(prediction.increment_311_rise, 11.7474e-12, 1e-4, "rising increment")
    near(prediction.increment_311_fall, 11.7474e-12, 1e-4, "falling increment")
    near(prediction.increment_311 / 4, 2.9369e-12, 1e-4, "LSB")


def test_unequal_devices_in_both_orders():
    # Swap the two devices: each edge must follow its own driver, so the edges swap too
    weak = AlphaPower(alpha=1.3, vth=0.4, id0=0.2e-3, vd0=0.5, slope=0.0, vdd=1.2)
    first = equations.predict(HAND_SIZES, {"nmos": HAND, "pmos": weak}, HAND_OXIDE, 1.2, 4e9)
    second = equations.predict(HAND_SIZES, {"nmos": weak, "pmos": HAND}, HAND_OXIDE, 1.2, 4e9)
    expect(first.delay_311_rise > first.delay_311_fall, "the weak PMOS does not slow the rising output")
    near(first.delay_311_rise, second.delay_311_fall, 1e-9, "swapped rising delay")
    near(first.increment_311_rise, second.increment_311_fall, 1e-9, "swapped rising increment")


def test_kit_oxide():
    # 3.9 x 8.8542e-12 F/m / 2.2404 nm = 15.413 fF/um2 at tt, and / 1.04 at ss = 14.820 fF/um2
    near(equations.oxide("tt")["nmos"].capacitance, 0.015413, 1e-4, "C_ox of NMOS at tt")
    near(equations.oxide("ss")["nmos"].capacitance, 0.014820, 1e-4, "C_ox of NMOS at ss")


def test_wrong_kit():
    folder = WORK / "nokit"
    (folder / "ihp-sg13g2").mkdir(parents=True, exist_ok=True)
    os.environ["PDK_ROOT"] = str(folder)
    fails_with("has no libs.tech/ngspice", equations.oxide, "tt")


# Corners

def test_corners_of_the_project():
    corners = common.read_corners()
    names = [corner.name for corner in corners]
    expect(len(corners) == 9 and names[0] == "tt" and "ss_cold" in names and "ff_hot" in names,
           f"corners read as {names}")
    cold = common.select_corners(corners, "ss_cold")[0]
    expect((cold.process, cold.vdd, cold.temp) == ("ss", 1.2, -40), f"ss_cold read as {cold}")


def test_corners_missing_file():
    fails_with("not found", common.read_corners, CASES / "absent.toml")


def test_corners_unknown_process():
    fails_with("corner slow_cold has unknown process 'slow'", common.read_corners, CASES / "limits_unknown_process.toml")


def test_unknown_corner_name():
    fails_with("unknown corner 'tt_warm'", common.select_corners, common.read_corners(), "tt,tt_warm")


# Simulation results

def test_missing_ngspice():
    os.environ["PATH"] = str(WORK)
    fails_with("ngspice not found", ngspice.run, WORK, "absent", "* nothing\n.end\n")


def test_missing_measure():
    log = "stage_rise = 2.9E-11\nstage_fall = failed\n"
    fails_with("stage_fall = failed is not a number", ngspice.read_values, log, ["stage_rise", "stage_fall"], "log")
    fails_with("no value for off_rise", ngspice.read_values, log, ["stage_rise", "off_rise"], "log")


# Draw the last stage of a supply run, high for a fraction of a period after each edge
def clock(edges, width=0.5):
    stop = chain.DELAY_START + chain.SUPPLY_PERIODS / chain.SUPPLY_FREQUENCY
    time = np.linspace(0, stop, 30001)
    output = np.zeros_like(time)
    for edge in edges:
        output[(time >= edge) & (time < edge + width / chain.SUPPLY_FREQUENCY)] = VDD
    return time, -1e-4 * np.ones_like(time), output, stop


# Place edges one period apart up to the end, the last interval stretched
def running(count=12, stretch=0.0):
    period = 1 / chain.SUPPLY_FREQUENCY
    stop = chain.DELAY_START + chain.SUPPLY_PERIODS * period
    edges = [stop - 0.3 * period - k * period for k in range(count)][::-1]
    edges = [edge - (stretch * period if index < len(edges) - 1 else 0) for index, edge in enumerate(edges)]
    return edges


def test_supply_counts_the_clock():
    time, current, output, stop = clock(running())
    near(chain.mean_current(time, current, output, VDD, stop), 25e-6, 1e-6, "mean current per stage")


def test_supply_fails_on_a_lost_clock():
    time, current, output, stop = clock(running(8))
    fails_with("8 rising edges at the last measured stage, at least 9 needed, the clock is lost",
               chain.mean_current, time, current, output, VDD, stop)


def test_supply_fails_on_a_stopped_clock():
    period = 1 / chain.SUPPLY_FREQUENCY
    time, current, output, stop = clock([edge - 1.2 * period for edge in running()])
    fails_with("before the end, the clock has stopped", chain.mean_current, time, current, output, VDD, stop)


def test_supply_fails_on_an_extra_edge():
    period = 1 / chain.SUPPLY_FREQUENCY
    edges = running()
    time, current, output, stop = clock(sorted(edges + [edges[-2] + 0.6 * period]), width=0.2)
    fails_with("the clock is distorted", chain.mean_current, time, current, output, VDD, stop)


def test_supply_period_limit():
    # Stretch one interval by 9% and by 11% of the period, either side of the 10% limit
    time, current, output, stop = clock(running(stretch=0.09))
    chain.mean_current(time, current, output, VDD, stop)
    time, current, output, stop = clock(running(stretch=0.11))
    fails_with("not within 10% of the 250 ps period", chain.mean_current, time, current, output, VDD, stop)


def test_tt_sweep_fits():
    corner = common.select_corners(common.read_corners(), "tt")[0]
    fits = devices.fit_corner(corner)
    for device, model in fits.items():
        expect(model.rms_vgs < 0.02 and model.rms_vds < 0.03, f"{device} fits with rms {model}")
        expect(0.3 < model.vth < 0.6 and 1 < model.alpha < 2.5, f"{device} fit out of range: {model}")
    expect(fits["nmos"].id0 > fits["pmos"].id0, "the NMOS of equal width is not the stronger device")


# Hand analysis against transient at tt

def test_hand_at_tt():
    # Hold the sizes fixed, so that the ratios below do not move with the sizing study
    stage = sizes.cell_sizes("delay_stage", REFERENCE)
    corners = common.select_corners(common.read_corners(), "tt")
    (_, _, prediction, measured), = hand.analyse(stage, corners, 3)
    ratios = {
        "delay": prediction.delay_311 / measured["delay"],
        "increment": prediction.increment_311 / measured["increment"],
        "current": prediction.current / measured["current"],
        "load": (measured["charge_on"] - measured["charge_off"]) / (prediction.c_on - prediction.c_off),
    }
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "hand_tt.json").write_text(json.dumps(ratios))
    print("    " + ", ".join(f"{name} ratio {value:.3f}" for name, value in ratios.items()))


def hand_ratio(name):
    path = WORK / "hand_tt.json"
    expect(path.is_file(), f"{path} not written, the hand run at tt failed")
    return json.loads(path.read_text())[name]


def within(name, measured):
    value = hand_ratio(name)
    expect(0.7 * measured <= value <= 1.4 * measured,
           f"{name} ratio {value:.3f} is outside 0.7 to 1.4 of {measured}")


def test_hand_increment_ratio():
    # Measured 2.02: 3.13 counts the capacitor at C_ox W L, but below V_TH it is depleted
    # and off it still holds some charge, so it adds about half of that in a transient
    within("increment", 2.02)


def test_hand_delay_ratio():
    # Measured 0.39: 3.13 leaves out the drain junctions, the overlap and Miller charge
    # and the off capacitor, which together are about 2.5 times the 2/3 C_ox W L of the gates
    within("delay", 0.39)


def test_hand_current_ratio():
    # Measured 1.01: the two errors of 3.13 nearly cancel in the charge per cycle
    within("current", 1.01)


def test_hand_load_ratio():
    # Measured 0.48: the switched capacitor adds about half of C_ox W_c L_c over a full swing
    within("load", 0.48)


def main():
    if len(sys.argv) != 2 or f"test_{sys.argv[1]}" not in globals():
        print(f"test_analysis: unknown test {sys.argv[1:]}")
        return 2
    try:
        globals()[f"test_{sys.argv[1]}"]()
    except (Failure, AnalysisError) as error:
        print(f"    {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
