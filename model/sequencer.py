"""Python stand-in for synth_control's start-up sequence, driving the loop model."""

import math
from dataclasses import dataclass, field

import numpy as np

from model.loop import LoopModel, ModelError
from model.modulator_reference import WORD_BITS, Modulator, word_for_mean

BIAS_START = 1e-6
PRECHARGE_TIME = 1e-6
CLEAR_DIV_CYCLES = 8
SEARCH_SETTLE = 8
SEARCH_COUNT = 32
GAIN_RATIO = 8
GAIN_SETTLE = 64
GAIN_COUNT = 64
LOCK_WINDOW = 32
LOCK_WINDOWS = 4
TIME_OUT = 40e-6

# Pump gain: code proportional to N / Kvco, 13 uA at 2.5 GHz/V and N = 20
PUMP_UNIT = 0.5e-6
TARGET_GAIN = 13e-6 * 2.5e9 / 20
CODE_MAX = 127
OFFSET_SCALE_UP_TO = 17


def pump_code(mean, kvco_counted):
    """Code from N and the counted gain, as pump_gain sets it."""
    if kvco_counted <= 0:
        return CODE_MAX
    code = round(TARGET_GAIN * mean / kvco_counted / PUMP_UNIT)
    return int(min(max(code, 1), CODE_MAX))


def offset_scale(mean, blocks):
    """Offset setting 1 (0.28 Icp) at the low ratios, where the UP-only margin is least."""
    return 1 if mean <= OFFSET_SCALE_UP_TO and 1 in blocks.offset_scale_ratio else 0


def running_modulator(integer):
    """A cleared modulator whose output starts at the integer word, as the RTL's clear leaves it."""
    modulator = Modulator()
    modulator.integer_word = modulator.integer_delayed = integer
    return modulator


@dataclass
class StartUp:
    mean: float
    band: int = None
    code: int = None
    kvco_counted: float = None
    lock_time: float = None
    cal_fail: bool = False
    reason: str = ""
    events: list = field(default_factory=list)


