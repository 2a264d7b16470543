# Delay-line decks for the sizing study

import functools
import json
import math
import os
import re
import shutil
import subprocess
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
BINARY = ["b1", "b2", "b4", "b8", "b16"]
UNARY = ["u%d" % k for k in range(1, 8)]
CELLS = BINARY + UNARY
WEIGHT = {"b1": 1, "b2": 2, "b4": 4, "b8": 8, "b16": 16}
WEIGHT.update({name: 32 for name in UNARY})



class PointError(Exception):
    pass


@functools.lru_cache(maxsize=None)
def corner_of(name):
    """A corner of the locked limits, with its process, supply and temperature."""
    import common
    corners = {corner.name: corner for corner in common.read_corners()}
    if name not in corners:
        raise PointError("unknown corner %s, expected one of %s" % (name, " ".join(corners)))
    return corners[name]


def at_supply(lines, corner):
    """Fill in the corner's supply (SUPPLY) and the crossing level at half of it (HALF)."""
    vdd = corner_of(corner).vdd
    return [line.replace("SUPPLY", "%g" % vdd).replace("HALF", "%g" % (vdd / 2)) for line in lines]


def cell_sizes(point):
    """Sizes of every cell's stages: from the point's own cell table, or from its load table."""
    if "cells" in point:
        return point["cells"]
    most = point["max_load"]
    table = {}
    for cell in BINARY + ["unary"]:
        weight = 32 if cell == "unary" else WEIGHT[cell]
        if cell == "b1":
            count = 1
        elif cell == "unary":
            count = point["unary_stages"]
        else:
            count = max(2, weight // most)
        if weight % count or (count % 2 and cell != "b1"):
            raise PointError("cell %s cannot split %d LSB into %d equal stages" % (cell, weight, count))
        load = str(weight // count)
        if load not in point["loads"]:
            raise PointError("no load sizes for %s LSB" % load)
        table[cell] = dict(point["loads"][load], stages=count)
    return table


def kind(cell):
    return "unary" if cell in UNARY else cell


def line_stages(point):
    """Every stage of the line in order, as (cell, kind)."""
    order = point["order"]
    cells = [cell for cell in order if cell != "spacer"]
    if sorted(cells) != sorted(CELLS):
        raise PointError("order must name each of %s once" % " ".join(CELLS))
    table = cell_sizes(point)
    stages = []
    for cell in order:
        if cell == "spacer":
            stages += [("spacer", "bare")] * 2
        else:
            stages += [(cell, kind(cell))] * table[kind(cell)]["stages"]
    return stages


def subckts(point):
    inverter = point["inverter"]
    wn, ratio, length, fingers = inverter["wn"], inverter["ratio"], inverter["l"], inverter.get("fingers", 1)
    text = []
    for name, sizes in list(cell_sizes(point).items()) + [("bare", None)]:
        text.append(".subckt stage_%s in out ctrl vdd vss" % name)
        text.append("xn out in vss vss sg13_lv_nmos w=%gu l=%gu ng=%d m=1" % (wn, length, fingers))
        text.append("xp out in vdd vdd sg13_lv_pmos w=%gu l=%gu ng=%d m=1" % (wn * ratio, length, fingers))
        if sizes:
            text.append("xc plate out plate vss sg13_lv_nmos w=%gu l=%gu ng=1 m=1" % (sizes["cap_w"], sizes["cap_l"]))
            text.append("xs plate ctrl vss vss sg13_lv_nmos w=%gu l=0.13u ng=1 m=1" % sizes["switch_w"])
            text.append("xt plate ctrl vdd vdd sg13_lv_pmos w=%gu l=0.13u ng=1 m=1" % sizes["tie_w"])
        text.append(".ends")
    return text


def netlist(point, corner, mismatch=False):
    """Line between a driving stage and an unloaded end stage, with nodes n0 (input) to nN."""
    if "extracted" in point:
        return extracted_netlist(point, corner, mismatch)
    spec = corner_of(corner)
    library, temp = "mos_" + spec.process, spec.temp
    stages = line_stages(point)
    text = ["* delay line of the sizing study at %s" % corner,
            ".lib cornerMOSlv.lib %s%s" % (library, "_mismatch" if mismatch else ""),
            ".temp %g" % temp, ".param vdd=%g" % spec.vdd]
    text += subckts(point)
    text.append("vdd vdd 0 {vdd}")
    text.append("vzero zero 0 0")
    text.append("vlink lo2_p n0 0")
    for index, (cell, name) in enumerate(stages, start=1):
        control = "zero" if cell == "spacer" else "c_" + cell
        text.append("x%d n%d n%d %s vdd 0 stage_%s" % (index, index - 1, index, control, "bare" if point.get("bare") else name))
    last = len(stages)
    text.append("xend n%d nend zero vdd 0 stage_bare" % last)
    text.append("xend2 nend nend2 zero vdd 0 stage_bare")
    for cell in CELLS:
        text.append("vc_%s c_%s 0 0" % (cell, cell))
    return text, last


def stand_in(node):
    """The benches' load of real devices: two inverters of 2 um NMOS and 4 um PMOS."""
    text = []
    for name, source in (("load1", node), ("load2", "load1")):
        text.append("xmp%s %s %s vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1" % (name, name, source))
        text.append("xmn%s %s %s 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1" % (name, name, source))
    return text


def extracted_netlist(point, corner, mismatch=False):
    """The extracted delay_line between lo2_p (n0) and nN, loaded as on the benches."""
    spec = corner_of(corner)
    extracted = point["extracted"]
    last = len(line_stages(point))
    text = ["* extracted delay line at %s" % corner,
            ".lib cornerMOSlv.lib mos_%s%s" % (spec.process, "_mismatch" if mismatch else ""),
            ".temp %g" % spec.temp, ".param vdd=%g" % spec.vdd,
            ".include %s" % extracted["path"],
            "vdd vdd 0 {vdd}",
            "vlink lo2_p n0 0"]

    # Ports in the order of the subcircuit line
    nodes = {"in": "n0", "out": "n%d" % last, "vdd": "vdd", "vss": "0"}
    nodes.update(("c%d" % number, "c_" + instance) for number, instance in enumerate(extracted["controls"], 1))
    text.append("xdut %s delay_line" % " ".join(nodes[port] for port in extracted["ports"]))
    text += stand_in("n%d" % last)

    # One control source per cell instance
    for cell in CELLS:
        text.append("vc_%s c_%s 0 0" % (cell, cell))
    return text, last


def clock(mode, start=100e-12, edge=40e-12, high=125):
    """Quiet start then one 2 GHz 2LO period, or a running 2LO clock of 4 GHz."""
    if mode == "quiet":
        half = 250e-12
        points = [(0, 0), (start, 0), (start + edge, 1), (start + half, 1), (start + half + edge, 0)]
        return "vin lo2_p 0 pwl(" + " ".join("%gp {%s}" % (t * 1e12, "vdd" if v else "0") for t, v in points) + ")"
    if mode == "clock4":
        return "vin lo2_p 0 pulse(0 {vdd} %gp %gp %gp %gp 250p)" % (start * 1e12, edge * 1e12, edge * 1e12, high - edge * 1e12)
    raise PointError("unknown mode %s" % mode)


def state_cells(state):
    if state == "off":
        return []
    if state == "on":
        return list(CELLS)
    if state in CELLS:
        return [state]
    if "+" in state and all(part in CELLS for part in state.split("+")):
        return state.split("+")
    if state.startswith("c") and state[1:].isdigit():
        code = int(state[1:])
        if not 0 <= code <= 255:
            raise PointError("code %d out of range" % code)
        cells = [BINARY[k] for k in range(5) if code >> k & 1]
        return cells + UNARY[:code >> 5]
    raise PointError("unknown state %s" % state)


def state_tag(state):
    """A state's name as an ngspice vector name."""
    return state.replace("+", "_and_")


def alter_lines(state):
    on = set(state_cells(state))
    return ["alter vc_%s dc=%s" % (cell, "$&vdd_value" if cell in on else "0") for cell in CELLS]


def run(folder, text):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(KIT, "libs.tech/ngspice/.spiceinit"), folder)
    with open(os.path.join(folder, "deck.spice"), "w") as deck:
        deck.write("\n".join(text) + "\n.end\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=env,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise PointError("ngspice is not on the PATH")
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(result.stdout + result.stderr)

    # A failed measurement is a lost edge, but any other error voids the run
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.strip().lower().startswith("error") and not line.strip().lower().startswith("error: measure")]
    if result.returncode or errors:
        raise PointError("ngspice failed in %s: %s" % (folder, errors[0] if errors else "exit %d" % result.returncode))
    values = {}
    for line in result.stdout.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=":
            try:
                values[parts[0].lower()] = float(parts[2])
            except ValueError:
                pass
    return values


def quiet_deck(point, corner, states, step, mismatch_seeds=None):
    """Each state from its own DC point: first output falling and rising edge times at the line end."""
    text, last = netlist(point, corner, mismatch=bool(mismatch_seeds))
    text.append(clock("quiet"))
    stop = point.get("stop_ns", 3.0)
    control = [".control", "set num_threads=1", "set numdgt=10", "let vdd_value = SUPPLY"]
    samples = mismatch_seeds or [None]
    for seed in samples:
        if seed is not None:
            control += ["setseed %d" % seed, "mc_source"]
        for state in states:
            tag = state_tag(state) if seed is None else "%s_s%d" % (state_tag(state), seed)
            control += alter_lines(state)
            control += ["tran %gp %gn" % (step * 1e12, stop),
                        "meas tran tin_rise when v(lo2_p)=HALF rise=1",
                        "meas tran tin_fall when v(lo2_p)=HALF fall=1",
                        "meas tran tout_fall when v(n%d)=HALF fall=1" % last,
                        "meas tran tout_rise when v(n%d)=HALF rise=1" % last,
                        "let %s_fall = (tout_fall - tin_rise) * 1e12" % tag,
                        "let %s_rise = (tout_rise - tin_fall) * 1e12" % tag,
                        "print %s_fall %s_rise" % (tag, tag),
                        "destroy all"]
    control.append(".endc")
    return text + at_supply(control, corner)


def clock4_deck(point, corner, state, step, periods=24, probe_every=4):
    """Running 4 GHz clock: high time at every fourth stage, and the mean supply current."""
    if "extracted" in point:
        raise PointError("the extracted line has no stage nodes to probe, only its output")
    text, last = netlist(point, corner)
    text.append(clock("clock4", high=point.get("input_high_ps", 125)))
    stop = 0.1 + periods * 0.25
    probes = list(range(probe_every, last + 1, probe_every))
    if probes[-1] != last:
        probes.append(last)
    pulse = periods // 2
    control = [".control", "set num_threads=1", "let vdd_value = SUPPLY"] + alter_lines(state)
    control += ["tran %gp %gn" % (step * 1e12, stop)]
    for node in probes:
        control += ["meas tran r%d when v(n%d)=HALF rise=%d" % (node, node, pulse),
                    "meas tran f%d when v(n%d)=HALF fall=%d" % (node, node, pulse)]
    start = 0.1 + (periods - 4) * 0.25 - 1.0
    control += ["meas tran iavg avg i(vdd) from=%gn to=%gn" % (start, start + 1.0), ".endc"]
    return text + at_supply(control, corner), probes


def high_time(values, rise, fall):
    """High time in ps from a rising and the following or preceding falling crossing; None if either is missing."""
    if values.get(rise) is None or values.get(fall) is None:
        return None
    high = (values[fall] - values[rise]) * 1e12
    return high + 250 if high < 0 else high


def duty_deck(point, corner, states, step, seeds=None, periods=24):
    """Running 4 GHz clock: high time of the line output in steady state for each state and sample,
    with the rising crossing before it for the period."""
    text, last = netlist(point, corner, mismatch=bool(seeds))
    text.append(clock("clock4", high=point.get("input_high_ps", 125)))
    stop = 0.1 + periods * 0.25
    pulse = periods // 2
    control = [".control", "set num_threads=1", "let vdd_value = SUPPLY"]
    for seed in seeds or [None]:
        if seed is not None:
            control += ["setseed %d" % seed, "mc_source"]
        for state in states:
            tag = state if seed is None else "%s_s%d" % (state, seed)
            control += alter_lines(state)
            control += ["tran %gp %gn" % (step * 1e12, stop),
                        "meas tran p_%s when v(n%d)=HALF rise=%d" % (tag, last, pulse - 1),
                        "meas tran r_%s when v(n%d)=HALF rise=%d" % (tag, last, pulse),
                        "meas tran f_%s when v(n%d)=HALF fall=%d" % (tag, last, pulse),
                        "destroy all"]
    control.append(".endc")
    return text + at_supply(control, corner)


def return_deck(point, corner, step, change=3.0, back=6.0, stop=8.5):
    """Running 2 GHz clock with every cell switched on at `change` ns and off again at `back` ns."""
    text, last = netlist(point, corner)
    text = [line for line in text if not line.startswith("vc_")]
    edge = 0.02
    for cell in CELLS:
        text.append("vc_%s c_%s 0 pwl(0 0 %gn 0 %gn {vdd} %gn {vdd} %gn 0)" % (
            cell, cell, change, change + edge, back, back + edge))
    text.append("vin lo2_p 0 pulse(0 {vdd} 100p 40p 40p 210p 500p)")
    control = [".control", "set num_threads=1", "set numdgt=10", "tran %gp %gn" % (step * 1e12, stop)]
    for k in range(1, 15):
        control += ["meas tran in%d when v(lo2_p)=HALF fall=%d" % (k, k),
                    "meas tran out%d when v(n%d)=HALF rise=%d" % (k, last, k),
                    "let delay_%d = (out%d - in%d) * 1e12" % (k, k, k),
                    "print delay_%d" % k]
    control.append(".endc")
    return text + at_supply(control, corner)


def spread(values):
    """Mean, sample standard deviation and the value farthest from zero."""
    values = [value for value in values if value is not None]
    if len(values) < 2:
        raise PointError("a spread needs two values or more, got %d" % len(values))
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in values) / (len(values) - 1))
    return mean, sigma, max(values, key=abs)


