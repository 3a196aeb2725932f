# ============================================================================
# test_benches.py  bench post scripts on records with known answers
# ============================================================================
import math
import os

import numpy as np
import pytest

import sine_post
import startup_post
import trim
import wakeup_post
from edefa import measure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VDD = 1.8
PERIOD = 10e-9


def clock(time):
    """Rising edges at 5 ns + k periods, 100 ps edges."""
    phase = np.mod(time - 5e-9, PERIOD)
    return np.where(phase < PERIOD / 2, VDD, 0.0)


def bits_of(codes_in_time):
    return {f"code{b}": ((codes_in_time >> b) & 1) * VDD for b in range(6)}


def edge_index(time):
    return np.floor((time - 5e-9) / PERIOD).astype(int)


# sine

def sine_record(latency=2, gain=1.0, offset=0.0, current=-5e-3):
    time = np.arange(0, 150 * PERIOD, 0.05e-9)
    edges = 5e-9 + PERIOD * np.arange(150)
    volts = gain * sine_post.PEAK_V * np.sin(2 * math.pi * sine_post.INPUT_HZ * edges) + offset
    sampled = np.clip(np.floor((volts + 0.4) / 0.0125), 0, 63).astype(int)
    index = edge_index(time) - latency
    codes = np.where(index >= 0, sampled[np.clip(index, 0, None)], 32)
    record = {"time": time, "clk": clock(time), "idda": np.full(len(time), current)}
    record.update(bits_of(codes))
    return record


def test_sine_ideal_converter():
    values, codes = sine_post.figures(sine_record(), VDD)
    assert values["code_error_lsb"] <= 1
    assert values["fit_gain_error_pct"] < 1
    assert values["fit_offset_lsb"] < 0.2
    assert values["fit_phase_deg"] < 3
    assert values["analog_power_mw"] == pytest.approx(9.0)
    assert 35 < values["sndr_db"] < 40
    assert len(codes) == 128


def test_sine_catches_gain_offset_and_latency():
    values, _ = sine_post.figures(sine_record(gain=0.5), VDD)
    assert values["fit_gain_error_pct"] == pytest.approx(50, abs=2)
    values, _ = sine_post.figures(sine_record(offset=0.025), VDD)
    assert values["fit_offset_lsb"] == pytest.approx(2, abs=0.2)
    values, _ = sine_post.figures(sine_record(latency=3), VDD)
    assert values["fit_phase_deg"] > 30
    values, _ = sine_post.figures(sine_record(current=-10e-3), VDD)
    assert values["analog_power_mw"] == pytest.approx(18.0)


def test_sine_refuses_short_record():
    record = sine_record()
    keep = record["time"] < 60 * PERIOD
    short = {name: value[keep] for name, value in record.items()}
    with pytest.raises(measure.MeasureError, match="clock edges"):
        sine_post.figures(short, VDD)


# wake-up

def wake_record(release=60e-9, valid_edge=27, settle_edge=20, settled=32, early=10,
                phases=1, late_phase=None, late_edge=None):
    """Codes that settle at settle_edge, or one phase of a repeating input
    at late_edge."""
    time = np.arange(0, 370e-9, 0.05e-9)
    index = edge_index(time)
    levels = np.array([settled, 62, 1][:phases])
    final = levels[np.mod(index, phases)]
    ready = np.full(len(time), settle_edge)
    if late_phase is not None:
        ready = np.where(np.mod(index, phases) == late_phase, late_edge, settle_edge)
    codes = np.where(index >= ready, final, early)
    record = {"time": time, "clk": clock(time),
              "pd": np.where(time < release, VDD, 0.0),
              "valid": np.where(index >= valid_edge, VDD, 0.0)}
    record.update(bits_of(codes))
    return record


def test_wake_valid_later_than_codes():
    wake, wrong = wakeup_post.wake_run(wake_record(), VDD, 1)
    assert wake == pytest.approx(5e-9 + 27 * PERIOD - 60e-9, abs=0.1e-9)
    assert wrong == 0


def test_wake_codes_later_than_valid():
    wake, wrong = wakeup_post.wake_run(wake_record(valid_edge=22, settle_edge=25), VDD, 1)
    assert wake == pytest.approx(5e-9 + 25 * PERIOD - 60e-9, abs=0.1e-9)
    assert wrong == 3


