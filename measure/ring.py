"""Oscillator points, curve fits and the divider's clock-to-output delay."""

from typing import NamedTuple

import numpy as np

from measure.power import window_mean
from measure.waveform import WaveformError


class OscillatorPoint(NamedTuple):
    frequency: float
    supply: float
    current: float


class CurveFit(NamedTuple):
    coefficients: np.ndarray
    worst_residual: float
    low: float
    high: float


def oscillator_point(t, rises, supply, current, start):
    """Frequency, mean supply and mean current over the whole periods after start."""
    rises = np.asarray(rises, dtype=float)
    rises = rises[rises >= start]
    if rises.size < 3:
        raise WaveformError("oscillator_point: fewer than two whole periods after start")
    first, last = rises[0], rises[-1]
    frequency = (rises.size - 1) / (last - first)
    return OscillatorPoint(float(frequency), window_mean(t, supply, first, last),
                           window_mean(t, current, first, last))


def fit_curve(x, y, degree):
    """Least-squares polynomial (constant first) with its worst residual and span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or not np.all(np.isfinite(x) & np.isfinite(y)):
        raise WaveformError("fit_curve: x and y must be finite 1-D arrays of one length")
    if x.size < degree + 2:
        raise WaveformError(f"fit_curve: {x.size} points for degree {degree} leave no check")
    if np.any(np.diff(np.sort(x)) <= 0):
        raise WaveformError("fit_curve: repeated x values")
    coefficients = np.polynomial.polynomial.polyfit(x, y, degree)
    residual = y - np.polynomial.polynomial.polyval(x, coefficients)
    return CurveFit(coefficients, float(np.max(np.abs(residual))), float(x.min()), float(x.max()))


def monotonic_in(fit, samples=201):
    """True when the fitted curve has no turning point between its fitted ends."""
    x = np.linspace(fit.low, fit.high, samples)
    slope = np.polynomial.polynomial.polyval(x, np.polynomial.polynomial.polyder(fit.coefficients))
    return bool(np.all(slope > 0) or np.all(slope < 0))


def divider_delay(clock_a, div_a, clock_b, div_b, limit=3e-9):
    """Clock-to-output delay of a counter, from one run at each of two clock periods.

    Both runs start from the same state, so the k-th DIV edge of each follows the
    same clock edge m, and x_a - c_a[m] = x_b - c_b[m] picks m. Every DIV edge is
    used, and they must agree. Returns the mean delay in seconds.
    """
    clock_a, clock_b = np.asarray(clock_a, float), np.asarray(clock_b, float)
    div_a, div_b = np.asarray(div_a, float), np.asarray(div_b, float)
    count = min(div_a.size, div_b.size)
    if count < 1 or clock_a.size < 2 or clock_b.size < 2:
        raise WaveformError("divider_delay: too few edges")
    step = abs(np.median(np.diff(clock_a)) - np.median(np.diff(clock_b)))
    if step <= 0:
        raise WaveformError("divider_delay: the two clocks have one period")
    size = min(clock_a.size, clock_b.size)
    delays = []
    for x_a, x_b in zip(div_a[:count], div_b[:count]):
        delay_a = x_a - clock_a[:size]
        delay_b = x_b - clock_b[:size]
        valid = (delay_a >= 0) & (delay_b >= 0) & (delay_a < limit) & (delay_b < limit)
        if not np.any(valid):
            raise WaveformError(f"divider_delay: no clock edge within {limit:.3g} s of DIV")
        mismatch = np.where(valid, np.abs(delay_a - delay_b), np.inf)
        m = int(np.argmin(mismatch))
        if mismatch[m] > step / 2:
            raise WaveformError("divider_delay: no clock edge gives one delay in both runs")
        delays.append((delay_a[m] + delay_b[m]) / 2)
    delays = np.asarray(delays)
    if np.ptp(delays) > step / 2:
        raise WaveformError("divider_delay: the DIV edges disagree on the delay")
    return float(delays.mean())
