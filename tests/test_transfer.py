# ============================================================================
# test_transfer.py  known answers of the transfer bench measurement
# ============================================================================
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import transfer_post
from edefa import measure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VDD = 1.8
PERIOD = 10e-9
EDGES = 126
STEP = 0.003125
DECK_GAIN = 0.97


def centre(code):
    return (measure.LSB_V * (code + 0.5) - 0.4) / DECK_GAIN


def schedule():
    volts = np.zeros(EDGES)
    for edges, level, _ in transfer_post.HELD:
        volts[list(edges)] = level
    for edge in transfer_post.LOW_RAMP:
        volts[edge] = -0.425 + STEP * (edge - 7)
    for code, edge in enumerate(transfer_post.MIDDLE, start=5):
        volts[edge] = centre(code)
    for edge in transfer_post.HIGH_RAMP:
        volts[edge] = 0.33125 + STEP * (edge - 92)
    volts[:4] = -0.6
    return volts


def converter(volts, gain=0.97, shifts=None):
    """Codes of a converter whose transition i sits shifts[i] LSB late."""
    shifts = shifts or {}
    transitions = np.array([measure.LSB_V * (i + shifts.get(i, 0.0)) - 0.4 for i in range(1, 64)])
    held = gain * np.asarray(volts)
    return np.array([int(np.sum(value >= transitions)) for value in held])


def run(gain=0.97, shifts=None, codes=None):
    volts = schedule()
    if codes is None:
        codes = converter(volts, gain, shifts)
    return transfer_post.figures(volts, gain * volts + 0.002, codes)


# ramp histogram

def test_ramp_transitions_exact():
    volts = np.arange(10.0)
    codes = [0, 0, 0, 1, 1, 2, 2, 2, 3, 3]
    found = transfer_post.ramp_transitions(volts, codes, [1, 2, 3])
    assert found == pytest.approx({1: 2.5, 2: 4.5, 3: 7.5})


def test_ramp_transitions_refuse_falling_or_uneven_ramps():
    with pytest.raises(measure.MeasureError, match="evenly"):
        transfer_post.ramp_transitions(np.arange(10.0)[::-1], [0] * 10, [1])
    with pytest.raises(measure.MeasureError, match="evenly"):
        transfer_post.ramp_transitions([0.0, 1.0, 3.0, 4.0], [0, 0, 1, 1], [1])
    with pytest.raises(measure.MeasureError, match="three"):
        transfer_post.ramp_transitions([0.0, 1.0], [0, 1], [1])


# figures

def test_schedule_walks_every_middle_code_once():
    volts = schedule()
    assert volts[38] == pytest.approx(-0.341495, abs=1e-6)
    assert volts[91] == pytest.approx(0.341495, abs=1e-6)
    middle = volts[list(transfer_post.MIDDLE)]
    assert np.allclose(np.diff(middle), measure.LSB_V / DECK_GAIN)


def test_ideal_converter():
    values = run()
    assert values["th_gain"] == pytest.approx(0.97, abs=1e-6)
    assert values["end_error_lsb"] < 0.13
    assert values["missing_codes"] == 0
    assert values["wrong_codes"] == 0
    assert values["middle_errors"] == 0
    assert values["middle_offset_lsb"] < 1e-6
    assert values["overrange_errors"] == 0


@pytest.mark.parametrize("late, other", [(1, 63), (63, 1), (60, 2)])
def test_worst_transition_either_end(late, other):
    values = run(shifts={late: 1.0, other: 0.5})
    assert values["end_error_lsb"] == pytest.approx(1.0, abs=0.13)
    assert values[f"transition_{late}_lsb"] == pytest.approx(1.0, abs=0.13)
    assert values[f"transition_{other}_lsb"] == pytest.approx(0.5, abs=0.13)


def test_early_transition_is_negative():
    values = run(shifts={2: -0.75})
    assert values["transition_2_lsb"] == pytest.approx(-0.75, abs=0.13)
    assert values["end_error_lsb"] == pytest.approx(0.75, abs=0.13)


def test_gain_is_taken_from_the_bus():
    # transitions on the ideal line, judged through a T/H gain of 0.985
    # as if it were 0.97, would sit up to 0.5 LSB off at the ends
    volts = schedule()
    codes = converter(volts, 0.985)
    values = transfer_post.figures(volts, 0.985 * volts, codes)
    assert values["th_gain"] == pytest.approx(0.985, abs=1e-6)
    assert values["end_error_lsb"] < 0.13
    assert values["middle_errors"] == 0
    assert values["middle_offset_lsb"] == pytest.approx(0.4085, abs=0.002)


def test_gain_that_leaves_the_code_centres_fails():
    volts = schedule()
    with pytest.raises(measure.MeasureError, match="codes 5 to 58"):
        transfer_post.figures(volts, 0.93 * volts, converter(volts, 0.93))


def test_unreached_code_63():
    values = run(shifts={63: 3.0})
    assert values["missing_codes"] == 1
    assert values["overrange_errors"] == 2
    assert values["end_error_lsb"] > 1.5


def test_missing_code():
    volts = schedule()
    codes = converter(volts)
    codes[codes == 2] = 3
    values = run(codes=codes)
    assert values["missing_codes"] == 1
    assert values["middle_errors"] == 0


