# Transient of a chain of stages

import numpy as np

import ngspice
from common import AnalysisError
from equations import SWITCH_LENGTH

TRANSITION = 40e-12
DELAY_START = 100e-12
DELAY_WIDTH = 500e-12
DELAY_STOP = 1.2e-9
MAX_STEP = 1e-12
SUPPLY_FREQUENCY = 4e9
SUPPLY_PERIODS = 12
SUPPLY_WINDOW = 8
SUPPLY_STAGES = 4
SUPPLY_STEP = 1e-12
PERIOD_TOLERANCE = 0.1
CHARGE_RAMP = 1e-9


def stage_subcircuit(sizes):
    return f""".subckt inverter in out vdd vss
XN out in vss vss sg13_lv_nmos w={sizes.wn:g}u l={sizes.l:g}u ng={sizes.fingers} m=1
XP out in vdd vdd sg13_lv_pmos w={sizes.wp:g}u l={sizes.l:g}u ng={sizes.fingers} m=1
.ends

.subckt load top ctrl vdd vss
XC plate top plate vss sg13_lv_nmos w={sizes.cap_w:g}u l={sizes.cap_l:g}u ng=1 m=1
XS plate ctrl vss vss sg13_lv_nmos w={sizes.switch_w:g}u l={SWITCH_LENGTH:g}u ng=1 m=1
XT plate ctrl vdd vdd sg13_lv_pmos w={sizes.tie_w:g}u l={SWITCH_LENGTH:g}u ng=1 m=1
.ends

.subckt stage in out ctrl vdd vss
Xinverter in out vdd vss inverter
Xload out ctrl vdd vss load
.ends
"""


def header(title, corner, sizes):
    return f"""* {title}
.lib cornerMOSlv.lib mos_{corner.process}
.temp {corner.temp:g}

* One stage of cell {sizes.cell}
{stage_subcircuit(sizes)}"""


def delay_deck(corner, sizes, max_step=MAX_STEP):
    vdd = corner.vdd
    half = vdd / 2
    chains = []
    for chain, test_control in (("off", "0"), ("on", "vdd")):
        node = "src"
        for index in range(1, 6):
            control = test_control if index == 3 else "0"
            chains.append(f"X{chain}{index} {node} {chain}{index} {control} vdd 0 stage")
            node = f"{chain}{index}"
    instances = "\n".join(chains)

    # Name edges at the output of stage 3, which falls when the source rises
    measures = [
        f"meas tran stage_fall trig v(off2) val={half:g} rise=1 targ v(off3) val={half:g} fall=1",
        f"meas tran stage_rise trig v(off2) val={half:g} fall=1 targ v(off3) val={half:g} rise=1",
    ]
    for chain in ("off", "on"):
        measures.append(f"meas tran {chain}_fall trig v(src) val={half:g} rise=1 targ v({chain}5) val={half:g} fall=1")
        measures.append(f"meas tran {chain}_rise trig v(src) val={half:g} fall=1 targ v({chain}5) val={half:g} rise=1")
    names = ["stage_fall", "stage_rise", "off_fall", "off_rise", "on_fall", "on_rise"]
    echoes = "\n".join(f"echo {name} = $&{name}" for name in names)
    high = DELAY_WIDTH - TRANSITION

    return f"""{header(f"Delay chain of {sizes.cell} at {corner.name}", corner, sizes)}
* Two chains of five stages, the third on in one and off in the other
Vdd vdd 0 {vdd:g}
Vsrc src 0 pulse(0 {vdd:g} {DELAY_START:g} {TRANSITION:g} {TRANSITION:g} {high:g} 2n)
{instances}

.control
set num_threads=1
tran 0.1p {DELAY_STOP:g} 0 {max_step:g}
{chr(10).join(measures)}
{echoes}
.endc
.end
""", names


def supply_deck(corner, sizes):
    vdd = corner.vdd
    period = 1 / SUPPLY_FREQUENCY
    high = period / 2 - TRANSITION
    stop = DELAY_START + SUPPLY_PERIODS * period
    rails = ["vlead"] * 2 + ["vmeasure"] * SUPPLY_STAGES + ["vtrail"] * 2
    lines, node = [], "src"
    for index, rail in enumerate(rails, 1):
        lines.append(f"X{index} {node} n{index} control {rail} 0 stage")
        node = f"n{index}"
    last = f"n{2 + SUPPLY_STAGES}"

    return f"""{header(f"Supply current of {sizes.cell} stages all on at {corner.name}", corner, sizes)}
* Two lead stages, {SUPPLY_STAGES} measured stages on their own supply, two trailing stages
Vlead vlead 0 {vdd:g}
Vmeasure vmeasure 0 {vdd:g}
Vtrail vtrail 0 {vdd:g}
Vcontrol control 0 {vdd:g}
Vsrc src 0 pulse(0 {vdd:g} {DELAY_START:g} {TRANSITION:g} {TRANSITION:g} {high:g} {period:g})
{chr(10).join(lines)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1p {stop:g} 0 {SUPPLY_STEP:g}
wrdata supply.dat i(vmeasure) v({last})
.endc
.end
""", stop


