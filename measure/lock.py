"""Lock verdict for a transistor loop run."""

import math
from typing import NamedTuple

import numpy as np

from measure.phase import phase_errors
from measure.power import window_mean
from measure.waveform import WaveformError

PHASE_MARGIN_S = 1e-9
DRIFT_LIMIT_V = 2e-3
DRIFT_AVERAGE_PERIODS = 10


class LockReport(NamedTuple):
    locked: int
    ref_count: int
    div_count: int
    mean_error: float
    worst_deviation: float
    deviation_limit: float
    vctrl_drift: float


def lock_report(ref_edges, div_edges, vctrl_t, vctrl_v, window_start, window_end,
                excursion_s):
    """Decide lock over [window_start, window_end) and return the figures used.

    Locked (1) needs equal REF and DIV rising-edge counts in the window, every
    per-cycle phase error within excursion_s + 1 ns of the window's mean
    error, and a VCTRL drift under 2 mV. The drift is the difference between
    the VCTRL averages over the first and the last few reference periods of
    the window, scaled to the span between the first and last period centres.
    Whole periods cancel the ripple at fref, and several of them average out
    the modulator's pattern. When the edges cannot be paired
    the mean error is NaN and the worst deviation infinite.

    Place the window ends away from REF and DIV edges (at REF falling edges,
    as the lock detector reads its counts), because a bound that falls
    between a REF edge and its lagging DIV edge moves one count.
    """
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if excursion_s < 0:
        raise ValueError("lock_report: excursion_s must not be negative")
    in_window = (ref >= window_start) & (ref < window_end)
    ref_window = ref[in_window]
    if ref_window.size < 3:
        raise WaveformError("lock_report: fewer than three REF edges in the window")
    ref_count = int(ref_window.size)
    div_count = int(np.count_nonzero((div >= window_start) & (div < window_end)))

    # Phase against its own mean
    limit = excursion_s + PHASE_MARGIN_S
    try:
        errors = phase_errors(ref_window, div)
    except WaveformError:
        mean_error, worst = math.nan, math.inf
    else:
        mean_error = float(errors.mean())
        worst = float(np.max(np.abs(errors - mean_error)))

    # Drift over whole reference periods. Averages over several periods at each end
    # keep the modulator's cycle-to-cycle ripple pattern out of the drift, and the
    # change is scaled to the span between the first and last period centres.
    periods = ref_window.size - 1
    span = min(DRIFT_AVERAGE_PERIODS, max(1, periods // 4))
    first = window_mean(vctrl_t, vctrl_v, ref_window[0], ref_window[span])
    last = window_mean(vctrl_t, vctrl_v, ref_window[-1 - span], ref_window[-1])
    drift = (last - first) * (periods - 1) / (periods - span)

    locked = ref_count == div_count and worst <= limit and abs(drift) < DRIFT_LIMIT_V
    return LockReport(int(locked), ref_count, div_count, mean_error, worst, limit, drift)
