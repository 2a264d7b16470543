#!/usr/bin/env python3
# Thesis phase-shifter gain example

import argparse
import sys

from equations import thesis_example

THESIS_LOAD_OVER_GAIN = 455
THESIS_GAIN = -8


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Recompute the example of thesis Section 5.3.1.")
    parser.add_argument("--delay", type=float, default=379, help="phase-shifter delay in ps")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply in V")
    parser.add_argument("--frequency", type=float, default=4, help="2LO frequency in GHz")
    options = parser.parse_args(arguments)
    if min(options.delay, options.vdd, options.frequency) <= 0:
        print("thesis_example: delay, supply and frequency must be positive", file=sys.stderr)
        return 1

    load_over_gain, gain = thesis_example(options.delay * 1e-12, options.vdd, options.frequency * 1e9)
    period = 1e3 / options.frequency
    print("High Resolution/Wideband on-Chip Phase-Shifting, Section 5.3.1, equations 5.10, 5.16 and 5.20")
    print(f"{'figure':<36} {'recomputed':>12} {'thesis':>10}")
    print(f"{f'C_L/k = {options.delay:g} ps x {options.vdd:g} V':<36} {1e12 * load_over_gain:9.1f} ps V {THESIS_LOAD_OVER_GAIN:>5} ps V")
    print(f"{f'k_psh at {options.frequency:g} GHz, T = {period:g} ps':<36} {gain:12.2f} {'about ' + str(THESIS_GAIN):>10}")
    print("These figures are compared with the thesis only and are never used to size this design.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
