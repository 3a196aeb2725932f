#!/usr/bin/env python3
# ============================================================================
# trim.py  folding zero crossings before and after the search
# ============================================================================
"""One transient of the whole converter: with CLK stopped low, a slow ramp
up and down with every trim code at zero, then the search with CLK running,
then the same ramps again. Prints error_before_lsb and error_after_lsb.
"""

import argparse
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from edefa import measure  # noqa: E402

PERIOD = 10e-9
RAMP = 300e-9              # each direction
SWING = 0.43               # differential, either side of zero, past both ends
SEARCH_CLOCKS = 440        # wake count, request and the longest search
PREAMPS = 16
TAPS = [1 + 2 * k for k in range(16)]

# timeline (s)
RAMP1 = 10e-9
CLOCK_ON = RAMP1 + 2 * RAMP + 10e-9
RAMP2 = CLOCK_ON + SEARCH_CLOCKS * PERIOD + 20e-9
STOP = RAMP2 + 2 * RAMP + 5e-9

RING = [f"r{n}" for n in (0, 16, 4, 20, 8, 24, 12, 28)]
# The out-of-range preamplifiers PH (folder 0) and PL (folder 3) may add a
# crossing beyond the range's end, which the ramp can reach.
OUTER = {0: 1, 3: -1}
OUTER_LEAST = 0.3875       # transition 63, which any outer crossing lies beyond
NAMES = ["vtp", "vtn"] + RING + [f"t{t}" for t in TAPS] + ["busy", "clk"]
FIRST_WAIT = 13            # clocks before the first decision
FIRST_PREAMP = 1           # the search starts with the odd preamplifiers
FIRST_DECISIONS = 10       # least decisions on the first preamplifier
# end of those decisions: CAL at 3 clocks, 20 of wake count, the request
BUS_WINDOW_END = CLOCK_ON + (30 + FIRST_WAIT + FIRST_DECISIONS) * PERIOD


def ramp_points(start):
    """Differential input: -SWING, up to +SWING, back down."""
    return [(start, -SWING), (start + RAMP, SWING), (start + 2 * RAMP, -SWING)]


def deck(root, header, netlist, vdd, timepoints=0):
    with open(os.path.join(root, "spice", "edefa.sp")) as handle:
        top = handle.read().replace("$ROOT", root)

    points = [(0.0, -SWING)] + ramp_points(RAMP1) + ramp_points(RAMP2)
    half = " ".join(f"{t:.4e} {0.3 + v / 2:.5f}" for t, v in points)
    other = " ".join(f"{t:.4e} {0.3 - v / 2:.5f}" for t, v in points)
    settle = CLOCK_ON + 40 * PERIOD
    last = CLOCK_ON + SEARCH_CLOCKS * PERIOD
    cal = CLOCK_ON + 3 * PERIOD
    saves = " ".join(f"v(xdut.{name})" for name in NAMES[:-2]) + " v(busy) v(clk)"

    return f"""EDEFA trim bench
.include {header}
.include {netlist}
{top}
vdda    vdda   0 {vdd}
vddd    vddd   0 {vdd}
vrefh   vrefh  0 1.2
vrefl   vrefl  0 0.8
vbias   vbias  0 {vdd}
ibias   vbias  ibias 20u

vinp    srcp   0 pwl({half})
vinn    srcn   0 pwl({other})
rsrcp   srcp   vinp 50
rsrcn   srcn   vinn 50

* clock runs from CLOCK_ON until BUSY falls, held low otherwise
vclk    clkrun 0 pulse(0 {vdd} {CLOCK_ON + PERIOD / 2:.4e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})
bclk    clkraw 0 v = (time > {CLOCK_ON:.4e} && time < {last:.4e} &&
+ (time < {settle:.4e} || v(busy) > {vdd / 2})) ? v(clkrun) : 0
xclkdrv clkraw 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
cclk    clk    0 20f

* RST_N falls once, so that the asynchronous reset sees its edge with CLK held
vrst    rst_n  0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 5n 0 5.1n {vdd})
vpd     pd     0 0
vcal    cal    0 pwl(0 0 {cal:.4e} 0 {cal + 1e-10:.4e} {vdd} {cal + 5 * PERIOD:.4e} {vdd} {cal + 5 * PERIOD + 1e-10:.4e} 0)

xdut vinp vinn vrefh vrefl ibias clk rst_n pd cal code5 code4 code3 code2 code1 code0
+ valid busy vdda vddd 0 edefa
cbusy   busy   0 10f

* bypass=1 cut the device load time by a third but flattened the folder outputs
* on the slow ramps at ss_cold, so it stays off
.options method=gear klu xtrtol=7
.save {saves}
.control
{f"stop after {timepoints}" if timepoints else ""}
tran 100p {STOP:.4e} 0 1n
rusage all
wrdata trim_waves.txt {saves}
.endc
.end
"""


