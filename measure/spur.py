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
