# ============================================================================
# test_benches.py  bench post scripts on records with known answers
# ============================================================================
import math

import numpy as np
import pytest

import sine_post
import trim
import wakeup_post
from edefa import measure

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

def wake_record(release=60e-9, valid_edge=27, settle_edge=20, settled=32, early=10):
    time = np.arange(0, 370e-9, 0.05e-9)
    index = edge_index(time)
    codes = np.where(index >= settle_edge, settled, early)
    record = {"time": time, "clk": clock(time),
              "pd": np.where(time < release, VDD, 0.0),
              "valid": np.where(index >= valid_edge, VDD, 0.0)}
    record.update(bits_of(codes))
    return record


def test_wake_valid_later_than_codes():
    release, wake, wrong = wakeup_post.wake_run(wake_record(), VDD)
    assert release == pytest.approx(60e-9, abs=0.1e-9)
    assert wake == pytest.approx(5e-9 + 27 * PERIOD - 60e-9, abs=0.1e-9)
    assert wrong == 0


def test_wake_codes_later_than_valid():
    _, wake, wrong = wakeup_post.wake_run(wake_record(valid_edge=22, settle_edge=25), VDD)
    assert wake == pytest.approx(5e-9 + 25 * PERIOD - 60e-9, abs=0.1e-9)
    assert wrong == 3


def test_wake_worst_of_runs_in_both_orders(tmp_path):
    names = ["wake_mid.txt", "wake_top.txt", "wake_bottom.txt", "wake_stopped.txt"]
    for late in (0, 2):
        for position, name in enumerate(names):
            edge = 30 if position == late else 24
            record = wake_record(valid_edge=edge)
            columns = []
            for signal in wakeup_post.NAMES:
                columns += [record["time"], record[signal]]
            np.savetxt(tmp_path / name, np.column_stack(columns))
        values = wakeup_post.figures(str(tmp_path), VDD)
        assert values["time_ns"] == pytest.approx((5e-9 + 30 * PERIOD - 60e-9) * 1e9, abs=0.1)


def test_wake_refuses_record_without_release():
    record = wake_record()
    record["pd"] = np.zeros(len(record["time"]))
    with pytest.raises(measure.MeasureError, match="releases"):
        wakeup_post.wake_run(record, VDD)


# trim

def trim_record(errors, delay=1e-9, outer=None):
    """Ramps with folder outputs crossing at each reference plus its error.

    The ring lags the bus by delay on both ramps, which the average of the
    two directions must cancel.
    """
    time = np.arange(0, trim.STOP, 0.2e-9)
    points = [(0.0, -trim.SWING)] + trim.ramp_points(trim.RAMP1) + trim.ramp_points(trim.RAMP2)
    bus = np.interp(time, *zip(*points))
    lagged = np.interp(time - delay, *zip(*points))
    record = {"time": time, "vtp": 1.0 + bus / 2, "vtn": 1.0 - bus / 2, "busy": np.zeros(len(time)),
              "clk": np.zeros(len(time))}
    for tap in trim.TAPS:
        record[f"t{tap}"] = np.full(len(time), 0.8 + tap * 0.0125)
    for folder in range(4):
        references = [-0.375 + 0.05 * j + errors[j] for j in range(folder, 16, 4)]
        if outer and folder in outer:
            references.append(outer[folder])
        product = np.ones(len(time))
        for reference in references:
            product *= lagged - reference
        record[f"r{4 * folder}"] = 1.0 + product
        record[f"r{4 * folder + 16}"] = np.ones(len(time))
    return record


def test_trim_error_of_one_crossing_each_sign():
    errors = np.zeros(16)
    errors[5] = 0.25 * 0.0125
    errors[11] = -0.5 * 0.0125
    found = trim.crossing_errors(trim_record(errors), trim.RAMP1)
    assert found[5] == pytest.approx(0.25, abs=0.02)
    assert found[11] == pytest.approx(-0.5, abs=0.02)
    assert np.max(np.abs(np.delete(found, [5, 11]))) < 0.02
    errors[11] = -0.1 * 0.0125
    found = trim.crossing_errors(trim_record(errors), trim.RAMP1)
    assert np.max(np.abs(found)) == pytest.approx(0.25, abs=0.02)