def point_from_sizes(path):
    """The line of layout/sizes.tcl as a study point."""
    import sizes
    cells = sizes.read_sizes(path)
    inverters = {(c.wn, c.ratio, c.l, c.fingers) for name, c in cells.items() if name in BINARY + ["unary"]}
    if len(inverters) != 1:
        raise PointError("the line's cells have different inverters in %s" % path)
    wn, ratio, length, fingers = inverters.pop()
    match = re.search(r"set\s+diglap::line_order\s*\{([^}]*)\}", open(path).read())
    if match is None:
        raise PointError("no line order in %s" % path)
    table = {name: {"stages": c.stages, "cap_w": c.cap_w, "cap_l": c.cap_l, "switch_w": c.switch_w, "tie_w": c.tie_w}
             for name, c in cells.items() if name in BINARY + ["unary"]}
    order = ["spacer" if name.startswith("sp") else name for name in match.group(1).split()]
    return {"inverter": {"wn": wn, "ratio": ratio, "l": length, "fingers": fingers},
            "order": order, "cells": table}


def sizes_list(text, name, path):
    match = re.search(r"set\s+diglap::%s\s*\{([^}]*)\}" % name, text)
    if match is None:
        raise PointError("no diglap::%s in %s" % (name, path))
    return match.group(1).split()