def test_missing_middle_code():
    volts = schedule()
    codes = converter(volts)
    codes[codes == 30] = 31
    codes[codes == 44] = 43
    values = run(codes=codes)
    assert values["missing_codes"] == 2
    assert values["middle_errors"] == 2
    assert values["wrong_codes"] == 0


def test_middle_code_one_off_counts():
    # the ramps forgive one code, the middle walk none
    volts = schedule()
    codes = converter(volts)
    codes[60] -= 1
    values = run(codes=codes)
    assert values["middle_errors"] == 1
    assert values["missing_codes"] == 1
    assert values["wrong_codes"] == 0


def test_wrap_beyond_the_range():
    volts = schedule()
    codes = converter(volts)
    codes[125] = 18
    values = run(codes=codes)
    assert values["overrange_errors"] == 1
    codes[5] = 45
    assert run(codes=codes)["overrange_errors"] == 2


def test_wrong_ramp_code():
    volts = schedule()
    codes = converter(volts)
    codes[20] = 33
    assert run(codes=codes)["wrong_codes"] == 1


def test_schedule_mismatch_fails():
    volts = schedule()
    volts[124] = 0.5
    with pytest.raises(measure.MeasureError, match="expected"):
        transfer_post.figures(volts, 0.97 * volts, converter(volts))


# middle walk

def test_middle_codes_exact():
    volts = [centre(code) for code in range(5, 10)]
    wrong, offset = transfer_post.middle_codes(volts, [5, 6, 8, 8, 9], DECK_GAIN, 5)
    assert wrong == 1
    assert offset < 1e-9


@pytest.mark.parametrize("first, last", [(0.3, -0.1), (0.1, -0.3), (-0.3, 0.1)])
def test_middle_offset_is_the_worst_either_end(first, last):
    shift = np.array([first, 0.0, 0.0, last]) * measure.LSB_V / DECK_GAIN
    volts = np.array([centre(code) for code in range(20, 24)]) + shift
    _, offset = transfer_post.middle_codes(volts, [20, 21, 22, 23], DECK_GAIN, 20)
    assert offset == pytest.approx(0.3, abs=1e-6)


def test_middle_walk_refuses_another_order():
    volts = [centre(code) for code in range(5, 10)]
    with pytest.raises(measure.MeasureError, match="one by one"):
        transfer_post.middle_codes(volts[::-1], [5, 6, 7, 8, 9], DECK_GAIN, 5)
    with pytest.raises(measure.MeasureError, match="one by one"):
        transfer_post.middle_codes(volts, [5, 6, 7, 8, 9], DECK_GAIN, 6)
    with pytest.raises(measure.MeasureError, match="one code for each"):
        transfer_post.middle_codes(volts, [5, 6, 7, 8], DECK_GAIN, 5)


# waveform record

def record_of(codes, latency=2, edges=EDGES + 3):
    time = np.arange(0, edges * PERIOD, 0.05e-9)
    phase = np.mod(time - 5e-9, PERIOD)
    clk = np.where((time >= 5e-9 - 1e-12) & (phase < PERIOD / 2), VDD, 0.0)
    index = np.floor((time - 5e-9) / PERIOD).astype(int) - latency
    shown = np.where((index >= 0) & (index < len(codes)), np.asarray(codes)[np.clip(index, 0, len(codes) - 1)], 0)
    volts = np.interp(time, 5e-9 + PERIOD * np.arange(len(codes)), schedule()[:len(codes)])
    sampled = np.floor((time - 5e-9) / PERIOD).astype(int)
    held = schedule()[np.clip(sampled, 0, len(codes) - 1)]
    record = {"time": time, "clk": clk, "vinp": 0.3 + volts / 2, "vinn": 0.3 - volts / 2,
              "vtp": 1.0 + 0.485 * held, "vtn": 1.0 - 0.485 * held}
    for bit in range(6):
        record[f"code{bit}"] = ((shown >> bit) & 1) * VDD
    return record


def test_samples_latency_and_bus():
    codes = converter(schedule())
    inputs, bus, read = transfer_post.samples(record_of(codes), VDD)
    assert list(read) == list(codes)
    assert inputs[10] == pytest.approx(schedule()[10], abs=1e-4)
    assert bus[40] == pytest.approx(0.97 * schedule()[40], abs=1e-3)
    _, _, late = transfer_post.samples(record_of(codes, latency=3), VDD)
    assert list(late) != list(codes)


def test_samples_refuse_a_short_record():
    with pytest.raises(measure.MeasureError, match="clock edges"):
        transfer_post.samples(record_of(converter(schedule()), edges=40), VDD)


def run_script(folder):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "transfer_post.py")
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    record = record_of(converter(schedule()))
    columns = []
    for name in transfer_post.NAMES:
        columns += [record["time"], record[name]]
    np.savetxt(tmp_path / "transfer_codes.txt", np.column_stack(columns))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "middle_errors = 0" in result.stdout
    assert "missing_codes = 0" in result.stdout
    assert "th_gain = 0.97" in result.stdout
    lines = (tmp_path / "codes.txt").read_text().split("\n")
    assert lines[38].split()[2] == "5"
    assert lines[91].split()[2] == "58"


def test_script_fails_without_its_record(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_script_fails_on_a_garbled_record(tmp_path):
    shutil.copy(os.path.join(CASES, "transfer_garbled.txt"), tmp_path / "transfer_codes.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