def charge_deck(corner, sizes):
    vdd = corner.vdd
    names = ["charge_on", "charge_off", "charge_input"]
    measures = "\n".join(f"meas tran {name} integ i(v{name}) from=0 to={CHARGE_RAMP:g}" for name in names)
    echoes = "\n".join(f"echo {name} = $&{name}" for name in names)
    return f"""{header(f"Charge of the load and of the next input of {sizes.cell} at {corner.name}", corner, sizes)}
* Slow ramps from 0 to VDD on the load, on and off, and on an inverter input with its output free
Vdd vdd 0 {vdd:g}
Vcharge_on top_on 0 pwl(0 0 {CHARGE_RAMP:g} {vdd:g})
Vcharge_off top_off 0 pwl(0 0 {CHARGE_RAMP:g} {vdd:g})
Vcharge_input input 0 pwl(0 0 {CHARGE_RAMP:g} {vdd:g})
Xon top_on vdd vdd 0 load
Xoff top_off 0 vdd 0 load
Xinput input output vdd 0 inverter

.control
set num_threads=1
tran 1p {CHARGE_RAMP:g}
{measures}
{echoes}
.endc
.end
""", names


def run_charges(corner, sizes):
    folder = ngspice.run_folder(corner.name, f"{sizes.cell}_charge")
    deck, names = charge_deck(corner, sizes)
    log = ngspice.run(folder, "charge", deck)
    values = ngspice.read_values(log, names, folder / "charge.log")

    # Turn each charge drawn from its ramp into a capacitance over the swing
    capacitance = {name: -values[name] / corner.vdd for name in names}
    for name, value in capacitance.items():
        if value <= 0:
            raise AnalysisError(f"{folder / 'charge.log'}: {name} gives {value:g} F, not a positive capacitance")
    return capacitance


def mean_current(time, current, output, vdd, stop):
    period = 1 / SUPPLY_FREQUENCY

    # Find rising edges of the last stage
    level = output - vdd / 2
    index = np.nonzero((level[:-1] < 0) & (level[1:] >= 0))[0]
    edges = time[index] - level[index] * (time[index + 1] - time[index]) / (level[index + 1] - level[index])
    if len(edges) < SUPPLY_WINDOW + 1:
        raise AnalysisError(f"supply run: {len(edges)} rising edges at the last measured stage, "
                            f"at least {SUPPLY_WINDOW + 1} needed, the clock is lost")
    edges = edges[-(SUPPLY_WINDOW + 1):]
    if stop - edges[-1] > (1 + PERIOD_TOLERANCE) * period:
        raise AnalysisError(f"supply run: the last rising edge is {1e12 * (stop - edges[-1]):.1f} ps "
                            f"before the end, the clock has stopped")
    for interval in np.diff(edges):
        if abs(interval - period) > PERIOD_TOLERANCE * period:
            raise AnalysisError(f"supply run: {1e12 * interval:.1f} ps between rising edges, not within "
                                f"{100 * PERIOD_TOLERANCE:g}% of the {1e12 * period:g} ps period, the clock is distorted")

    # Average over whole periods of the output
    inside = (time > edges[0]) & (time < edges[-1])
    window_time = np.concatenate([[edges[0]], time[inside], [edges[-1]]])
    window_current = -np.interp(window_time, time, current)
    charge = np.sum((window_current[1:] + window_current[:-1]) / 2 * np.diff(window_time))
    return charge / (edges[-1] - edges[0]) / SUPPLY_STAGES


def run_delay(corner, sizes, max_step=MAX_STEP, label=None):
    folder = ngspice.run_folder(corner.name, label or f"{sizes.cell}_delay")
    deck, names = delay_deck(corner, sizes, max_step)
    log = ngspice.run(folder, "delay", deck)
    values = ngspice.read_values(log, names, folder / "delay.log")
    for name in names:
        if not 0 < values[name] < DELAY_STOP:
            raise AnalysisError(f"{folder / 'delay.log'}: {name} = {values[name]:g} s is not a delay after its input")
    return values


def run_supply(corner, sizes):
    folder = ngspice.run_folder(corner.name, f"{sizes.cell}_supply")
    deck, stop = supply_deck(corner, sizes)
    ngspice.run(folder, "supply", deck)
    time, current, output = ngspice.read_table(folder / "supply.dat", 3)
    try:
        return mean_current(time, current, output, corner.vdd, stop)
    except AnalysisError as error:
        raise AnalysisError(f"{folder}: {error}") from None


def delay_figures(values):
    rise = values["on_rise"] - values["off_rise"]
    fall = values["on_fall"] - values["off_fall"]
    return dict(
        delay=(values["stage_rise"] + values["stage_fall"]) / 2,
        delay_rise=values["stage_rise"], delay_fall=values["stage_fall"],
        increment=(rise + fall) / 2, increment_rise=rise, increment_fall=fall)
