#!/usr/bin/env python3
# ============================================================================
# trim.py  trimmed folding zero crossings, three runs a sample
# ============================================================================
"""A ramp of edefa_analog with every code at mid, the search on edefa, and a
ramp of edefa_analog with the codes that the search left.
"""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from edefa import measure  # noqa: E402

PERIOD = 10e-9
PREAMPS = 18               # 0 to 15, then PL and PH
PL, PH = 16, 17
MID_CODE = 16
SHIFT_V = 0.02325          # outward shift of PL and PH, design value
TAPS = [1 + 2 * k for k in range(16)]
BITS = ["code5", "code4", "code3", "code2", "code1", "code0"]

# ramps
RAMP_START = 10e-9
RAMP = 300e-9              # each direction
SWING = 0.47               # differential, past PL and PH with their offsets
RAMP_STOP = RAMP_START + 2 * RAMP + 5e-9
DIE_CHECK = 9e-9           # the ramp deck holds -SWING and mid codes here
# Two dies differ there by 20 to 35 mV, and one die's search deck comes
# within about 50 uV after its settling hold (tt, two seeds).
DIE_TOLERANCE_V = 1e-3

# search run
# The search deck starts from an operating point in which the logic has not
# yet reset, so it holds -SWING with CLK stopped until every line has settled
# to the ramp deck's starting state, and the ring is compared there.
DIE_SETTLE = 3e-6
CLOCK_ON = DIE_SETTLE + 10e-9
CAL_CLOCK = 3
SEARCH_LIMIT = 300         # clocks, the run fails if BUSY is still high
EXIT_INPUT = -0.2          # DC input after the search, 550 mV from the last park
EXIT_CLOCKS = 30
SKIPPED_STROBES = 4        # the logic's first wait
FIRST_DECISIONS = 10
LAST_DECISIONS = 8         # the second approximation and the frozen check
DECISION_READ = 2e-9       # after the strobe, the latch holds the decision
GROUPS = 5

RING = [f"r{n}" for n in (0, 16, 4, 20, 8, 24, 12, 28)]
# folder of each crossing, lowest first
FOLDER_ORDER = {0: [0, 4, 8, 12, PH], 1: [1, 5, 9, 13], 2: [2, 6, 10, 14], 3: [PL, 3, 7, 11, 15]}
RAMP_NAMES = ["vtp", "vtn", "vrefh", "vrefl"] + RING + [f"t{t}" for t in TAPS]
MEMBER_NODES = {PL: ("inlp", "inln"), 0: ("in0p", "in0n"), 1: ("in1p", "in1n"), 2: ("in2p", "in2n")}
SEARCH_NAMES = (["clk", "busy", "valid"] + BITS + [f"park{g}" for g in range(GROUPS)] + RING
                + ["q0", "q4", "q8", "q12"]
                + [node for pair in MEMBER_NODES.values() for node in pair]
                + ["t1", "t31", "t3", "t29", "t5", "t27", "vrefh", "vrefl"])


def tap_pair(index):
    """Ladder nodes of a preamplifier's reference pair."""
    if index == PL:
        return "vrefl", "vrefh"
    if index == PH:
        return "vrefh", "vrefl"
    return f"t{1 + 2 * index}", f"t{31 - 2 * index}"


def reference(record, index, when):
    """Differential level where a preamplifier's crossing belongs."""
    high, low = tap_pair(index)
    level = np.interp(when, record["time"], record[high]) - np.interp(when, record["time"], record[low])
    if index == PL:
        return level - SHIFT_V
    if index == PH:
        return level + SHIFT_V
    return level


def ramp_points(start):
    """Differential input: -SWING, up to +SWING, back down."""
    return [(start, -SWING), (start + RAMP, SWING), (start + 2 * RAMP, -SWING)]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def supplies(vdd):
    return f"""vdda    vdda   0 {vdd}
vdig    vdig   0 {vdd}
vrefh   vrefh  0 1.2
vrefl   vrefl  0 0.8
vbias   vbias  0 {vdd}
ibias   vbias  ibias 20u
"""


def input_sources(points):
    half = " ".join(f"{t:.4e} {0.3 + v / 2:.5f}" for t, v in points)
    other = " ".join(f"{t:.4e} {0.3 - v / 2:.5f}" for t, v in points)
    return f"""vinp    srcp   0 pwl({half})
vinn    srcn   0 pwl({other})
rsrcp   srcp   vinp 50
rsrcn   srcn   vinn 50
"""


