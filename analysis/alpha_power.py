# Alpha-power model and fit

from dataclasses import dataclass

import numpy as np

from common import AnalysisError

MIN_POINTS = 5
STRONG_INVERSION = 0.1
RMS_LIMIT = 0.05


@dataclass(frozen=True)
class AlphaPower:
    alpha: float
    vth: float
    id0: float
    vd0: float
    slope: float
    vdd: float
    rms_vgs: float = 0.0
    rms_vds: float = 0.0

    def transfer_current(self, vgs):
        overdrive = np.clip((np.asarray(vgs, float) - self.vth) / (self.vdd - self.vth), 0, None)
        return self.id0 * overdrive ** self.alpha

    def output_current(self, vds):
        return self.id0 * output_shape(vds, self.vd0, self.slope) / output_shape(self.vdd, self.vd0, self.slope)


def output_shape(vds, vd0, slope):
    ratio = np.minimum(np.asarray(vds, float) / vd0, 1.0)
    return (2 - ratio) * ratio + slope * np.maximum(np.asarray(vds, float) - vd0, 0)


def check_curve(voltage, current, name, vdd):
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    if voltage.shape != current.shape or voltage.ndim != 1:
        raise AnalysisError(f"{name}: voltage and current are not two lists of equal length")
    if len(voltage) < MIN_POINTS:
        raise AnalysisError(f"{name}: {len(voltage)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise AnalysisError(f"{name}: NaN or infinite values in the data")
    if np.any(np.diff(voltage) <= 0):
        raise AnalysisError(f"{name}: the voltage does not rise from point to point")
    if abs(voltage[-1] - vdd) > 1e-6:
        raise AnalysisError(f"{name}: the sweep ends at {voltage[-1]:g} V, not at VDD = {vdd:g} V")
    peak = np.max(np.abs(current))
    if peak <= 0:
        raise AnalysisError(f"{name}: no current")

    # Allow solver noise only
    drop = np.min(np.diff(current))
    if drop < -1e-6 * peak:
        where = voltage[1 + np.argmin(np.diff(current))]
        raise AnalysisError(f"{name}: the current is not monotonic, it falls by {-drop:.3g} A at {where:g} V")
    return voltage, current


def golden_minimum(function, low, high, steps=60):
    ratio = (np.sqrt(5) - 1) / 2
    left = high - ratio * (high - low)
    right = low + ratio * (high - low)
    left_value, right_value = function(left), function(right)
    for _ in range(steps):
        if left_value <= right_value:
            high, right, right_value = right, left, left_value
            left = high - ratio * (high - low)
            left_value = function(left)
        else:
            low, left, left_value = left, right, right_value
            right = low + ratio * (high - low)
            right_value = function(right)
    return (low + high) / 2


def grid_then_golden(function, low, high, points=200):
    grid = np.linspace(low, high, points)
    values = [function(x) for x in grid]
    best = int(np.argmin(values))
    return golden_minimum(function, grid[max(best - 1, 0)], grid[min(best + 1, points - 1)])


def fit_transfer(vgs, current, vdd):
    id0 = float(current[-1])
    region = current >= STRONG_INVERSION * id0
    if np.count_nonzero(region) < MIN_POINTS:
        raise AnalysisError(f"Id-Vgs: {np.count_nonzero(region)} points above {STRONG_INVERSION:g} of I_D0, "
                            f"at least {MIN_POINTS} needed")
    voltage, logarithm = vgs[region], np.log(current[region] / id0)

    # Fit alpha at one V_TH
    def solve(vth):
        overdrive = np.log((voltage - vth) / (vdd - vth))
        alpha = float(overdrive @ logarithm / (overdrive @ overdrive))
        return alpha, float(np.sum((alpha * overdrive - logarithm) ** 2))

    lowest = voltage[0]
    vth = grid_then_golden(lambda vth: solve(vth)[1], lowest - vdd, lowest - 1e-3 * vdd)
    return solve(vth)[0], vth, id0


def fit_output(vds, current, vdd):
    id0 = float(current[-1])

    # Fit the knee current at one V_D0
    def solve(vd0):
        ratio = np.minimum(vds / vd0, 1.0)
        tail = np.maximum(vds - vd0, 0) / (vdd - vd0)
        basis = (2 - ratio) * ratio - tail
        knee = float(basis @ (current - id0 * tail) / (basis @ basis))
        model = knee * basis + id0 * tail
        return knee, float(np.sum((model - current) ** 2))

    vd0 = grid_then_golden(lambda vd0: solve(vd0)[1], 0.02 * vdd, 0.99 * vdd)
    knee = solve(vd0)[0]
    if knee <= 0:
        raise AnalysisError("Id-Vds: no positive saturation current fits the data")
    return vd0, (id0 - knee) / knee / (vdd - vd0)


def fit(vgs, id_vgs, vds, id_vds, vdd, rms_limit=RMS_LIMIT):
    vgs, id_vgs = check_curve(vgs, id_vgs, "Id-Vgs", vdd)
    vds, id_vds = check_curve(vds, id_vds, "Id-Vds", vdd)
    alpha, vth, id0 = fit_transfer(vgs, id_vgs, vdd)
    if not 0.5 <= alpha <= 3:
        raise AnalysisError(f"Id-Vgs: alpha = {alpha:.3g} is outside 0.5 to 3, the data is not an alpha-power curve")
    vd0, slope = fit_output(vds, id_vds, vdd)
    model = AlphaPower(alpha, vth, id0, vd0, slope, vdd)

    # Measure rms error against I_D0
    region = id_vgs >= STRONG_INVERSION * id_vgs[-1]
    rms_vgs = float(np.sqrt(np.mean((model.transfer_current(vgs[region]) - id_vgs[region]) ** 2)) / id0)
    rms_vds = float(np.sqrt(np.mean((model.output_current(vds) - id_vds) ** 2)) / id0)
    for name, value in (("Id-Vgs", rms_vgs), ("Id-Vds", rms_vds)):
        if value > rms_limit:
            raise AnalysisError(f"{name}: rms fit error {100 * value:.2f}% of I_D0 exceeds {100 * rms_limit:.2f}%")
    return AlphaPower(*(float(value) for value in (alpha, vth, id0, vd0, slope, vdd, rms_vgs, rms_vds)))
