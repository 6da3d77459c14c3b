#!/usr/bin/env python3
"""Oscillator bench: every band across the control window, gain, pushing and the rail case."""

import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.kit import (  # noqa: E402
    IPED_MIRROR, KitError, NgspiceError, current_vector, find_mosfets, mmd_input_stage, print_views, run_ngspice,
    standard_cells, use_merged_netlist)
from measure.oscillator import (  # noqa: E402
    OscillatorError, band_overlaps, curve_at, cycle_frequencies, gain_ratio, live_bottom,
    segment_slopes, step_pushing, tone_deviations, worst)
from measure.waveform import WaveformError, load_waveform  # noqa: E402

BANDS = 16
WORKERS = 2
RAMP_START_V = 0.8
# Each ramp holds about as many cycles: band 0 runs near twice band 15's frequency, so its ramp
# is shorter.
RAMP_NS_BAND0 = 100
RAMP_NS_BAND15 = 240
RAMP_OVERSHOOT_V = 0.05
# At a crossing of the supply and temperature ranges only the crossing rows are judged, and
# they read band 0 and band 1 at the window's top and the lowest band at its bottom.
CROSSING_BANDS = (0, 1, 15)
HOLD_NS = 5
# The window starts where the follower carries three quarters of the ring current in the
# lowest band, so the pedestal is at most a quarter there.
LIVE_SHARE = 0.75
TOP_MARGIN_V = 0.25
SLOPE_STEP_V = 0.05
FIT_WIDTH_V = 0.07
LOCK_GHZ = 1.0
SUPPLY_STEP_V = 0.02
TONES_HZ = (10e6, 30e6, 50e6)
TONE_V = 0.01
TONE_SETTLE_NS = 20
TONE_SPAN_NS = 100
STEPS_PER_NS = 50
# The ramps are bound by the longest step, not by the error control. At 48 ps band 15's Kvco
# ratio at fast read 1.5% under its figure at 20 ps, and at 30 ps 0.5% under it.
RAMP_STEP_MAX_PS = 30
LOAD_MATCH = 0.01
# Follower and pedestal cascode by model and terminal nets, so that the schematic's one device
# and the extraction's fingers are found alike
RING_PATH = "xvco.xring"
FOLLOWER = ("sky130_fd_pr__nfet_01v8_lvt", {"gate": "VCTRL", "source": "VRING"})
PEDESTAL = ("sky130_fd_pr__pfet_01v8", {"gate": "VSS", "drain": "VRING"})

DECK = """\
* oscillator bench run {name}
.include {header}
.include {netlist}
.include kit_cells.spice
.include {root}/circuits/vco.spice
{mmd}
* supply, with the tones in series when asked for
Vdd vdd tone1 {vdd}
Vtone1 tone1 tone2 sin(0 {tone} {tone1})
Vtone2 tone2 tone3 sin(0 {tone} {tone2})
Vtone3 tone3 0 sin(0 {tone} {tone3})

{drive}

{fixture}
.options method=trap
.control
set num_threads=1
save v(ckv) v(xvco.p1) v(vctrl) v(xvco.vring) {saves}
tran {step_ps}p {stop_ns}n 0 {step_ps}p
{lets}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(ckv) v(xvco.p1) v(vctrl) v(xvco.vring) follower_id pedestal_id
.endc
.end
"""

# The vco as every ring bench drives it, the mirror's bench supply held at the nominal VDD
FIXTURE = """\
{mirror}
* band code through kit inverters
{bands}
Xvco vctrl band3 band2 band1 band0 iped ckv vdd 0 vco

{loads}
Cwire_ckv ckv 0 10f

* A zero on P1 moves the ring off its symmetric operating point, so it starts at once.
.ic v(xvco.p1)=0
"""

FILTER_DRIVE = """\
* VCTRL through the loop filter, its input held by the tune source
Vtune tune 0 {tune}
Xfilter tune c1top vctrl 0 loop_filter
"""

