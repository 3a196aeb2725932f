# ============================================================================
# test_measure.py  known answers of the bench measurements
# ============================================================================
import math
import os

import numpy as np
import pytest

from edefa import measure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def sine_record(amplitude=30.0, phase=0.4, offset=31.5, cycles=61, count=128):
    return measure.quantize(measure.sine_codes(amplitude, phase, offset, cycles, count))


# records

def test_read_wrdata_columns():
    record = measure.read_wrdata(os.path.join(CASES, "wrdata_two.txt"), ["a", "b"])
    assert list(record["time"]) == [0.0, 1e-9, 2e-9]
    assert list(record["a"]) == [0.0, 0.9, 1.8]
    assert list(record["b"]) == [1.8, 0.9, 0.0]


@pytest.mark.parametrize("name, words", [
    ("wrdata_empty.txt", "empty"),
    ("wrdata_short_line.txt", "columns"),
    ("wrdata_nan.txt", "NaN"),
    ("wrdata_text.txt", "not a number"),
    ("wrdata_missing.txt", "cannot read"),
    ("wrdata_backwards.txt", "goes back"),
    ("wrdata_one_time.txt", "distinct"),
])
def test_read_wrdata_refuses(name, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.read_wrdata(os.path.join(CASES, name), ["a", "b"])


def test_read_wrdata_repeated_time():
    record = measure.read_wrdata(os.path.join(CASES, "wrdata_repeated.txt"), ["a", "b"])
    assert list(record["time"]) == [0, 1e-9, 2e-9]
    assert list(record["a"]) == [0, 0.9, 1.8]
    assert list(record["b"]) == [1.8, 0.9, 0]


def test_read_wrdata_missing_column():
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(os.path.join(CASES, "wrdata_two.txt"), ["a", "b", "c"])


# edges and levels

def test_crossings_edges_and_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert measure.crossings(time, value, 0.9, 1) == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.9, -1) == pytest.approx([2.5])
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.9, 0)


def test_logic_refuses_mid_level():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.9, 1.8])
    assert list(measure.logic_at(time, value, [0.0, 2.0], 1.8)) == [0, 1]
    with pytest.raises(measure.MeasureError, match="no logic level"):
        measure.logic_at(time, value, [1.0], 1.8)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.logic_at(time, value, [3.0], 1.8)


def test_codes_msb_first():
    time = np.array([0.0, 1.0])
    record = {"time": time, "b1": np.array([1.8, 1.8]), "b0": np.array([0.0, 0.0])}
    assert list(measure.codes_at(record, ["b1", "b0"], [0.5], 1.8)) == [2]
    assert list(measure.codes_at(record, ["b0", "b1"], [0.5], 1.8)) == [1]


def test_average_window():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.average(time, value, 1.0, 2.0) == pytest.approx(2.0)
    assert measure.average(time, value, 0.0, 1.0) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.average(time, value, 2.0, 4.0)


# sine

def test_fit_recovers_amplitude_phase_offset():
    codes = measure.sine_codes(30.0, 0.4, 31.5, 61, 128)
    amplitude, phase, offset = measure.fit_sine(codes, 61)
    assert amplitude == pytest.approx(30.0)
    assert phase == pytest.approx(0.4)
    assert offset == pytest.approx(31.5)


def test_code_error_of_ideal_codes():
    # the refit of quantized codes moves a few samples across a boundary
    assert measure.code_error(sine_record(phase=0.1), 61) == 0
    assert measure.code_error(sine_record(phase=0.4), 61) <= 1


def test_code_error_sees_one_wrong_code():
    codes = sine_record(phase=0.1)
    codes[17] += 2
    assert measure.code_error(codes, 61) == 2
    codes[17] -= 4
    assert measure.code_error(codes, 61) == 2


def test_code_error_sees_missing_code():
    codes = sine_record(phase=0.1)
    codes[codes == 40] = 42
    assert measure.code_error(codes, 61) == 2


