#!/usr/bin/env python3
"""Closed-loop bench: the fraction-tick loop at one corner, on transistors."""

import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.edges import crossings  # noqa: E402
from measure.lock import lock_report  # noqa: E402
from measure.phase import indexed_phase_errors, step_response  # noqa: E402
from measure.power import average_power  # noqa: E402
from measure.waveform import WaveformError, load_waveform  # noqa: E402
from model.modulator_reference import simulate  # noqa: E402
from benches.kit import KitError, standard_cells  # noqa: E402

FREF = 50e6
TREF = 1 / FREF
N_INTEGER = 20
FRAC_WORD = 52429

TIMING_CYCLES = 10
SETTLE_LIMIT_MIN = 30.0
TRANSISTOR_STEP = 20e-12
BEHAVIOURAL_STEP = 200e-12

# Settling run: quarter-cycle phase step at N = 20, then 20.05
CLOSE_AFTER_EDGE = 6
FRAC_TIME = 3.5e-6
END_TIME = 5.5e-6
LOCK_WINDOW = 1.0e-6
SETTLE_BAND = 0.25e-9

# Short transistor runs of the two-run form, started in lock at 20.05
SHORT_CYCLES = 10
SHORT_CLOSE_EDGE_LEAST = 8
LAG_OFFSET = 1.0e-9

# Preset codes and voltages, as calibration leaves them at N = 20 (1.0 GHz)
PRESETS = {
    "tt": {"band": 4, "code": 20, "vctrl": 1.45},
    "slow": {"band": 3, "code": 20, "vctrl": 1.36},
    "fast": {"band": 8, "code": 20, "vctrl": 1.53},
}
TRIM_MID = 64

DRIVER = "sky130_fd_sc_hd__buf_2"
BRIDGE_DELAY = "1e-12"


class BenchError(RuntimeError):
    """The bench could not produce a figure."""


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def control_lines(preset, vdd, close_time):
    """Control inputs of pll_core: static ones tied to a rail, the pump code driven."""
    lines = ["* pump code through kit buffers, written when the sequencer closes the loop"]
    nets = {}
    close = f"PWL(0 0 {close_time:.12e} 0 {close_time + 100e-12:.12e} {vdd})"
    for k, bit in zip(range(5, -1, -1), bits(preset["code"], 6)):
        lines.append(f"Vcode{k} code{k}_src 0 {close if bit else 0}")
        lines.append(f"Xcode{k} code{k}_src 0 0 vdrv vdrv code{k} {DRIVER}")
        nets[f"CODE{k}"] = f"code{k}"

    def tie(name, bit):
        nets[name] = "vdda" if bit else "0"

    for k, bit in zip(range(3, -1, -1), bits(preset["band"], 4)):
        tie(f"BAND{k}", bit)
    for k, bit in zip(range(6, -1, -1), bits(TRIM_MID, 7)):
        tie(f"TRIM{k}", bit)
    for name, bit in (("OFFSET_EN", 1), ("PRECHARGE1", 0), ("PRECHARGE0", 0), ("BIAS_EN", 1),
                      ("CAL_EN", 0), ("CAL_SEL1", 0), ("CAL_SEL0", 0), ("CMP_CLK", 0),
                      ("DC_EN", 0)):
        tie(name, bit)
    return lines, nets


def supplies_and_reference(vdd, ref_anchor, stop_time):
    """Supplies and the 50 MHz reference, a PWL source through kit inverters.

    ref_anchor is the REF edge paired with the DIV edge before the loop closes. With
    the pump off while DIV runs in, the tri-state detector can settle in either of
    its two steady patterns, DN from each DIV edge to the next REF edge being the
    wrong one. One extra REF pulse in the low half of that period leaves it in the
    UP pattern of a locked loop, whichever it was in. Without an anchor the
    reference runs plain, a quarter period in.
    """
    start = TREF / 4 if ref_anchor is None else ref_anchor % TREF
    extra = None if ref_anchor is None else ref_anchor + TREF / 2 + 0.5e-9
    points = ["0 0"] if start > 0 else []
    for k in range(int(stop_time / TREF) + 2):
        rise = start + k * TREF
        points += [f"{rise:.12e} 0", f"{rise + 100e-12:.12e} {vdd}",
                   f"{rise + TREF / 2:.12e} {vdd}", f"{rise + TREF / 2 + 100e-12:.12e} 0"]
        if extra is not None and rise < extra < rise + TREF:
            points += [f"{extra:.12e} 0", f"{extra + 100e-12:.12e} {vdd}",
                       f"{extra + 1e-9:.12e} {vdd}", f"{extra + 1.1e-9:.12e} 0"]
    return [
        "* supplies: the IP alone on vdda",
        f"Vdda vdda 0 {vdd}",
        f"Vdrv vdrv 0 {vdd}",
        "",
        "* 50 MHz reference through kit inverters, one extra pulse before the loop closes",
        "Vref ref_src 0 PWL(" + " ".join(points) + ")",
        "Xref1 ref_src 0 0 vdrv vdrv ref_b sky130_fd_sc_hd__inv_2",
        "Xref2 ref_b 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_4",
        "",
    ]


