"""Ring speed after a supply ramp, against its settled tuning curve."""

from typing import NamedTuple

import numpy as np

from measure.edges import crossings, frequency
from measure.power import window_mean
from measure.waveform import WaveformError, check_trace, load_waveform


class StartUp(NamedTuple):
    times: np.ndarray
    frequency: np.ndarray
    vctrl: np.ndarray
    settled: np.ndarray
    ratio: np.ndarray

    def at(self, time):
        """The window centred on time: (frequency, VCTRL, settled frequency, ratio)."""
        index = int(np.argmin(np.abs(self.times - time)))
        if not np.isclose(self.times[index], time, rtol=0, atol=1e-12):
            raise WaveformError(f"no window centred on {time:.6g} s")
        return (float(self.frequency[index]), float(self.vctrl[index]), float(self.settled[index]),
                float(self.ratio[index]))


def window_frequency(rises, start, end):
    """Mean frequency of the rising edges in [start, end); 0 with fewer than two."""
    inside = rises[(rises >= start) & (rises < end)]
    if inside.size < 2:
        return 0.0
    return float(frequency(inside))


def start_up_speed(t, ckv, vctrl, settled, times, width, level, hysteresis):
    """Ring frequency in windows of width centred on times, and its ratio to the settled figure.

    settled maps the window's mean VCTRL to the static tuning curve's frequency, so a VCTRL
    still on its way to the precharge level does not read as a slow ring. A window in which
    CKV gives fewer than two rising edges reads 0 Hz.
    """
    t, ckv = check_trace(t, ckv, "start_up_speed")
    _, vctrl = check_trace(t, vctrl, "start_up_speed")
    times = np.asarray(times, dtype=float)
    if width <= 0 or times.ndim != 1 or times.size == 0:
        raise ValueError("start_up_speed needs a positive width and at least one window")
    if times[0] - width / 2 < t[0] or times[-1] + width / 2 > t[-1]:
        raise WaveformError(f"windows from {times[0] - width / 2:.6g} to {times[-1] + width / 2:.6g} s "
                            f"lie outside the trace ({t[0]:.6g} to {t[-1]:.6g} s)")

    rises = crossings(t, ckv, level, rising=True, hysteresis=hysteresis)
    frequency = np.array([window_frequency(rises, c - width / 2, c + width / 2) for c in times])
    control = np.array([window_mean(t, vctrl, c - width / 2, c + width / 2) for c in times])
    reference = np.asarray(settled(control), dtype=float)
    if reference.shape != control.shape or not np.all(np.isfinite(reference) & (reference > 0)):
        raise WaveformError("the settled frequency must be positive and finite in every window")
    return StartUp(times, frequency, control, reference, frequency / reference)


def start_up_file(path, settled, times, width, level, hysteresis, ckv="v(ckv)", vctrl="v(vctrl)"):
    """start_up_speed on the CKV and VCTRL columns of a wrdata file."""
    t, clock, control = load_waveform(path, [ckv, vctrl])
    return start_up_speed(t, clock, control, settled, times, width, level, hysteresis)
