#!/usr/bin/env python3
# ============================================================================
# startup_post.py  DAC gate line settling after power-up
# ============================================================================
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from edefa import measure  # noqa: E402

RAMP_S = 20e-9         # supplies, references and IBIAS up
BAND = 0.01            # of the operating-point level
FINE_BAND = 0.001      # DAC step within about 1% (gm/ID 15 to 21 /V)
HOLD_S = 5e-6          # inside the band to the end of the record


def read_level(path):
    """Line level that ngspice's print wrote after the operating point."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"{path}: cannot read ({error.strerror})")
    found = re.fullmatch(r"\s*line_op\s*=\s*(\S+)\s*", text)
    if not found:
        raise measure.MeasureError(f"{path}: no line_op value")
    try:
        return float(found.group(1))
    except ValueError:
        raise measure.MeasureError(f"{path}: line_op is not a number")


def figures(record, level):
    entry = measure.band_entry(record["time"], record["line"], level, BAND, HOLD_S)
    fine = measure.band_entry(record["time"], record["line"], level, FINE_BAND, HOLD_S)
    return {
        "dac_line_op_v": level,
        "dac_line_settle_us": (entry - RAMP_S) * 1e6,
        "dac_line_settle_fine_us": (fine - RAMP_S) * 1e6,
    }


def main():
    folder, _ = measure.bench_run()
    level = read_level(os.path.join(folder, "startup_op.txt"))
    record = measure.read_wrdata(os.path.join(folder, "startup_line.txt"), ["line"])
    measure.print_figures(figures(record, level))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"startup_post: {error}")