def modulator_lines(vdd, workdir, behavioural, frac_time):
    """The modulator in d_cosim, clocked by DIV, driving N through kit buffers.

    The behavioural run takes the same module with the mmd's retiming added, which
    gives the ratio that applies to each DIV period.
    """
    module = "loop_divider_model" if behavioural else "loop_modulator"
    applied = " q4_d q3_d q2_d q1_d q0_d" if behavioural else ""
    frac_on = f"PWL(0 0 {frac_time:.12e} 0 {frac_time + 100e-12:.12e} {vdd})" if frac_time > 0 \
        else f"{vdd}"
    return [
        "* modulator in d_cosim, clocked by DIV",
        # Icarus clears only on a falling edge after time zero, so clear_n starts high.
        f"Vclear clear_src 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd})",
        f"Vfrac frac_src 0 {frac_on}",
        "Aadc [div clear_src frac_src] [div_d clear_d frac_d] to_digital",
        f"Amod [div_d clear_d frac_d] [n4_d n3_d n2_d n1_d n0_d{applied}] modulator_model",
        "Adac [n4_d n3_d n2_d n1_d n0_d] [n4_a n3_a n2_a n1_a n0_a] to_analog",
        *([] if behavioural else
          [f"Xnbuf{k} n{k}_a 0 0 vdrv vdrv n{k} {DRIVER}" for k in range(5)]),
        f".model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} "
        f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
        "t_rise=50p t_fall=50p)",
        f'.model modulator_model d_cosim(simulation="ivlng" sim_args=["{workdir}/{module}.vvp"] delay=10p)',
        "",
    ]


def transistor_core(nets):
    """pll_core whole: every analog block and divider on transistors."""
    port = nets.__getitem__
    return [
        "* the IP",
        "Xpll ref n4 n3 n2 n1 n0 "
        + " ".join(port(f"CODE{k}") for k in range(5, -1, -1))
        + f" {port('OFFSET_EN')} {port('PRECHARGE1')} {port('PRECHARGE0')}"
        + f" {port('BIAS_EN')} {port('CAL_EN')} {port('CAL_SEL1')} {port('CAL_SEL0')} "
        + " ".join(port(f"BAND{k}") for k in range(3, -1, -1)) + " "
        + " ".join(port(f"TRIM{k}") for k in range(6, -1, -1))
        + f" {port('CMP_CLK')} {port('DC_EN')} div vctrl ckv clk_out duty_hi vdda 0 pll_core",
        "Cconverter clk_out 0 200f",
        "",
    ]