# The ramps drive VCTRL as the VCAL precharge does, through about 1 kohm, because through the
# filter VCTRL would trail the ramp by 0.3 V.
RAMP_DRIVE = """\
* VCTRL through a precharge-like source resistance
Vtune tune 0 {tune}
Xsource tune vctrl 0 sky130_fd_pr__res_high_po W=1.41 L=4.5
"""

FULL_LOADS = """\
* CKV loads as in pll_core: mmd at N = 20, div2 and the clock buffer
Xmmd ckv n4 n3 n2 n1 n0 div vdd 0 mmd
Xn4 0 0 0 vdd vdd n4 sky130_fd_sc_hd__inv_1
Xn3 vdd 0 0 vdd vdd n3 sky130_fd_sc_hd__inv_1
Xn2 0 0 0 vdd vdd n2 sky130_fd_sc_hd__inv_1
Xn1 vdd 0 0 vdd vdd n1 sky130_fd_sc_hd__inv_1
Xn0 vdd 0 0 vdd vdd n0 sky130_fd_sc_hd__inv_1
Xdiv_load div 0 0 vdd vdd div_load sky130_fd_sc_hd__inv_2
Xdiv2 ckv ck2 vdd 0 div2
Xbuffer ck2 ckb ckbn vdd 0 clock_buffer
Cckb ckb 0 20f
Cckbn ckbn 0 20f
"""

# The runs keep div2 and the clock buffer but take only the mmd's input stage, the devices
# that CKV drives, because the whole mmd costs ten times the ring's simulation time. One run
# at the lock point has the whole mmd, and the bench compares the two there.
INPUT_LOADS = """\
* CKV loads: div2, the clock buffer, and the mmd's input stage with its first cell's clock
{input_stage}
Ccki_cell cki 0 12f
Xdiv2 ckv ck2 vdd 0 div2
Xbuffer ck2 ckb ckbn vdd 0 clock_buffer
Cckb ckb 0 20f
Cckbn ckbn 0 20f
"""

GATE_DECK = """\
* follower gate capacitance at {name}
.include {header}
.include {netlist}
.include kit_cells.spice
.include {root}/circuits/vco.spice
Vdd vdd 0 {vdd}
Vtune vctrl 0 dc {tune} ac 1
{mirror}
{bands}
Xvco vctrl band3 band2 band1 band0 iped ckv vdd 0 vco
Cckv ckv 0 30f
.control
set num_threads=1
ac lin 1 1Meg 1Meg
let capacitance = -imag(i(vtune))/(2*pi*1e6)
print capacitance
.endc
.end
"""


class BenchError(RuntimeError):
    """A run that cannot be judged."""


class NoLockPoint(BenchError):
    """No band holds the lock frequency inside the window."""


def vco_fixture(band, vdd, loads):
    """Pedestal mirror, band drive, vco and CKV loads, with the ring kicked off its symmetric point."""
    return FIXTURE.format(mirror=IPED_MIRROR.format(vdd=vdd), bands=band_lines(band, vdd), loads=loads)


