# ------------------------------------------------------------------------------
# samples.py    sample windows of the pin currents
# ------------------------------------------------------------------------------
import os

import numpy

WIDTH = 1e-9
LEAD = 0.5e-9


class WaveformError(ValueError):
    pass


def read_columns(path, names):
    """wrdata output: a time column before each vector, all on one grid."""
    if not os.path.exists(path):
        raise WaveformError(f"missing waveform {path}")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 10:
        raise WaveformError(f"{path}: expected {2 * len(names)} columns and some rows, got {data.shape}")
    time = data[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def fall_starts(time, phase, high):
    """Times at which the phase falls through 90% of its high level."""
    level = 0.9 * high
    above = phase >= level
    index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = phase[index], phase[index + 1]
    return t0 + (v0 - level) * (t1 - t0) / (v0 - v1)


def window_mean(time, value, end, width=WIDTH):
    start = end - width
    if start < time[0] or end > time[-1]:
        raise WaveformError(f"window {start:.3e}..{end:.3e} lies outside the record")
    inner = (time > start) & (time < end)
    grid = numpy.concatenate(([start], time[inner], [end]))
    level = numpy.interp(grid, time, value)
    return float(numpy.trapezoid(level, grid) / width)


def take(time, value, phase, high):
    """One sample per early-phase pulse, over the 1 ns ending 0.5 ns before it falls."""
    ends = fall_starts(time, phase, high) - LEAD
    ends = ends[ends - WIDTH >= time[0]]
    return numpy.array([window_mean(time, value, end) for end in ends])
