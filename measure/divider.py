"""DIV periods counted in CKV cycles, the ratio on the N pins, and the CKV-to-DIV delay."""

import numpy as np


class DividerError(ValueError):
    """A divider run that cannot be judged."""


def check_periods(ckv_rises, div_rises, commanded, expected):
    """Count wrong DIV periods, each measured in CKV rising edges.

    commanded[j] is the ratio on the N pins at DIV rise j, and it governs the
    period from rise j to rise j + 1. A period that never ends is an error.
    """
    ckv_rises = np.asarray(ckv_rises, dtype=float)
    div_rises = np.asarray(div_rises, dtype=float)
    if np.any(np.diff(ckv_rises) <= 0) or np.any(np.diff(div_rises) <= 0):
        raise DividerError("edge times must rise")
    errors = 0
    checked = 0
    for j, ratio in enumerate(expected):
        if j + 1 >= div_rises.size:
            errors += len(expected) - j
            break
        if commanded[j] != ratio:
            raise DividerError(f"period {j}: sequencer commanded {commanded[j]}, expected {ratio}")
        start, end = div_rises[j], div_rises[j + 1]
        cycles = int(np.count_nonzero((ckv_rises >= start) & (ckv_rises < end)))
        checked += 1
        if cycles != ratio:
            errors += 1
    return errors, checked


def count_periods(ckv_rises, div_rises, ratio):
    """Wrong periods among all whole DIV periods at one fixed ratio."""
    if np.asarray(div_rises).size < 2:
        raise DividerError("fewer than two DIV rising edges")
    periods = np.asarray(div_rises).size - 1
    return check_periods(ckv_rises, div_rises, [ratio] * periods, [ratio] * periods)


def bits_at(times, t, traces, vdd):
    """Ratio on the N pins at each time, from the five bit traces, most significant first."""
    values = []
    for when in times:
        ratio = 0
        for trace in traces:
            level = np.interp(when, t, trace)
            if abs(level - vdd / 2) < vdd / 4:
                raise DividerError(f"N bit between levels ({level:.2f} V) at {when * 1e9:.2f} ns")
            ratio = 2 * ratio + int(level > vdd / 2)
        values.append(ratio)
    return values


def residual_delay(ckv_rises, div_rises):
    """Median time from the latest CKV rise to each DIV rise, which is the delay modulo one CKV period."""
    ckv_rises = np.asarray(ckv_rises, dtype=float)
    delays = []
    for rise in np.asarray(div_rises, dtype=float):
        before = ckv_rises[ckv_rises <= rise]
        if before.size:
            delays.append(rise - before[-1])
    if not delays:
        raise DividerError("no CKV rise before any DIV rise")
    return float(np.median(delays))


def unwrap_delay(residuals, periods, most=3):
    """The one delay that leaves each residual at its own period, from runs at different periods.

    Tries whole numbers of periods up to most for each run and keeps the closest agreement.
    Returns (delay, spread), the spread being the disagreement left between the runs.
    """
    if len(residuals) != len(periods) or len(residuals) < 2:
        raise DividerError("need residuals at two or more periods")
    best = None
    for counts in np.ndindex(*([most + 1] * len(residuals))):
        candidates = [r + k * p for r, k, p in zip(residuals, counts, periods)]
        spread = max(candidates) - min(candidates)
        if best is None or spread < best[1] - 1e-15:
            best = (float(np.mean(candidates)), spread)
    return best
