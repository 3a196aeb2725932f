#!/usr/bin/env python3
# ============================================================================
# gmid.py  gm/ID, current density and fT sizing tables
# ============================================================================
"""Sweep Vgs of the four core devices at a few lengths and three corners.

Run from the repository root. Each deck and its output go to build/gmid/.
"""

import os
import subprocess
import sys
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = Path(PDK_ROOT) / "sky130A/libs.tech/combined/sky130.lib.spice"
OUT = Path("build/gmid")

# corner      process  vdd   temp
CORNERS = [
    ("tt",      "tt",    1.80,  27),
    ("ss_cold", "ss",    1.62, -20),
    ("ff_hot",  "ff",    1.98,  85),
]

DEVICES = [
    ("nfet_01v8",     "n"),
    ("nfet_01v8_lvt", "n"),
    ("pfet_01v8",     "p"),
    ("pfet_01v8_lvt", "p"),
]

LENGTHS = [0.15, 0.3, 0.5, 1.0]
WIDTH = 4.0
VDS = 0.6
GM_ID_POINTS = [8, 12, 16, 20]


def deck(device, polarity, length, process, vdd, temp, data):
    name = f"sky130_fd_pr__{device}"
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    sign = 1 if polarity == "n" else -1
    bulk = "0" if polarity == "n" else "vb"
    instance = f"m.xd.m{name}"
    return f"""* gm/ID sweep of {name} L={length}
.lib {LIBRARY} {process}
.option temp={temp}
vb vb 0 {vdd}
vd d 0 {sign * VDS}
vg g 0 0
xd d g 0 {bulk} {name} w={WIDTH} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
save @{instance}[id] @{instance}[gm] @{instance}[cgg]
dc vg 0 {sign * vdd} {sign * 0.01}
wrdata {data} abs(@{instance}[id]) @{instance}[gm] @{instance}[cgg]
.endc
.end
"""


def read_table(path):
    rows = []
    for line in path.read_text().split("\n"):
        fields = line.split()
        if len(fields) < 6:
            continue
        current, gm, cgg = float(fields[1]), float(fields[3]), float(fields[5])
        if current > 0 and gm > 0 and cgg > 0:
            rows.append((current, gm, cgg))
    if not rows:
        raise RuntimeError(f"{path} holds no sweep")
    return rows


def at_gm_id(rows, target):
    # the sweep runs from weak to strong inversion, so gm/ID falls through each target
    for (i0, g0, c0), (i1, g1, c1) in zip(rows, rows[1:]):
        r0, r1 = g0 / i0, g1 / i1
        if r0 >= target >= r1 and r0 != r1:
            f = (r0 - target) / (r0 - r1)
            current = i0 + f * (i1 - i0)
            gm = g0 + f * (g1 - g0)
            cgg = c0 + f * (c1 - c0)
            return current / WIDTH, gm / (2 * 3.141592653589793 * cgg)
    return None


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    failed = False
    for corner, process, vdd, temp in CORNERS:
        print(f"\n{corner}: current density (uA/um) and fT (GHz) at Vds = {VDS} V")
        header = "device           L     " + "".join(f"gm/ID={t:<14}" for t in GM_ID_POINTS)
        print(header)
        for device, polarity in DEVICES:
            for length in LENGTHS:
                stem = f"{device}_l{length}_{corner}"
                data = OUT / f"{stem}.txt"
                netlist = OUT / f"{stem}.sp"
                netlist.write_text(deck(device, polarity, length, process, vdd, temp, data.resolve()))
                run = subprocess.run(["ngspice", "-b", str(netlist)], capture_output=True, text=True)
                (OUT / f"{stem}.log").write_text(run.stdout + run.stderr)
                if run.returncode != 0 or not data.exists():
                    print(f"{device:16s} {length:<5} simulation failed, see {stem}.log")
                    failed = True
                    continue
                rows = read_table(data)
                cells = []
                for target in GM_ID_POINTS:
                    point = at_gm_id(rows, target)
                    cells.append("-" if point is None else f"{point[0]:7.2f} {point[1] / 1e9:6.1f}")
                print(f"{device:16s} {length:<5} " + "".join(f"{c:<20}" for c in cells))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
