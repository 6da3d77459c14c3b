"""Duty cycle of a clock trace."""

import numpy as np

from measure.edges import crossings
from measure.waveform import WaveformError


def duty_cycle(t, v, level, hysteresis=0.0, start=None, end=None):
    """High-time share in percent, over the whole periods in [start, end].

    Periods run from one rising crossing to the next, so a partial cycle at
    either end of the window never enters the figure.
    """
    rises = crossings(t, v, level, rising=True, hysteresis=hysteresis)
    falls = crossings(t, v, level, rising=False, hysteresis=hysteresis)
    if start is not None:
        rises, falls = rises[rises >= start], falls[falls >= start]
    if end is not None:
        rises, falls = rises[rises <= end], falls[falls <= end]
    if rises.size < 2:
        raise WaveformError("duty_cycle: no whole period in the window")

    # One fall inside each period
    index = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(index >= falls.size) or np.any(falls[np.minimum(index, falls.size - 1)] >= rises[1:]):
        raise WaveformError("duty_cycle: a period has no falling edge")
    high = falls[index] - rises[:-1]
    return 100.0 * high.sum() / (rises[-1] - rises[0])
