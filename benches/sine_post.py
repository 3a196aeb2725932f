#!/usr/bin/env python3
# ============================================================================
# sine_post.py  code error, SNDR and power of the sine bench
# ============================================================================
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from edefa import measure  # noqa: E402

FIRST = 4                  # first sampling edge used
SAMPLES = 128
CYCLES = 61
LATENCY = 2                # edges from sampling to code
PEAK_V = 0.375             # differential, -0.56 dBFS
INPUT_HZ = CYCLES / SAMPLES * 100e6
BITS = ["code5", "code4", "code3", "code2", "code1", "code0"]


def figures(record, vdd):
    edges = measure.crossings(record["time"], record["clk"], vdd / 2, 1)
    if len(edges) < FIRST + SAMPLES + LATENCY + 1:
        raise measure.MeasureError(f"only {len(edges)} clock edges in the record")
    sampling = edges[FIRST:FIRST + SAMPLES]
    presented = edges[FIRST + LATENCY:FIRST + LATENCY + SAMPLES]
    following = edges[FIRST + LATENCY + 1:FIRST + LATENCY + SAMPLES + 1]
    codes = measure.codes_at(record, BITS, (presented + following) / 2, vdd)

    phase = 2 * math.pi * INPUT_HZ * sampling[0]
    gain, offset, turn = measure.fit_against_applied(
        codes, CYCLES, PEAK_V / measure.LSB_V, phase, measure.code_of_volts(0.0))

    current = measure.average(record["time"], record["idda"], sampling[0], sampling[-1] + 10e-9)
    return {
        "code_error_lsb": measure.code_error(codes, CYCLES),
        "sndr_db": measure.sndr_db(codes, CYCLES),
        "analog_power_mw": -current * vdd * 1e3,
        "fit_gain_error_pct": gain,
        "fit_offset_lsb": offset,
        "fit_phase_deg": turn,
    }, codes


def main():
    folder, vdd = measure.bench_run()
    record = measure.read_wrdata(os.path.join(folder, "sine_codes.txt"),
                                 ["clk"] + BITS + ["idda"])
    values, codes = figures(record, vdd)
    with open(os.path.join(folder, "codes.txt"), "w") as handle:
        handle.write("\n".join(str(code) for code in codes) + "\n")
    measure.print_figures(values)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"sine_post: {error}")