def ramp_deck(root, header, netlist, vdd, codes):
    """CLK held low, so the T/H tracks, and the codes held on the control
    pins of edefa_analog. The bench's kit cell comes before the macro in
    every deck, so that the mismatch draws fall on the same devices."""
    if len(codes) != PREAMPS or any(not 0 <= code <= 31 for code in codes):
        raise measure.MeasureError(f"{PREAMPS} codes from 0 to 31 expected, got {codes}")
    controls = []
    for index, code in enumerate(codes):
        for bit in range(5):
            # the pins take the inverted bit, as the logic drives them
            level = 0 if (code >> bit) & 1 else vdd
            controls.append(f"vdn{index}_{bit} dn{index}_{bit} 0 {level}")
    pins = " ".join(f"msel{i}" for i in range(PREAMPS)) + " " + " ".join(f"park{g}" for g in range(GROUPS))
    code_pins = " ".join(f"dn{i}_{b}" for i in range(PREAMPS) for b in (4, 3, 2, 1, 0))
    held_low = "\n".join(f"v{pin} {pin} 0 0" for pin in pins.split())
    saves = " ".join(f"v({name})" if name.startswith("vref") else f"v(xdut.{name})"
                     for name in RAMP_NAMES)
    points = [(0.0, -SWING)] + ramp_points(RAMP_START)
    return f"""EDEFA trim bench: ramp of the analog macro
.include {header}
.include {netlist}
.include {root}/spice/edefa_analog.sp
{supplies(vdd)}
{input_sources(points)}
xclkdrv 0 0 0 vdig vdig clk sky130_fd_sc_hd__clkbuf_4
cclk    clk    0 20f
vpd     pd     0 0
vbusy   busyl  0 0
{held_low}
{chr(10).join(controls)}

xdut vinp vinn vrefh vrefl ibias clk pd busyl {pins}
+ {code_pins}
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 cq1 cq2 cq3 vdda vdig 0 edefa_analog

* bypass=1 flattened the folder outputs on the slow ramps at ss_cold
.options method=gear klu xtrtol=7
.save {saves}
.control
tran 100p {RAMP_STOP:.4e} 0 1n
rusage all
wrdata ramp_waves.txt {saves}
.endc
.end
"""


