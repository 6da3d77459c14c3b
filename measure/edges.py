"""Threshold crossings, periods and frequency."""

import numpy as np

from measure.waveform import WaveformError, check_trace


def crossings(t, v, level, rising=True, hysteresis=0.0):
    """Times at which v crosses level, linearly interpolated.

    With a hysteresis h an edge counts only once the trace has gone from
    below level - h/2 to above level + h/2 (the reverse for falling edges).
    The time reported is the last crossing of level itself on the way.
    """
    t, v = check_trace(t, v, "crossings")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    if not rising:
        v = -v
        level = -level

    # Schmitt states, with the band samples dropped
    if hysteresis > 0:
        low = v < level - hysteresis / 2
        high = v > level + hysteresis / 2
    else:
        low = v < level
        high = ~low
    decided = np.nonzero(low | high)[0]
    state = high[decided]
    arrivals = decided[1:][state[1:] & ~state[:-1]]

    # Last plain crossing before each arrival
    plain = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    before = plain[np.searchsorted(plain, arrivals, side="left") - 1]

    slope = (v[before + 1] - v[before]) / (t[before + 1] - t[before])
    return t[before] + (level - v[before]) / slope


def periods(times):
    """Intervals between successive edge times."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2:
        raise WaveformError("periods: fewer than two edges")
    steps = np.diff(times)
    if np.any(steps <= 0):
        raise WaveformError("periods: edge times do not increase")
    return steps


def frequency(times, start=None, end=None):
    """Mean frequency over the whole periods between edges in [start, end]."""
    times = np.asarray(times, dtype=float)
    if start is not None:
        times = times[times >= start]
    if end is not None:
        times = times[times <= end]
    spans = periods(times)
    return spans.size / (times[-1] - times[0])
