"""The control logic's rules that the model's own runs share with synth_control."""

import math

from model.modulator_reference import Modulator

# pump_gain: code = GAIN_SCALE x (N in quarters) / count difference / 16, rounded
GAIN_SCALE = 219
CODE_MAX = 127
GAIN_RATIO = 8
GAIN_CYCLES = 64
GAIN_TAP_STEP = 2
OFFSET_SCALE_UP_TO = 17


def running_modulator(integer):
    """A cleared modulator whose output starts at the integer word, as the RTL's clear leaves it."""
    modulator = Modulator()
    modulator.integer_word = modulator.integer_delayed = integer
    return modulator


def offset_scale(mean):
    """Offset setting 1 (0.28 Icp) at integer parts of 17 or less."""
    return 1 if math.floor(mean) <= OFFSET_SCALE_UP_TO else 0


def pump_code(mean, difference):
    """The code pump_gain sets from N and the gain count's difference."""
    if difference <= 0 or difference >= 512:
        difference = 1
    quarters = math.floor(4 * mean)
    quotient = quarters * GAIN_SCALE // difference
    code = (quotient >> 4) + ((quotient >> 3) & 1)
    return min(max(code, 1), CODE_MAX)


def gain_taps(taps, voltage, spread=0):
    """Tap pairs k, k + 2 of the gain count: the one whose middle lies nearest the lock voltage,
    and with spread 1 also the pairs one tap either side, since band_search places the pair
    from coarse counts."""
    ordered = [taps[f"tap{k}"] for k in range(len(taps))]
    pairs = [(ordered[k], ordered[k + GAIN_TAP_STEP]) for k in range(len(ordered) - GAIN_TAP_STEP)]
    nearest = min(range(len(pairs)), key=lambda k: abs((pairs[k][0] + pairs[k][1]) / 2 - voltage))
    chosen = pairs[max(nearest - spread, 0):nearest + spread + 1]
    return chosen[0] if spread == 0 else chosen


def count_differences(oscillator, band, low, high, fref):
    """Count differences the gain count can read, each count one either way of its exact value."""
    cycles = GAIN_CYCLES / fref
    exact = [float(oscillator.frequency(band, v)) * cycles / GAIN_RATIO for v in (low, high)]
    return sorted({second - first
                   for first in (math.floor(exact[0]), math.ceil(exact[0]))
                   for second in (math.floor(exact[1]), math.ceil(exact[1]))})


# band_search: DIV edges over 32 REF cycles against 32, at the middle tap and the window end
SEARCH_TARGET = 32
MIDDLE_TAP, BOTTOM_TAP, TOP_TAP = 4, 0, 7
FORCED_DEFAULT_TAP = 3


def search_counts(oscillator, band, voltage, mean, fref):
    """DIV counts the search can read at a tap, one either way of the exact value."""
    exact = float(oscillator.frequency(band, voltage)) * SEARCH_TARGET / (mean * fref)
    return sorted({math.floor(exact), math.ceil(exact)})


def forced_gain_tap(middle, end):
    """First tap of the gain count's pair in a forced band, as band_search places it from
    the middle count and the count at the window end towards the target."""
    if middle == SEARCH_TARGET:
        return FORCED_DEFAULT_TAP
    if middle > SEARCH_TARGET:
        if end > SEARCH_TARGET:
            return FORCED_DEFAULT_TAP
        above, span = middle - SEARCH_TARGET, middle - end
        quarters = sum(above * 8 > span * (2 * j + 1) for j in range(4))
        return 0 if quarters >= 3 else 3 - quarters
    if end < SEARCH_TARGET:
        return FORCED_DEFAULT_TAP
    above, span = SEARCH_TARGET - middle, end - middle
    thirds = sum(above * 6 > span * (2 * j + 1) for j in range(3))
    return 5 if thirds >= 2 else 3 + thirds


def forced_gain_taps(oscillator, band, mean, taps, fref):
    """Every tap pair k, k + 2 that the gain count can take under a band override."""
    firsts = set()
    for middle in search_counts(oscillator, band, taps[f"tap{MIDDLE_TAP}"], mean, fref):
        end_tap = BOTTOM_TAP if middle > SEARCH_TARGET else TOP_TAP
        for end in search_counts(oscillator, band, taps[f"tap{end_tap}"], mean, fref):
            firsts.add(forced_gain_tap(middle, end))
    return [(taps[f"tap{k}"], taps[f"tap{k + GAIN_TAP_STEP}"]) for k in sorted(firsts)]
