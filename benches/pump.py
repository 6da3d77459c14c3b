#!/usr/bin/env python3
"""Reference spur from this corner's ring gain, at the detector lag where VCTRL does not drift."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.edges import crossings, frequency  # noqa: E402
from measure.power import window_mean  # noqa: E402
from measure.spur import fm_spur_dbc, lock_point, nearest_band, zero_drift_lag  # noqa: E402
from measure.waveform import WaveformError, load_waveform  # noqa: E402
from benches.kit import (  # noqa: E402
    KitError, NgspiceError, mmd_input_stage, print_views, run_ngspice, standard_cells, use_merged_netlist,
    views_label)

FREF = 50e6
PERIOD = 1 / FREF
TARGET_HZ = 20 * FREF
# Window bottoms from the oscillator's live region; the top is VDD - 0.25 V everywhere.
WINDOW_BOTTOM = {"tt": 1.14, "slow": 1.09, "fast": 1.15}
# Loop-gain target of the plan: 13 uA at 2.5 GHz/V and N = 20, in 0.5 uA codes.
CODE_GAIN = 26 * 2.5e9
TOP_CODE = 127
BAND_WINDOW_NS = 12
CURVE_POINTS = 7
LAGS_NS = (4.0, 7.0)
LAG_CYCLES = 7
# The lag run has no ring, so its longest step can be longer than the oscillator runs' 20 ps.
# At 40 ps the lag of zero drift at slow moved by 3 ps against 20 ps and the spur not at all,
# at 100 ps the lag moved by about 35 ps.
LAG_STEP_PS = 40
SETTLE_CYCLES = 3
# DUMP at the top code repeats from the first reference cycle to within 5 uV, so its own run
# reads one cycle after the lag run's settling time.
DUMP_CYCLES = SETTLE_CYCLES + 1
SPUR_NS = 400
SPUR_FROM_NS = 200
# Against 20 ps, a 30 ps longest step moved the spur run's ripple by 0.08%, the spur by less
# than 0.01 dB and the ring by 0.05%, with 30% fewer time points.
SPUR_STEP_PS = 30
DRIFT_LIMIT_MV_PER_US = 2.0

COMMON = """\
.include {header}
.include {netlist}
.include kit_cells.spice
.include {root}/circuits/vco.spice
Vdd vdd 0 {vdd}
"""

# CKV drives div2, the clock buffer and the mmd's input stage, as in pll_core. The rest of
# the mmd is left out because it costs ten times the ring's own simulation time.
LOADS = """\
{input_stage}
Ccki_cell cki 0 12f
Xdiv2 ckv ck2 vdd 0 div2
Xbuffer ck2 ckb ckbn vdd 0 clock_buffer
Cckb ckb 0 20f
Cckbn ckbn 0 20f
Cwire_ckv ckv 0 10f
"""

OSC_DECK = """\
* pump bench, oscillator run {name}
{common}
* bias with its calibration divider off, sinking the pedestal reference
Xbias vdd 0 0 0 0 iref iped vcal vbn vdd 0 bias_gen
Xiref iref iref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40

* VCTRL through about 1 kohm, as the precharge drives it
Vtune tune 0 PWL({tune})
Xsource tune vctrl 0 sky130_fd_pr__res_high_po W=1.41 L=4.5

{bands}
Xvco vctrl band3 band2 band1 band0 iped ckv vdd 0 vco
{loads}
* A zero on P1 moves the ring off its symmetric operating point, so it starts at once.
.ic v(xvco.p1)=0
.options method=trap
.control
set num_threads=1
save v(ckv) v(vctrl)
tran 20p {stop_ns}n 0 20p
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(ckv) v(vctrl)
.endc
.end
"""

LAG_COPY = """\
* copy {k}: code {code}, DIV {lag_ns} ns behind REF, OUT held at {vout} V
VDIV{k} divs{k} 0 {div_source}
XDDIV{k} divs{k} 0 0 vdd vdd div{k} sky130_fd_sc_hd__inv_2
XDREF{k} refs 0 0 vdd vdd ref{k} sky130_fd_sc_hd__inv_2
XPFD{k} ref{k} div{k} up{k} upb{k} dn{k} dnb{k} vdd 0 pfd
XBIAS{k} vdd 0 0 0 0 iref{k} iped{k} vcal{k} vbn{k} vdd 0 bias_gen
VPED{k} vdd iped{k} 0.7
XPUMP{k} up{k} upb{k} dn{k} dnb{k} {code_pins} 0 0 vcal{k} out{k} c1top{k} iref{k} vdd 0 charge_pump
VOUT{k} out{k} 0 {vout}
VC1TOP{k} c1top{k} 0 {vout}
"""

LAG_DECK = """\
* pump bench, detector and pump {title}
{common}
VREFS refs 0 PULSE({vdd} 0 2n 50p 50p 10n 20n)
{copies}
.options method=trap
.control
set num_threads=1
save {saves}
tran 20p {stop_ns}n 0 {lag_step_ps}p
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {saves}
.endc
.end
"""

SPUR_DECK = """\
* pump bench, spur run at the lag of zero drift
{common}
* REF and DIV at 50 MHz through kit inverters, DIV behind REF by the lag of zero drift
VREFS refs 0 PULSE({vdd} 0 2n 50p 50p 10n 20n)
VDIVS divs 0 PULSE({vdd} 0 {div_ns}n 50p 50p 10n 20n)
XDREF refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
XDDIV divs 0 0 vdd vdd div sky130_fd_sc_hd__inv_2

