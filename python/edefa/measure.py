# ============================================================================
# measure.py  waveform and code measurements of the EDEFA benches
# ============================================================================
"""Measurements that the EDEFA benches make on ngspice output.

Every function raises MeasureError on an input that it cannot judge, so a
bench never prints a figure from a missing, short or garbled record.
"""

import math
import os

import numpy as np

LSB_V = 0.0125
FULL_SCALE_V = 0.8
CODES = 64


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors into a dict.

    wrdata writes a time column before every vector. Each time column must
    equal the first, and every value must be a finite number.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    if not lines:
        raise MeasureError(f"{path}: empty record")
    if not all(word[0].isalpha() for word in lines[0]):
        header = None
    else:
        header, lines = lines[0], lines[1:]
    width = 2 * len(names)
    for number, words in enumerate(lines, start=2 if header else 1):
        if len(words) != width:
            raise MeasureError(
                f"{path}: line {number} has {len(words)} columns, {width} expected")
    try:
        table = np.array(lines, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number")
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two points")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite value")
    time = table[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], time):
            raise MeasureError(f"{path}: time columns differ")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError(f"{path}: time goes back")

    # Steps shorter than the printed precision repeat a time. The last point
    # of each repeat is kept.
    keep = np.append(step > 0, True)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"{path}: fewer than two distinct times")
    record = {"time": time[keep]}
    for index, name in enumerate(names):
        record[name] = table[keep, 2 * index + 1]
    return record


def bench_run():
    """Run folder and supply of the bench run that called the script."""
    try:
        return os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set: run the script from its bench")
    except ValueError:
        raise MeasureError("SIGNOFF_VDD is not a number")


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


# ----------------------------------------------------------------------------
# Edges and logic levels
# ----------------------------------------------------------------------------

def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1)."""
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    above = value > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_at(time, value, when, vdd):
    """Logic level of a waveform at each time in when.

    A level between 20% and 80% of vdd at a sampling time is no logic level
    and fails.
    """
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasureError("sampling time outside the record")
    level = np.interp(when, time, value)
    bad = (level > 0.2 * vdd) & (level < 0.8 * vdd)
    if np.any(bad):
        raise MeasureError(
            f"no logic level at {when[bad][0] * 1e9:.2f} ns ({level[bad][0]:.3f} V)")
    return (level > 0.5 * vdd).astype(int)


def codes_at(record, bits, when, vdd):
    """Output code at each sampling time from its bit waveforms, MSB first."""
    code = np.zeros(len(np.atleast_1d(when)), dtype=int)
    for name in bits:
        code = 2 * code + logic_at(record["time"], record[name], when, vdd)
    return code


def average(time, value, start, stop):
    """Time average of value over [start, stop] by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


# ----------------------------------------------------------------------------
# Sine
# ----------------------------------------------------------------------------

def code_of_volts(volts):
    """Continuous code of a differential input, so that round() quantizes."""
    return (np.asarray(volts) + FULL_SCALE_V / 2) / LSB_V - 0.5


def fit_sine(codes, cycles):
    """Three-parameter least-squares sine of a known frequency.

    Returns amplitude, phase (rad) and offset of
    offset + amplitude * sin(2 pi cycles n / N + phase).
    """
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 8:
        raise MeasureError(f"{count} codes are too few to fit a sine")
    if not 0 < cycles < count / 2:
        raise MeasureError("the sine frequency must lie between 0 and Nyquist")
    angle = 2 * math.pi * cycles * np.arange(count) / count
    basis = np.column_stack((np.sin(angle), np.cos(angle), np.ones(count)))
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, codes, rcond=None)
    return math.hypot(sine, cosine), math.atan2(cosine, sine), offset


def sine_codes(amplitude, phase, offset, cycles, count):
    angle = 2 * math.pi * cycles * np.arange(count) / count
    return offset + amplitude * np.sin(angle + phase)


def quantize(values):
    return np.clip(np.floor(np.asarray(values) + 0.5), 0, CODES - 1).astype(int)


def code_error(codes, cycles):
    """Largest deviation of the codes from the quantized best-fit sine."""
    amplitude, phase, offset = fit_sine(codes, cycles)
    ideal = quantize(sine_codes(amplitude, phase, offset, cycles, len(codes)))
    return int(np.max(np.abs(np.asarray(codes) - ideal)))


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def fit_against_applied(codes, cycles, amplitude, phase, offset):
    """How far the best-fit sine lies from the applied one.

    Returns the gain error in percent, the offset error in LSB and the
    phase error in degrees, each as a magnitude.
    """
    if amplitude <= 0:
        raise MeasureError("applied amplitude must be positive")
    fitted_amplitude, fitted_phase, fitted_offset = fit_sine(codes, cycles)
    gain = abs(fitted_amplitude / amplitude - 1) * 100
    shift = abs(fitted_offset - offset)
    turn = abs(wrap_degrees(math.degrees(fitted_phase - phase)))
    return gain, shift, turn


def sndr_db(codes, cycles):
    """SNDR of a coherent record, DC excluded, from its DFT."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 8 or not 0 < cycles < count / 2 or cycles != int(cycles):
        raise MeasureError("SNDR needs a coherent record of at least 8 codes")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[int(cycles)]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise MeasureError("no signal in the record")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


# ----------------------------------------------------------------------------
# Settling and zero crossings
# ----------------------------------------------------------------------------

def settle_time(times, codes, settled, tolerance=1):
    """First time after which every code stays within tolerance of settled."""
    times = np.asarray(times, dtype=float)
    codes = np.asarray(codes)
    if len(times) != len(codes) or len(times) == 0:
        raise MeasureError("settling needs one time for each code")
    outside = np.nonzero(np.abs(codes - settled) > tolerance)[0]
    if len(outside) == 0:
        return float(times[0])
    last = outside[-1]
    if last == len(codes) - 1:
        raise MeasureError("the codes never settle within the record")
    return float(times[last + 1])


def band_entry(time, value, target, fraction, hold):
    """Time after which value stays within fraction of target.

    The entry is interpolated on the band edge that the record last
    crossed. The record must then stay inside for at least hold seconds.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("band entry needs one value for each time")
    if not np.all(np.isfinite(value)) or not math.isfinite(target):
        raise MeasureError("band entry needs finite values")
    if target <= 0 or not 0 < fraction < 1:
        raise MeasureError("band entry needs a positive target and a fraction below 1")
    error = value - target
    width = fraction * target
    outside = np.nonzero(np.abs(error) > width)[0]
    if len(outside) == 0:
        raise MeasureError("the record starts inside the band")
    last = outside[-1]
    if last == len(value) - 1:
        raise MeasureError("the record ends outside the band")
    edge = target + math.copysign(width, error[last])
    v0, v1 = value[last], value[last + 1]
    t0, t1 = time[last], time[last + 1]
    entry = float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0))
    if time[-1] - entry < hold:
        raise MeasureError("the record ends too soon after it enters the band")
    return entry


def zero_crossings(time, value, direction):
    """Times where value crosses zero rising (+1) or falling (-1)."""
    return crossings(time, value, 0.0, direction)