def test_fit_against_applied_catches_gain_offset_phase():
    ideal = sine_record(phase=0.4)
    assert measure.fit_against_applied(ideal, 61, 30.0, 0.4, 31.5) == pytest.approx(
        (0, 0, 0), abs=1.5)

    half = sine_record(amplitude=15.0, phase=0.4)
    gain, _, _ = measure.fit_against_applied(half, 61, 30.0, 0.4, 31.5)
    assert gain == pytest.approx(50, abs=2)

    shifted = sine_record(offset=33.5, phase=0.4)
    _, offset, _ = measure.fit_against_applied(shifted, 61, 30.0, 0.4, 31.5)
    assert offset == pytest.approx(2, abs=0.1)

    inverted = sine_record(phase=0.4 + math.pi)
    _, _, turn = measure.fit_against_applied(inverted, 61, 30.0, 0.4, 31.5)
    assert turn == pytest.approx(180, abs=2)

    frozen = np.full(128, 32)
    gain, _, _ = measure.fit_against_applied(frozen, 61, 30.0, 0.4, 31.5)
    assert gain == pytest.approx(100, abs=1)


def test_sndr_of_quantized_sine():
    sndr = measure.sndr_db(sine_record(), 61)
    assert 35 < sndr < 40
    noisy = sine_record()
    noisy[::2] += 3
    assert measure.sndr_db(noisy, 61) < 25


def test_sine_refuses_bad_records():
    with pytest.raises(measure.MeasureError):
        measure.fit_sine([1, 2, 3], 1)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(sine_record(), 64)
    with pytest.raises(measure.MeasureError):
        measure.fit_against_applied(sine_record(), 61, 0.0, 0.0, 31.5)


# settling

def test_settle_time_takes_last_excursion():
    times = [0, 1, 2, 3, 4, 5]
    assert measure.settle_time(times, [9, 30, 34, 31, 32, 32], 32) == 3
    assert measure.settle_time(times, [32, 32, 30, 32, 32, 32], 32) == 3
    assert measure.settle_time(times, [32, 32, 32, 32, 32, 32], 32) == 0
    with pytest.raises(measure.MeasureError, match="never settle"):
        measure.settle_time(times, [32, 32, 32, 32, 32, 40], 32)
    with pytest.raises(measure.MeasureError):
        measure.settle_time([], [], 32)


def test_band_entry_of_an_exponential():
    time = np.linspace(0, 40e-6, 4001)
    rising = 0.6 * (1 - np.exp(-time / 4e-6))
    assert measure.band_entry(time, rising, 0.6, 0.01, 5e-6) == pytest.approx(
        4e-6 * math.log(100), rel=1e-3)
    assert measure.band_entry(time, rising, 0.6, 0.001, 5e-6) == pytest.approx(
        4e-6 * math.log(1000), rel=1e-3)
    falling = 0.6 * (1 + 0.05 * np.exp(-time / 4e-6))
    assert measure.band_entry(time, falling, 0.6, 0.01, 5e-6) == pytest.approx(
        4e-6 * math.log(5), rel=1e-3)


def test_band_entry_takes_the_edge_last_crossed():
    times = [0, 1, 2, 3, 4, 10]
    assert measure.band_entry(times, [0, 1.05, 1.0, 0.95, 1.0, 1.0], 1.0, 0.01, 1) == \
        pytest.approx(3.8)
    assert measure.band_entry(times, [0, 0.95, 1.0, 1.05, 1.0, 1.0], 1.0, 0.01, 1) == \
        pytest.approx(3.8)


@pytest.mark.parametrize("times, values, target, words", [
    ([0, 1, 2], [0, 0.5, 0.9], 1.0, "ends outside"),
    ([0, 1, 2], [1.0, 1.0, 1.0], 1.0, "starts inside"),
    ([0, 1, 2], [0, 1.0, 1.0], 1.0, "too soon"),
    ([0, 1, 2], [0, math.nan, 1.0], 1.0, "finite"),
    ([0, 1, 2], [0, 1.0], 1.0, "one value"),
    ([0, 1, 2], [0, -1.0, -1.0], -1.0, "positive target"),
])
def test_band_entry_refuses(times, values, target, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.band_entry(times, values, target, 0.01, 5)


def test_bench_run_needs_its_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert measure.bench_run() == ("/run", 1.62)
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.bench_run()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(measure.MeasureError, match="SIGNOFF_DIR"):
        measure.bench_run()