class Sequencer:
    """Start-up as the plan's Operation section gives it, cycle by cycle on REF.

    Each REF cycle the divider runs on at the present ratio, and counts are DIV
    edges between REF rising edges. Control changes take effect at REF edges.
    """

    def __init__(self, blocks, mean, offset_en=True):
        self.blocks = blocks
        self.model = LoopModel(blocks, vctrl=0.0)
        self.tref = 1 / blocks.fref
        self.integer, self.fraction = word_for_mean(mean)
        self.modulator = Modulator()
        self.clear = True
        self.fixed_ratio = None
        self.offset_en = offset_en
        self.ref_index = 0
        self.next_div = None
        self.div_times = []
        self.result = StartUp(mean=mean)
        taps = blocks.vcal_taps
        self.taps = sorted(taps.values())
        middle = sum(blocks.window) / 2
        self.mid_tap = min(self.taps, key=lambda v: abs(v - middle))

    # Time base

    def now(self):
        return self.model.ref_time(self.ref_index)

    def ratio(self):
        if self.fixed_ratio is not None:
            return self.fixed_ratio
        if self.clear:
            return self.integer
        return self.modulator.step(self.fraction, self.integer)

    def run_cycles(self, cycles):
        """Run REF cycles and return the DIV edges counted in them."""
        start = self.now()
        end = self.model.ref_time(self.ref_index + cycles)
        count = 0
        while True:
            if self.next_div is None:
                break
            if self.next_div >= end:
                break
            self.div_times.append(self.next_div)
            count += self.next_div >= start
            self.next_div = self.model.next_div_edge(self.ratio())
        self.ref_index += cycles
        pending = self.model.advance_to(end)
        if self.next_div is not None:
            self.next_div = pending
        return count

    def control(self, band, code, precharge_v):
        pending = self.model.set_controls(band, code, self.offset_en and precharge_v is None,
                                          precharge_v, at=self.now(),
                                          offset_scale=offset_scale(self.integer_mean(), self.blocks))
        if self.next_div is not None:
            self.next_div = pending

    def start_divider(self):
        self.model.start_divider(at=self.now())
        self.next_div = self.model.next_div_edge(self.ratio())

    def release_clear(self):
        self.clear = False
        self.modulator = running_modulator(self.integer)

    # Steps

    def search(self):
        """Binary search on the DIV count at the middle tap, most significant bit first."""
        band = 0
        for bit in (8, 4, 2, 1):
            trial = band | bit
            if trial not in self.model.oscillator.curves:
                continue
            self.control(trial, 0, self.mid_tap)
            self.run_cycles(SEARCH_SETTLE)
            count = self.run_cycles(SEARCH_COUNT)
            self.result.events.append(("search", trial, count, self.now()))
            if count >= SEARCH_COUNT:
                band = trial
        return band

    def in_band(self, band):
        """The target lies between the band's counts at the lowest and highest taps."""
        counts = []
        for tap in (self.taps[0], self.taps[-1]):
            self.control(band, 0, tap)
            self.run_cycles(SEARCH_SETTLE)
            counts.append(self.run_cycles(SEARCH_COUNT))
        self.result.events.append(("range", band, counts, self.now()))
        return counts[0] <= SEARCH_COUNT <= counts[1]

    def expected_voltage(self, band):
        target = self.integer_mean() * self.blocks.fref
        v = self.model.oscillator.voltage_for(band, target)
        return sum(self.blocks.window) / 2 if v is None else v

    def integer_mean(self):
        return self.integer + self.fraction / (1 << WORD_BITS)

    def gain_count(self, band):
        """Counts at N = 8 at the two taps around the expected lock voltage, and the code."""
        lock = self.expected_voltage(band)
        pairs = list(zip(self.taps[:-1], self.taps[1:]))
        low, high = min(pairs, key=lambda p: abs((p[0] + p[1]) / 2 - lock))
        self.fixed_ratio = GAIN_RATIO
        counts = []
        for tap in (low, high):
            self.control(band, 0, tap)
            self.run_cycles(GAIN_SETTLE)
            counts.append(self.run_cycles(GAIN_COUNT))
        self.fixed_ratio = None
        kvco = (counts[1] - counts[0]) * GAIN_RATIO * self.blocks.fref / GAIN_COUNT / (high - low)
        self.result.events.append(("gain", low, high, counts, self.now()))
        return kvco, pump_code(self.integer_mean(), kvco)

    def run(self):
        result = self.result
        try:
            # Bias start, then clear and precharge from the middle tap
            self.run_cycles(round(BIAS_START / self.tref))
            self.control(8 if 8 in self.model.oscillator.curves else 0, 0, self.mid_tap)
            self.run_cycles(round(PRECHARGE_TIME / self.tref))
            self.start_divider()
            before = len(self.div_times)
            while len(self.div_times) < before + CLEAR_DIV_CYCLES:
                self.run_cycles(1)
            self.release_clear()

            result.band = self.search()
            if not self.in_band(result.band):
                result.cal_fail, result.reason = True, "target outside every band"
                return result
            result.kvco_counted, result.code = self.gain_count(result.band)

            # Close the loop from the upper tap with the modulator running
            self.control(result.band, result.code, None)
            self.release_clear()
            exact = 0
            while self.now() < TIME_OUT:
                count = self.run_cycles(LOCK_WINDOW)
                exact = exact + 1 if count == LOCK_WINDOW else 0
                if exact == LOCK_WINDOWS:
                    result.lock_time = self.now()
                    return result
            result.cal_fail, result.reason = True, "no lock within the time-out"
        except ModelError as error:
            result.cal_fail, result.reason = True, str(error)
        return result


def phase_error_at_lock(sequencer, settle_cycles=100):
    """Largest |lag - final lag| over the last lock window, the final lag taken later."""
    start = sequencer.result.lock_time
    window = np.arange(sequencer.ref_index - LOCK_WINDOW, sequencer.ref_index)
    sequencer.run_cycles(settle_cycles)
    lags = _lags(sequencer, window)
    later = np.arange(sequencer.ref_index - 40, sequencer.ref_index)
    final = float(np.mean(_lags(sequencer, later)))
    if start is None or math.isnan(final):
        return math.inf
    return float(np.max(np.abs(lags - final)))


def _lags(sequencer, indices):
    div = np.asarray(sequencer.div_times)
    ref = np.array([sequencer.model.ref_time(k) for k in indices])
    k = np.searchsorted(div, ref - sequencer.tref / 2)
    k = np.clip(k, 0, div.size - 1)
    return div[k] - ref