def test_wake_steps_each_phase_settled_on_its_own():
    # the top phase comes late; the other two settle at edge 20
    record = wake_record(phases=3, valid_edge=22, late_phase=1, late_edge=28)
    wake, wrong = wakeup_post.wake_run(record, VDD, 3)
    assert wake == pytest.approx(5e-9 + 26 * PERIOD - 60e-9, abs=0.1e-9)
    assert wrong == 2
    # read as one phase, the cycling codes settle only at the last readings
    wake, _ = wakeup_post.wake_run(wake_record(phases=3), VDD, 1)
    assert wake > 250e-9


def test_wake_worst_of_runs_in_both_orders(tmp_path):
    for late in (0, 1):
        for position, (name, phases) in enumerate(wakeup_post.PHASES.items()):
            edge = 30 if position == late else 24
            record = wake_record(valid_edge=edge, phases=phases)
            columns = []
            for signal in wakeup_post.NAMES:
                columns += [record["time"], record[signal]]
            np.savetxt(tmp_path / name, np.column_stack(columns))
        values = wakeup_post.figures(str(tmp_path), VDD)
        assert values["time_ns"] == pytest.approx((5e-9 + 30 * PERIOD - 60e-9) * 1e9, abs=0.1)


def test_wake_valid_in_power_down_counts():
    record = wake_record()
    index = edge_index(record["time"])
    record["valid"] = np.where(((index >= 2) & (index < 5)) | (index >= 27), VDD, 0.0)
    _, wrong = wakeup_post.wake_run(record, VDD, 1)
    assert wrong == 3


def test_wake_refuses_record_without_release():
    record = wake_record()
    record["pd"] = np.zeros(len(record["time"]))
    with pytest.raises(measure.MeasureError, match="releases"):
        wakeup_post.wake_run(record, VDD, 1)


# trim

def ideal_reference(index):
    if index == trim.PL:
        return -0.4 - trim.SHIFT_V
    if index == trim.PH:
        return 0.4 + trim.SHIFT_V
    return -0.375 + 0.05 * index


def trim_record(errors, delay=1e-9, extra=None, drop=None):
    """One ramp with the folder outputs crossing at each reference plus its
    error. The ring lags the bus by delay, which the average of the two
    directions must cancel."""
    time = np.arange(0, trim.RAMP_STOP, 0.2e-9)
    points = [(0.0, -trim.SWING)] + trim.ramp_points(trim.RAMP_START)
    bus = np.interp(time, *zip(*points))
    lagged = np.interp(time - delay, *zip(*points))
    record = {"time": time, "vtp": 1.0 + bus / 2, "vtn": 1.0 - bus / 2,
              "vrefh": np.full(len(time), 1.2), "vrefl": np.full(len(time), 0.8)}
    for tap in trim.TAPS:
        record[f"t{tap}"] = np.full(len(time), 0.8 + tap * 0.0125)
    for folder, members in trim.FOLDER_ORDER.items():
        references = [ideal_reference(i) + errors[i] for i in members if i != drop]
        if extra and folder in extra:
            references.append(extra[folder])
        product = np.ones(len(time))
        for level in references:
            product *= lagged - level
        record[f"r{4 * folder}"] = 1.0 + product
        record[f"r{4 * folder + 16}"] = np.ones(len(time))
    return record


def test_trim_error_of_each_sign_and_the_ends():
    errors = np.zeros(18)
    errors[5] = 0.25 * 0.0125
    errors[11] = -0.5 * 0.0125
    errors[trim.PL] = 0.2 * 0.0125
    errors[trim.PH] = -0.3 * 0.0125
    found = trim.crossing_errors(trim_record(errors))
    assert found[5] == pytest.approx(0.25, abs=0.02)
    assert found[11] == pytest.approx(-0.5, abs=0.02)
    assert found[trim.PL] == pytest.approx(0.2, abs=0.02)
    assert found[trim.PH] == pytest.approx(-0.3, abs=0.02)
    assert np.max(np.abs(np.delete(found, [5, 11, trim.PL, trim.PH]))) < 0.02


def test_trim_cancels_path_delay():
    found = trim.crossing_errors(trim_record(np.zeros(18), delay=3e-9))
    assert np.max(np.abs(found)) < 0.02


def test_trim_refuses_missing_end_crossing():
    with pytest.raises(measure.MeasureError, match="folder 0"):
        trim.crossing_errors(trim_record(np.zeros(18), drop=trim.PH))


def test_trim_refuses_fifth_crossing_of_an_inner_folder():
    with pytest.raises(measure.MeasureError, match="folder 1"):
        trim.crossing_errors(trim_record(np.zeros(18), extra={1: 0.415}))


def test_trim_refuses_flat_folder():
    record = trim_record(np.zeros(18))
    record["r8"] = np.full(len(record["time"]), 2.0)
    with pytest.raises(measure.MeasureError, match="folder 2"):
        trim.crossing_errors(record)