def crossings_of_ramp(record, start):
    """Bus-referred crossing of each preamplifier on one ramp, up and down."""
    time = record["time"]
    bus = record["vtp"] - record["vtn"]
    result = {}
    for direction, (begin, end) in ((1, (start, start + RAMP)),
                                    (-1, (start + RAMP, start + 2 * RAMP))):
        inside = (time >= begin) & (time <= end)
        t = time[inside]
        for folder in range(4):
            ring = record[f"r{4 * folder}"][inside] - record[f"r{4 * folder + 16}"][inside]
            found = np.sort(np.concatenate((measure.zero_crossings(t, ring, 1),
                                            measure.zero_crossings(t, ring, -1))))
            levels = np.interp(found, time, bus)
            # An outer crossing near either end of the swing can fall twice
            # in one window, as the lagging ring turns with the ramp.
            if folder in OUTER:
                within = OUTER[folder] * levels < OUTER_LEAST
                found, levels = found[within], levels[within]
            if len(found) != 4:
                raise measure.MeasureError(
                    f"folder {folder} crosses zero {len(found)} times on a ramp, 4 expected")
            order = np.argsort(levels)
            for rank, index in enumerate(order):
                preamp = folder + 4 * rank
                tap = (np.interp(found[index], time, record[f"t{1 + 2 * preamp}"])
                       - np.interp(found[index], time, record[f"t{31 - 2 * preamp}"]))
                result.setdefault(preamp, []).append(levels[index] - tap)
    return result


def crossing_errors(record, start):
    """Crossing error of each preamplifier in LSB, up and down averaged."""
    found = crossings_of_ramp(record, start)
    if sorted(found) != list(range(PREAMPS)):
        raise measure.MeasureError("not every preamplifier has a crossing")
    return np.array([np.mean(found[j]) for j in range(PREAMPS)]) / measure.LSB_V


def search_bus_error(record, vdd):
    """Largest bus error against its tap pair at the decisions on the first
    preamplifier searched.

    The strobes are the CLK falling edges after the first wait, and the
    search spends at least ten of them on that preamplifier.
    """
    time = record["time"]
    starts = measure.crossings(time, record["busy"], vdd / 2, 1)
    if len(starts) != 1:
        raise measure.MeasureError(f"BUSY rises {len(starts)} times, once expected")
    strobes = measure.crossings(time, record["clk"], vdd / 2, -1)
    strobes = strobes[strobes > starts[0] + FIRST_WAIT * PERIOD][:FIRST_DECISIONS]
    if len(strobes) < FIRST_DECISIONS:
        raise measure.MeasureError("too few strobes while the first preamplifier is trimmed")
    bus = np.interp(strobes, time, record["vtp"] - record["vtn"])
    tap = np.interp(strobes, time, record[f"t{1 + 2 * FIRST_PREAMP}"]
                    - record[f"t{31 - 2 * FIRST_PREAMP}"])
    return float(np.max(np.abs(bus - tap)))


def main():
    parser = argparse.ArgumentParser(description="trim bench of the whole converter")
    parser.add_argument("--timepoints", type=int, default=0,
                        help="stop the transient after this many timepoints (0: no limit)")
    arguments = parser.parse_args()
    root = os.getcwd()
    folder, vdd = measure.bench_run()
    text = deck(root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd,
                arguments.timepoints)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")
    path = os.path.join(folder, "trim.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "trim.log"), "w") as log:
        status = subprocess.call(["ngspice", "-b", path], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT)
    if status != 0:
        raise measure.MeasureError(f"ngspice exited with {status}, see trim.log")
    record = measure.read_wrdata(os.path.join(folder, "trim_waves.txt"), NAMES)
    reached = record["time"][-1]

    # A transient stopped by its budget still gives every figure whose
    # record it completed. The others are left out, so their rows fail as
    # not measured.
    if reached < CLOCK_ON:
        raise measure.MeasureError(f"the budget of {arguments.timepoints} timepoints "
                                   "ended the transient inside the first ramp")
    before = crossing_errors(record, RAMP1)
    print(f"error_before_lsb = {np.max(np.abs(before)):.4g}")
    complete = reached >= STOP * (1 - 1e-6)
    if complete or reached > BUS_WINDOW_END:
        print(f"search_bus_error_mv = {search_bus_error(record, vdd) * 1e3:.4g}")
    if not complete:
        print(f"trim: the transient stopped at its budget of {arguments.timepoints} timepoints, "
              f"{reached * 1e9:.0f} ns of {STOP * 1e9:.0f} ns", file=sys.stderr)
        return
    after = crossing_errors(record, RAMP2)
    print(f"error_after_lsb = {np.max(np.abs(after)):.4g}")
    print("preamp  before_lsb  after_lsb", file=sys.stderr)
    for j in range(PREAMPS):
        print(f"{j:6d}  {before[j]:+10.3f}  {after[j]:+9.3f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        sys.exit(f"trim: {error}")
