"""Cases of the logic bench: synth_control under cocotb, closed around the loop model."""

import json
import os
import sys
from fractions import Fraction
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.div_follow import div_follow  # noqa: E402
from model.blocks import Blocks  # noqa: E402
from model.control import GAIN_RATIO, count_differences, forced_gain_taps, pump_code  # noqa: E402
from model.loop import LoopModel, ModelError  # noqa: E402
from model.modulator_reference import WORD_BITS, word_for_mean  # noqa: E402

PICO = 1e-12
TREF = 20e-9
LOCK_LIMIT = 25e-6
TIME_OUT = 40e-6
RESET_TIME = 100e-9
CONTROL_DELAY = 0.1e-9
# The mmd's DIV pulse is a few ring cycles wide; N is read on its falling edge.
DIV_HIGH = 2e-9
VERIFY_TIME = 4e-6
# Each case's model starts at its own time zero, this long before the case begins.
CASE_LEAD = 5e-9
MMD_RANGE = range(8, 32)

FRACTION_ADDRESS, INTEGER_ADDRESS, CONTROL_ADDRESS = 0, 1, 2


def control_word(override=None, duty=True, offset=True):
    word = (int(duty) << 5) | (int(offset) << 6)
    if override is not None:
        word |= 1 | (override << 1)
    return word


def load_blocks():
    return Blocks.load(os.environ["LOGIC_BLOCKS"])


def record(result):
    with open(os.environ["LOGIC_RESULTS"], "a") as results:
        results.write(json.dumps(result) + "\n")


def band_reaches(blocks, model, band, hz):
    """The band's measured curve, at the model's present scale, passes hz inside the window."""
    voltage = model.oscillator.voltage_for(band, hz / model.oscillator.scale)
    return voltage is not None and blocks.window[0] <= voltage <= blocks.window[1]


def band_misses(blocks, model, band, hz):
    """The band stays 3% or more away from hz anywhere from 0 V to the supply."""
    span = model.oscillator.frequency(band, np.linspace(0.0, blocks.vdd, 181))
    return span.max() < 0.97 * hz or span.min() > 1.03 * hz


