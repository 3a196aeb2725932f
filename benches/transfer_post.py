#!/usr/bin/env python3
# ============================================================================
# transfer_post.py  end transitions, middle codes and over-range codes
# ============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from edefa import measure  # noqa: E402

BITS = ["code5", "code4", "code3", "code2", "code1", "code0"]
NAMES = ["clk"] + BITS + ["vinp", "vinn", "vtp", "vtn"]
LATENCY = 2

# sampling edges of the deck, with the input each one must see
HELD = [
    (range(4, 6), -0.600, 0),
    (range(6, 8), -0.425, 0),
    (range(122, 124), 0.425, 63),
    (range(124, 126), 0.600, 63),
]
LOW_RAMP = range(8, 38)
MIDDLE = range(38, 92)
HIGH_RAMP = range(92, 122)
FIRST_MIDDLE_CODE = 5
LOW_TRANSITIONS = [1, 2, 3, 4]
HIGH_TRANSITIONS = [60, 61, 62, 63]
HELD_TOLERANCE_V = 0.002


def ideal_transition(index):
    return -measure.FULL_SCALE_V / 2 + measure.LSB_V * index


def samples(record, vdd):
    """Input, held bus and code of every sampling edge.

    The input is read at the rising CLK edge and the bus at the falling
    one, while the T/H holds. The code of edge n is read half a period
    after edge n + LATENCY presents it.
    """
    rising = measure.crossings(record["time"], record["clk"], vdd / 2, 1)
    falling = measure.crossings(record["time"], record["clk"], vdd / 2, -1)
    last = max(HELD[-1][0]) + LATENCY + 1
    if len(rising) <= last:
        raise measure.MeasureError(f"only {len(rising)} clock edges in the record, {last + 1} needed")
    rising = rising[:last + 1]
    reading = (rising[LATENCY:-1] + rising[LATENCY + 1:]) / 2
    codes = measure.codes_at(record, BITS, reading, vdd)
    count = len(codes)
    falling = falling[falling > rising[0]][:count]
    if len(falling) < count:
        raise measure.MeasureError("too few falling clock edges in the record")
    time = record["time"]
    inputs = np.interp(rising[:count], time, record["vinp"] - record["vinn"])
    bus = np.interp(falling, time, record["vtp"] - record["vtn"])
    return inputs, bus, codes


def th_gain(inputs, bus):
    """Slope of the held bus against the input over both ramps."""
    edges = list(LOW_RAMP) + list(HIGH_RAMP)
    slope, _ = np.polyfit(inputs[edges], bus[edges], 1)
    if not 0.5 < slope < 1.5:
        raise measure.MeasureError(f"T/H gain of {slope:.3f} is no gain of a follower")
    return float(slope)


def ramp_transitions(volts, codes, indices):
    """Transition voltages of a rising ramp from its code histogram.

    Each sample stands for one step of the ramp centred on its input, so
    transition i lies where the samples with codes below i end. The steps
    come from a line through the samples, so that one sample read a little
    off moves no transition.
    """
    volts = np.asarray(volts, dtype=float)
    codes = np.asarray(codes)
    if len(volts) < 3 or len(volts) != len(codes):
        raise measure.MeasureError("a ramp needs three or more samples with their codes")
    step, start = np.polyfit(np.arange(len(volts)), volts, 1)
    if step <= 0 or np.max(np.abs(np.diff(volts) - step)) > 0.1 * step:
        raise measure.MeasureError("the ramp samples are not evenly spaced and rising")
    return {i: float(start + step * (int(np.sum(codes < i)) - 0.5)) for i in indices}


def wrong_codes(volts, codes, gain):
    """Ramp samples whose code lies more than one code from the ideal one."""
    ideal = measure.quantize(measure.code_of_volts(gain * np.asarray(volts)))
    return int(np.sum(np.abs(np.asarray(codes) - ideal) > 1))


def middle_codes(volts, codes, gain, first):
    """Expected codes of the middle walk, its wrong codes and worst offset.

    Every sample must fall inside its own code of the ideal line scaled by
    the T/H gain, one code a sample from first upwards, so that its expected
    code is exact. The offset is the farthest any sample sits from the
    centre of its code, in LSB.
    """
    volts = np.asarray(volts, dtype=float)
    codes = np.asarray(codes)
    if len(volts) == 0 or len(volts) != len(codes):
        raise measure.MeasureError("the middle walk needs one code for each sample")
    position = measure.code_of_volts(gain * volts)
    expected = np.floor(position + 0.5).astype(int)
    if not np.array_equal(expected, np.arange(first, first + len(volts))):
        raise measure.MeasureError(
            f"the middle samples do not walk codes {first} to {first + len(volts) - 1} one by one")
    wrong = int(np.sum(codes != expected))
    return wrong, float(np.max(np.abs(position - expected)))


def missing(codes, expected):
    given = set(int(c) for c in codes)
    return sum(1 for code in expected if code not in given)


def figures(inputs, bus, codes):
    for edges, volts, _ in HELD:
        for edge in edges:
            if abs(inputs[edge] - volts) > HELD_TOLERANCE_V:
                raise measure.MeasureError(
                    f"edge {edge} sampled {inputs[edge] * 1e3:.1f} mV, {volts * 1e3:.0f} mV expected")
    gain = th_gain(inputs, bus)

    values = {"th_gain": gain}
    worst = 0.0
    wrong = 0
    for ramp, indices in ((LOW_RAMP, LOW_TRANSITIONS), (HIGH_RAMP, HIGH_TRANSITIONS)):
        volts = inputs[list(ramp)]
        ramp_codes = codes[list(ramp)]
        found = ramp_transitions(volts, ramp_codes, indices)
        for index, volts_at in found.items():
            error = (gain * volts_at - ideal_transition(index)) / measure.LSB_V
            values[f"transition_{index}_lsb"] = error
            worst = max(worst, abs(error))
        wrong += wrong_codes(volts, ramp_codes, gain)

    middle_wrong, offset = middle_codes(inputs[list(MIDDLE)], codes[list(MIDDLE)], gain,
                                        FIRST_MIDDLE_CODE)

    overrange = 0
    for edges, _, code in HELD:
        overrange += sum(1 for edge in edges if codes[edge] != code)

    values["end_error_lsb"] = worst
    swept = list(LOW_RAMP) + list(MIDDLE) + list(HIGH_RAMP)
    values["missing_codes"] = missing(codes[swept], range(measure.CODES))
    values["wrong_codes"] = wrong
    values["middle_errors"] = middle_wrong
    values["middle_offset_lsb"] = offset
    values["overrange_errors"] = overrange
    return values


def main():
    folder, vdd = measure.bench_run()
    record = measure.read_wrdata(os.path.join(folder, "transfer_codes.txt"), NAMES)
    inputs, bus, codes = samples(record, vdd)
    with open(os.path.join(folder, "codes.txt"), "w") as handle:
        for edge, (volts, code) in enumerate(zip(inputs, codes)):
            handle.write(f"{edge} {volts * 1e3:.3f} {code}\n")
    measure.print_figures(figures(inputs, bus, codes))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"transfer_post: {error}")
