"""Reference spur from the control-voltage ripple."""

import math
from typing import NamedTuple

import numpy as np

from measure.waveform import WaveformError, check_trace


class Spur(NamedTuple):
    amplitude: float
    dbc: float
    periods: int


def fm_spur_dbc(t, vctrl, fref, kvco_hz_per_v, start=None, end=None):
    """VCTRL amplitude at fref and the narrowband-FM spur it makes, in dBc.

    The amplitude is the Fourier projection over the largest whole number of
    reference periods that ends at end (the settled part of the run). The
    spur is 20 log10(Kvco A1 / (2 fref)), the first FM sideband against the
    carrier at the oscillator.
    """
    t, vctrl = check_trace(t, vctrl, "fm_spur_dbc")
    if fref <= 0 or kvco_hz_per_v <= 0:
        raise ValueError("fm_spur_dbc: fref and Kvco must be positive")
    start = t[0] if start is None else float(start)
    end = t[-1] if end is None else float(end)
    if not t[0] <= start < end <= t[-1]:
        raise WaveformError("fm_spur_dbc: window is empty or outside the trace")
    count = math.floor((end - start) * fref * (1 + 1e-9))
    if count < 1:
        raise WaveformError("fm_spur_dbc: window is shorter than one reference period")

    amplitude = harmonic_amplitude(t, vctrl, fref, end - count / fref, end)
    if amplitude == 0:
        return Spur(0.0, -math.inf, count)
    return Spur(amplitude, 20 * math.log10(kvco_hz_per_v * amplitude / (2 * fref)), count)


def harmonic_amplitude(t, v, frequency, start, end):
    """Amplitude of the frequency component of v over [start, end].

    The trace is taken as piecewise linear between samples and each segment
    is integrated exactly. A trapezoid rule on ngspice's uneven steps leaks
    tens of microvolts per volt of DC level into the result at 50 steps a
    cycle, which is not small against a ripple of a few millivolts.
    """
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]))

    omega = 2 * np.pi * frequency
    width = np.diff(times)
    middle = (times[1:] + times[:-1]) / 2
    level = (values[1:] + values[:-1]) / 2
    slope = np.diff(values) / width
    x = omega * width / 2

    # Exact integrals of 1 and of u against exp(-j omega u) over [-h/2, h/2]
    flat = width * np.sinc(x / np.pi)
    small = np.abs(x) < 0.05
    safe = np.where(small, 1.0, x)
    cubic = np.where(small, 1 / 3 - x**2 / 30 + x**4 / 840,
                     (np.sin(safe) - safe * np.cos(safe)) / safe**3)
    ramp = -1j * width**3 * omega / 4 * cubic

    total = np.sum(np.exp(-1j * omega * middle) * (level * flat + slope * ramp))
    return float(2 * abs(total) / (end - start))


def zero_drift_lag(lags, currents):
    """Detector lag at which the pump's mean output current is zero.

    A straight line is fitted through the (lag, mean current) points and its
    zero taken. More lag means a longer UP pulse and so more current into the
    filter; a fitted slope that is not positive means UP and DN, or the sign
    of the current, are exchanged, and raises.
    """
    lags = np.asarray(lags, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if lags.ndim != 1 or lags.shape != currents.shape or lags.size < 2:
        raise ValueError("zero_drift_lag: need at least two lags with one current each")
    if np.unique(lags).size != lags.size:
        raise ValueError("zero_drift_lag: the lags must differ")
    slope, offset = np.polyfit(lags, currents, 1)
    if not slope > 0:
        raise WaveformError("zero_drift_lag: the mean current does not rise with the lag")
    return float(-offset / slope)


def lock_point(volts, freqs, target):
    """Control voltage at which the frequency is target, and the gain there.

    The tuning points are taken in order of voltage, the target must lie
    between two of them, and the gain is the slope at the crossing of the
    parabola through the three points nearest to it, so a bent curve is not
    read by its secant.
    """
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 3:
        raise ValueError("lock_point: need at least three tuning points")
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    if np.any(np.diff(volts) <= 0):
        raise ValueError("lock_point: the voltages must differ")
    if np.any(np.diff(freqs) <= 0):
        raise WaveformError("lock_point: the frequency does not rise with the voltage")
    if not freqs[0] <= target <= freqs[-1]:
        raise WaveformError(
            f"lock_point: {target:.6g} Hz lies outside {freqs[0]:.6g} to {freqs[-1]:.6g} Hz")

    # parabola through the nearest three points, then its root near the bracket
    above = int(np.searchsorted(freqs, target))
    above = min(max(above, 1), volts.size - 1)
    first = min(max(above - 2, 0), volts.size - 3)
    if target - freqs[above - 1] > freqs[above] - target:
        first = min(above - 1, volts.size - 3)
    nearest = slice(first, first + 3)
    curve = np.polyfit(volts[nearest], freqs[nearest], 2)
    low, high = volts[above - 1], volts[above]
    roots = np.roots(curve - np.array([0.0, 0.0, target]))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= low - 1e-12) & (roots <= high + 1e-12)]
    if roots.size == 0:
        voltage = low + (target - freqs[above - 1]) * (high - low) / (freqs[above] - freqs[above - 1])
    else:
        voltage = float(roots[0])
    gain = float(np.polyval(np.polyder(curve), voltage))
    return voltage, gain


def nearest_band(freqs_by_band, target):
    """Band whose frequency is nearest to target; the lower band on a tie."""
    if not freqs_by_band:
        raise ValueError("nearest_band: no bands")
    return min(sorted(freqs_by_band), key=lambda band: abs(freqs_by_band[band] - target))