def control_map(path):
    """The cell instance of each stage control c1 to cN, walking the line order past the spacers."""
    import sizes
    try:
        cells = sizes.read_sizes(path)
    except sizes.AnalysisError as error:
        raise PointError(str(error))
    text = open(path).read()
    order = sizes_list(text, "line_order", path)
    pairs = sizes_list(text, "line_instances", path)
    if len(pairs) % 2:
        raise PointError("diglap::line_instances in %s does not pair instances with cells" % path)
    instances = dict(zip(pairs[0::2], pairs[1::2]))

    # Each loaded instance takes as many controls as its cell has stages
    controls = []
    for instance in order:
        if instance not in instances:
            raise PointError("line order instance %s has no cell in diglap::line_instances of %s" % (instance, path))
        cell = instances[instance]
        if cell == "spacer":
            continue
        if cell not in cells:
            raise PointError("cell %s of instance %s has no sizes in %s" % (cell, instance, path))
        controls += [instance] * cells[cell].stages

    # The control sources are named after the study's cells
    if sorted(set(controls)) != sorted(CELLS):
        raise PointError("the loaded instances of %s are %s, the study expects %s" % (
            path, " ".join(sorted(set(controls))), " ".join(CELLS)))
    return controls


def subckt_ports(path, name="delay_line"):
    """Ports of a subcircuit in the order of its .subckt line, continuation lines included."""
    if not os.path.isfile(path):
        raise PointError("extracted netlist %s not found, signoff extract writes it" % path)
    lines = open(path).read().splitlines()
    for index, entry in enumerate(lines):
        words = entry.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise PointError("%s has no .subckt %s line" % (path, name))


