#!/usr/bin/env python3
"""Model bench: this corner's blocks measured, then the loop model's figures."""

import functools
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.characterise import (FREF, CharacterisationError, Decks, bits, characterise, ckv_load,  # noqa: E402
                                  control, run_all)
from benches.kit import KitError, print_views, use_merged_netlist, views_label  # noqa: E402
from benches.logic import cocotb_cases  # noqa: E402
from measure.startup import start_up_file  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402
from model.blocks import BlocksError  # noqa: E402
from model.linear import forced_band_margins, margins  # noqa: E402
from model.loop import LoopModel, ModelError  # noqa: E402
from model.modulator_reference import word_for_mean  # noqa: E402
from model.control import (count_differences, gain_taps, offset_scale, pump_code,  # noqa: E402
                           running_modulator)

RATIOS = (16, 20, 24)
F_LOW, F_HIGH = 0.8e9, 1.2e9
SWEEP_MEANS = np.round(np.arange(16.0, 24.0 + 1e-9, 0.1), 2)
SWEEP_SETTLE = 150
SWEEP_RECORD = 400
LONG_EDGES = 65536
LOCK_NAMES = ["power_up_0.8_GHz", "power_up_1.0_GHz", "power_up_1.2_GHz", "power_up_20.05"]
LOCK_CASES = ["power_up_0p8_ghz", "power_up_1p0_ghz", "power_up_1p2_ghz", "power_up_fractional", "band_splits"]

# Supply ramp run
RAMP_TIME = 1e-6
RAMP_BAND = 8
RAMP_TAP = 4
# The ring's edges set the step through trap's error control, tightened sevenfold. Against the
# tuning runs' fixed 20 ps this read band 8 within 0.05% (tt), where a fixed 35 ps read up to 0.2%
# slow and cost five times as much while the ring stood still.
RAMP_TRTOL = 1
RAMP_MAX_STEP = 200e-12
RAMP_EDGE = 100e-12
RAMP_AFTER_SEARCH = 0.5e-6
RAMP_WINDOW = 100e-9
RAMP_PRINTED = 0.5e-6
# The model's ring needs a frequency to count, so a stopped ring runs at this share.
RING_FLOOR = 0.01
SUPPLY_NAMES = [f"supply_ramp_{ratio}" for ratio in RATIOS]


class BenchError(RuntimeError):
    """The bench could not give a figure."""


def lock_points(blocks, model):
    """(band, lock voltage, mean N) at N = 16, 20, 24 and at each band's window ends in range."""
    low, high = blocks.window
    points = []
    for band in blocks.bands:
        frequencies = [n * blocks.fref for n in RATIOS]
        frequencies += [float(model.oscillator.frequency(band, v)) for v in (low, high)]
        for f in frequencies:
            if not F_LOW - 1 <= f <= F_HIGH + 1:
                continue
            v = model.oscillator.voltage_for(band, f)
            if v is None or not low <= v <= high:
                continue
            points.append((band, v, f / blocks.fref))
    return points


def loop_margins(blocks, model):
    """Worst bandwidth and margin over every band and lock point at the gain counts' codes."""
    results = []
    for band, v, mean in lock_points(blocks, model):
        kvco = model.oscillator.gain(band, v)
        for tap_low, tap_high in gain_taps(blocks.vcal_taps, v, spread=1):
            for difference in count_differences(model.oscillator, band, tap_low, tap_high, blocks.fref):
                code = pump_code(mean, difference)
                icp = model.pump.current("up", code, v)
                ugf, pm = margins(blocks, icp, kvco, mean)
                results.append((ugf, pm, band, mean, code, kvco, icp))
    if not results:
        raise BenchError("no band locks inside the window between 0.8 and 1.2 GHz")
    return results


def override_margins(blocks, model):
    """The same lock points with each band forced by the override, whose gain count places its tap
    pair from that band's own middle and end counts; prints the mode's worst and returns its rows."""
    rows = forced_band_margins(blocks, model, lock_points(blocks, model))
    if not rows:
        raise BenchError("no forced band locks inside the window between 0.8 and 1.2 GHz")
    points = len({(row[2], row[3]) for row in rows})
    print(f"run: loop gain under a band override at {points} lock points (each band forced at N = 16, 20, 24 "
          "and at its window ends within 0.8 to 1.2 GHz), tap pair as band_search places it from the forced "
          "band's middle and end counts (taps 3 and 5 where the band cannot say), each count one either way; "
          "model. The bandwidth and margin figures below are the worst of this mode and the search's")
    for label, row in (("least bandwidth", min(rows, key=lambda r: r[0])),
                       ("greatest bandwidth", max(rows, key=lambda r: r[0])),
                       ("least margin", min(rows, key=lambda r: r[1]))):
        ugf, pm, band, mean, code, kvco, icp = row
        print(f"  override, {label}: band {band}, N {mean:.2f}, code {code}, Icp {icp * 1e6:.2f} uA, "
              f"Kvco {kvco / 1e9:.3f} GHz/V, {ugf / 1e6:.3f} MHz, {pm:.1f} deg")
    return rows


