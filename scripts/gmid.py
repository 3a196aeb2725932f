#!/usr/bin/env python3
# ============================================================================
# gmid.py  gm/ID, current density and fT sizing tables
# ============================================================================
"""Sweep Vgs of the four core devices at a few lengths and three corners.

Run from the repository root. The decks and their outputs go to build/gmid/.
"""

import math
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

# device           polarity  lengths (um)
DEVICES = [
    ("nfet_01v8",     "n", [0.15, 0.5, 1.0]),
    ("nfet_01v8_lvt", "n", [0.15, 0.3, 1.0]),
    ("pfet_01v8",     "p", [0.15, 0.5, 1.0]),
    ("pfet_01v8_lvt", "p", [0.35, 0.5, 1.0]),
]

WIDTH = 4.0
VDS = 0.6
GM_ID_POINTS = [6, 10, 14, 18]


def instances():
    for device, polarity, lengths in DEVICES:
        for length in lengths:
            yield device, polarity, length, f"{device}_{str(length).replace('.', 'p')}"


def deck(process, vdd, temp, data):
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    lines = [
        "* gm/ID sweeps",
        f".lib {LIBRARY} {process}",
        f".option temp={temp}",
        f"vgn gn 0 0",
        f"egp gp 0 gn 0 -1",
        f"vdn dn 0 {VDS}",
        f"vdp dp 0 {-VDS}",
    ]
    vectors = []
    for device, polarity, length, tag in instances():
        gate, drain = ("gn", "dn") if polarity == "n" else ("gp", "dp")
        lines.append(f"x{tag} {drain} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                     f"ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f}")
        probe = f"@m.x{tag}.msky130_fd_pr__{device}"
        vectors += [f"abs({probe}[id])", f"abs({probe}[gm])", f"abs({probe}[cgg])"]
    saves = " ".join(v[4:-1] for v in vectors)
    lines += [
        ".control",
        "set num_threads=1",
        f"save {saves}",
        f"dc vgn 0 {vdd} 0.005",
        f"wrdata {data} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_columns(path, count):
    columns = [[] for _ in range(count)]
    for line in path.read_text().split("\n"):
        fields = line.split()
        if len(fields) != 2 * count:
            continue
        for k in range(count):
            columns[k].append(float(fields[2 * k + 1]))
    if not columns[0]:
        raise RuntimeError(f"{path} holds no sweep")
    return columns


def at_gm_id(current, gm, cgg, target):
    # Search only past the gm/ID peak, and above 10 nA/um, because junction
    # leakage near Vgs = 0 gives false ratios.
    floor = WIDTH * 1e-8
    ratios = [g / i if i > floor else 0.0 for g, i in zip(gm, current)]
    peak = ratios.index(max(ratios))
    for k in range(peak, len(current) - 1):
        if current[k] <= 0 or current[k + 1] <= 0:
            continue
        r0, r1 = gm[k] / current[k], gm[k + 1] / current[k + 1]
        if r0 >= target >= r1 and r0 != r1:
            f = (r0 - target) / (r0 - r1)
            i = current[k] + f * (current[k + 1] - current[k])
            g = gm[k] + f * (gm[k + 1] - gm[k])
            c = cgg[k] + f * (cgg[k + 1] - cgg[k])
            return i / WIDTH * 1e6, g / (2 * math.pi * c) / 1e9
    return None


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    tags = list(instances())
    for corner, process, vdd, temp in CORNERS:
        data = OUT / f"sweep_{corner}.txt"
        netlist = OUT / f"sweep_{corner}.sp"
        if data.exists():
            data.unlink()
        netlist.write_text(deck(process, vdd, temp, data.resolve()))
        run = subprocess.run(["ngspice", "-b", str(netlist.resolve())], capture_output=True, text=True, cwd=OUT)
        (OUT / f"sweep_{corner}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or not data.exists():
            print(f"{corner}: simulation failed, see {OUT}/sweep_{corner}.log", file=sys.stderr)
            return 1
        columns = read_columns(data, 3 * len(tags))
        print(f"\n{corner} ({vdd} V, {temp} C), |Vds| = {VDS} V: ID/W (uA/um) and fT (GHz) at each gm/ID (1/V)")
        print(f"{'device':16s} {'L':>5s}  " + "".join(f"{'gm/ID = ' + str(t):>18s}" for t in GM_ID_POINTS))
        for k, (device, _, length, _) in enumerate(tags):
            current, gm, cgg = columns[3 * k:3 * k + 3]
            cells = []
            for target in GM_ID_POINTS:
                point = at_gm_id(current, gm, cgg, target)
                cells.append(f"{'-':>18s}" if point is None else f"{point[0]:10.2f} {point[1]:7.2f}")
            print(f"{device:16s} {length:5.2f}  " + "".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