def search_deck(root, header, netlist, vdd, options, die_only=False):
    """The search on edefa, then EXIT_CLOCKS clocks on a DC input."""
    with open(os.path.join(root, "spice", "edefa.sp")) as handle:
        top = handle.read().replace("$ROOT", root)
    cal = CLOCK_ON + CAL_CLOCK * PERIOD
    stop = CLOCK_ON + SEARCH_LIMIT * PERIOD
    points = [(0.0, -SWING), (DIE_SETTLE, -SWING), (DIE_SETTLE + 1e-9, EXIT_INPUT)]
    analog = {"t1", "t31", "t3", "t29", "t5", "t27"} | {n for p in MEMBER_NODES.values() for n in p}
    saves = []
    for name in SEARCH_NAMES:
        if name in analog:
            saves.append(f"v(xdut.xanalog.{name})")
        elif name.startswith("park"):
            saves.append(f"v(xdut.l{name})")
        elif name.startswith("q"):
            saves.append(f"v(xdut.{name})")
        elif name.startswith("r"):
            saves.append(f"v(xdut.xanalog.{name})")
        else:
            saves.append(f"v({name})")
    codes = [f"v(xdut.ldn{i}_{b})" for i in range(PREAMPS) for b in range(5)]
    return f"""EDEFA trim bench: search of the whole converter
.include {header}
.include {netlist}
.include {root}/spice/edefa_analog.sp
{top}
{supplies(vdd)}
{input_sources(points)}
vclk    clkraw 0 pulse(0 {vdd} {CLOCK_ON + PERIOD / 2:.4e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})
xclkdrv clkraw 0 0 vdig vdig clk sky130_fd_sc_hd__clkbuf_4
cclk    clk    0 20f
vrst    rst_n  0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 5n 0 5.1n {vdd})
vpd     pd     0 0
vcal    cal    0 pwl(0 0 {cal:.4e} 0 {cal + 1e-10:.4e} {vdd} {cal + 3e-9:.4e} {vdd} {cal + 3.1e-9:.4e} 0)

xdut vinp vinn vrefh vrefl ibias clk rst_n pd cal code5 code4 code3 code2 code1 code0
+ valid busy vdda vdig 0 edefa
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cvalid valid 0 10f
cbusy  busy  0 10f

* time since BUSY fell, in volts, to end the run
bseen   0 seen    i = v(busy) > {vdd / 2} ? 1 : 0
cseen   seen 0 1
rseen   seen 0 1e12
bafter  0 after   i = (v(seen) > 1e-9 && v(busy) < {vdd / 2}) ? 1 : 0
cafter  after 0 1
rafter  after 0 1e12

.options {options}
.save {" ".join(saves)} {" ".join(codes)} v(after)
.control
stop when v(after) > {(EXIT_CLOCKS + 1.5) * PERIOD:.4e}
tran 100p {stop if not die_only else DIE_SETTLE + 1e-9:.4e} 0 1n
rusage all
wrdata search_waves.txt {" ".join(saves)}
let last = length(time) - 1
print time[$&last] {" ".join(f"{c}[$&last]" for c in codes)}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def crossings_of_ramp(record, start):
    """Error of each preamplifier's crossing on one ramp, up and down, in V."""
    time = record["time"]
    bus = record["vtp"] - record["vtn"]
    result = {}
    for begin, end in ((start, start + RAMP), (start + RAMP, start + 2 * RAMP)):
        inside = (time >= begin) & (time <= end)
        t = time[inside]
        for folder, members in FOLDER_ORDER.items():
            ring = record[f"r{4 * folder}"][inside] - record[f"r{4 * folder + 16}"][inside]
            found = np.sort(np.concatenate((measure.zero_crossings(t, ring, 1),
                                            measure.zero_crossings(t, ring, -1))))
            if len(found) != len(members):
                raise measure.MeasureError(f"folder {folder} crosses zero {len(found)} times "
                                           f"on a ramp, {len(members)} expected")
            levels = np.interp(found, time, bus)
            for index, when, level in zip(members, found[np.argsort(levels)], np.sort(levels)):
                result.setdefault(index, []).append(level - reference(record, index, when))
    return result


def crossing_errors(record, start=RAMP_START):
    """Crossing error of each of the 18 preamplifiers in LSB, both
    directions averaged to cancel the path delay."""
    found = crossings_of_ramp(record, start)
    if sorted(found) != list(range(PREAMPS)):
        raise measure.MeasureError("not every preamplifier has a crossing")
    return np.array([np.mean(found[index]) for index in range(PREAMPS)]) / measure.LSB_V


def ring_at(record, when):
    return np.array([np.interp(when, record["time"], record[name]) for name in RING])


def die_difference(ramp, search):
    """Largest difference of the ring taps between the ramp deck's start and
    the end of the search deck's settling hold."""
    return float(np.max(np.abs(ring_at(ramp, DIE_CHECK) - ring_at(search, DIE_SETTLE))))


def group_windows(record, vdd):
    """Start and end of each group, from its park bit."""
    windows = []
    for group in range(GROUPS):
        rises = measure.crossings(record["time"], record[f"park{group}"], vdd / 2, 1)
        falls = measure.crossings(record["time"], record[f"park{group}"], vdd / 2, -1)
        if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
            raise measure.MeasureError(f"group {group} is not parked exactly once")
        windows.append((rises[0], falls[0]))
    if any(windows[g + 1][0] < windows[g][1] - PERIOD for g in range(GROUPS - 1)):
        raise measure.MeasureError("the groups do not follow each other")
    return windows


def strobes_within(record, vdd, window):
    strobes = measure.crossings(record["time"], record["clk"], vdd / 2, -1)
    return strobes[(strobes > window[0]) & (strobes < window[1])]


def search_bus_error(record, vdd):
    """Largest error of a first-group member's inputs against its tap pair
    at its first decisions, in V."""
    window = group_windows(record, vdd)[0]
    strobes = strobes_within(record, vdd, window)[SKIPPED_STROBES:]
    if len(strobes) < FIRST_DECISIONS:
        raise measure.MeasureError("too few strobes in the first group")
    strobes = strobes[:FIRST_DECISIONS]
    worst = 0.0
    for index, (positive, negative) in MEMBER_NODES.items():
        inputs = (np.interp(strobes, record["time"], record[positive])
                  - np.interp(strobes, record["time"], record[negative]))
        high, low = tap_pair(index)
        taps = (np.interp(strobes, record["time"], record[high])
                - np.interp(strobes, record["time"], record[low]))
        worst = max(worst, float(np.max(np.abs(inputs - taps))))
    return worst


