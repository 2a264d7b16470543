# Candidate points of the sizing study

import json
import os
import sys

ORDER = ["u1", "b2", "u3", "b4", "u5", "b8", "u7", "b1", "u2", "b16", "u4", "u6"]


def point(wn, l=0.13, max_load=8, area8=0.68, fingers=1, order=ORDER):
    """Load area in proportion to its weight, switch width in proportion to the load."""
    scale = wn / 1.2
    loads = {}
    for load in (8, 4, 2, 1):
        area = area8 * load / 8
        cap_w = max(0.3, round(0.85 * scale * min(1.0, load / 4) / 0.005) * 0.005)
        cap_l = max(0.13, round(area / cap_w / 0.005) * 0.005)
        switch_w = max(0.3, round(1.0 * area / 0.68 / 0.005) * 0.005)
        loads[str(load)] = {"cap_w": cap_w, "cap_l": cap_l, "switch_w": switch_w, "tie_w": 0.3}
    return {"inverter": {"wn": wn, "ratio": 2, "l": l, "fingers": fingers},
            "max_load": max_load, "unary_stages": 32 // max_load, "order": order, "loads": loads}


if __name__ == "__main__":
    out = sys.argv[1]
    os.makedirs(out, exist_ok=True)
    grid = {
        "w12_l13_s8": point(1.2),
        "w24_l13_s8": point(2.4, area8=1.36),
        "w12_l13_s4": point(1.2, max_load=4),
        "w24_l13_s4": point(2.4, max_load=4, area8=1.36),
        "w48_l13_s8": point(4.8, area8=2.72),
        "w24_l26_s8": point(2.4, l=0.26, area8=0.9),
    }
    for name, value in grid.items():
        json.dump(value, open(os.path.join(out, name + ".json"), "w"), indent=1)
        print(name)