class Bench:
    """Drives REF, DIV and the register port, and moves the model with the RTL's controls.

    Events run in time order: REF edges from the model's REF, the RTL's controls read just
    after each REF rising edge and handed to the model, DIV edges at the model's pending
    time, register writes on REF's falling edge, and scheduled actions.

    Times are the case's own, counted from a zero just before it begins, so that a new
    model never integrates the simulator's time spent on the cases before it, and the reset's
    release falls between REF edges.
    """

    def __init__(self, dut, blocks, name, ref_duty=0.5):
        self.origin = int(round(get_sim_time(unit="ps"))) - int(round(CASE_LEAD / PICO))
        self.dut = dut
        self.blocks = blocks
        self.name = name
        self.model = LoopModel(blocks, vctrl=0.0)
        self.ref_duty = ref_duty
        self.ref_index = 0
        self.ref_high = False
        self.control_due = None
        self.pending_div = None
        self.div_fall = None
        self.n_retimed = None
        self.controls = None
        self.started = False
        self.writes = []
        self.write_active = False
        self.actions = []
        self.checks = []
        self.notes = {}
        self.locked = False
        self.cal_fail = False
        self.lock_rises = []
        self.lock_falls = []
        self.fail_rise = None
        self.searches = 0
        self.last_cal_en = 0
        self.n_faults = 0
        self.reset_release = 0.0
        self.trace = []
        self.gain_steps = set()

        dut.ref_clk.value = 0
        dut.div_clk.value = 0
        dut.rst_n.value = 1
        dut.cfg_we.value = 0
        dut.cfg_addr.value = 0
        dut.cfg_data.value = 0
        dut.duty_hi.value = 0

    # Checks

    def check(self, description, passed, detail=""):
        self.checks.append([description, bool(passed), detail])
        if not passed:
            self.dut._log.warning(f"{self.name}: {description} failed {detail}")

    def finish(self):
        self.check("N stayed within the mmd's 8 to 31", self.n_faults == 0, f"{self.n_faults} DIV edges")
        record({"case": self.name, "checks": self.checks, "notes": self.notes})

    # Stimulus

    def now(self):
        return (get_sim_time(unit="ps") - self.origin) * PICO

    def write(self, address, data, at=None):
        self.writes.append((self.now() if at is None else at, address, data))

    def write_word(self, mean, at=None):
        integer, fraction = word_for_mean(Fraction(mean).limit_denominator(1 << WORD_BITS))
        self.write(FRACTION_ADDRESS, fraction, at)
        self.write(INTEGER_ADDRESS, integer, at)

    def at(self, time, action):
        self.actions.append((time, action))
        self.actions.sort(key=lambda item: item[0])

    # Controls into the model

    def read_controls(self):
        dut = self.dut
        cal_en = int(dut.cal_en.value)
        precharge = int(dut.precharge.value)
        tap = int(dut.cal_sel.value)
        precharge_v = self.blocks.vcal_taps[f"tap{tap}"] if cal_en and precharge == 3 else None
        return (int(dut.band.value), int(dut.code.value), bool(int(dut.offset_en.value)), precharge_v,
                int(dut.offset_scale.value)), cal_en

    def apply_controls(self):
        try:
            controls, cal_en = self.read_controls()
        except ValueError:
            self.check("controls known", False, f"at {self.now() * 1e6:.3f} us")
            raise
        if cal_en and not self.last_cal_en:
            self.searches += 1
        self.last_cal_en = cal_en
        if cal_en and int(self.dut.n.value) == GAIN_RATIO:
            self.gain_steps.add((controls[0], int(self.dut.cal_sel.value)))

        if controls != self.controls:
            self.controls = controls
            band, code, offset_en, precharge_v, offset_scale = controls
            if cal_en:
                self.trace.append((band, int(self.dut.cal_sel.value)))
            self.pending_div = self.model.set_controls(band, code, offset_en, precharge_v, at=self.now(),
                                                       offset_scale=offset_scale)

        # DIV starts once the precharge has begun to lift VCTRL
        if cal_en and not self.started:
            self.started = True
            self.model.start_divider(at=self.now())
            self.pending_div = self.model.next_div_edge(int(self.dut.n.value))

        locked = bool(int(self.dut.locked.value))
        cal_fail = bool(int(self.dut.cal_fail.value))
        if locked and not self.locked:
            self.lock_rises.append(self.now())
        if self.locked and not locked:
            self.lock_falls.append(self.now())
        if cal_fail and not self.cal_fail:
            self.fail_rise = self.now()
        self.locked, self.cal_fail = locked, cal_fail

    # Event loop

    async def run(self, duration=None, until=None, stop=None):
        end = self.now() + duration if duration is not None else until
        while True:
            ref_next = self.model.ref_time(self.ref_index)
            if self.ref_high:
                ref_next = self.model.ref_time(self.ref_index - 1) + self.ref_duty * TREF
            candidates = [ref_next]
            if self.control_due is not None:
                candidates.append(self.control_due)
            if self.pending_div is not None:
                candidates.append(self.pending_div)
            if self.div_fall is not None:
                candidates.append(self.div_fall)
            if self.actions:
                candidates.append(self.actions[0][0])
            t = min(candidates)
            if t > end:
                await self.wait_until(end)
                return
            await self.wait_until(t)

            if self.actions and t == self.actions[0][0]:
                _, action = self.actions.pop(0)
                action()
            elif self.div_fall is not None and t == self.div_fall:
                self.div_falls()
            elif self.pending_div is not None and t == self.pending_div:
                self.div_rises()
            elif self.control_due is not None and t == self.control_due:
                self.control_due = None
                self.apply_controls()
                if stop is not None and stop():
                    return
            else:
                self.ref_edge()

    async def wait_until(self, t):
        steps = int(round(t / PICO)) + self.origin - get_sim_time(unit="ps")
        if steps > 0:
            await Timer(steps, unit="ps")

    def ref_edge(self):
        if not self.ref_high:
            self.dut.ref_clk.value = 1
            self.ref_high = True
            self.ref_index += 1
            self.control_due = self.now() + CONTROL_DELAY
        else:
            self.dut.ref_clk.value = 0
            self.ref_high = False
            self.register_port()

    def register_port(self):
        if self.writes and self.writes[0][0] <= self.now():
            _, address, data = self.writes.pop(0)
            self.dut.cfg_we.value = 1
            self.dut.cfg_addr.value = address
            self.dut.cfg_data.value = data
        else:
            self.dut.cfg_we.value = 0

    def div_rises(self):
        self.dut.div_clk.value = 1
        n = self.n_retimed if self.n_retimed is not None else int(self.dut.n.value)
        rise = self.pending_div
        self.pending_div = self.model.next_div_edge(n)
        self.div_fall = rise + min(DIV_HIGH, (self.pending_div - rise) / 2)
        self.div_fall = round(self.div_fall / PICO) * PICO

    def div_falls(self):
        self.dut.div_clk.value = 0
        self.div_fall = None
        try:
            n = int(self.dut.n.value)
        except ValueError:
            n = None
        if n not in MMD_RANGE:
            self.n_faults += 1
            n = 8 if n is None else min(max(n, 8), 31)
        self.n_retimed = n

    # Whole steps

    async def reset(self, duration=RESET_TIME):
        self.dut.rst_n.value = 0
        await self.run(duration=duration)
        self.dut.rst_n.value = 1
        self.reset_release = self.now()

        # The register port is out of reset two REF cycles after the release.
        await self.run(duration=4 * TREF)

    async def run_to_lock(self, limit=TIME_OUT + 2e-6):
        """Runs until lock is declared, cal_fail rises or the limit passes; returns the lock time."""
        start = self.now()
        count = len(self.lock_rises)
        await self.run(until=start + limit, stop=lambda: len(self.lock_rises) > count or self.cal_fail)
        if len(self.lock_rises) > count:
            return self.lock_rises[-1] - start
        return None

    async def verify_lock(self, mean, label, duration=VERIFY_TIME):
        """Lock holds and DIV follows REF: no inexact window, a mean DIV period of 20 ns, no slip."""
        start = self.now()
        falls = len(self.lock_falls)
        await self.run(duration=duration)
        self.check(f"{label}: lock held for {duration * 1e6:.0f} us", self.locked and len(self.lock_falls) == falls)

        div = self.model.div_edges
        div = div[div >= start + 0.5e-6]
        try:
            report = div_follow(div, TREF)
        except ValueError as error:
            self.check(f"{label}: DIV edges recorded", False, str(error))
            return
        self.check(f"{label}: mean DIV period within 1e-4 of 20 ns", abs(report.period - TREF) < 1e-4 * TREF,
                   f"{report.period * 1e9:.6f} ns")
        self.check(f"{label}: DIV lag drift under 1 ns", report.drift < 1e-9, f"{report.drift * 1e9:.3f} ns")
        band = int(self.dut.band.value)
        self.check(f"{label}: band {band} reaches {float(mean) * 50:.3f} MHz inside the window",
                   band_reaches(self.blocks, self.model, band, float(mean) * self.blocks.fref))
        self.notes[f"{label} band, code"] = [band, int(self.dut.code.value)]
        self.notes[f"{label} lag_ns"] = [round(value * 1e9, 3)
                                         for value in (report.lag_min, report.lag_mean, report.lag_max)]