def test_trim_die_difference():
    first = trim_record(np.zeros(18))
    second = {name: value.copy() for name, value in first.items()}
    assert trim.die_difference(first, second) == 0
    second["r20"] = second["r20"] + 30e-6
    second["r4"] = second["r4"] - 10e-6
    assert trim.die_difference(first, second) == pytest.approx(30e-6)
    assert trim.die_difference(second, first) == pytest.approx(30e-6)


def code_log(codes, vdd=VDD, skip=None, level=None):
    lines = ["time[9] = 1.0e-06"]
    for index, code in enumerate(codes):
        for bit in range(5):
            if (index, bit) == skip:
                continue
            value = 0.0 if (code >> bit) & 1 else vdd
            if (index, bit) == (0, 0) and level is not None:
                value = level
            lines.append(f"v(xdut.ldn{index}_{bit})[9] = {value:.6e}")
    return "\n".join(lines) + "\n"


def test_trim_final_codes():
    codes = [(7 * index + 3) % 32 for index in range(18)]
    assert trim.final_codes(code_log(codes), VDD) == codes
    assert trim.final_codes(code_log([31] + [0] * 17), VDD)[0] == 31


def test_trim_final_codes_refuse_missing_or_unclear_bits():
    with pytest.raises(measure.MeasureError, match="89 trim bits"):
        trim.final_codes(code_log([16] * 18, skip=(4, 2)), VDD)
    with pytest.raises(measure.MeasureError, match="no logic level"):
        trim.final_codes(code_log([16] * 18, level=0.9), VDD)


def search_record(member_errors=None, ring=None, busy_edges=(10, 120), valid_from=None,
                  late_code=None):
    """A search with BUSY high between two clock edges, five groups of
    equal length, and codes on a DC input after it."""
    time = np.arange(0, 170 * PERIOD, 0.05e-9)
    index = edge_index(time)
    start, end = busy_edges
    record = {"time": time, "clk": clock(time),
              "busy": np.where((index >= start) & (index < end), VDD, 0.0)}
    length = (end - start) // trim.GROUPS
    for group in range(trim.GROUPS):
        first = start + group * length
        record[f"park{group}"] = np.where((index >= first) & (index < first + length), VDD, 0.0)
    for name in ("vrefh", "vrefl"):
        record[name] = np.full(len(time), 1.2 if name == "vrefh" else 0.8)
    for tap in (1, 31, 3, 29, 5, 27):
        record[f"t{tap}"] = np.full(len(time), 0.8 + tap * 0.0125)
    for member, (positive, negative) in trim.MEMBER_NODES.items():
        high, low = trim.tap_pair(member)
        record[positive] = record[high].copy()
        record[negative] = record[low].copy()
    for (member, decision), value in (member_errors or {}).items():
        positive = trim.MEMBER_NODES[member][0]
        strobe = start + trim.SKIPPED_STROBES + decision
        record[positive] = record[positive] + np.where(index == strobe, value, 0.0)
    for name in trim.RING:
        record[name] = np.ones(len(time))
    for (group, comparator), value in (ring or {}).items():
        last = start + (group + 1) * length - 1
        record[f"r{4 * comparator}"] = record[f"r{4 * comparator}"] + np.where(
            (index >= last - 1) & (index <= last), value, 0.0)
    valid_from = end + 8 if valid_from is None else valid_from
    record["valid"] = np.where(index >= valid_from, VDD, 0.0)
    codes = np.where(index >= end + 4, 16, 40)
    if late_code is not None:
        codes = np.where(index == late_code, 19, codes)
    record.update(bits_of(codes))
    return record


def test_trim_search_clocks():
    clocks, _ = trim.search_clocks(search_record(), VDD)
    assert clocks == pytest.approx(110)


def test_trim_search_refuses_busy_twice():
    record = search_record()
    index = edge_index(record["time"])
    record["busy"] = np.where(index == 150, VDD, record["busy"])
    with pytest.raises(measure.MeasureError, match="BUSY"):
        trim.search_clocks(record, VDD)


def test_trim_exit_counts_valid_wrong_codes():
    wrong, valid_clocks, code_clocks, settled = trim.exit_figures(search_record(), VDD)
    assert (wrong, valid_clocks, code_clocks, settled) == (0, 8, 4, 16)
    wrong, valid_clocks, _, _ = trim.exit_figures(search_record(valid_from=121), VDD)
    assert (wrong, valid_clocks) == (3, 1)
    wrong, _, code_clocks, _ = trim.exit_figures(search_record(late_code=135), VDD)
    assert (wrong, code_clocks) == (1, 16)