def band_lines(band, vdd):
    lines = []
    for bit in range(3, -1, -1):
        level = 0 if (band >> bit) & 1 else vdd
        lines.append(f"Vband{bit}_in band{bit}_in 0 {level}")
        lines.append(f"Xband{bit} band{bit}_in 0 0 vdd vdd band{bit} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


class Runner:
    def __init__(self, base, vdd):
        self.base = base
        self.vdd = vdd
        self.header = os.environ["SIGNOFF_HEADER"]
        self.cpu = {}
        base.mkdir(parents=True, exist_ok=True)
        self.netlist = str(use_merged_netlist(base))
        texts = [DECK, FULL_LOADS, GATE_DECK, IPED_MIRROR, band_lines(0, vdd)]
        texts += [(ROOT / "circuits" / name).read_text() for name in ("vco.spice", "mmd.spice")]
        netlist_text = Path(self.netlist).read_text()
        (base / "kit_cells.spice").write_text(standard_cells(texts, netlist_text))
        self.saves, self.lets = [], []
        for vector, (model, nets) in (("follower_id", FOLLOWER), ("pedestal_id", PEDESTAL)):
            devices = find_mosfets(netlist_text, "ring_core", model, **nets)
            print(f"{vector[:-3]}: {len(devices)} device(s) in ring_core, "
                  f"{', '.join(instance for instance, _ in devices[:8])}{' ...' if len(devices) > 8 else ''}")
            saves, lets = current_vector(vector, RING_PATH, model, devices)
            self.saves += saves
            self.lets += lets

    def transient(self, name, band, tune, stop_ns, supply=None, tones=False, whole_mmd=False, filter_drive=False,
                  step_ps=1000 / STEPS_PER_NS):
        if whole_mmd:
            loads, mmd = FULL_LOADS, f".include {ROOT}/circuits/mmd.spice\n"
        else:
            loads, mmd = INPUT_LOADS.format(input_stage=mmd_input_stage(ROOT)), ""
        drive = (FILTER_DRIVE if filter_drive else RAMP_DRIVE).format(tune=tune)
        deck = DECK.format(
            name=name, header=self.header, netlist=self.netlist, root=ROOT, mmd=mmd, drive=drive,
            vdd=self.vdd if supply is None else supply, fixture=vco_fixture(band, self.vdd, loads),
            tone=TONE_V if tones else 0, tone1=TONES_HZ[0], tone2=TONES_HZ[1], tone3=TONES_HZ[2],
            saves=" ".join(self.saves), lets="\n".join(self.lets),
            step_ps=f"{step_ps:.2f}", stop_ns=f"{stop_ns:.1f}")
        self._run(name, deck)
        t, ckv, node, vctrl, vring, follower, pedestal = load_waveform(
            self.base / f"{name}.dat", ["v(ckv)", "v(xvco.p1)", "v(vctrl)", "v(xvco.vring)", "follower_id",
                                        "pedestal_id"])
        middles, frequencies = cycle_frequencies(t, ckv, self.vdd / 2, self.vdd / 5, start=HOLD_NS * 1e-9)
        # the ring's own node, ahead of the output buffer, at its swing's middle
        ring_level = (np.max(node) + np.min(node)) / 2
        ring_middles, ring_frequencies = cycle_frequencies(t, node, ring_level, (np.max(node) - np.min(node)) / 4,
                                                           start=HOLD_NS * 1e-9)
        tail = t > t[-1] - 20e-9
        return {
            "ckv_tail": (float(np.min(ckv[tail])), float(np.max(ckv[tail]))),
            "ring_t": ring_middles, "ring_f": ring_frequencies / 1e9,
            "wave_t": t, "wave_vctrl": vctrl,
            "t": middles, "f": frequencies / 1e9,
            "vctrl": np.interp(middles, t, vctrl), "vring": np.interp(middles, t, vring),
            "follower": np.abs(np.interp(middles, t, follower)), "pedestal": np.abs(np.interp(middles, t, pedestal)),
        }

    def gate_capacitance(self, name, band, tune):
        deck = GATE_DECK.format(name=name, header=self.header, netlist=self.netlist, root=ROOT,
                                vdd=self.vdd, tune=tune, mirror=IPED_MIRROR.format(vdd=self.vdd),
                                bands=band_lines(band, self.vdd))
        log = self._run(name, deck)
        for line in log.splitlines():
            if line.strip().startswith("capacitance") and "=" in line:
                return float(line.split("=")[1].split()[0])
        raise BenchError(f"{name}: no capacitance printed")

    def _run(self, name, deck):
        try:
            log, self.cpu[name] = run_ngspice(self.base, name, deck)
        except NgspiceError as error:
            raise BenchError(str(error)) from error
        return log


def ramp_ns(band):
    return RAMP_NS_BAND0 + (RAMP_NS_BAND15 - RAMP_NS_BAND0) * band / (BANDS - 1)


def ramp(vdd, band):
    top = vdd - TOP_MARGIN_V + RAMP_OVERSHOOT_V
    return f"pwl(0 {RAMP_START_V} {HOLD_NS}n {RAMP_START_V} {HOLD_NS + ramp_ns(band):.1f}n {top:.4f})"


def ramp_step_ps(band):
    """Longest time step of a band's ramp, as many a cycle as band 0's but never over RAMP_STEP_MAX_PS."""
    return min(1000 / STEPS_PER_NS * ramp_ns(band) / ramp_ns(0), RAMP_STEP_MAX_PS)


def at_crossing(corner, vdd, temp):
    """True when this corner runs at another supply or temperature than its own, for a crossing row."""
    limits = tomllib.loads((ROOT / "signoff" / "fraction_tick.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == corner:
            return not (math.isclose(entry["vdd"], vdd) and math.isclose(entry["temp"], temp))
    raise BenchError(f"corner {corner} is not in the limits file")


def lock_point(curves, low, high):
    """Band and VCTRL where LOCK_GHZ sits nearest the window's middle."""
    grid = np.linspace(low, high, 61)
    best = None
    for band, curve in curves.items():
        fitted = curve_at(curve["vctrl"], curve["f"], grid, FIT_WIDTH_V)
        if not (fitted[0] <= LOCK_GHZ <= fitted[-1]):
            continue
        vctrl = float(np.interp(LOCK_GHZ, fitted, grid))
        distance = abs(vctrl - (low + high) / 2)
        if best is None or distance < best[2]:
            best = (band, vctrl, distance)
    if best is None:
        raise NoLockPoint(f"no band holds {LOCK_GHZ} GHz inside the window")
    return best[0], best[1]


def coverage(runner, vdd, bands):
    """The bands' ramps, the window, its ends, gain ratios, the rail case and the follower's gate."""
    settle_ns = 25
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {band: pool.submit(runner.transient, f"ramp_b{band:02d}", band, ramp(vdd, band),
                                  HOLD_NS + ramp_ns(band), step_ps=ramp_step_ps(band)) for band in bands}
        rail_job = pool.submit(runner.transient, "rail_b00", 0, f"{vdd}", settle_ns + 10)
        curves = {band: job.result() for band, job in jobs.items()}
        # No row reads the rail case here (divider_rail judges it with the whole mmd), so a CKV
        # that stops swinging there is reported and the other figures still come out.
        try:
            rail = rail_job.result()
        except OscillatorError as error:
            rail = None
            print(f"rail run (band 0, VCTRL at VDD): no CKV frequency, {error}")

    lowest = curves[BANDS - 1]
    share = lowest["follower"] / (lowest["follower"] + lowest["pedestal"])
    low = math.ceil(live_bottom(lowest["vctrl"], share, LIVE_SHARE) * 100) / 100
    high = round(vdd - TOP_MARGIN_V, 3)
    lows, highs = [], []
    for band, curve in curves.items():
        try:
            lows.append(curve_at(curve["vctrl"], curve["f"], [low], FIT_WIDTH_V)[0])
            highs.append(curve_at(curve["vctrl"], curve["f"], [high], FIT_WIDTH_V)[0])
        except OscillatorError as error:
            swing = curve["ckv_tail"]
            raise BenchError(f"band {band}: {error}; CKV's last cycle counted at VCTRL {curve['vctrl'][-1]:.3f} V, "
                             f"CKV between {swing[0]:.2f} and {swing[1]:.2f} V over the ramp's last 20 ns") from None
    lows, highs = np.array(lows), np.array(highs)
    ratios = [gain_ratio(segment_slopes(c["vctrl"], c["f"], low, high, SLOPE_STEP_V, FIT_WIDTH_V))
              for c in curves.values()]
    every_band = list(bands) == list(range(BANDS))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        gate_jobs = [pool.submit(runner.gate_capacitance, f"gate_b{b:02d}_{which}", b, v)
                     for b in (0, BANDS - 1) for which, v in (("low", low), ("high", high))]
        gates = [job.result() for job in gate_jobs]

    print(f"window_low_v = {low:.3f}")
    print(f"window_high_v = {high:.3f}")
    print(f"window_width_v = {high - low:.3f}")
    print(f"f_low_ghz = {min(lows.min(), highs.min()):.4f}")
    print(f"f_high_ghz = {max(lows.max(), highs.max()):.4f}")
    print(f"f_band1_top_ghz = {highs[list(bands).index(1)]:.4f}")
    if every_band:
        overlaps = band_overlaps(lows, highs)
        worst_band, worst_ratio = worst(ratios)
        print(f"overlap_min_pct = {overlaps.min():.2f}")
        print(f"kvco_ratio_max = {worst_ratio:.3f}")
        print(f"kvco_ratio_worst_band = {worst_band}")
    print(f"vring_band00_low_v = {curve_at(curves[0]['vctrl'], curves[0]['vring'], [low], FIT_WIDTH_V)[0]:.4f}")
    print(f"vring_band00_high_v = {curve_at(curves[0]['vctrl'], curves[0]['vring'], [high], FIT_WIDTH_V)[0]:.4f}")
    if rail is not None:
        print(f"f_band0_rail_ghz = {np.mean(rail['f'][rail['t'] > settle_ns * 1e-9]):.4f}")
    print(f"follower_gate_pf_min = {min(gates) * 1e12:.3f}")
    print(f"follower_gate_pf_max = {max(gates) * 1e12:.3f}")
    print(f"pedestal_ua = {np.median(lowest['pedestal']) * 1e6:.2f}")
    for k, b in enumerate(bands):
        print(f"f_b{b:02d}_lo_ghz = {lows[k]:.4f}")
        print(f"f_b{b:02d}_hi_ghz = {highs[k]:.4f}")
        print(f"kvco_ratio_b{b:02d} = {ratios[k]:.3f}")
    return curves, low, high


def lock_figures(runner, vdd, curves, low, high):
    """Kvco, VRING, the whole-mmd check and the supply pushing at the lock point."""
    band, vctrl = lock_point(curves, low, high)
    curve = curves[band]
    kvco = float(np.diff(curve_at(curve["vctrl"], curve["f"], [vctrl - 0.025, vctrl + 0.025], FIT_WIDTH_V))[0] / 0.05)
    vring_ends = curve_at(curve["vctrl"], curve["vring"], [low, high], FIT_WIDTH_V)

    # The supply steps start from their own operating points with VCTRL held as in the ramps.
    # The tone run and its plain twin start alike through the filter, so their difference holds
    # the tones alone and not the filter's slow settling after the ring starts.
    settle_ns = 25
    tune_lock = f"{vctrl:.4f}"
    tone_stop = TONE_SETTLE_NS + TONE_SPAN_NS
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        steps = [pool.submit(runner.transient, f"supply_{name}", band, tune_lock, settle_ns + 20,
                             supply=vdd + k * SUPPLY_STEP_V) for name, k in (("low", -1), ("high", 1))]
        tone_job = pool.submit(runner.transient, "tones", band, tune_lock, tone_stop, tones=True, filter_drive=True)
        plain_job = pool.submit(runner.transient, "plain", band, tune_lock, tone_stop, filter_drive=True)
        whole_job = pool.submit(runner.transient, "whole_mmd", band, tune_lock, settle_ns + 20, whole_mmd=True)
        supply = [job.result() for job in steps]
        tone = tone_job.result()
        plain = plain_job.result()
        whole = whole_job.result()
    settled = [np.mean(run["f"][run["t"] > settle_ns * 1e-9]) for run in supply]
    pushing_step = step_pushing(settled[0], settled[1], 2 * SUPPLY_STEP_V) * 1e3

    # whole mmd against the input stage, both held still; the ramp's own lag is printed apart
    tail = whole["t"] > settle_ns * 1e-9
    f_whole = float(np.mean(whole["f"][tail]))
    v_whole = float(np.mean(whole["vctrl"][tail]))
    f_input = float(np.mean(settled))
    f_ramp = float(curve_at(curve["vctrl"], curve["f"], [v_whole], FIT_WIDTH_V)[0])
    load_error = f_whole / f_input - 1
    if abs(load_error) > LOAD_MATCH:
        raise BenchError(f"the whole mmd moves the frequency by {100 * load_error:.2f}% against its input stage")

    start = TONE_SETTLE_NS * 1e-9
    difference = tone["f"] - np.interp(tone["t"], plain["t"], plain["f"])
    deviations = tone_deviations(tone["t"], difference, TONES_HZ, start, start + TONE_SPAN_NS * 1e-9)
    pushing_tones = deviations * 1e3 / TONE_V
    ring_difference = tone["ring_f"] - np.interp(tone["ring_t"], plain["ring_t"], plain["ring_f"])
    ring_tones = tone_deviations(tone["ring_t"], ring_difference, TONES_HZ, start,
                                 start + TONE_SPAN_NS * 1e-9) * 1e3 / TONE_V
    grid = np.linspace(start, start + TONE_SPAN_NS * 1e-9, 2001)
    ripple = (np.interp(grid, tone["wave_t"], tone["wave_vctrl"])
              - np.interp(grid, plain["wave_t"], plain["wave_vctrl"]))
    vctrl_share = tone_deviations(grid, ripple, TONES_HZ, grid[0], grid[-1]) / TONE_V

    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"kvco_lock_ghz_per_v = {kvco:.3f}")
    print(f"load_check_vctrl_v = {v_whole:.4f}")
    print(f"load_check_f_whole_mmd_ghz = {f_whole:.4f}")
    print(f"load_check_f_input_stage_ghz = {f_input:.4f}")
    print(f"load_check_f_ramp_ghz = {f_ramp:.4f}")
    print(f"ramp_against_still_pct = {100 * (f_ramp / f_input - 1):.2f}")
    print(f"vring_low_v = {vring_ends[0]:.4f}")
    print(f"vring_high_v = {vring_ends[1]:.4f}")
    print(f"pushing_step_mhz_per_v = {abs(pushing_step):.2f}")
    print(f"pushing_step_signed_mhz_per_v = {pushing_step:.2f}")
    for hz, value in zip(TONES_HZ, pushing_tones):
        print(f"pushing_tone_{hz / 1e6:.0f}mhz_ckv_mhz_per_v = {value:.2f}")
    for hz, value, share in zip(TONES_HZ, ring_tones, vctrl_share):
        print(f"pushing_tone_{hz / 1e6:.0f}mhz_ring_node_mhz_per_v = {value:.2f}")
        print(f"vctrl_ripple_tone_{hz / 1e6:.0f}mhz_pct_of_vdd = {100 * share:.3f}")
    # The ring's own node carries the oscillator's pushing; CKV adds the output buffer's
    # supply-dependent delay, a phase modulation that the loop does not integrate.
    print(f"pushing_max_mhz_per_v = {max(abs(pushing_step), ring_tones.max()):.2f}")
    print(f"pushing_ckv_max_mhz_per_v = {max(abs(pushing_step), pushing_tones.max()):.2f}")


def main():
    base = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    crossing = at_crossing(corner, vdd, temp)
    views = print_views(os.environ["SIGNOFF_NETLIST"])
    print(f"run: osc bench, ring_core {views['ring_core']}, band_bank {views['band_bank']}, corner {corner}, {vdd} V, {temp:g} C",
          flush=True)
    runner = Runner(base, vdd)
    if crossing:
        print(f"crossing run: bands {', '.join(str(b) for b in CROSSING_BANDS)} only, no lock-point figures")
        coverage(runner, vdd, CROSSING_BANDS)
    else:
        curves, low, high = coverage(runner, vdd, range(BANDS))
        try:
            lock_figures(runner, vdd, curves, low, high)
        except NoLockPoint as error:
            # The coverage figures stand, and the rows on the lock point's figures find none here.
            print(f"no lock point: {error}, so no gain or pushing figures at this corner")
    ramps = sum(value for name, value in runner.cpu.items() if name.startswith("ramp"))
    print(f"cpu_ramps_minutes = {ramps / 60:.2f}")
    for name, value in sorted(runner.cpu.items()):
        if not name.startswith("ramp"):
            print(f"cpu_{name}_minutes = {value / 60:.2f}")
    print(f"cpu_minutes = {sum(runner.cpu.values()) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KitError, OscillatorError, WaveformError, subprocess.CalledProcessError, KeyError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