async def power_up(dut, name, mean, ref_duty=0.5, control=None, start_up=None):
    """Reset with REF running, the word written at once, then lock and hold.

    With a start-up table, reset is held through the supply ramp and released at its end,
    the ring runs as fast as the table says, and lock counts from the ramp's start.
    """
    blocks = load_blocks()
    bench = Bench(dut, blocks, name, ref_duty=ref_duty)
    ramp_start = bench.now()
    try:
        if start_up is None:
            await bench.reset()
        else:
            follow_start_up(bench, start_up, ramp_start)
            await bench.reset(duration=start_up["ramp_s"])
        if control is not None:
            bench.write(CONTROL_ADDRESS, control)
        bench.write_word(mean)
        lock_time = await bench.run_to_lock()
        origin = "reset"
        if start_up is not None:
            origin = "the supply ramp's start"
            if lock_time is not None:
                lock_time = bench.lock_rises[-1] - ramp_start
        note = "lock_time_us" if start_up is None else "lock_time_supply_us"
        bench.notes[note] = None if lock_time is None else round(lock_time * 1e6, 3)
        bench.notes["calibration (band, tap)"] = [step for k, step in enumerate(bench.trace)
                                                  if k == 0 or step != bench.trace[k - 1]]
        bench.check("no cal_fail", not bench.cal_fail)
        bench.check(f"lock within 25 us of {origin}", lock_time is not None and lock_time <= LOCK_LIMIT,
                    "none" if lock_time is None else f"{lock_time * 1e6:.2f} us")
        if lock_time is not None:
            await bench.verify_lock(mean, "after lock")
    except (ModelError, ValueError, ArithmeticError, TypeError, KeyError) as error:
        bench.check("case ran to its end", False, str(error))
    bench.finish()
    return bench


