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
TIMED = ["wake_mid.txt", "wake_top.txt", "wake_bottom.txt"]
STOPPED = "wake_stopped.txt"
PERIOD = 10e-9


def wake_run(record, vdd):
    """Release time, wake time, and the count of valid samples that are wrong.

    A code is read half a period after the edge that presents it. VALID
    counts from its own reading at that instant. The settled code is the
    last one of the record.
    """
    time = record["time"]
    releases = measure.crossings(time, record["pd"], vdd / 2, -1)
    if len(releases) != 1:
        raise measure.MeasureError(f"{len(releases)} releases of PD in the record, one expected")
    release = releases[0]
    sleeps = measure.crossings(time, record["pd"], vdd / 2, 1)
    edges = measure.crossings(time, record["clk"], vdd / 2, 1)
    edges = edges[edges + PERIOD / 2 < time[-1]]
    if len(edges) < 4:
        raise measure.MeasureError("too few clock edges in the record")

    reading = edges + PERIOD / 2
    codes = measure.codes_at(record, BITS, reading, vdd)
    valid = measure.logic_at(time, record["valid"], reading, vdd)
    settled = codes[-1]

    after = reading > release
    if not np.any(after):
        raise measure.MeasureError("no clock edge after the release")
    code_ready = measure.settle_time(edges[after], codes[after], settled)
    rises = measure.crossings(time, record["valid"], vdd / 2, 1)
    rises = rises[rises > release]
    if len(rises) == 0:
        raise measure.MeasureError("VALID never rises after the release")

    asleep = np.zeros(len(reading), dtype=bool)
    for start in sleeps:
        asleep |= (reading > start) & (reading < release)
    wrong = int(np.sum(valid.astype(bool) & ((np.abs(codes - settled) > 1) | asleep)))
    return release, max(rises[0], code_ready) - release, wrong


def figures(folder, vdd):
    times = []
    wrong = 0
    for name in TIMED:
        record = measure.read_wrdata(os.path.join(folder, name), NAMES)
        _, wake, errors = wake_run(record, vdd)
        times.append(wake)
        wrong += errors
    record = measure.read_wrdata(os.path.join(folder, STOPPED), NAMES)
    wrong += wake_run(record, vdd)[2]
    return {"time_ns": max(times) * 1e9, "valid_code_errors": wrong}


def main():
    folder, vdd = measure.bench_run()
    measure.print_figures(figures(folder, vdd))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"wakeup_post: {error}")