def behavioural_core(nets, vdd, fit):
    """Detector, pump, filter and bias on transistors; oscillator and divider behavioural.

    The divider's phase runs as a quadrature oscillator at f(VCTRL) / N, so the run
    needs no step finer than the detector's edges. N is retimed on DIV's falling edge
    and applied from the next rising edge, as in the mmd.
    """
    port = nets.__getitem__
    polynomial = " + ".join(f"({c:.8e})*pwr(v(vctrl),{k})" for k, c in enumerate(fit))
    return [
        "* detector, pump, filter and bias on transistors",
        "Xpfd ref div up upb dn dnb vdda 0 pfd",
        "Xpump up upb dn dnb "
        + " ".join(port(f"CODE{k}") for k in range(5, -1, -1))
        + f" {port('OFFSET_EN')} {port('PRECHARGE1')} {port('PRECHARGE0')} vcal vctrl_pump c1top iref vdda 0 charge_pump",
        "Xfilter vctrl_pump c1top vctrl 0 loop_filter",
        f"Xbias {port('BIAS_EN')} {port('CAL_EN')} {port('CAL_SEL1')} {port('CAL_SEL0')} iref vcal vbn vdda 0 bias_gen",
        "Cfollower vctrl 0 30f",
        "",
        "* behavioural oscillator and divider (fitted to this corner's oscillator run)",
        f"Bfvco fvco 0 V = {polynomial}",
        "Aratio [q4_d q3_d q2_d q1_d q0_d] [q4 q3 q2 q1 q0] to_analog",
        "Bratio_applied ratio 0 V = max(8, ("
        + "+".join(f"{2**k}*v(q{k})" for k in range(5)) + f")/{vdd})",
        "Cphase_x phase_x 0 1p",
        "Cphase_y phase_y 0 1p",
        "Bphase_x 0 phase_x I = 1p*(-6.283185307e9*v(fvco)/v(ratio)*v(phase_y)"
        " + 1e8*(1-v(phase_x)*v(phase_x)-v(phase_y)*v(phase_y))*v(phase_x))",
        "Bphase_y 0 phase_y I = 1p*(6.283185307e9*v(fvco)/v(ratio)*v(phase_x)"
        " + 1e8*(1-v(phase_x)*v(phase_x)-v(phase_y)*v(phase_y))*v(phase_y))",
        f"Bdiv_edge div_edge 0 V = {vdd / 2}*(1+tanh(20*v(phase_y)))",
        "Xdiv1 div_edge 0 0 vdda vdda div_b sky130_fd_sc_hd__inv_2",
        "Xdiv2 div_b 0 0 vdda vdda div sky130_fd_sc_hd__inv_4",
        "",
    ]


def deck(corner, vdd, header, netlist, workdir, name, stop_time, ref_anchor, preset,
         close_time, frac_time, probes, fit=None):
    """A closed-loop deck, whole on transistors or with a behavioural oscillator."""
    control, nets = control_lines(preset, vdd, close_time)
    vctrl = preset["vctrl"]
    c1top = preset.get("c1top", vctrl)
    behavioural = fit is not None
    if behavioural:
        core = behavioural_core(nets, vdd, fit)
        initial = f".ic v(vctrl)={vctrl} v(vctrl_pump)={vctrl} v(c1top)={c1top} v(phase_x)=1 v(phase_y)=0"
        includes = []
        step = BEHAVIOURAL_STEP
    else:
        core = transistor_core(nets)
        initial = f".ic v(vctrl)={vctrl} v(xpll.vctrl_pump)={vctrl} v(xpll.c1top)={c1top}"
        includes = [
            f".include {ROOT}/circuits/vco.spice",
            f".include {ROOT}/circuits/mmd.spice",
            f".include {ROOT}/circuits/duty_corrector.spice",
            f".include {ROOT}/build/netlist/pll_core.spice",
        ]
        step = TRANSISTOR_STEP
    probes = " ".join(probes)

    lines = [
        f"* fraction-tick closed loop at {corner}, "
        + ("behavioural oscillator and divider" if behavioural else "transistors"),
        f".include {header}",
        f".include {netlist}",
        *includes,
        "",
        *supplies_and_reference(vdd, ref_anchor, stop_time),
        *control,
        "",
        *modulator_lines(vdd, workdir, behavioural, frac_time),
        *core,
        "* preset voltages",
        initial,
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"save {probes}",
        f"tran {TRANSISTOR_STEP:.3e} {stop_time:.6e} 0 {step:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"linearize {probes}",
        f"wrdata {workdir}/{name}.txt {probes}",
        ".endc",
        ".end",
        "",
    ]
    levels = [line.split(None, 1)[1] for line in includes]
    return write_deck(workdir / f"{name}.cir", lines, netlist, levels)
def write_deck(path, lines, netlist, levels=()):
    """Write a deck with the kit cells that it and its levels use beyond the netlist's."""
    text = "\n".join(lines)
    used = [text] + [Path(level).read_text() for level in levels]
    extra = standard_cells(used, Path(netlist).read_text())
    cells = path.with_name(path.stem + "_kit_cells.spice")
    cells.write_text(extra)
    text = text.replace(f".include {netlist}", f".include {netlist}\n.include {cells}", 1)
    path.write_text(text)
    return path


