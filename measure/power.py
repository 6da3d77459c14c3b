"""Average supply power over a time window."""

import numpy as np

from measure.waveform import WaveformError, check_trace

CONVENTIONS = ("source", "load")


def average_power(t, current, vdd, start=None, end=None, *, convention):
    """Mean power delivered by a supply over [start, end], in watts.

    With convention "source" the current is the supply source's own branch
    current as ngspice reports it, flowing from its + node through the source,
    so it is negative while the source delivers power. With "load" the current
    is the one the circuit draws from VDD, positive while it consumes.
    vdd may be a number or a trace on the same time points.
    """
    if convention not in CONVENTIONS:
        raise ValueError(f"convention must be one of {CONVENTIONS}, not {convention!r}")
    t, current = check_trace(t, current, "average_power")
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if not np.all(np.isfinite(vdd)):
        raise WaveformError("average_power: non-finite supply voltage")
    drawn = -current if convention == "source" else current
    return window_mean(t, vdd * drawn, start, end)


def window_mean(t, y, start=None, end=None):
    """Trapezoidal mean of y over [start, end], with the ends interpolated."""
    t, y = check_trace(t, y, "window_mean")
    start = t[0] if start is None else float(start)
    end = t[-1] if end is None else float(end)
    if not t[0] <= start < end <= t[-1]:
        raise WaveformError(
            f"window [{start:.6g}, {end:.6g}] s is empty or outside the trace "
            f"[{t[0]:.6g}, {t[-1]:.6g}] s")

    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (end - start))