# Power-up at the ends and the middle of the range

@cocotb.test()
async def power_up_0p8_ghz(dut):
    await power_up(dut, "power_up_0.8_GHz", Fraction(16))


@cocotb.test()
async def power_up_1p0_ghz(dut):
    await power_up(dut, "power_up_1.0_GHz", Fraction(20))


@cocotb.test()
async def power_up_1p2_ghz(dut):
    await power_up(dut, "power_up_1.2_GHz", Fraction(24))


@cocotb.test()
async def power_up_fractional(dut):
    await power_up(dut, "power_up_20.05", Fraction(2005, 100))


# Lock from a supply ramp, the ring as slow as the transistor run measured

def follow_start_up(bench, table, start):
    """Sets the model's ring speed at every REF edge from the table's ratio at that time after start.

    The ratio is held at its last value beyond the table. It never falls below the table's floor,
    because the model needs a running ring, and never rises above 1, because below the tuning
    grid (before and during the precharge) the settled curve is extrapolated and a ratio there
    can read many times over.
    """
    times = np.asarray(table["times_s"], dtype=float)
    ratios = np.clip(np.asarray(table["ratios"], dtype=float), table["floor"], 1.0)

    def scale_to(ratio):
        def action():
            bench.model.oscillator.scale = ratio
            bench.pending_div = bench.model.advance_to(bench.now())
        return action

    bench.model.oscillator.scale = float(np.interp(0.0, times, ratios))
    k = 1
    while bench.model.ref_time(k) - start <= times[-1]:
        t = bench.model.ref_time(k)
        if t > start:
            bench.at(t, scale_to(float(np.interp(t - start, times, ratios))))
        k += 1


@cocotb.test(skip="LOGIC_START_UP" not in os.environ)
async def supply_ramp(dut):
    table = json.loads(Path(os.environ["LOGIC_START_UP"]).read_text())
    for ratio in (16, 20, 24):
        await power_up(dut, f"supply_ramp_{ratio}", Fraction(ratio), start_up=table)


# Targets next to every band split

def split_targets(blocks):
    """Means just above and below each band's frequency at the middle tap, inside 16 to 24."""
    model = LoopModel(blocks)
    middle = blocks.vcal_taps["tap4"]
    targets = []
    for band in blocks.bands:
        hz = float(model.oscillator.frequency(band, middle))
        for side in (0.995, 1.005):
            mean = Fraction(round(hz * side / blocks.fref * (1 << WORD_BITS)), 1 << WORD_BITS)
            if 16 <= mean < 24:
                targets.append((band, side, mean))
    return targets


@cocotb.test()
async def band_splits(dut):
    blocks = load_blocks()
    targets = split_targets(blocks)
    if not targets:
        bench = Bench(dut, blocks, "band_splits")
        bench.check("band splits inside 16 to 24", False)
        bench.finish()
    for band, side, mean in targets:
        label = "below" if side < 1 else "above"
        await power_up(dut, f"split_band_{band}_{label}", mean)


# Target above every band's middle: the search ends in the fastest band and the top tap must accept it

@cocotb.test()
async def upper_window_end(dut):
    blocks = load_blocks()
    model = LoopModel(blocks)
    middle = float(model.oscillator.frequency(min(blocks.bands), blocks.vcal_taps["tap4"]))
    top = float(model.oscillator.frequency(min(blocks.bands), blocks.vcal_taps["tap7"]))
    ratios = [ratio for ratio in range(8, 32) if 1.03 * middle < ratio * blocks.fref < 0.97 * top]
    if not ratios:
        bench = Bench(dut, blocks, "upper_window_end")
        bench.check("a ratio between the fastest band's middle and top taps", False)
        bench.finish()
        return
    bench = await power_up(dut, f"upper_window_end_{ratios[0]}", Fraction(ratios[0]))
    record({"case": f"upper_window_end_{ratios[0]}_path", "notes": {},
            "checks": [["the top tap was counted", any(tap == 7 for _, tap in bench.trace), ""]]})


# Retune from 16 to 24 and back

