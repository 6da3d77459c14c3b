"""The control logic's rules that the model's own runs share with synth_control."""

import math

from model.modulator_reference import Modulator

# pump_gain: code = GAIN_SCALE x (N in quarters) / count difference / 16, rounded
GAIN_SCALE = 166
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
