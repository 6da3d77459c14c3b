"""Oscillator figures: tuning curves, band coverage, gain across the window and supply pushing."""

import math

import numpy as np

from measure.edges import crossings


class OscillatorError(ValueError):
    """An oscillator waveform or curve that cannot give its figure."""


def cycle_frequencies(t, v, level, hysteresis, start=0.0):
    """Frequency of every whole cycle after start, placed at the cycle's middle."""
    rises = crossings(t, v, level, rising=True, hysteresis=hysteresis)
    rises = rises[rises >= start]
    if rises.size < 3:
        raise OscillatorError(f"only {rises.size} rising edges after {start * 1e9:.1f} ns")
    return (rises[1:] + rises[:-1]) / 2, 1.0 / np.diff(rises)


def curve_at(x, y, points, width):
    """Straight-line fit of y against x within width/2 of each point."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    values = []
    for point in np.atleast_1d(points):
        near = np.abs(x - point) <= width / 2
        if np.count_nonzero(near) < 3 or np.ptp(x[near]) < width / 4:
            raise OscillatorError(f"too few samples near {point:.3f}")
        slope, offset = np.polyfit(x[near], y[near], 1)
        values.append(slope * point + offset)
    return np.array(values)


def segment_slopes(x, y, low, high, step, width):
    """Slopes between fitted points spaced step apart from low to high."""
    if high - low < step:
        raise OscillatorError(f"window {low:.3f} to {high:.3f} is narrower than one step")
    count = int(math.floor((high - low) / step + 1e-9))
    points = low + step * np.arange(count + 1)
    fitted = curve_at(x, y, points, width)
    return np.diff(fitted) / step


def gain_ratio(slopes):
    """Largest over smallest slope; infinite where the curve is flat or turns back."""
    slopes = np.asarray(slopes, dtype=float)
    if slopes.size == 0:
        raise OscillatorError("no slopes")
    if np.min(slopes) <= 0:
        return math.inf
    return float(np.max(slopes) / np.min(slopes))


def worst(values):
    """Index and value of the largest entry (the first one on a tie)."""
    values = list(values)
    if not values:
        raise OscillatorError("nothing to pick from")
    index = int(np.argmax(values))
    return index, values[index]


def band_overlaps(lows, highs):
    """Overlap of each pair of adjacent bands, in percent of the narrower band's span."""
    lows = np.asarray(lows, dtype=float)
    highs = np.asarray(highs, dtype=float)
    if lows.size != highs.size or lows.size < 2:
        raise OscillatorError("need the two ends of at least two bands")
    spans = highs - lows
    if np.any(spans <= 0):
        band = int(np.nonzero(spans <= 0)[0][0])
        raise OscillatorError(f"band {band} does not rise across the window")
    shares = []
    for band in range(lows.size - 1):
        top = min(highs[band], highs[band + 1])
        bottom = max(lows[band], lows[band + 1])
        shares.append(100 * (top - bottom) / min(spans[band], spans[band + 1]))
    return np.array(shares)


def tone_deviations(times, frequencies, tones, start, stop):
    """Amplitude of the frequency deviation at each tone, by least squares over [start, stop].

    The span should hold whole periods of every tone, so the tones do not leak into each other.
    """
    times = np.asarray(times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2 * len(tones) + 4:
        raise OscillatorError(f"{np.count_nonzero(inside)} cycles between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    t = times[inside]
    columns = [np.ones_like(t)]
    for tone in tones:
        columns += [np.sin(2 * np.pi * tone * t), np.cos(2 * np.pi * tone * t)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), frequencies[inside], rcond=None)
    return np.hypot(solution[1::2], solution[2::2])


def step_pushing(f_low_supply, f_high_supply, supply_step):
    """Frequency change per volt of supply between two supplies supply_step apart."""
    if supply_step <= 0:
        raise OscillatorError("supply step must be positive")
    return (f_high_supply - f_low_supply) / supply_step


def live_bottom(vctrl, share, threshold):
    """Lowest VCTRL from which the follower's share of the ring current stays at or above threshold."""
    vctrl = np.asarray(vctrl, dtype=float)
    share = np.asarray(share, dtype=float)
    order = np.argsort(vctrl)
    vctrl, share = vctrl[order], share[order]
    below = np.nonzero(share < threshold)[0]
    if below.size == 0:
        raise OscillatorError("the follower carries the ring over the whole sweep, so its bottom is not in it")
    if below[-1] == vctrl.size - 1:
        raise OscillatorError("the follower never carries the ring in the sweep")
    return float(vctrl[below[-1] + 1])
