"""Band bank steps: the ring's frequency against band code at one control voltage."""

import numpy as np

from measure.edges import crossings


class BandStepError(ValueError):
    """A band run or a set of bands that cannot give the step figure."""


def frequency_over_cycles(t, v, level, skip, count, hysteresis=0.0):
    """Mean frequency over count whole cycles after the first skip rising edges."""
    if skip < 0 or count < 1:
        raise BandStepError(f"bad cycle window: skip {skip}, count {count}")
    rises = crossings(t, v, level, rising=True, hysteresis=hysteresis)
    if rises.size < skip + count + 1:
        raise BandStepError(f"only {rises.size} rising edges, {skip + count + 1} needed")
    return count / (rises[skip + count] - rises[skip])


def step_shares(frequencies):
    """Each step between adjacent codes as a share of the mean step.

    Code 0 carries no unit and runs fastest, so a falling frequency gives positive steps.
    A code that runs faster than the one below it gives a negative share.
    """
    f = np.asarray(frequencies, dtype=float)
    if f.ndim != 1 or f.size < 3:
        raise BandStepError(f"need at least three bands, got {f.size}")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise BandStepError("a band frequency is missing or not positive")
    mean = (f[0] - f[-1]) / (f.size - 1)
    if mean <= 0:
        raise BandStepError("the last code does not run slower than code 0")
    return (f[:-1] - f[1:]) / mean


def least_step(frequencies):
    """Lower code of the smallest step's pair, and that step's share of the mean step."""
    shares = step_shares(frequencies)
    code = int(np.argmin(shares))
    return code, float(shares[code])
