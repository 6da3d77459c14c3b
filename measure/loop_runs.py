"""Figures of the short closed-loop runs: ratios, period counts, start in lock, pump widths."""

from typing import NamedTuple

import numpy as np

from measure.edges import crossings
from measure.power import window_mean
from measure.waveform import WaveformError, check_trace


class LockStart(NamedTuple):
    period: float
    deviation: float
    periods: int


def commanded_ratios(t, bits, div_rises, div_falls, vdd):
    """N of the DIV period that starts at each rising edge, as the mmd retimes it.

    bits are the ratio's bit traces, most significant first. The mmd takes N on
    DIV's falling edge and counts it from the next rising edge, so the ratio of
    the period from rise k is the word just before the last fall ahead of rise k.
    A rise with no fall ahead of it gets NaN.
    """
    traces = [check_trace(t, bit, "commanded_ratios")[1] for bit in bits]
    if not traces:
        raise WaveformError("commanded_ratios: no ratio bits")
    t = np.asarray(t, dtype=float)
    rises = np.asarray(div_rises, dtype=float)
    falls = np.asarray(div_falls, dtype=float)
    ratios = np.full(rises.size, np.nan)
    for k, rise in enumerate(rises):
        ahead = falls[falls < rise]
        if ahead.size == 0:
            continue
        sample = max(int(np.searchsorted(t, ahead[-1])) - 1, 0)
        ratios[k] = sum(int(trace[sample] > vdd / 2) << (len(traces) - 1 - j)
                        for j, trace in enumerate(traces))
    return ratios


def period_errors(ratios, div_rises, ckv_rises, start):
    """Count of DIV periods from start on whose oscillator count differs from N.

    Returns (errors, checked). Only periods with a known ratio are checked.
    """
    rises = np.asarray(div_rises, dtype=float)
    ckv = np.asarray(ckv_rises, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size < rises.size - 1:
        raise WaveformError("period_errors: one ratio is needed for every DIV period")
    errors = checked = 0
    for k in range(rises.size - 1):
        if rises[k] < start or not np.isfinite(ratios[k]):
            continue
        counted = int(np.count_nonzero((ckv > rises[k]) & (ckv <= rises[k + 1])))
        checked += 1
        errors += counted != int(ratios[k])
    return errors, checked


def lock_start(div_rises, ratios, closing, mean_ratio, count=2):
    """DIV period before the loop closes, scaled to the mean ratio.

    The last count DIV periods that end at or before the first DIV edge after
    closing are summed and divided by their commanded ratios, which gives the
    oscillator period; times mean_ratio it is the DIV period of a locked run.
    Returns the period, its deviation from 20 ns and the periods used.
    """
    rises = np.asarray(div_rises, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    after = np.nonzero(rises > closing)[0]
    if after.size == 0:
        raise WaveformError("lock_start: no DIV edge after the loop closes")
    last = int(after[0])
    first = last - count
    if first < 0:
        raise WaveformError(f"lock_start: fewer than {count} DIV periods before the loop closes")
    used = ratios[first:last]
    if not np.all(np.isfinite(used)):
        raise WaveformError("lock_start: a ratio before the loop closes is unknown")
    period = (rises[last] - rises[first]) / used.sum() * mean_ratio
    return LockStart(float(period), float(period / 20e-9 - 1), count)


def up_only_widths(t, up, dn, vdd, start, end, ref_period=20e-9):
    """UP-only time of each detector cycle in [start, end): DN's rise less UP's rise."""
    up_rise = crossings(t, up, vdd / 2, rising=True)
    dn_rise = crossings(t, dn, vdd / 2, rising=True)
    up_rise = up_rise[(up_rise >= start) & (up_rise < end)]
    widths = []
    for edge in up_rise:
        later = dn_rise[dn_rise >= edge]
        if later.size == 0 or later[0] - edge > ref_period / 2:
            raise WaveformError(f"up_only_widths: no DN reset follows the UP edge at {edge:.6e} s")
        widths.append(later[0] - edge)
    if not widths:
        raise WaveformError("up_only_widths: no UP pulse in the window")
    return np.asarray(widths)


def periodic_change(t, v, ref_edges, start, end):
    """Change of v from the first to the last whole reference period in [start, end].

    Each end is the mean over one reference period, which cancels the ripple at fref.
    """
    ref = np.asarray(ref_edges, dtype=float)
    inside = ref[(ref >= start) & (ref <= end)]
    if inside.size < 3:
        raise WaveformError("periodic_change: fewer than two whole reference periods")
    return window_mean(t, v, inside[-2], inside[-1]) - window_mean(t, v, inside[0], inside[1])


def detector_idle(t, up, dn, vdd, until):
    """True when neither UP nor DN is above vdd / 2 at any sample before until."""
    t, up = check_trace(t, up, "detector_idle")
    _, dn = check_trace(t, dn, "detector_idle")
    before = t < until
    if not np.any(before):
        raise WaveformError("detector_idle: no sample before the first DIV edge")
    return bool(np.all(up[before] <= vdd / 2) and np.all(dn[before] <= vdd / 2))


def state_after(t, v, edges, delay):
    """Mean of v at delay after each edge, the state of a periodic run at that phase."""
    t, v = check_trace(t, v, "state_after")
    marks = np.asarray(edges, dtype=float) + delay
    if marks.size == 0:
        raise WaveformError("state_after: no edges")
    if marks.min() < t[0] or marks.max() > t[-1]:
        raise WaveformError("state_after: an edge lies outside the trace")
    return float(np.mean(np.interp(marks, t, v)))
