#!/usr/bin/env python3
# ============================================================================
# cosim_ports.py  checks the d_cosim port order that vlnggen wrote
# ============================================================================
"""spice/edefa.sp lists the logic's pins in a fixed order. vlnggen takes its
order from Verilator's class header, so the build stops if that order or a
width differs.

    python3 scripts/cosim_ports.py OUTPUTS.H INPUTS.H
"""

import re
import sys

EXPECTED_OUTPUTS = [("out_main", 30), ("out_dac_a", 29), ("out_dac_b", 29), ("out_dac_c", 29)]
EXPECTED_INPUTS = [("in_vec", 22)]


def ports(path):
    found = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"VL_DATA\(\w*,(\w+),(\d+),(\d+)\)", line.strip())
            if match:
                found.append((match.group(1), int(match.group(2))))
                if int(match.group(3)) != 0:
                    sys.exit(f"{path}: port {match.group(1)} does not start at bit 0")
    return found


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    for path, expected in ((sys.argv[1], EXPECTED_OUTPUTS), (sys.argv[2], EXPECTED_INPUTS)):
        found = ports(path)
        if found != expected:
            sys.exit(f"{path}: ports {found}, expected {expected}")
        if any(msb > 31 for _, msb in found):
            sys.exit(f"{path}: a port is wider than 32 bits")


if __name__ == "__main__":
    main()