def run_ngspice(path, log):
    """Run one deck; return the child CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(path)], stdout=stream,
                                stderr=subprocess.STDOUT, cwd=path.parent)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = Path(log).read_text(errors="replace")
    # A missing or stale co-simulation image is only a warning in ngspice.
    failed = ("Error" in text or "mismatched XSPICE/co-simulator" in text
              or "Simulation interrupted" in text)
    if result.returncode != 0 or failed:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {path.name} (rc {result.returncode}):\n{tail}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def modulator_excursion(t_vco):
    """Largest DIV-edge displacement of the 20.05 sequence, in seconds."""
    sequence = np.asarray(simulate([(FRAC_WORD, N_INTEGER)] * 4000), dtype=float)
    steady = sequence[100:]
    drift = np.cumsum(steady - steady.mean())
    return float(np.max(np.abs(drift - drift.mean()))) * t_vco


def up_only_widths(t, up, dn, vdd, start, end):
    """UP-only time of each detector cycle: DN's rise minus UP's rise."""
    up_rise = crossings(t, up, vdd / 2, rising=True)
    dn_rise = crossings(t, dn, vdd / 2, rising=True)
    up_rise = up_rise[(up_rise >= start) & (up_rise < end)]
    widths = []
    for edge in up_rise:
        later = dn_rise[dn_rise >= edge]
        if later.size == 0 or later[0] - edge > TREF / 2:
            raise BenchError(f"no DN reset follows the UP edge at {edge:.6e} s")
        widths.append(later[0] - edge)
    if not widths:
        raise BenchError("no UP pulse in the fractional segment")
    return np.asarray(widths)


def characterise_oscillator(corner, vdd, header, netlist, workdir, preset):
    """Oscillator frequency against VCTRL in the preset band, loaded as in pll_core."""
    points = preset["vctrl"] + np.linspace(-0.12, 0.12, 5)
    band = [vdd * b for b in bits(preset["band"], 4)]
    ratio = [vdd * b for b in bits(N_INTEGER, 5)]
    paths = []
    for index, point in enumerate(points):
        lines = [
            f"* oscillator characterisation at {corner}, VCTRL {point:.4f} V",
            f".include {header}",
            f".include {netlist}",
            f".include {ROOT}/circuits/vco.spice",
            f".include {ROOT}/circuits/mmd.spice",
            f"Vdd vdd 0 {vdd}",
            # A stiff source: through the filter's 22 kohm the follower's gate charge
            # takes over 100 ns to settle after the ring starts, and reads low.
            f"Vctrl vctrl 0 {point:.4f}",
            *[f"Vb{k} b{k} 0 {level}" for k, level in zip(range(3, -1, -1), band)],
            *[f"Vn{k} n{k} 0 {level}" for k, level in zip(range(4, -1, -1), ratio)],
            "Xvco vctrl b3 b2 b1 b0 ckv vdd 0 vco",
            "Xmmd ckv n4 n3 n2 n1 n0 div vdd 0 mmd",
            "Xdiv2 ckv ck2 vdd 0 div2",
            "Xbuffer ck2 ckb ckbn vdd 0 clock_buffer",
            "Cwire ckv 0 20f",
            ".control",
            "set num_threads=1",
            "option method=trap",
            f"tran {TRANSISTOR_STEP:.3e} 50n",
            f"meas tran first when v(ckv)={vdd / 2} rise=8",
            f"meas tran last when v(ckv)={vdd / 2} rise=24",
            "echo point $&first $&last",
            ".endc",
            ".end",
            "",
        ]
        levels = [ROOT / "circuits/vco.spice", ROOT / "circuits/mmd.spice"]
        paths.append(write_deck(workdir / f"oscillator_{index}.cir", lines, netlist, levels))
    run_parallel(paths)

    frequencies = []
    for point, path in zip(points, paths):
        found = [line.split() for line in path.with_suffix(".log").read_text().splitlines()
                 if line.startswith("point ")]
        if len(found) != 1 or len(found[0]) != 3:
            raise BenchError(f"{path.name}: no frequency measured")
        first, last = float(found[0][1]), float(found[0][2])
        frequencies.append((point, 16 / (last - first)))
        print(f"oscillator point {point:.3f} V: {frequencies[-1][1] / 1e9:.4f} GHz")
    volts, hertz = np.array(frequencies).T
    return np.polynomial.polynomial.polyfit(volts, hertz / 1e9, 2)


def locking_voltage(fit, guess):
    """VCTRL at which the fitted oscillator runs at N times fref."""
    target = N_INTEGER * FREF / 1e9
    roots = np.polynomial.polynomial.polyroots(np.array(fit) - [target, 0, 0])
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and abs(r.real - guess) < 0.2]
    if not real:
        raise BenchError(f"the preset band does not reach {target:.3f} GHz near {guess:.3f} V")
    return float(min(real, key=lambda r: abs(r - guess)))


def run_parallel(paths):
    """Run decks side by side, one ngspice thread each."""
    with ThreadPoolExecutor(max_workers=len(paths)) as pool:
        return list(pool.map(lambda path: run_ngspice(path, path.with_suffix(".log")), paths))


def settling_probes(behavioural):
    inner = "" if behavioural else "xpll."
    return ["v(ref)", "v(div)", "v(vctrl)", f"v({inner}c1top)", f"v({inner}up)",
            f"v({inner}dn)", "i(vdda)"]


def analyse_settling(workdir, name, vdd, close_time, behavioural, prefix):
    """Phase step, lock at 20.05 and the UP-only width from a settling run."""
    probes = settling_probes(behavioural)
    t, ref, div, vctrl, c1top, up, dn, supply = load_waveform(workdir / f"{name}.txt", probes)
    ref_edges = crossings(t, ref, vdd / 2, rising=True)
    div_edges = crossings(t, div, vdd / 2, rising=True)

    # Phase step
    step_ref = ref_edges[(ref_edges > close_time) & (ref_edges < FRAC_TIME)]
    errors = indexed_phase_errors(step_ref, div_edges)
    response = step_response(errors, step_ref, close_time, SETTLE_BAND)
    print(f"{prefix}step_initial_error_ns = {errors[0] * 1e9:.3f}")
    print(f"{prefix}step_final_error_ns = {response.final * 1e9:.3f}")
    print(f"peak_error_ns = {abs(response.peak) * 1e9:.3f}")
    print(f"settling_us = {response.settling_time * 1e6:.3f}")

    # Integer-mode frequency and the modulator's excursion
    integer_edges = div_edges[(div_edges > FRAC_TIME - 1e-6) & (div_edges < FRAC_TIME)]
    f_vco = N_INTEGER / np.mean(np.diff(integer_edges))
    excursion = modulator_excursion(1 / f_vco)
    print(f"{prefix}f_vco_ghz = {f_vco / 1e9:.5f}")
    print(f"excursion_ns = {excursion * 1e9:.3f}")

    # Lock over the last microsecond at 20.05, bounded at REF falling edges
    last = ref_edges[ref_edges < END_TIME - TREF][-1]
    window_end = last + TREF / 2
    window_start = ref_edges[ref_edges >= window_end - LOCK_WINDOW][0] + TREF / 2
    report = lock_report(ref_edges, div_edges, t, vctrl, window_start, window_end, excursion)
    print(f"{prefix}ref_count = {report.ref_count}")
    print(f"{prefix}div_count = {report.div_count}")
    print(f"{prefix}phase_deviation_ns = {report.worst_deviation * 1e9:.3f}")
    print(f"{prefix}vctrl_drift_mv = {report.vctrl_drift * 1e3:.3f}")
    print(f"{prefix}locked = {report.locked}")

    fraction_start = FRAC_TIME + 0.5e-6
    widths = up_only_widths(t, up, dn, vdd, fraction_start, t[-1])
    in_window = t > window_start
    return {
        "locked": report.locked,
        "lag": report.mean_error,
        "vctrl": float(np.mean(vctrl[in_window])),
        "c1top": float(np.mean(c1top[in_window])),
        "up_only_min": float(widths.min()),
        "power": average_power(t, supply, vdd, fraction_start, t[-1], convention="source"),
    }


def short_probes():
    return ["v(ref)", "v(div)", "v(xpll.c1top)", "v(ckv)", "v(n4)", "v(n3)", "v(n2)",
            "v(n1)", "v(n0)", "v(xpll.up)", "v(xpll.dn)", "i(vdda)"]


def analyse_short(workdir, name, vdd, close_time, stop_time):
    """Counts, pump correction and power of a short transistor run."""
    t, ref, div, c1top, ckv, *rest = load_waveform(workdir / f"{name}.txt", short_probes())
    ratio_bits, up, dn, supply = rest[:5], rest[5], rest[6], rest[7]
    ref_edges = crossings(t, ref, vdd / 2, rising=True)
    div_edges = crossings(t, div, vdd / 2, rising=True)
    div_falls = crossings(t, div, vdd / 2, rising=False)
    ckv_edges = crossings(t, ckv, vdd / 2, rising=True)

    # N at each retiming edge governs the period that starts at the next DIV rise
    errors = 0
    checked = 0
    for rise, following in zip(div_edges[:-1], div_edges[1:]):
        if rise < close_time:
            continue
        falls = div_falls[div_falls < rise]
        if falls.size == 0:
            continue
        sample = np.searchsorted(t, falls[-1]) - 1
        commanded = sum(int(ratio_bits[4 - k][sample] > vdd / 2) << k for k in range(5))
        counted = int(np.count_nonzero((ckv_edges > rise) & (ckv_edges <= following)))
        checked += 1
        errors += counted != commanded
    ref_window = ref_edges[(ref_edges > close_time) & (ref_edges < stop_time - TREF)]
    div_window = div_edges[(div_edges > ref_window[0]) & (div_edges < ref_window[-1] + TREF)]
    if checked < SHORT_CYCLES - 2:
        raise BenchError(f"{name}: only {checked} DIV periods after the loop closed")

    lag = indexed_phase_errors(ref_window, div_edges)
    drift = c1top[-1] - np.interp(close_time, t, c1top)
    widths = up_only_widths(t, up, dn, vdd, close_time + TREF, t[-1])
    power = average_power(t, supply, vdd, close_time, t[-1], convention="source")
    return {
        "period_errors": errors,
        "periods": checked,
        "count_match": int(ref_window.size == div_window.size),
        "first_lag": float(lag[0]),
        "c1top_change": float(drift),
        "up_only_min": float(widths.min()),
        "power": power,
    }


def whole_run(common, preset, div_edges, settled):
    """The settling run on transistors alone, where it fits the time limit."""
    workdir, vdd = common[4], common[1]
    print("run: settling run on transistors, whole loop, single run at this corner")
    anchor = div_edges[CLOSE_AFTER_EDGE - 1]
    close_time = div_edges[CLOSE_AFTER_EDGE] + 2e-9
    path = deck(*common, "whole", END_TIME, anchor, dict(PRESETS[common[0]]),
                close_time, FRAC_TIME, settling_probes(False))
    run_ngspice(path, path.with_suffix(".log"))
    whole = analyse_settling(workdir, "whole", vdd, close_time, False, "")
    print(f"power_mw = {whole['power'] * 1e3:.3f}")
    print(f"up_only_min_ns = {whole['up_only_min'] * 1e9:.3f}")
    print(f"vctrl_locked_v = {whole['vctrl']:.4f}")
    return 0


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    preset = dict(PRESETS[corner])

    pll_netlist = ROOT / "build/netlist/pll_core.spice"
    if not pll_netlist.is_file():
        raise BenchError(f"{pll_netlist} is missing: run make netlist first")
    sources = ["logic/modulator.sv", "benches/loop_modulator.sv", "benches/loop_divider_model.sv"]
    for module in ("loop_modulator", "loop_divider_model"):
        subprocess.run(["iverilog", "-g2012", "-s", module, "-o", str(workdir / f"{module}.vvp"),
                        *(str(ROOT / source) for source in sources)], check=True)
    common = (corner, vdd, header, netlist, workdir)

    # Oscillator characterisation and the behavioural settling run
    fit = characterise_oscillator(corner, vdd, header, netlist, workdir, preset)
    preset["vctrl"] = locking_voltage(fit, preset["vctrl"])
    print(f"preset_vctrl_v = {preset['vctrl']:.4f}")
    path = deck(*common, "settling_timing", TIMING_CYCLES * TREF, None, preset, 1.0,
                FRAC_TIME, ["v(div)"], fit)
    run_ngspice(path, path.with_suffix(".log"))
    t, div = load_waveform(workdir / "settling_timing.txt", ["v(div)"])
    div_edges = crossings(t, div, vdd / 2, rising=True)
    if div_edges.size < CLOSE_AFTER_EDGE + 1:
        raise BenchError(f"behavioural DIV gave {div_edges.size} edges in ten reference cycles")
    anchor = div_edges[CLOSE_AFTER_EDGE - 1]
    close_time = div_edges[CLOSE_AFTER_EDGE] + 2e-9
    path = deck(*common, "settling", END_TIME, anchor, preset, close_time, FRAC_TIME,
                settling_probes(True), fit)
    cpu = run_ngspice(path, path.with_suffix(".log"))
    print("run: settling run, behavioural oscillator and dividers fitted at this corner, "
          f"detector, pump, filter and bias on transistors ({cpu / 60:.1f} CPU-minutes)")
    settled = analyse_settling(workdir, "settling", vdd, close_time, True, "settling_")
    preset.update(vctrl=settled["vctrl"], c1top=settled["c1top"])

    # Timing run on transistors: ten reference cycles at the settled voltages, pump off
    timing_stop = TIMING_CYCLES * TREF
    path = deck(*common, "timing", timing_stop, None, preset, 1.0, 0.0, ["v(div)"])
    cpu = run_ngspice(path, path.with_suffix(".log"))
    t, div = load_waveform(workdir / "timing.txt", ["v(div)"])
    div_edges = crossings(t, div, vdd / 2, rising=True)
    if div_edges.size < SHORT_CLOSE_EDGE_LEAST + 1:
        raise BenchError(f"DIV gave {div_edges.size} edges in the transistor timing run")
    settle_cpu_min = cpu / timing_stop * END_TIME / 60
    print(f"timing_cpu_s = {cpu:.1f}")
    print(f"projected_settling_cpu_min = {settle_cpu_min:.1f}")
    if settle_cpu_min <= SETTLE_LIMIT_MIN:
        return whole_run(common, preset, div_edges, settled)
    print(f"run: the settling run would take {settle_cpu_min:.0f} CPU-minutes on transistors, "
          "so the two-run form serves: the settling run above and ten reference cycles "
          "on transistors alone, started in lock")

    # Short transistor runs, DIV lagging and leading the locked phase. The loop closes
    # after the timing run's last DIV edge, once the follower's gate has recovered
    # from the ring's start.
    anchor = div_edges[-2]
    close_time = div_edges[-1] + 2e-9
    stop_time = close_time + SHORT_CYCLES * TREF
    lag = settled["lag"]
    paths = []
    for name, offset in (("lagging", LAG_OFFSET), ("leading", -LAG_OFFSET)):
        paths.append(deck(*common, name, stop_time, anchor - lag - offset, preset,
                          close_time, 0.0, short_probes()))
    run_parallel(paths)
    lagging = analyse_short(workdir, "lagging", vdd, close_time, stop_time)
    leading = analyse_short(workdir, "leading", vdd, close_time, stop_time)
    print("run: lagging and leading, whole loop on transistors at 20.05 for ten reference "
          f"cycles, DIV {LAG_OFFSET * 1e9:.1f} ns behind and ahead of the settled phase")
    for name, run in (("lagging", lagging), ("leading", leading)):
        print(f"{name}_first_lag_ns = {run['first_lag'] * 1e9:.3f}")
        print(f"{name}_period_errors = {run['period_errors']}")
        print(f"{name}_periods_checked = {run['periods']}")
        print(f"{name}_count_match = {run['count_match']}")
        print(f"{name}_c1top_change_mv = {run['c1top_change'] * 1e3:.4f}")
    counts_right = all(run["period_errors"] == 0 and run["count_match"] for run in (lagging, leading))
    correction_right = lagging["c1top_change"] > leading["c1top_change"]
    print(f"transistor_count_right = {int(counts_right)}")
    print(f"transistor_correction_right = {int(correction_right)}")

    # Figures of the loop
    locked = int(settled["locked"] and counts_right and correction_right)
    print(f"locked = {locked}")
    power = (lagging["power"] + leading["power"]) / 2
    print(f"power_mw = {power * 1e3:.3f}")
    up_only = min(settled["up_only_min"], lagging["up_only_min"], leading["up_only_min"])
    print(f"up_only_min_ns = {up_only * 1e9:.3f}")
    print(f"vctrl_locked_v = {settled['vctrl']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KitError, WaveformError, subprocess.CalledProcessError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