@cocotb.test()
async def retune(dut):
    blocks = load_blocks()
    bench = Bench(dut, blocks, "retune_16_24_16")
    try:
        await bench.reset()
        for step, mean in enumerate((16, 24, 16)):
            searches = bench.searches
            bench.write_word(mean)
            lock_time = await bench.run_to_lock()
            bench.notes[f"lock_time_{step}_{mean}_us"] = None if lock_time is None else round(lock_time * 1e6, 3)
            bench.check(f"N = {mean}: locked without cal_fail", lock_time is not None and not bench.cal_fail)
            if step:
                bench.check(f"N = {mean}: band search rerun", bench.searches > searches)
            if lock_time is None:
                break
            await bench.verify_lock(mean, f"N = {mean}")
    except (ModelError, ValueError, ArithmeticError, TypeError, KeyError) as error:
        bench.check("case ran to its end", False, str(error))
    bench.finish()


# New fraction while locked

@cocotb.test()
async def new_fraction(dut):
    blocks = load_blocks()
    bench = Bench(dut, blocks, "new_fraction_20.05_20.30")
    try:
        await bench.reset()
        bench.write_word(Fraction(2005, 100))
        lock_time = await bench.run_to_lock()
        bench.check("20.05: locked", lock_time is not None)
        if lock_time is not None:
            await bench.verify_lock(Fraction(2005, 100), "20.05")
            searches = bench.searches
            _, fraction = word_for_mean(Fraction(2030, 100))
            bench.write(FRACTION_ADDRESS, fraction)
            await bench.run(duration=10e-6)
            bench.check("20.30: no band search for a fraction write", bench.searches == searches)
            bench.check("20.30: locked", bench.locked)
            await bench.verify_lock(Fraction(2030, 100), "20.30")
    except (ModelError, ValueError, ArithmeticError, TypeError, KeyError) as error:
        bench.check("case ran to its end", False, str(error))
    bench.finish()


# Band override