def sweep_band(blocks, model, mean):
    """The band whose lock voltage lies nearest the window's middle, and that voltage."""
    middle = sum(blocks.window) / 2
    best = None
    for band in blocks.bands:
        v = model.oscillator.voltage_for(band, mean * blocks.fref)
        if v is not None and blocks.window[0] <= v <= blocks.window[1]:
            if best is None or abs(v - middle) < abs(best[1] - middle):
                best = (band, v)
    if best is None:
        raise BenchError(f"no band locks at a mean N of {mean}")
    return best


def long_excursion(mean):
    """Least DIV-edge displacement, in ring periods, over a long run of the modulator."""
    return fraction_excursion(word_for_mean(mean)[1])


@functools.lru_cache(maxsize=None)
def fraction_excursion(fraction):
    # The integer part adds to every ratio and drops out of the drift, so the sweep's means
    # share one run for each fraction word.
    modulator = running_modulator(0)
    ratios = np.array(modulator.run(fraction, 0, LONG_EDGES), dtype=float)[8:]
    drift = np.cumsum(ratios - ratios.mean())
    return float(np.min(drift - drift.mean()))


def up_only_sweep(blocks):
    """Least UP-only width at each mean N, locked, modulator running."""
    rows = []
    for mean in SWEEP_MEANS:
        model = LoopModel(blocks)
        band, v = sweep_band(blocks, model, mean)
        tap_low, tap_high = gain_taps(blocks.vcal_taps, v)
        code = pump_code(mean, max(count_differences(model.oscillator, band, tap_low, tap_high, blocks.fref)))
        integer, fraction = word_for_mean(mean)
        modulator = running_modulator(integer)
        model.preset(v)
        scale = offset_scale(mean) if len(blocks.offset_scale_ratio) > 1 else 0
        model.set_controls(band, code, True, offset_scale=scale)
        model.start_divider(at=0.0)
        end = model.ref_time(SWEEP_SETTLE + SWEEP_RECORD)
        t = 0.0
        while t < end:
            t = model.next_div_edge(modulator.step(fraction, integer) if fraction else integer)
        widths = model.up_only
        start = model.ref_time(SWEEP_SETTLE)
        recorded = widths[widths[:, 0] >= start, 1]
        if recorded.size < SWEEP_RECORD - 2:
            raise BenchError(f"mean {mean}: {recorded.size} detector cycles recorded")
        lag = float(np.mean(recorded))
        long_run = lag + long_excursion(mean) / (mean * blocks.fref) if fraction else lag
        rows.append((mean, float(recorded.min()), long_run, band, code))
    return rows


def lock_times(workdir, blocks_path):
    """Power-up cases of the logic bench, run on this corner's blocks: (case, lock time or None, misses)."""
    folder = workdir / "lock"
    folder.mkdir(exist_ok=True)
    rows = case_rows(cocotb_cases(folder, blocks_path, LOCK_CASES), "lock_time_us")
    names = {row[0] for row in rows}
    for name in LOCK_NAMES:
        if name not in names:
            rows.append((name, None, ["case did not record its checks"]))
    if not any(name.startswith("split_band_") for name in names):
        rows.append(("band_splits", None, ["no split target recorded"]))
    return rows


def sequencer_start():
    """Times from the ramp's start of the precharge and of the band search.

    Reset is released at the ramp's end, and the sequencer's bias start and precharge
    last the REF cycles that its RTL counts.
    """
    text = (ROOT / "logic/startup_sequencer.sv").read_text()
    cycles = []
    for name in ("BIAS_CYCLES", "PRECHARGE_CYCLES"):
        match = re.search(rf"\b{name}\s*=\s*\d*'d(\d+)", text)
        if not match:
            raise BenchError(f"no {name} in logic/startup_sequencer.sv")
        cycles.append(int(match.group(1)))
    precharge = RAMP_TIME + cycles[0] / FREF
    return precharge, precharge + cycles[1] / FREF