def trip_point(levels, decisions):
    """Ring level between the highest one decided low and the lowest one
    decided high, or NaN when the decisions do not bracket it."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if np.all(decisions) or not np.any(decisions):
        return float("nan")
    return float((np.max(levels[~decisions]) + np.min(levels[decisions])) / 2)


def offsets_in_place(record, vdd):
    """Trip point of comparators 0, 4, 8 and 12 at the ring, from their last
    decisions in each group, in V, one row a group."""
    rows = []
    for window in group_windows(record, vdd):
        strobes = strobes_within(record, vdd, window)[-LAST_DECISIONS:]
        if len(strobes) < LAST_DECISIONS:
            raise measure.MeasureError("a group has too few strobes")
        before = strobes - 0.1e-9
        row = []
        for k in range(4):
            levels = (np.interp(before, record["time"], record[f"r{4 * k}"])
                      - np.interp(before, record["time"], record[f"r{4 * k + 16}"]))
            decisions = measure.logic_at(record["time"], record[f"q{4 * k}"],
                                         strobes + DECISION_READ, vdd)
            row.append(trip_point(levels, decisions))
        rows.append(row)
    return np.array(rows)


def search_clocks(record, vdd):
    rises = measure.crossings(record["time"], record["busy"], vdd / 2, 1)
    falls = measure.crossings(record["time"], record["busy"], vdd / 2, -1)
    if len(rises) != 1 or len(falls) != 1:
        raise measure.MeasureError(f"BUSY rises {len(rises)} and falls {len(falls)} times, once expected")
    return (falls[0] - rises[0]) / PERIOD, falls[0]


def exit_figures(record, vdd):
    """Codes marked VALID after BUSY falls that lie over 1 LSB from the last
    code, and the clocks until VALID and until the codes settle."""
    _, fall = search_clocks(record, vdd)
    edges = measure.crossings(record["time"], record["clk"], vdd / 2, 1)
    edges = edges[(edges > fall) & (edges + PERIOD / 2 < record["time"][-1])]
    if len(edges) < EXIT_CLOCKS:
        raise measure.MeasureError(f"{len(edges)} clocks after BUSY falls, {EXIT_CLOCKS} expected")
    reading = edges + PERIOD / 2
    codes = measure.codes_at(record, BITS, reading, vdd)
    valid = measure.logic_at(record["time"], record["valid"], reading, vdd).astype(bool)
    if not valid[-1]:
        raise measure.MeasureError("VALID is low at the end of the record")
    settled = codes[-1]
    wrong = int(np.sum(valid & (np.abs(codes - settled) > 1)))
    valid_clocks = int(np.argmax(valid)) + 1
    code_clocks = int(np.searchsorted(edges, measure.settle_time(edges, codes, settled))) + 1
    return wrong, valid_clocks, code_clocks, int(settled)


def final_codes(log_text, vdd):
    """The trim codes at the end of the search run, from the printed
    inverted bits."""
    bits = {}
    for match in re.finditer(r"^v\(xdut\.ldn(\d+)_(\d)\)\[\d+\]\s*=\s*(\S+)", log_text, re.M):
        key = (int(match.group(1)), int(match.group(2)))
        if key in bits:
            raise measure.MeasureError(f"bit {key} printed twice")
        level = float(match.group(3))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise measure.MeasureError(f"trim bit {key} at {level:.3f} V, no logic level")
        bits[key] = 0 if level > vdd / 2 else 1
    if len(bits) != 5 * PREAMPS:
        raise measure.MeasureError(f"{len(bits)} trim bits in the log, {5 * PREAMPS} expected")
    return [sum(bits[(index, bit)] << bit for bit in range(5)) for index in range(PREAMPS)]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        status = subprocess.call(["ngspice", "-b", path], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT)
    if status != 0:
        raise measure.MeasureError(f"ngspice exited with {status}, see {name}.log")
    with open(log_path) as handle:
        return handle.read()


def ramp_run(folder, name, root, vdd, codes):
    simulate(folder, name, ramp_deck(root, os.environ["SIGNOFF_HEADER"],
                                     os.environ["SIGNOFF_NETLIST"], vdd, codes))
    os.replace(os.path.join(folder, "ramp_waves.txt"), os.path.join(folder, f"{name}_waves.txt"))
    return measure.read_wrdata(os.path.join(folder, f"{name}_waves.txt"), RAMP_NAMES)


def main():
    parser = argparse.ArgumentParser(description="trim bench of the whole converter")
    parser.add_argument("--search-options", default="method=gear klu xtrtol=7",
                        help="ngspice options of the search run")
    parser.add_argument("--codes", help="comma-separated codes for a single ramp, no search")
    parser.add_argument("--runs", choices=["all", "ramp", "die"], default="all",
                        help="all three runs, the first ramp alone, or the ramp and the die check")
    arguments = parser.parse_args()
    root = os.getcwd()
    folder, vdd = measure.bench_run()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")

    if arguments.codes:
        codes = [int(word) for word in arguments.codes.split(",")]
        errors = crossing_errors(ramp_run(folder, "ramp", root, vdd, codes))
        for index in range(PREAMPS):
            print(f"crossing{index}_lsb = {errors[index]:.5g}")
        return

    first = ramp_run(folder, "ramp_mid", root, vdd, [MID_CODE] * PREAMPS)
    before = crossing_errors(first)
    inner = slice(0, 16)
    ends = [PL, PH]
    print(f"error_before_lsb = {np.max(np.abs(before[inner])):.4g}")
    print(f"end_error_before_lsb = {np.max(np.abs(before[ends])):.4g}")
    if arguments.runs == "ramp":
        return

    log = simulate(folder, "search", search_deck(root, os.environ["SIGNOFF_HEADER"],
                                                 os.environ["SIGNOFF_NETLIST"], vdd,
                                                 arguments.search_options,
                                                 die_only=arguments.runs == "die"))
    record = measure.read_wrdata(os.path.join(folder, "search_waves.txt"), SEARCH_NAMES)
    difference = die_difference(first, record)
    if arguments.runs == "die":
        print(f"die_difference_uv = {difference * 1e6:.4g}")
        return
    if difference > DIE_TOLERANCE_V:
        raise measure.MeasureError(f"the search run's ring differs by {difference * 1e6:.1f} uV "
                                   "from the first ramp's, another die")
    codes = final_codes(log, vdd)
    clocks, _ = search_clocks(record, vdd)
    wrong, valid_clocks, code_clocks, exit_code = exit_figures(record, vdd)
    bus_error = search_bus_error(record, vdd)
    offsets = offsets_in_place(record, vdd)

    after = crossing_errors(ramp_run(folder, "ramp_trimmed", root, vdd, codes))

    print(f"error_after_lsb = {np.max(np.abs(after[inner])):.4g}")
    print(f"end_error_after_lsb = {np.max(np.abs(after[ends])):.4g}")
    print(f"search_clocks = {clocks:.0f}")
    print(f"search_bus_error_mv = {bus_error * 1e3:.4g}")
    print(f"exit_valid_code_errors = {wrong}")
    print(f"exit_valid_clocks = {valid_clocks}")
    print(f"exit_code_clocks = {code_clocks}")
    for k in range(4):
        column = offsets[:, k][np.isfinite(offsets[:, k])]
        if len(column) == 0:
            raise measure.MeasureError(f"comparator {4 * k} never brackets its trip point")
        print(f"offset_in_place{4 * k}_mv = {np.mean(column) * 1e3:.4g}")

    names = [str(j) for j in range(16)] + ["PL", "PH"]
    print(f"die check {difference * 1e6:.2f} uV, exit code {exit_code}", file=sys.stderr)
    print("preamp  code  before_lsb  after_lsb", file=sys.stderr)
    for index in range(PREAMPS):
        print(f"{names[index]:>6}  {codes[index]:4d}  {before[index]:+10.3f}  {after[index]:+9.3f}",
              file=sys.stderr)
    print("group  ring offsets at comparators 0, 4, 8, 12 (mV)", file=sys.stderr)
    for group in range(GROUPS):
        print(f"{group:5d}  " + "  ".join(f"{value * 1e3:+7.3f}" for value in offsets[group]),
              file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"trim: {error}")
