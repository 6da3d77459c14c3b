"""Lock verdict for a closed-loop run with a modulated ratio."""

from typing import NamedTuple

import numpy as np

from measure.phase import phase_errors
from measure.power import window_mean
from measure.waveform import WaveformError

RESIDUAL_LIMIT_S = 1e-9
SLOPE_LIMIT_S = 10e-12
DRIFT_LIMIT_V = 2e-3
DRIFT_AVERAGE_PERIODS = 10


class LockReport(NamedTuple):
    locked: int
    ref_count: int
    div_count: int
    mean_lag: float
    residual_span: float
    residual_slope: float
    vctrl_drift: float


def predicted_displacement(ratios, mean_ratio, ref_period):
    """DIV edge displacement that a ratio sequence gives an oscillator at the mean ratio.

    Entry k is the sum over the first k ratios of N T_vco - T_ref, with
    T_vco = T_ref / mean_ratio, so entry 0 is zero.
    """
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or not np.all(np.isfinite(ratios)):
        raise WaveformError("predicted_displacement: ratios must be a finite 1-D array")
    if mean_ratio <= 0 or ref_period <= 0:
        raise ValueError("predicted_displacement: mean_ratio and ref_period must be positive")
    steps = ratios * ref_period / mean_ratio - ref_period
    return np.concatenate(([0.0], np.cumsum(steps)))


def lock_report(ref_edges, div_edges, ratios, mean_ratio, vctrl_t, vctrl_v,
                window_start, window_end, ref_period=20e-9):
    """Decide lock over [window_start, window_end) and return the figures used.

    ratios[i] is the commanded N of the DIV period that starts at div_edges[i].
    The lag of every REF edge in the window, less the displacement that the
    commanded ratios predict for an oscillator at exactly mean_ratio times
    the reference, is the residual. Locked (1) needs equal REF and DIV counts,
    every residual within 1 ns of the residuals' mean, a residual slope under
    10 ps per reference period, and a VCTRL drift under 2 mV. The slope is what
    catches an oscillator off frequency whose edges still fall inside the
    modulator's excursion. A run whose edges cannot be paired is not locked.

    Place the window ends away from REF and DIV edges (at REF falling edges),
    because a bound between a REF edge and its lagging DIV edge moves one count.
    """
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size < div.size - 1:
        raise WaveformError("lock_report: one ratio is needed for every DIV period")
    ref_window = ref[(ref >= window_start) & (ref < window_end)]
    if ref_window.size < 3:
        raise WaveformError("lock_report: fewer than three REF edges in the window")
    ref_count = int(ref_window.size)
    div_count = int(np.count_nonzero((div >= window_start) & (div < window_end)))

    # Residual after the commanded displacement
    try:
        lags = phase_errors(ref_window, div)
    except WaveformError:
        lags = None
    if lags is None:
        mean_lag, span, slope = float("nan"), float("inf"), float("inf")
    else:
        index = np.searchsorted(div, ref_window + lags, side="left")
        if np.any(np.diff(index) != 1):
            raise WaveformError("lock_report: paired DIV edges are not consecutive")
        if not np.all(np.isfinite(ratios[index[0]:index[-1]])):
            raise WaveformError("lock_report: a ratio in the window is unknown")
        displacement = predicted_displacement(ratios[index[0]:index[-1]], mean_ratio, ref_period)
        residual = lags - displacement
        mean_lag = float(lags.mean())
        span = float(np.max(np.abs(residual - residual.mean())))
        slope = float(np.polyfit(np.arange(residual.size), residual, 1)[0])

    # Drift over whole reference periods. Averages over several periods at each end
    # keep the modulator's ripple pattern out, and the change is scaled to the span
    # between the first and last period centres.
    periods = ref_window.size - 1
    count = min(DRIFT_AVERAGE_PERIODS, max(1, periods // 4))
    first = window_mean(vctrl_t, vctrl_v, ref_window[0], ref_window[count])
    last = window_mean(vctrl_t, vctrl_v, ref_window[-1 - count], ref_window[-1])
    drift = (last - first) * (periods - 1) / (periods - count)

    locked = (ref_count == div_count and span <= RESIDUAL_LIMIT_S
              and abs(slope) <= SLOPE_LIMIT_S and abs(drift) < DRIFT_LIMIT_V)
    return LockReport(int(locked), ref_count, div_count, mean_lag, span, slope, drift)