def test_trim_exit_refuses_short_record():
    record = search_record(busy_edges=(10, 150))
    with pytest.raises(measure.MeasureError, match="clocks after BUSY"):
        trim.exit_figures(record, VDD)


def test_trim_member_inputs_at_first_decisions():
    assert trim.search_bus_error(search_record(), VDD) == pytest.approx(0, abs=1e-12)
    record = search_record({(0, 2): 1e-3, (trim.PL, 5): -3e-3})
    assert trim.search_bus_error(record, VDD) == pytest.approx(3e-3)
    record = search_record({(0, 2): -3e-3, (trim.PL, 5): 1e-3})
    assert trim.search_bus_error(record, VDD) == pytest.approx(3e-3)
    # the wait and the decisions after the tenth are not counted
    record = search_record({(1, -1): 5e-3, (2, 10): 5e-3})
    assert trim.search_bus_error(record, VDD) == pytest.approx(0, abs=1e-12)


def decisions_record(trips):
    """Each comparator's last decisions in each group around its own trip
    point, with the latch holding each decision until the next strobe."""
    record = search_record()
    time = record["time"]
    index = edge_index(time)
    steps = np.array([3, -3, 1, -1, 2, -2, 0.5, -0.5]) * 1e-3
    for k in range(4):
        ring = np.ones(len(time))
        latch = np.zeros(len(time))
        for group in range(trim.GROUPS):
            last = 10 + (group + 1) * 22 - 1
            for position, step in enumerate(steps):
                edge = last - len(steps) + 1 + position
                level = trips.get((group, k), 0.0) + step
                # the ring is read just before the strobe at CLK falling
                ring = np.where(index == edge, 1.0 + level, ring)
                strobe = 5e-9 + edge * PERIOD + PERIOD / 2
                latch = np.where((time > strobe) & (time < strobe + PERIOD),
                                 VDD if step > 0 else 0.0, latch)
        record[f"r{4 * k}"] = ring
        record[f"q{4 * k}"] = latch
    return record


def test_trim_offsets_in_place():
    offsets = trim.offsets_in_place(decisions_record({(0, 1): 2e-3, (3, 2): -4e-3}), VDD)
    assert offsets.shape == (5, 4)
    assert offsets[0, 1] == pytest.approx(2e-3)
    assert offsets[3, 2] == pytest.approx(-4e-3)
    assert np.count_nonzero(np.abs(offsets) > 1e-9) == 2


def test_trim_trip_point_needs_both_decisions():
    assert trim.trip_point([1e-3, -1e-3, 3e-3], [True, False, True]) == pytest.approx(0)
    assert trim.trip_point([1e-3, 5e-3], [False, True]) == pytest.approx(3e-3)
    assert np.isnan(trim.trip_point([1e-3, 2e-3], [True, True]))
    assert np.isnan(trim.trip_point([1e-3, 2e-3], [False, False]))


def test_trim_refuses_group_parked_twice():
    record = search_record()
    index = edge_index(record["time"])
    record["park2"] = np.where(index == 160, VDD, record["park2"])
    with pytest.raises(measure.MeasureError, match="group 2"):
        trim.group_windows(record, VDD)


# start-up

def test_startup_known_line():
    time = np.linspace(0, 40e-6, 8001)
    line = 0.6 * (1 - np.exp(-time / 4e-6))
    values = startup_post.figures({"time": time, "line": line}, 0.6)
    assert values["dac_line_settle_us"] == pytest.approx(4 * math.log(100) - 0.02, rel=1e-3)
    assert values["dac_line_settle_fine_us"] == pytest.approx(4 * math.log(1000) - 0.02, rel=1e-3)
    assert values["dac_line_op_v"] == 0.6


def test_startup_line_that_never_settles():
    time = np.linspace(0, 40e-6, 8001)
    line = 0.6 * (1 - np.exp(-time / 20e-6))
    with pytest.raises(measure.MeasureError, match="outside"):
        startup_post.figures({"time": time, "line": line}, 0.6)


def test_startup_reads_the_operating_point():
    assert startup_post.read_level(os.path.join(CASES, "startup_op.txt")) == pytest.approx(0.60024624)


@pytest.mark.parametrize("name", ["startup_op_garbled.txt", "startup_op_missing.txt"])
def test_startup_refuses_operating_point(name):
    with pytest.raises(measure.MeasureError):
        startup_post.read_level(os.path.join(CASES, name))
