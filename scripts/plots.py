#!/usr/bin/env python3
# ============================================================================
# plots.py  datasheet curves from bench records
# ============================================================================
"""Draw the datasheet's curves into doc/img from the records that the
benches leave in their run folders.

    python3 scripts/plots.py sine RUN_FOLDER
    python3 scripts/plots.py wakeup RUN_FOLDER
    python3 scripts/plots.py trim RUN_FOLDER
"""

import math
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from edefa import measure  # noqa: E402

OUT = os.path.join(ROOT, "doc", "img")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name), dpi=90)
    print(os.path.join("doc", "img", name))


def sine(folder):
    import sine_post
    codes = np.loadtxt(os.path.join(folder, "codes.txt"), dtype=int)
    amplitude, phase, offset = measure.fit_sine(codes, sine_post.CYCLES)
    fit = measure.sine_codes(amplitude, phase, offset, sine_post.CYCLES, len(codes))
    order = np.argsort(np.mod(np.arange(len(codes)) * sine_post.CYCLES, len(codes)))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(codes[order], ".", label="code")
    top.plot(fit[order], "-", linewidth=0.8, label="best-fit sine")
    top.set_ylabel("code")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(codes[order] - measure.quantize(fit)[order], ".")
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("sample, one period unfolded")
    save(figure, "sine_tt.png")


def wakeup(folder):
    import wakeup_post
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for name, label in (("wake_top.txt", "+387.5 mV"), ("wake_mid.txt", "0 mV"),
                        ("wake_bottom.txt", "-387.5 mV")):
        record = measure.read_wrdata(os.path.join(folder, name), wakeup_post.NAMES)
        edges = measure.crossings(record["time"], record["clk"], 0.9, 1)
        edges = edges[edges + 5e-9 < record["time"][-1]]
        codes = measure.codes_at(record, wakeup_post.BITS, edges + 5e-9, 1.8)
        valid = measure.logic_at(record["time"], record["valid"], edges + 5e-9, 1.8)
        axis.step(edges * 1e9, codes, where="post", label=label)
        axis.plot(edges[valid == 1] * 1e9, codes[valid == 1], "k.", markersize=3)
    axis.set_xlabel("time (ns), PD released at 30 ns")
    axis.set_ylabel("code (dots: VALID)")
    axis.legend(fontsize=8)
    save(figure, "wakeup_tt.png")


def trim(folder):
    import trim as bench
    record = measure.read_wrdata(os.path.join(folder, "trim_waves.txt"), bench.NAMES)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for start, label in ((bench.RAMP1, "all codes zero"), (bench.RAMP2, "after the search")):
        found = bench.crossings_of_ramp(record, start)
        preamps = sorted(found)
        axis.plot(preamps, [np.mean(found[j]) / measure.LSB_V for j in preamps], "o-", label=label)
    axis.axhline(0.3, color="grey", linewidth=0.6)
    axis.axhline(-0.3, color="grey", linewidth=0.6)
    axis.set_xlabel("preamplifier")
    axis.set_ylabel("crossing error (LSB)")
    axis.legend(fontsize=8)
    save(figure, "trim_tt.png")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("sine", "wakeup", "trim"):
        sys.exit(__doc__)
    os.makedirs(OUT, exist_ok=True)
    globals()[sys.argv[1]](sys.argv[2])
