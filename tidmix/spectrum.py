"""Coherent phasors and two-tone linearity from transient records."""

import math
import warnings

import numpy as np
from scipy.interpolate import CubicSpline


class RecordError(ValueError):
    """A record that cannot give a trustworthy figure."""


def read_wrdata(path, columns):
    """Read an ngspice wrdata file as (time, [signal, ...]).

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    """
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: unreadable record ({error})") from None
    if data.size == 0:
        raise RecordError(f"{path}: empty record")
    if data.shape[1] != 2 * columns:
        raise RecordError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    time = data[:, 0]
    for index in range(1, columns):
        if not np.array_equal(time, data[:, 2 * index]):
            raise RecordError(f"{path}: time columns disagree")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def check_record(time, values, start, window, max_step):
    """Refuse a record that is garbled, does not cover the window, or is too coarse in it."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or time.size < 16:
        raise RecordError("record is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise RecordError("record holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise RecordError("record time does not increase")
    slack = 1e-3 * window
    if time[0] > start + slack or time[-1] < start + window - slack:
        raise RecordError(f"record spans {time[0]:.4g} to {time[-1]:.4g} s, window is {start:.4g} to {start + window:.4g} s")
    inside = time[(time >= start - max_step) & (time <= start + window + max_step)]
    if np.max(np.diff(inside)) > 1.5 * max_step:
        raise RecordError(f"record steps up to {np.max(np.diff(inside)):.3g} s in the window, limit {max_step:.3g} s")
    return time, values


def phasors(time, values, start, window, frequencies, max_step=2e-12):
    """Complex amplitudes (peak, cosine reference at the window start) at the given frequencies.

    Every frequency must be a whole number of cycles in the window, so the fit is the coherent DFT of
    the record resampled on a uniform grid.
    """
    time, values = check_record(time, values, start, window, max_step)
    points = int(round(window / (max_step / 4)))
    grid = start + window * np.arange(points) / points
    samples = CubicSpline(time, values)(grid)
    spectrum = np.fft.rfft(samples) / points
    result = []
    for frequency in frequencies:
        cycles = frequency * window
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
            raise ValueError(f"{frequency:g} Hz is not coherent in a {window:g} s window")
        result.append(2 * spectrum[int(round(cycles))])
    return np.array(result)


def db(value):
    return 20 * math.log10(abs(value))


def two_tone(time, output, start, window, first, second, max_step=2e-12):
    """Output phasors of a downconverted two-tone: the two fundamentals and IM2 at their difference.

    first and second are the IF frequencies of the tones, in either order.
    """
    low, high = sorted((first, second))
    fundamental_low, fundamental_high, im2 = phasors(time, output, start, window, (low, high, high - low), max_step)
    by_frequency = {low: fundamental_low, high: fundamental_high}
    return by_frequency[first], by_frequency[second], im2


def iip2_dbm(tone_dbm, fundamentals, im2):
    """Input IP2 from the available power of each tone and the output phasors."""
    fundamental_db = sum(db(value) for value in fundamentals) / len(fundamentals)
    return tone_dbm + fundamental_db - db(im2)
