# Thesis delay-cell equations

import math
import re
from dataclasses import dataclass

from common import AnalysisError, kit_folder

EPSILON_0 = 8.8541878128e-12
SWITCH_LENGTH = 0.13


@dataclass(frozen=True)
class Oxide:
    thickness: float
    capacitance: float


# C_ox from the kit's TOXO and EPSROXO
def oxide(process):
    models = kit_folder() / "libs.tech" / "ngspice" / "models"
    corner_file = models / "cornerMOSlv.lib"
    card_file = models / "sg13g2_moslv_parm.lib"
    for path in (corner_file, card_file):
        if not path.is_file():
            raise AnalysisError(f"model file {path} not found")

    # Read the corner's oxide scale
    corner_text = corner_file.read_text()
    section = re.search(rf"^\.LIB\s+mos_{process}\s*$(.*?)^\.ENDL", corner_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if section is None:
        raise AnalysisError(f"{corner_file}: no section mos_{process}")

    card_text = card_file.read_text()
    result = {}
    for device in ("nmos", "pmos"):
        scale = re.search(rf"sg13g2_lv_{device}_toxo\s*=\s*([\d.eE+-]+)", section.group(1))
        card = re.search(rf"^\.model\s+sg13g2_lv_{device}_psp\s+psp103va(.*?)(?=^\.model|\Z)",
                         card_text, re.MULTILINE | re.DOTALL)
        if scale is None or card is None:
            raise AnalysisError(f"no oxide scale or model card for {device} at mos_{process}")
        thickness = re.search(rf"\btoxo\s*=\s*'([\d.eE+-]+)\*sg13g2_lv_{device}_toxo'", card.group(1))
        permittivity = re.search(r"\bepsroxo\s*=\s*([\d.eE+-]+)", card.group(1))
        if thickness is None or permittivity is None:
            raise AnalysisError(f"{card_file}: no toxo or epsroxo in sg13g2_lv_{device}_psp")
        tox = float(thickness.group(1)) * float(scale.group(1))
        result[device] = Oxide(tox, EPSILON_0 * float(permittivity.group(1)) / tox)
    return result


# Equation 3.13, areas in um2
def load_capacitance(sizes, oxide, on):
    gates = 2 / 3 * (oxide["nmos"].capacitance * sizes.wn * sizes.l + oxide["pmos"].capacitance * sizes.wp * sizes.l)
    load = oxide["nmos"].capacitance * sizes.cap_w * sizes.cap_l if on else 0.0
    return (gates + load) * 1e-12


# Square-law k through I_D0
# Set k so that k VDD^2 is I_D0, because 3.7 neglects V_T. Keeping V_T as in 3.4 gives the same delay.
def square_law_gain(model):
    return model.id0 / model.vdd ** 2


# Equation 3.7
def delay_long_channel(c_load, vdd, gain):
    return c_load / (vdd * gain)


# k of 3.7 from k_n and k_p as in 3.6
def mean_gain(nmos, pmos):
    return 2 / (1 / square_law_gain(nmos) + 1 / square_law_gain(pmos))


# k_T of 3.12 and 3.24
def transition_factor(model):
    # Use ln(10 V_D0 / e V_DD) as in 3.12 and 3.24. Equation 3.18 prints V_DD in its numerator, a constant ln(10 / e).
    vdd, vd0 = model.vdd, model.vd0
    return 0.9 / 0.8 + vd0 / (0.8 * vdd) * math.log(10 * vd0 / (math.e * vdd))


# Equation 3.12
def transition_time(c_load, model):
    return c_load * model.vdd / model.id0 * transition_factor(model)


# k_p of 3.18
def slope_factor(model):
    return 0.5 - (1 - model.vth / model.vdd) / (1 + model.alpha)


# Equation 3.11, model driving the edge
def delay_short_channel(c_load, model, input_transition):
    return slope_factor(model) * input_transition + 0.5 * c_load * model.vdd / model.id0


# mu_eff2 / mu_eff1 of 3.36
def mobility_ratio(model, tox):
    # Take t_ox in cm in 3.10, which gives theta of about 0.45 1/V for this oxide
    theta = 1e-7 / (tox * 100)
    return (1 + theta * (model.vdd - model.vth)) / (1 + theta * (model.vdd / 2 - model.vth))


# Equation 3.36
def direct_path_factor(model, tox):
    # Return no direct-path current when V_TH is at or above VDD / 2, where 3.36 has no real value
    if model.vdd / 2 <= model.vth:
        return 0.0
    overdrive = ((model.vdd / 2 - model.vth) / (model.vdd - model.vth)) ** model.alpha
    return 0.8 * mobility_ratio(model, tox) * overdrive * transition_factor(model)


# Equation 3.35, C_L-on of 3.14
def power(c_load, direct_path, vdd, frequency):
    return c_load * (1 + direct_path) * vdd ** 2 * frequency


@dataclass(frozen=True)
class Prediction:
    c_off: float
    c_on: float
    delay_37: float
    delay_311: float
    delay_311_rise: float
    delay_311_fall: float
    increment_37: float
    increment_311: float
    increment_311_rise: float
    increment_311_fall: float
    direct_path: float
    current: float


# Hand figures of one stage
def predict(sizes, fits, oxide, vdd, frequency):
    nmos, pmos = fits["nmos"], fits["pmos"]
    c_off = load_capacitance(sizes, oxide, on=False)
    c_on = load_capacitance(sizes, oxide, on=True)
    gain = mean_gain(nmos, pmos)

    # Drive each edge from an off stage
    def edge(driver, previous, c_stage):
        return delay_short_channel(c_stage, driver, transition_time(c_off, previous))

    rise = edge(pmos, nmos, c_off)
    fall = edge(nmos, pmos, c_off)

    # Add the next stage's share
    def increment(driver, follower):
        own = 0.5 * (c_on - c_off) * vdd / driver.id0
        slower_input = transition_time(c_on, driver) - transition_time(c_off, driver)
        return own + slope_factor(follower) * slower_input

    increment_rise = increment(pmos, nmos)
    increment_fall = increment(nmos, pmos)

    # Average k_dp over both edges
    direct_path = (direct_path_factor(nmos, oxide["nmos"].thickness) + direct_path_factor(pmos, oxide["pmos"].thickness)) / 2
    current = power(c_on, direct_path, vdd, frequency) / vdd

    return Prediction(
        c_off=c_off, c_on=c_on,
        delay_37=delay_long_channel(c_off, vdd, gain),
        delay_311=(rise + fall) / 2, delay_311_rise=rise, delay_311_fall=fall,
        increment_37=delay_long_channel(c_on - c_off, vdd, gain),
        increment_311=(increment_rise + increment_fall) / 2,
        increment_311_rise=increment_rise, increment_311_fall=increment_fall,
        direct_path=direct_path, current=current)


# Thesis Section 5.3.1, equations 5.10 and 5.16
def thesis_example(delay=379e-12, vdd=1.2, frequency=4e9):
    load_over_gain = delay * vdd
    period = 1 / frequency
    return load_over_gain, -2 * math.pi * load_over_gain / (vdd ** 2 * period)