def supply_ramp_deck(decks, name, precharge, stop):
    """Supply ramped from 0 with no initial condition: bias_gen enabled, the pump idle at code 0,
    precharge and CAL_EN high from the given time, the filter, and the vco with CKV loaded."""
    vdd = decks.vdd
    lines = [f"Vdd vdd 0 PWL(0 0 {RAMP_TIME:.4e} {vdd})",
             f"Vstart start 0 PWL(0 0 {precharge:.4e} 0 {precharge + RAMP_EDGE:.4e} {vdd})"]
    level = lambda bit: "vdd" if bit else "0"
    bias_nets = {f"CAL_SEL{k}": level(bit) for k, bit in enumerate(bits(RAMP_TAP, decks.cal_bits))}
    bias_nets["CAL_EN"] = "start"
    pump_nets = decks.pump_nets()
    pump_nets.update({"PRECHARGE1": "start", "PRECHARGE0": "start"})
    lines += decks.support(pump_nets=pump_nets, bias_nets=bias_nets)
    lines.append("Xfilter out c1top vctrl 0 loop_filter")
    lines.append(decks.vco({f"BAND{k}": level(bit) for k, bit in enumerate(bits(RAMP_BAND, 4))}))
    lines += ckv_load()
    body = [f"option trtol={RAMP_TRTOL}", "option klu", "save v(ckv) v(vctrl) v(xvco.vring)",
            f"tran {RAMP_EDGE:.3e} {stop:.4e} 0 {RAMP_MAX_STEP:.3e}",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {decks.workdir}/{name}.txt v(ckv) v(vctrl) v(xvco.vring)"]
    return decks.write(name, lines + control(body), levels=("vco",))


def supply_ramp(workdir, model, header, netlist):
    """The ring's speed after the supply ramp, from the transistor run; its window table and CPU seconds."""
    blocks = model.blocks
    precharge, search = sequencer_start()
    stop = search + RAMP_AFTER_SEARCH
    workdir.mkdir(parents=True, exist_ok=True)
    decks = Decks(workdir, blocks.corner, blocks.vdd, header, netlist)
    path = supply_ramp_deck(decks, "supply_ramp", precharge, stop)
    _, cpu = run_all([path], 1)
    first = int(np.floor((search - RAMP_WINDOW / 2) / RAMP_WINDOW + 1e-9))
    last = int(np.floor((stop - search - RAMP_WINDOW / 2) / RAMP_WINDOW + 1e-9))
    times = search + RAMP_WINDOW * np.arange(-first, last + 1)
    settled = lambda vctrl: model.oscillator.frequency(RAMP_BAND, vctrl)
    table = start_up_file(workdir / "supply_ramp.txt", settled, times, RAMP_WINDOW, blocks.vdd / 2,
                          blocks.vdd / 2)
    return table, precharge, search, stop, cpu["supply_ramp"]


def case_rows(cases, note):
    """(case, figure of its note in seconds or None, misses) of each recorded case."""
    rows = []
    for case in cases:
        misses = [f"{description} {detail}".strip() for description, passed, detail in case["checks"]
                  if not passed]
        value = case["notes"].get(note)
        rows.append((case["case"], None if value is None else value * 1e-6, misses))
    return rows


def supply_lock_times(workdir, blocks_path, table):
    """The supply ramp cases of the logic bench, the ring following the table: rows as case_rows gives."""
    folder = workdir / "supply_lock"
    folder.mkdir(exist_ok=True)
    path = folder / "start_up.json"
    path.write_text(json.dumps({"ramp_s": RAMP_TIME, "floor": RING_FLOOR, "times_s": list(map(float, table.times)),
                                "ratios": list(map(float, table.ratio))}))
    rows = case_rows(cocotb_cases(folder, blocks_path, ["supply_ramp"], start_up=path), "lock_time_supply_us")
    names = {row[0] for row in rows}
    rows += [(name, None, ["case did not record its checks"]) for name in SUPPLY_NAMES if name not in names]
    return rows


def report_locks(rows, figure, failures):
    """Each case's lock, then the longest lock time as figure, or the count of cases without one as failures."""
    for name, lock_time, misses in rows:
        shown = "no lock" if lock_time is None else f"{lock_time * 1e6:.2f} us"
        print(f"  {name}: {shown}" + "".join(f"; miss: {miss}" for miss in misses))
    # A case whose lock did not hold (drift, period, band) counts as no lock.
    unlocked = [name for name, lock_time, misses in rows if lock_time is None or misses]
    if unlocked:
        print(f"{failures} = {len(unlocked)}")
    else:
        print(f"{figure} = {max(lock_time for _, lock_time, _ in rows) * 1e6:.3f}")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    workers = int(os.environ.get("MODEL_WORKERS", "4"))
    view = views_label(print_views(os.environ["SIGNOFF_NETLIST"]))
    # The noise budget's runs take the netlist from the environment, so they get the merged one too.
    use_merged_netlist(workdir)

    # Blocks
    blocks = characterise(workdir / "blocks", corner, float(os.environ["SIGNOFF_VDD"]),
                          os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], workers=workers)
    blocks.save(workdir / "blocks.json")
    print(f"blocks: {workdir / 'blocks.json'}")
    deck_cpu = blocks.sources["cpu_s"]
    print(f"run: block characterisation at {corner}, {view} netlists through the sign-off header, "
          f"{workers} parallel runs, {sum(deck_cpu.values()) / 60:.2f} CPU-minutes of ngspice ("
          + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in sorted(deck_cpu.items())) + ")")
    print(f"r1_kohm = {blocks.r1 / 1e3:.3f}")
    print(f"c1_pf = {blocks.c1 * 1e12:.2f}")
    print(f"c2_pf = {blocks.c2 * 1e12:.3f}")
    print(f"r3_kohm = {blocks.r3 / 1e3:.3f}")
    print(f"c3_pf = {blocks.c3 * 1e12:.3f}")
    print(f"r4_kohm = {blocks.r4 / 1e3:.3f}")
    print(f"c4_pf = {blocks.c4 * 1e12:.3f}")
    print(f"follower_gate_pf = {blocks.follower_gate * 1e12:.3f}")
    print(f"reset_width_ns = {blocks.reset_width * 1e9:.3f}")
    print(f"div_delay_ns = {blocks.div_delay * 1e9:.3f}")
    for name, volts in sorted(blocks.vcal_taps.items()):
        source, switch_out, switch_c1 = blocks.vcal_resistance[name]
        print(f"vcal_{name}_v = {volts:.4f}")
        print(f"vcal_{name}_source_ohm = {source:.0f}")
    model = LoopModel(blocks)
    low, high = blocks.window
    for band in blocks.bands:
        f_low, f_high = model.oscillator.frequency(band, np.array([low, high])) / 1e9
        print(f"band{band}_ghz_at_window_ends = {f_low:.4f} {f_high:.4f}")

    # Margins
    rows = loop_margins(blocks, model) + override_margins(blocks, model)
    ugf_min = min(rows, key=lambda r: r[0])
    ugf_max = max(rows, key=lambda r: r[0])
    pm_min = min(rows, key=lambda r: r[1])
    points = len({(row[2], row[3]) for row in rows})
    print(f"run: loop gain from this corner's blocks at {points} lock points (every band at "
          "N = 16, 20, 24 and at its window ends within 0.8 to 1.2 GHz), code as pump_gain sets it from the "
          "gain count at the tap pair nearest the lock voltage and the pairs one tap either side, each count "
          "one either way, measured pump current at that code, detector half-period delay; model")
    for label, row in (("least bandwidth", ugf_min), ("greatest bandwidth", ugf_max), ("least margin", pm_min)):
        ugf, pm, band, mean, code, kvco, icp = row
        print(f"  {label}: band {band}, N {mean:.2f}, code {code}, Icp {icp * 1e6:.2f} uA, "
              f"Kvco {kvco / 1e9:.3f} GHz/V, {ugf / 1e6:.3f} MHz, {pm:.1f} deg")
    print(f"bw_min_mhz = {ugf_min[0] / 1e6:.4f}")
    print(f"bw_max_mhz = {ugf_max[0] / 1e6:.4f}")
    print(f"pm_min_deg = {pm_min[1]:.2f}")

    # UP-only sweep
    started = cpu_seconds()
    sweep = up_only_sweep(blocks)
    least_model = min(sweep, key=lambda r: r[1])
    least_long = min(sweep, key=lambda r: r[2])
    print(f"run: UP-only sweep, mean N 16 to 24 in steps of 0.1, locked edge-by-edge model with the "
          f"modulator reference over {SWEEP_RECORD} cycles, and the lag less the least displacement of "
          f"{LONG_EDGES} modulator edges; model ({(cpu_seconds() - started) / 60:.2f} CPU-minutes)")
    print(f"  least in the model run: {least_model[1] * 1e9:.3f} ns at N {least_model[0]:.2f}")
    print(f"  least over the long sequence: {least_long[2] * 1e9:.3f} ns at N {least_long[0]:.2f}")
    print(f"up_only_min_ns = {min(least_model[1], least_long[2]) * 1e9:.3f}")

    # Lock from power-up
    started = cpu_seconds()
    rows = lock_times(workdir, workdir / "blocks.json")
    print("run: lock from power-up, synth_control RTL in Icarus under cocotb driving the edge-by-edge model "
          f"with this corner's blocks, {len(rows)} targets (0.8, 1.0, 1.2 GHz, 20.05 and next to every band "
          f"split); model with RTL ({(cpu_seconds() - started) / 60:.2f} CPU-minutes)")
    report_locks(rows, "lock_time_us", "lock_failures")

    # Start-up from a supply ramp
    try:
        table, precharge, search, stop, ramp_cpu = supply_ramp(workdir / "supply_ramp", model,
                                                                os.environ["SIGNOFF_HEADER"],
                                                                os.environ["SIGNOFF_NETLIST"])
    except (CharacterisationError, KitError, WaveformError, BenchError) as error:
        print(f"supply ramp run failed: {error}")
        table = None
    if table is not None:
        frequency, vctrl, settled, ratio = table.at(search)
        print(f"run: supply ramp run, {view}: VDD {blocks.vdd} V ramped from 0 in {RAMP_TIME * 1e6:.0f} us "
              f"with no initial condition, bias_gen enabled, pump idle at code 0, precharge and CAL_EN high "
              f"{(precharge - RAMP_TIME) * 1e6:.0f} us after the ramp's end with VCAL tap {RAMP_TAP}, loop "
              f"filter, vco in band {RAMP_BAND} with CKV loaded as in the tuning runs; trap at trtol "
              f"{RAMP_TRTOL} with steps of at most {RAMP_MAX_STEP * 1e12:.0f} ps, to {stop * 1e6:.1f} us; "
              f"ring frequency from CKV's rising edges in {RAMP_WINDOW * 1e9:.0f} ns windows over the static "
              f"tuning curve at the window's mean VCTRL; transistors ({ramp_cpu / 60:.2f} CPU-minutes)")
        for time, *row in zip(*table):
            printed = abs(time / RAMP_PRINTED - round(time / RAMP_PRINTED)) < 1e-6 or time == table.times[-1]
            if time >= RAMP_TIME and printed and row[1] < blocks.tuning_vctrl[0]:
                print(f"  {time * 1e6:.1f} us: {row[0] / 1e9:.4f} GHz at VCTRL {row[1]:.3f} V, below the tuning grid")
            elif time >= RAMP_TIME and printed:
                print(f"  {time * 1e6:.1f} us: {row[0] / 1e9:.4f} GHz at VCTRL {row[1]:.3f} V, "
                      f"settled {row[2] / 1e9:.4f} GHz, ratio {row[3]:.3f}")
        print(f"band search: reset released at the ramp's end, then the sequencer's bias start and precharge, "
              f"{(precharge - RAMP_TIME) * FREF:.0f} and {(search - precharge) * FREF:.0f} REF cycles")
        print(f"band_search_start_us = {search * 1e6:.3f}")
        print(f"start_frequency_ghz = {frequency / 1e9:.4f}")
        print(f"start_settled_ghz = {settled / 1e9:.4f}")
        print(f"start_speed_ratio = {ratio:.4f}")

        started = cpu_seconds()
        rows = supply_lock_times(workdir, workdir / "blocks.json", table)
        print(f"run: lock from a supply ramp, synth_control RTL in Icarus under cocotb driving the edge-by-edge "
              f"model with this corner's blocks, reset held low through the {RAMP_TIME * 1e6:.0f} us ramp and "
              f"released at its end, targets N = {', '.join(map(str, RATIOS))}, the ring in every band slowed at "
              f"each REF edge to the supply ramp run's ratio at that time (no more than 1, no less than "
              f"{RING_FLOOR:.0%} as the model needs a running ring, and held at its {table.times[-1] * 1e6:.2f} us "
              f"value after the run's end), lock counted from the ramp's start; model with RTL "
              f"({(cpu_seconds() - started) / 60:.2f} CPU-minutes)")
        report_locks(rows, "lock_time_supply_us", "lock_supply_failures")

    # Noise at the typical corner
    if corner == "tt":
        try:
            from model.noise import noise_figures
            from benches.noise import report
        except ImportError as error:
            print(f"noise: the noise budget is not in this tree ({error}), so no jitter or spur figure is given")
        else:
            print(report(noise_figures(blocks, workdir)))
    print(f"model_bench_cpu_min = {cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, CharacterisationError, BlocksError, KitError, ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
