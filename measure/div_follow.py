"""How closely DIV follows REF in a locked stretch of a model run."""

from typing import NamedTuple

import numpy as np


class FollowReport(NamedTuple):
    period: float
    drift: float
    lag_min: float
    lag_mean: float
    lag_max: float


def div_follow(div_edges, tref, least_edges=20):
    """Least-squares DIV period, lag drift between the two halves, and the lag's range.

    REF rises at whole multiples of tref. The fitted period is not moved by the
    modulator's displacement at the two ends, as a first-to-last period would be.
    The lag of each DIV edge is taken from its nearest REF edge, so it must stay
    within half a period.
    """
    div = np.asarray(div_edges, dtype=float)
    if div.ndim != 1 or div.size < least_edges:
        raise ValueError(f"{div.size} DIV edges, at least {least_edges} needed")
    if np.any(np.diff(div) <= 0) or not np.all(np.isfinite(div)):
        raise ValueError("DIV edges must be finite and rising")

    period = float(np.polyfit(np.arange(div.size), div, 1)[0])
    lag = div - np.round(div / tref) * tref
    half = lag.size // 2
    drift = float(abs(np.mean(lag[half:]) - np.mean(lag[:half])))
    return FollowReport(period, drift, float(lag.min()), float(np.mean(lag)), float(lag.max()))