XPFD ref div up upb dn dnb vdd 0 pfd
XPUMP up upb dn dnb {code_pins} 0 0 vcal cp c1top iref vdd 0 charge_pump
XFILTER cp c1top vctrl 0 loop_filter
Xbias vdd 0 0 0 0 iref iped vcal vbn vdd 0 bias_gen
{bands}
Xvco vctrl band3 band2 band1 band0 iped ckv vdd 0 vco
{loads}
* The filter starts at the lock voltage, so only the ripple has to settle.
.ic v(cp)={vlock} v(c1top)={vlock} v(vctrl)={vlock} v(xfilter.mid)={vlock} v(xvco.p1)=0
.options method=trap
.control
set num_threads=1
save v(vctrl) v(c1top) v(ckv)
tran 20p {stop_ns}n 0 {spur_step_ps}p
set wr_singlescale
set wr_vecnames
wrdata spur.dat v(vctrl) v(c1top) v(ckv)
.endc
.end
"""


class BenchError(RuntimeError):
    """A run that cannot be judged."""


def code_pins(code):
    """Pump code and offset pins for the deck: code bits, offset on, scale 0."""
    if not 0 < code <= TOP_CODE:
        raise BenchError(f"pump code {code} outside 1 to {TOP_CODE}")
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(6, -1, -1)) + " vdd 0 0"


def static_bands(band, vdd):
    lines = []
    for bit in range(3, -1, -1):
        level = 0 if (band >> bit) & 1 else vdd
        lines.append(f"Vband{bit}_in band{bit}_in 0 {level}")
        lines.append(f"Xband{bit} band{bit}_in 0 0 vdd vdd band{bit} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


def stepped_bands(vdd, window_ns):
    """Band k during the k-th window, every bit through a kit inverter."""
    lines = []
    for bit in range(3, -1, -1):
        width = window_ns * 2**bit
        lines.append(f"Vband{bit}_in band{bit}_in 0 PULSE({vdd} 0 {width}n 50p 50p {width - 0.05:.2f}n {2 * width}n)")
        lines.append(f"Xband{bit} band{bit}_in 0 0 vdd vdd band{bit} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


class Runner:
    def __init__(self, base, vdd):
        self.base = base
        self.vdd = vdd
        base.mkdir(parents=True, exist_ok=True)
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        self.common = COMMON.format(header=header, netlist=netlist, root=ROOT, vdd=vdd)
        self.loads = LOADS.format(input_stage=mmd_input_stage(ROOT))
        texts = [OSC_DECK, LAG_COPY, SPUR_DECK, static_bands(0, vdd)]
        texts += [(ROOT / "circuits" / name).read_text() for name in ("vco.spice", "mmd.spice")]
        (base / "kit_cells.spice").write_text(standard_cells(texts, Path(netlist).read_text()))
        self.cpu = {}

    def run(self, name, deck):
        try:
            log, self.cpu[name] = run_ngspice(self.base, name, deck)
        except NgspiceError as error:
            raise BenchError(str(error)) from error
        if "Error" in log or "Simulation interrupted" in log or "Timestep too small" in log:
            raise BenchError(f"{name}: ngspice reported an error, see {self.base / name}.log")
        return self.base / f"{name}.dat"


def ckv_frequency(t, ckv, vdd, start, end):
    rises = crossings(t, ckv, vdd / 2, rising=True, hysteresis=vdd / 5)
    inside = rises[(rises >= start) & (rises <= end)]
    if inside.size < 2:
        raise BenchError(f"CKV has {inside.size} rising edges in {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    return frequency(inside)


def band_scan(runner, tune):
    stop = 16 * BAND_WINDOW_NS
    deck = OSC_DECK.format(name="bands", common=runner.common, loads=runner.loads, tune=f"0 {tune}",
                           bands=stepped_bands(runner.vdd, BAND_WINDOW_NS), stop_ns=stop)
    t, ckv, _ = load_waveform(runner.run("bands", deck), ["v(ckv)", "v(vctrl)"])
    window = BAND_WINDOW_NS * 1e-9
    return {band: ckv_frequency(t, ckv, runner.vdd, band * window + window / 2, (band + 1) * window)
            for band in range(16)}


def tuning_curve(runner, band, volts):
    window = BAND_WINDOW_NS * 1e-9
    points = []
    for k, volt in enumerate(volts):
        points += [f"{k * window + (100e-12 if k else 0):.4g} {volt:.4f}", f"{(k + 1) * window:.4g} {volt:.4f}"]
    deck = OSC_DECK.format(name="curve", common=runner.common, loads=runner.loads, tune=" ".join(points),
                           bands=static_bands(band, runner.vdd), stop_ns=len(volts) * BAND_WINDOW_NS)
    t, ckv, _ = load_waveform(runner.run("curve", deck), ["v(ckv)", "v(vctrl)"])
    return [ckv_frequency(t, ckv, runner.vdd, k * window + window / 2, (k + 1) * window)
            for k in range(len(volts))]


def div_steps(vdd, lags_ns, cycles):
    """DIV source falling (DIV rising after its inverter) lag ns after each REF edge, one lag per block."""
    points = [f"0 {vdd}"]
    for block, lag in enumerate(lags_ns):
        for cycle in range(cycles):
            edge = 2 + 20 * (block * cycles + cycle) + lag
            points += [f"{edge:.3f}n {vdd}", f"{edge + 0.05:.3f}n 0", f"{edge + 10:.3f}n 0", f"{edge + 10.05:.3f}n {vdd}"]
    return "PWL(" + " ".join(points) + ")"


def lag_runs(runner, code, vlock, vtop):
    """Mean pump current at each lag in turn, and DUMP at the top code, in two runs at once."""
    sweep = LAG_COPY.format(k="a", code=code, lag_ns=" then ".join(f"{lag}" for lag in LAGS_NS), vout=f"{vlock:.4f}",
                            div_source=div_steps(runner.vdd, LAGS_NS, LAG_CYCLES), code_pins=code_pins(code))
    top = LAG_COPY.format(k="c", code=TOP_CODE, lag_ns=5.0, vout=f"{vtop:.4f}",
                          div_source=div_steps(runner.vdd, [5.0], DUMP_CYCLES), code_pins=code_pins(TOP_CODE))
    lag_saves, dump_saves = "i(vouta)", "v(outc) v(xpumpc.dump)"
    decks = {
        "lags": LAG_DECK.format(title="at fixed lags", name="lags", common=runner.common, copies=sweep,
                                saves=lag_saves, stop_ns=len(LAGS_NS) * LAG_CYCLES * 20 + 2, vdd=runner.vdd,
                                lag_step_ps=LAG_STEP_PS),
        "dump": LAG_DECK.format(title="at the top code", name="dump", common=runner.common, copies=top,
                                saves=dump_saves, stop_ns=DUMP_CYCLES * 20 + 2, vdd=runner.vdd,
                                lag_step_ps=LAG_STEP_PS),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        paths = dict(zip(decks, pool.map(runner.run, decks, decks.values())))
    t, current = load_waveform(paths["lags"], lag_saves.split())

    # mean current over whole reference cycles once each lag has settled
    means = []
    for block in range(len(LAGS_NS)):
        start = (block * LAG_CYCLES + SETTLE_CYCLES) * PERIOD + 1e-9
        end = (block + 1) * LAG_CYCLES * PERIOD + 1e-9
        means.append(window_mean(t, current, start, end))

    t, out_c, dump_c = load_waveform(paths["dump"], dump_saves.split())
    settled = t >= SETTLE_CYCLES * PERIOD
    dump_error = float(np.max(np.abs(dump_c[settled] - out_c[settled])))
    return means, dump_error


def spur_run(runner, band, code, vlock, lag, kvco):
    deck = SPUR_DECK.format(common=runner.common, loads=runner.loads, bands=static_bands(band, runner.vdd),
                            code_pins=code_pins(code), vlock=f"{vlock:.4f}", div_ns=f"{2 + lag * 1e9:.4f}",
                            vdd=runner.vdd, stop_ns=SPUR_NS, spur_step_ps=SPUR_STEP_PS)
    t, vctrl, c1top, ckv = load_waveform(runner.run("spur", deck), ["v(vctrl)", "v(c1top)", "v(ckv)"])
    start = SPUR_FROM_NS * 1e-9
    spur = fm_spur_dbc(t, vctrl, FREF, kvco, start=start)
    settled = t >= start
    drift = np.polyfit(t[settled], c1top[settled], 1)[0]
    ring = ckv_frequency(t, ckv, runner.vdd, start, t[-1])
    return spur, drift, float(np.mean(vctrl[settled])), ring


def main():
    base = Path(os.environ.get("SIGNOFF_DIR", ".")) / "pump"
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if corner not in WINDOW_BOTTOM:
        raise BenchError(f"no control window known for corner {corner}")
    bottom, top = WINDOW_BOTTOM[corner], vdd - 0.25
    view = views_label(print_views(os.environ["SIGNOFF_NETLIST"]))
    use_merged_netlist(base)
    runner = Runner(base, vdd)

    # band nearest 1.0 GHz at the window's middle, then its curve across the window
    middle = (bottom + top) / 2
    freqs = band_scan(runner, middle)
    band = nearest_band(freqs, TARGET_HZ)
    volts = np.linspace(bottom + 0.02, top - 0.02, CURVE_POINTS)
    for _ in range(3):
        curve = tuning_curve(runner, band, volts)
        if min(curve) <= TARGET_HZ <= max(curve):
            break
        # a lower band number is a faster band
        band += -1 if TARGET_HZ > max(curve) else 1
        if not 0 <= band <= 15:
            break
    vlock, kvco = lock_point(volts, curve, TARGET_HZ)
    code = int(round(CODE_GAIN / kvco))

    # lag of zero drift from two lags, DUMP at the top code
    means, dump_error = lag_runs(runner, code, vlock, top)
    lag = zero_drift_lag([1e-9 * lag for lag in LAGS_NS], means)
    if not 0 < lag < PERIOD / 2:
        raise BenchError(f"lag of zero drift {lag * 1e9:.2f} ns is outside the detector's linear range")

    spur, drift, vmean, ring = spur_run(runner, band, code, vlock, lag, kvco)
    drift_mv_per_us = drift * 1e3 * 1e-6

    print(f"run: pump bench, {view}, {corner}; oscillator runs with the mmd's input stage, "
          "div2 and the clock buffer on CKV")
    for number, value in sorted(freqs.items()):
        print(f"band {number}: {value / 1e9:.4f} GHz at VCTRL {middle:.3f} V")
    for volt, value in zip(volts, curve):
        print(f"band {band} at {volt:.3f} V: {value / 1e9:.4f} GHz")
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"pump_code = {code}")
    print(f"run: detector and pump into held outputs, {LAG_CYCLES} cycles a lag, {view}, {corner}")
    for value, current in zip(LAGS_NS, means):
        print(f"lag {value:.1f} ns: mean pump current {current * 1e6:.4f} uA")
    print(f"lag_zero_drift_ns = {lag * 1e9:.4f}")
    print(f"run: detector and pump at code {TOP_CODE}, DIV 5 ns behind REF, OUT held at {top:.2f} V, "
          f"read over its last cycle of {DUMP_CYCLES}, {view}, {corner}")
    print(f"dump_error_top_code_mv = {dump_error * 1e3:.2f}")
    print(f"run: spur run, detector, pump, filter and vco on transistors, {SPUR_NS} ns, "
          f"judged over the last {SPUR_NS - SPUR_FROM_NS} ns, {view}, {corner}")
    print(f"ring_ghz = {ring / 1e9:.4f}")
    print(f"vctrl_v = {vmean:.4f}")
    print(f"drift_mv_per_us = {drift_mv_per_us:.4f}")
    print(f"ripple_50mhz_uv = {spur.amplitude * 1e6:.3f}")
    print(f"ref_spur_dbc = {spur.dbc:.2f}")
    cpu = sum(runner.cpu.values())
    print("cpu: " + ", ".join(f"{name} {seconds / 60:.2f}" for name, seconds in runner.cpu.items())
          + " CPU-minutes")
    print(f"cpu_minutes = {cpu / 60:.2f}")

    if abs(drift_mv_per_us) > DRIFT_LIMIT_MV_PER_US:
        raise BenchError(f"VCTRL drifts {drift_mv_per_us:.2f} mV/us at the lag of zero drift "
                         f"(limit {DRIFT_LIMIT_MV_PER_US})")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KitError, WaveformError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
