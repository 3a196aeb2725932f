#!/usr/bin/env python3
# ============================================================================
# wakeup_post.py  wake-up time and codes marked valid
# ============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from edefa import measure  # noqa: E402

BITS = ["code5", "code4", "code3", "code2", "code1", "code0"]
NAMES = ["clk", "pd", "valid"] + BITS
STEPS = "wake_steps.txt"
STOPPED = "wake_stopped.txt"
PERIOD = 10e-9
PHASES = {STEPS: 3, STOPPED: 1}   # inputs that repeat, sample by sample


def wake_run(record, vdd, phases):
    """Wake time after the release, and the count of samples marked VALID
    that are wrong.

    The input repeats every `phases` samples, so the codes do too once
    settled, and each phase is settled at its last reading. A code is read
    half a period after the edge that presents it, as is VALID.
    """
    time = record["time"]
    releases = measure.crossings(time, record["pd"], vdd / 2, -1)
    if len(releases) != 1:
        raise measure.MeasureError(f"{len(releases)} releases of PD in the record, one expected")
    release = releases[0]
    edges = measure.crossings(time, record["clk"], vdd / 2, 1)
    edges = edges[edges + PERIOD / 2 < time[-1]]
    after = edges > release
    if np.count_nonzero(after) < 3 * phases:
        raise measure.MeasureError("too few clock edges after the release")

    reading = edges + PERIOD / 2
    codes = measure.codes_at(record, BITS, reading, vdd)
    valid = measure.logic_at(time, record["valid"], reading, vdd).astype(bool)

    # each phase settles at its own last reading
    count = len(codes)
    settled = np.empty(count, dtype=int)
    for phase in range(phases):
        members = np.arange(count - 1 - phase, -1, -phases)
        settled[members] = codes[members[0]]

    inside = after & (np.abs(codes - settled) <= 1)
    outside = np.nonzero(after & ~inside)[0]
    if len(outside) and outside[-1] == count - 1:
        raise measure.MeasureError("the codes never settle within the record")
    code_ready = edges[after][0] if len(outside) == 0 else edges[outside[-1] + 1]
    rises = measure.crossings(time, record["valid"], vdd / 2, 1)
    rises = rises[rises > release]
    if len(rises) == 0:
        raise measure.MeasureError("VALID never rises after the release")

    asleep = reading < release
    wrong = int(np.sum(valid & ((np.abs(codes - settled) > 1) | asleep)))
    return max(rises[0], code_ready) - release, wrong


def figures(folder, vdd):
    times = []
    wrong = 0
    for name, phases in PHASES.items():
        record = measure.read_wrdata(os.path.join(folder, name), NAMES)
        wake, errors = wake_run(record, vdd, phases)
        times.append(wake)
        wrong += errors
    return {"time_ns": max(times) * 1e9, "valid_code_errors": wrong}


def main():
    folder, vdd = measure.bench_run()
    measure.print_figures(figures(folder, vdd))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"wakeup_post: {error}")
