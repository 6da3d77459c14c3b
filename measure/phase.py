"""Per-cycle phase error between REF and DIV, and step response figures."""

from typing import NamedTuple

import numpy as np

from measure.waveform import WaveformError


class StepResponse(NamedTuple):
    peak: float
    peak_time: float
    settling_time: float
    final: float


def phase_errors(ref_edges, div_edges, expected=None):
    """DIV edge time minus REF edge time for every REF edge (positive: DIV lags).

    Each REF edge owns the DIV edges within half a reference period of
    ref + expected, and exactly one must be there. When expected is None it
    is taken from the circular mean of the DIV phase against REF, which keeps
    the pairing sound when the locked error is near half a period.
    """
    ref = _edge_array(ref_edges, "REF")
    div = _edge_array(div_edges, "DIV")
    if ref.size < 2:
        raise WaveformError("phase_errors: fewer than two REF edges")
    if expected is None:
        expected = _circular_offset(ref, div)

    # Window of each REF edge, split halfway between neighbours
    centres = ref + expected
    spans = np.diff(ref)
    bounds = np.concatenate((
        [centres[0] - spans[0] / 2],
        centres[:-1] + spans / 2,
        [centres[-1] + spans[-1] / 2],
    ))
    counts = np.diff(np.searchsorted(div, bounds, side="left"))
    if np.any(counts != 1):
        k = int(np.argmax(counts != 1))
        what = "no DIV edge" if counts[k] == 0 else f"{counts[k]} DIV edges"
        raise WaveformError(f"phase_errors: {what} for the REF edge at {ref[k]:.6g} s")

    paired = div[np.searchsorted(div, bounds[:-1], side="left")]
    return paired - ref


def indexed_phase_errors(ref_edges, div_edges):
    """DIV lag behind REF, pairing the k-th edges after the first pair.

    The first REF edge takes the DIV edge nearest to it, and each later pair keeps
    that index step. This holds through a frequency error, which defeats window
    pairing, and shows a cycle slip as a jump of one period.
    """
    ref = _edge_array(ref_edges, "REF")
    div = _edge_array(div_edges, "DIV")
    if ref.size < 2 or div.size < 1:
        raise WaveformError("indexed_phase_errors: too few edges")
    first = int(np.argmin(np.abs(div - ref[0])))
    if div.size - first < ref.size:
        raise WaveformError(f"indexed_phase_errors: DIV stops {ref.size - (div.size - first)} "
                            "edges before REF")
    return div[first:first + ref.size] - ref


def step_response(errors, times, step_time, band, final=None, tail=10):
    """Peak deviation from the final error after a step, and settling time.

    The peak keeps its sign. Settling time runs from step_time to the point
    after which |error - final| stays within band, interpolated between the
    last sample outside and the next one. Without a final value the mean of
    the last tail errors is used.
    """
    errors = np.asarray(errors, dtype=float)
    times = np.asarray(times, dtype=float)
    if errors.shape != times.shape or errors.ndim != 1:
        raise WaveformError("step_response: errors and times must be 1-D of one length")
    if band <= 0:
        raise ValueError("step_response: band must be positive")
    after = times >= step_time
    errors, times = errors[after], times[after]
    if errors.size < 2 or (final is None and errors.size < tail + 1):
        raise WaveformError("step_response: too few samples after the step")
    if final is None:
        final = float(errors[-tail:].mean())

    deviation = errors - final
    k = int(np.argmax(np.abs(deviation)))
    peak, peak_time = float(deviation[k]), float(times[k])

    outside = np.nonzero(np.abs(deviation) > band)[0]
    if outside.size == 0:
        settling = 0.0
    elif outside[-1] == errors.size - 1:
        raise WaveformError("step_response: the error does not settle within the record")
    else:
        j = int(outside[-1])
        sign = np.sign(deviation[j])
        here, there = sign * deviation[j], sign * deviation[j + 1]
        fraction = (here - band) / (here - there)
        settling = float(times[j] + fraction * (times[j + 1] - times[j]) - step_time)
    return StepResponse(peak, peak_time, settling, final)


def _edge_array(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise WaveformError(f"{name} edges must be a 1-D array")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise WaveformError(f"{name} edge times must be finite and increasing")
    return edges


def _circular_offset(ref, div):
    inside = div[(div >= ref[0]) & (div < ref[-1])]
    if inside.size == 0:
        raise WaveformError("phase_errors: no DIV edge between the first and last REF edge")
    k = np.searchsorted(ref, inside, side="right") - 1
    spans = ref[k + 1] - ref[k]
    angle = np.angle(np.exp(2j * np.pi * (inside - ref[k]) / spans).mean())
    return angle / (2 * np.pi) * float(np.median(np.diff(ref)))