def extracted_ports(path, controls):
    """The ports of the extracted delay_line, checked against the line's controls."""
    ports = subckt_ports(path)
    expected = ["in", "out", "vdd", "vss"] + ["c%d" % number for number in range(1, len(controls) + 1)]
    unknown = [port for port in ports if port not in expected]
    if unknown:
        raise PointError("%s: .subckt delay_line has port %s, which is not one of in, out, vdd, vss, c1 to c%d" % (
            path, " ".join(unknown), len(controls)))
    missing = [port for port in expected if port not in ports]
    if missing:
        raise PointError("%s: .subckt delay_line has no port %s, the line has %d stage controls" % (
            path, " ".join(missing), len(controls)))
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise PointError("%s: .subckt delay_line names port %s twice" % (path, " ".join(repeated)))
    return ports


def load_point(path, extracted=None):
    """A study point; with `extracted`, the extracted netlist of the line drawn from the sizes file."""
    if extracted is not None:
        if not path.endswith(".tcl"):
            raise PointError("the extracted line takes the sizes file the layout was drawn from, not %s" % path)
        point = point_from_sizes(path)
        controls = control_map(path)
        netlist_path = os.path.abspath(extracted)
        point["extracted"] = {"path": netlist_path, "controls": controls,
                              "ports": extracted_ports(netlist_path, controls)}
        return point
    if path.endswith(".tcl"):
        return point_from_sizes(path)
    return json.load(open(path))


if __name__ == "__main__":
    point = json.load(open(sys.argv[1]))
    print("\n".join(quiet_deck(point, "tt", ["off", "on"], 2e-12)))