def override_case(blocks):
    """A mean with a band that reaches it and a wrong band.

    The wrong band misses the mean by 3% or more from 0 V to the supply where such a band exists, at 20, 24 or 16,
    or else at the ends of the divider's range (31 and 8 without a fraction), because at the typical corner every
    band reaches every mean of 16 to 24 somewhere below the supply. Failing that, it is the band whose measured curve
    ends farthest from 20.
    """
    model = LoopModel(blocks)
    for mean in (Fraction(20), Fraction(24), Fraction(16), Fraction(31), Fraction(8)):
        hz = float(mean) * blocks.fref
        right = [band for band in blocks.bands if band_reaches(blocks, model, band, hz)]
        wrong = [band for band in blocks.bands if band_misses(blocks, model, band, hz)]
        if right and wrong:
            return mean, right[len(right) // 2], wrong[-1] if mean > 16 else wrong[0]

    mean = Fraction(20)
    hz = float(mean) * blocks.fref
    right = [band for band in blocks.bands if band_reaches(blocks, model, band, hz)]
    ends = {band: model.oscillator.frequency(band, np.array(blocks.tuning_vctrl)[[0, -1]]) for band in blocks.bands}
    distance = {band: max(ends[band][0] / hz, hz / ends[band][1]) for band in blocks.bands}
    wrong = max(distance, key=distance.get)
    if not right or distance[wrong] <= 1:
        return None
    return mean, right[len(right) // 2], wrong


@cocotb.test()
async def band_override(dut):
    blocks = load_blocks()
    chosen = override_case(blocks)
    if chosen is None:
        bench = Bench(dut, blocks, "band_override")
        bench.check("a right and a wrong band for 16, 20 or 24", False)
        bench.finish()
        return
    mean, right, wrong = chosen

    bench = await power_up(dut, f"override_right_band_{right}_at_{mean}", mean,
                           control=control_word(override=right))
    bench_band = int(dut.band.value)
    if bench_band != right:
        record({"case": "override_right_band", "checks": [["band held at the override", False, f"{bench_band}"]],
                "notes": {}})

    bench = Bench(dut, blocks, f"override_wrong_band_{wrong}_at_{mean}")
    try:
        await bench.reset()
        bench.write(CONTROL_ADDRESS, control_word(override=wrong))
        bench.write_word(mean)
        await bench.run(duration=TIME_OUT + 3e-6)
        bench.check("cal_fail asserted", bench.cal_fail)
        bench.check("cal_fail within 40 us", bench.fail_rise is not None
                    and bench.fail_rise - bench.reset_release <= TIME_OUT + 1e-6)
        bench.check("never locked", not bench.lock_rises)
        bench.check("band held at the override", int(dut.band.value) == wrong)
        pairs = forced_gain_taps(bench.model.oscillator, wrong, float(mean), blocks.vcal_taps, blocks.fref)
        counted = sorted({tap for _, tap in bench.gain_steps})
        bench.check("gain count in the forced band at the pair its counts give",
                    len(counted) == 2 and {band for band, _ in bench.gain_steps} == {wrong}
                    and (blocks.vcal_taps[f"tap{counted[0]}"], blocks.vcal_taps[f"tap{counted[1]}"]) in pairs,
                    f"{sorted(bench.gain_steps)}")
        bench.notes["model vctrl_v at the end"] = round(bench.model.vctrl, 3)
    except (ModelError, ValueError, ArithmeticError, TypeError, KeyError) as error:
        bench.check("case ran to its end", False, str(error))
    bench.finish()


# Gain count in a forced band

def forced_gain_case(blocks):
    """The band forced at 20 whose lock voltage lies lowest among the VCAL taps, far from the band
    that the search picks, with the tap pairs and codes that its own gain count can give."""
    model = LoopModel(blocks)
    mean = Fraction(20)
    hz = float(mean) * blocks.fref
    taps = blocks.vcal_taps
    lowest = min(taps.values())
    highest = max(taps.values())
    for band in sorted(blocks.bands):
        voltage = model.oscillator.voltage_for(band, hz)
        if voltage is None or not band_reaches(blocks, model, band, hz) or not lowest <= voltage <= highest:
            continue
        pairs = forced_gain_taps(model.oscillator, band, float(mean), taps, blocks.fref)
        codes = {pair: sorted({pump_code(float(mean), difference)
                               for difference in count_differences(model.oscillator, band, *pair, blocks.fref)})
                 for pair in pairs}
        return mean, band, codes
    return None


@cocotb.test()
async def forced_band_gain_count(dut):
    blocks = load_blocks()
    chosen = forced_gain_case(blocks)
    if chosen is None:
        bench = Bench(dut, blocks, "forced_band_gain_count")
        bench.check("a band that locks 20 between the VCAL taps", False)
        bench.finish()
        return
    mean, band, codes = chosen
    name = "forced_band_gain_count"
    bench = await power_up(dut, name, mean, control=control_word(override=band))

    # The gain count holds N at 8 with VCAL at a pair k, k + 2.
    taps = blocks.vcal_taps
    steps = sorted(bench.gain_steps)
    counted = sorted({tap for _, tap in steps})
    pair = (taps[f"tap{counted[0]}"], taps[f"tap{counted[-1]}"]) if counted else None
    code = int(dut.code.value)
    checks = [
        ["gain count ran", bool(steps), ""],
        [f"gain count only in band {band}", all(step_band == band for step_band, _ in steps), f"{steps}"],
        ["gain count at the pair band_search places from the middle and end counts",
         len(counted) == 2 and pair in codes,
         f"taps {counted}, expected first taps "
         f"{sorted(k for k in range(len(taps)) if any(taps[f'tap{k}'] == p[0] for p in codes))}"],
        ["locked code from this band's gain count", pair in codes and code in codes[pair],
         f"code {code}, expected {codes.get(pair)}"],
    ]
    record({"case": f"{name}_path", "checks": checks,
            "notes": {"band, mean": [band, str(mean)], "gain count (band, tap)": steps, "code": code}})


# Reset in the middle of the search

@cocotb.test()
async def reset_in_search(dut):
    blocks = load_blocks()
    bench = Bench(dut, blocks, "reset_in_search")
    try:
        await bench.reset()
        bench.write_word(Fraction(2005, 100))
        await bench.run(until=bench.reset_release + 4e-6)
        bench.check("search under way at 4 us", int(dut.cal_en.value) == 1)
        await bench.reset()
        bench.check("every output known after the reset", all(
            getattr(dut, name).value.is_resolvable
            for name in ("n", "code", "band", "cal_sel", "precharge", "locked", "cal_fail")))
        bench.check("word back at its reset value", int(dut.n.value) == 20)
        bench.write_word(Fraction(2005, 100))
        lock_time = await bench.run_to_lock()
        bench.notes["lock_time_us"] = None if lock_time is None else round(lock_time * 1e6, 3)
        bench.check("locked again within 25 us", lock_time is not None and lock_time <= LOCK_LIMIT)
        if lock_time is not None:
            await bench.verify_lock(Fraction(2005, 100), "after the second reset")
    except (ModelError, ValueError, ArithmeticError, TypeError, KeyError) as error:
        bench.check("case ran to its end", False, str(error))
    bench.finish()


# Loss of lock forced by a frequency step

@cocotb.test()
async def frequency_step(dut):
    blocks = load_blocks()
    bench = Bench(dut, blocks, "loss_of_lock_frequency_step")
    try:
        await bench.reset()
        bench.write_word(Fraction(20))
        lock_time = await bench.run_to_lock()
        bench.check("locked before the step", lock_time is not None)
        if lock_time is not None:
            await bench.run(duration=2e-6)
            band = int(dut.band.value)
            falls = len(bench.lock_falls)
            searches = bench.searches

            # The ring jumps 30% fast, beyond what VCTRL can take back in its band.
            def step():
                bench.model.oscillator.scale = 1.3
                bench.pending_div = bench.model.advance_to(bench.now())

            bench.at(bench.now() + 0.01e-6, step)
            await bench.run(duration=2e-6)
            bench.check("lock dropped within 2 us of the step", len(bench.lock_falls) > falls)
            relock = await bench.run_to_lock()
            bench.notes["relock_time_us"] = None if relock is None else round(relock * 1e6, 3)
            bench.check("locked again without cal_fail", relock is not None and not bench.cal_fail)
            bench.check("band search rerun after the loss", bench.searches > searches)
            bench.check("another band after the rerun", int(dut.band.value) != band)
            if relock is not None:
                await bench.verify_lock(Fraction(20), "after the step")
    except (ModelError, ValueError, ArithmeticError, TypeError, KeyError) as error:
        bench.check("case ran to its end", False, str(error))
    bench.finish()


# Request outside every band

def outside_every_band(blocks):
    """A ratio outside every band's window, and the ring scale that puts it there.

    A ratio of 8 or 31 (no fraction) is taken where it lies outside every band. Where the bands
    cover both, as at the typical corner (about 0.3 to 1.8 GHz), the model's ring is slowed
    until 24 (1.2 GHz) lies 10% above every band at the window's top, which to the logic is a
    request outside every band.
    """
    model = LoopModel(blocks)
    low = min(float(model.oscillator.frequency(band, blocks.window[0])) for band in blocks.bands)
    high = max(float(model.oscillator.frequency(band, blocks.window[1])) for band in blocks.bands)
    for ratio in (8, 31):
        hz = ratio * blocks.fref
        if hz < 0.95 * low or hz > 1.05 * high:
            return ratio, 1.0
    ratio = 24
    return ratio, ratio * blocks.fref / (1.1 * high)


@cocotb.test()
async def out_of_band(dut):
    blocks = load_blocks()
    ratio, scale = outside_every_band(blocks)
    bench = Bench(dut, blocks, "out_of_band")
    bench.model.oscillator.scale = scale
    bench.notes["ratio, ring scale"] = [ratio, round(scale, 4)]
    failed = False
    try:
        await bench.reset()
        bench.write_word(Fraction(ratio))
        await bench.run(duration=TIME_OUT + 3e-6)
        bench.check("cal_fail asserted", bench.cal_fail)
        bench.check("cal_fail within 40 us", bench.fail_rise is not None
                    and bench.fail_rise - bench.reset_release <= TIME_OUT + 1e-6)
        bench.check("never locked", not bench.lock_rises)
        failed = bench.cal_fail and not bench.lock_rises
    except (ModelError, ValueError, ArithmeticError, TypeError, KeyError) as error:
        bench.check("case ran to its end", False, str(error))
    bench.notes["out_of_band_failed"] = int(failed)
    bench.notes["cal_fail_us"] = None if bench.fail_rise is None else round(
        (bench.fail_rise - bench.reset_release) * 1e6, 3)
    bench.finish()


# Lock-count edge: offset on with REF high for a quarter of its period, and offset off

@cocotb.test()
async def offset_on_ref_duty(dut):
    await power_up(dut, "offset_on_16.05_ref_duty_25", Fraction(1605, 100), ref_duty=0.25)


@cocotb.test()
async def offset_off(dut):
    await power_up(dut, "offset_off_20.37", Fraction(2037, 100), control=control_word(offset=False))