def test_trim_error_on_the_second_ramp():
    errors = np.zeros(16)
    errors[0] = -0.3 * 0.0125
    found = trim.crossing_errors(trim_record(errors), trim.RAMP2)
    assert found[0] == pytest.approx(-0.3, abs=0.02)


def test_trim_skips_outer_crossings():
    # PH beyond the top of folder 0 and PL below the bottom of folder 3
    errors = np.zeros(16)
    errors[15] = 0.2 * 0.0125
    record = trim_record(errors, outer={0: 0.415, 3: -0.415})
    found = trim.crossing_errors(record, trim.RAMP1)
    assert found[15] == pytest.approx(0.2, abs=0.02)
    assert np.max(np.abs(np.delete(found, 15))) < 0.02


def test_trim_skips_outer_crossing_at_the_turn_of_the_ramp():
    # with the ring lagging, PH just below the top of the swing is crossed
    # twice after the turn
    errors = np.zeros(16)
    errors[4] = 0.3 * 0.0125
    record = trim_record(errors, delay=3e-9, outer={0: trim.SWING - 0.001})
    found = trim.crossing_errors(record, trim.RAMP1)
    assert found[4] == pytest.approx(0.3, abs=0.02)
    assert np.max(np.abs(np.delete(found, 4))) < 0.02


def test_trim_refuses_outer_crossing_on_the_wrong_side():
    # a fifth crossing at the bottom of folder 0 is no PH
    record = trim_record(np.zeros(16), outer={0: -0.415})
    with pytest.raises(measure.MeasureError):
        trim.crossing_errors(record, trim.RAMP1)


def test_trim_refuses_fifth_crossing_of_an_inner_folder():
    record = trim_record(np.zeros(16), outer={1: 0.415})
    with pytest.raises(measure.MeasureError, match="folder 1"):
        trim.crossing_errors(record, trim.RAMP1)


def test_trim_cancels_path_delay():
    record = trim_record(np.zeros(16), delay=3e-9)
    assert np.max(np.abs(trim.crossing_errors(record, trim.RAMP1))) < 0.02


def test_trim_refuses_missing_crossing():
    record = trim_record(np.zeros(16))
    record["r0"] = np.full(len(record["time"]), 2.0)
    with pytest.raises(measure.MeasureError, match="folder 0"):
        trim.crossing_errors(record, trim.RAMP1)


def search_record(errors):
    """Search with the bus on the first tap pair plus a known error at each
    strobe."""
    time = np.arange(0, 300e-9, 0.05e-9)
    busy = np.where(time > 10.5e-9, VDD, 0.0)
    index = edge_index(time)
    error = np.zeros(len(time))
    for k, value in errors.items():
        error[index == 1 + trim.FIRST_WAIT + k] = value
    low = 0.8 + (1 + 2 * trim.FIRST_PREAMP) * 0.0125
    high = 2.0 - low
    record = {"time": time, "clk": clock(time), "busy": busy,
              f"t{1 + 2 * trim.FIRST_PREAMP}": np.full(len(time), low),
              f"t{31 - 2 * trim.FIRST_PREAMP}": np.full(len(time), high)}
    record["vtp"] = 1.0 + (low - high) / 2 + error
    record["vtn"] = 1.0 - (low - high) / 2 + np.zeros(len(time))
    return record


def test_search_bus_error_known_answer():
    assert trim.search_bus_error(search_record({}), VDD) == pytest.approx(0, abs=1e-9)
    assert trim.search_bus_error(search_record({2: 1e-3, 5: -3e-3}), VDD) == pytest.approx(3e-3)
    assert trim.search_bus_error(search_record({2: -3e-3, 5: 1e-3}), VDD) == pytest.approx(3e-3)


def test_search_bus_error_ignores_the_wait():
    # an error before the first decision, or after the tenth, is not counted
    record = search_record({-1: 5e-3, 10: 5e-3})
    assert trim.search_bus_error(record, VDD) == pytest.approx(0, abs=1e-9)


def test_search_bus_error_refuses_missing_busy():
    record = search_record({})
    record["busy"] = np.zeros(len(record["time"]))
    with pytest.raises(measure.MeasureError, match="BUSY"):
        trim.search_bus_error(record, VDD)
