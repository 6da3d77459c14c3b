#!/usr/bin/env python3
"""Divider sequence bench: every DIV period against the commanded N."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.edges import crossings  # noqa: E402
from measure.waveform import WaveformError, load_waveform  # noqa: E402
from benches.kit import KitError, standard_cells  # noqa: E402

WARMUP = [16, 16]
SEQUENCE = [16, 15, 16, 15, 15, 16, 15, 15, 15, 16, 14, 18] + [21, 22] * 2 + [14, 17] * 2
FREQUENCIES_GHZ = (0.8, 1.2)
SEQUENCER_DELAY_NS = 1.5
# Periods are counted, not timed to a picosecond, so 30 steps a cycle serve here and
# the error control still shortens the step on every edge.
STEPS_PER_CYCLE = 30
BITS = ("n4", "n3", "n2", "n1", "n0")

DECK = """\
* divider sequence bench at {ghz} GHz
.include {header}
.include {netlist}
.include kit_cells.spice
.include {root}/circuits/mmd.spice

Vdd vdd 0 {vdd}

* CKV squared up by a kit inverter chain
* A sine drives the chain because it sets no breakpoints, which keeps the step count down.
Vclock clock_source 0 SIN({half_vdd} {swing} {ghz}G)
Xclock1 clock_source 0 0 vdd vdd clock_mid sky130_fd_sc_hd__inv_2
Xclock2 clock_mid 0 0 vdd vdd ckv sky130_fd_sc_hd__inv_4

Xdut ckv n4 n3 n2 n1 n0 div vdd 0 mmd

* DIV loads: detector input and modulator clock
Xdiv_load1 div 0 0 vdd vdd div_load1 sky130_fd_sc_hd__inv_2
Xdiv_load2 div 0 0 vdd vdd div_load2 sky130_fd_sc_hd__inv_2

* sequencer in Icarus, N through kit buffers
Adiv_bridge [div] [div_digital] div_adc
.model div_adc adc_bridge in_low={half_vdd} in_high={half_vdd} rise_delay=1p fall_delay=1p
Asequencer [div_digital] [n4_digital n3_digital n2_digital n1_digital n0_digital] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["divider_sequencer"] delay=1p
Abits [n4_digital n3_digital n2_digital n1_digital n0_digital] [n4_source n3_source n2_source n1_source n0_source] bits_dac
.model bits_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
Xn4 n4_source 0 0 vdd vdd n4 sky130_fd_sc_hd__buf_1
Xn3 n3_source 0 0 vdd vdd n3 sky130_fd_sc_hd__buf_1
Xn2 n2_source 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_1
Xn1 n1_source 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_1
Xn0 n0_source 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_1

.options method=trap
.control
set num_threads=1
tran {step_ps}p {stop_ns}n 0 {step_ps}p
set wr_singlescale
set wr_vecnames
wrdata divider.dat v(ckv) v(div) v(n4) v(n3) v(n2) v(n1) v(n0)
.endc
.end
"""


class BenchError(RuntimeError):
    """A run that cannot be judged."""


def check_periods(ckv_rises, div_rises, commanded, expected):
    """Count wrong DIV periods, each measured in CKV rising edges.

    commanded[j] is the ratio on the N pins at DIV rise j, and it governs the
    period from rise j to rise j + 1. A period that never ends is an error.
    """
    ckv_rises = np.asarray(ckv_rises, dtype=float)
    div_rises = np.asarray(div_rises, dtype=float)
    errors = 0
    checked = 0
    for j, ratio in enumerate(expected):
        if j + 1 >= div_rises.size:
            errors += len(expected) - j
            break
        if commanded[j] != ratio:
            raise BenchError(f"period {j}: sequencer commanded {commanded[j]}, expected {ratio}")
        start, end = div_rises[j], div_rises[j + 1]
        cycles = int(np.count_nonzero((ckv_rises >= start) & (ckv_rises < end)))
        checked += 1
        if cycles != ratio:
            errors += 1
    return errors, checked


def bits_at(times, t, traces, vdd):
    """Ratio on the N pins at each time, from the five bit traces."""
    values = []
    for when in times:
        ratio = 0
        for trace in traces:
            level = np.interp(when, t, trace)
            if abs(level - vdd / 2) < vdd / 4:
                raise BenchError(f"N bit between levels ({level:.2f} V) at {when * 1e9:.2f} ns")
            ratio = 2 * ratio + int(level > vdd / 2)
        values.append(ratio)
    return values


def write_run(folder, ghz, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    ratios = WARMUP + SEQUENCE
    (folder / "divider_sequence.hex").write_text("".join(f"{r:02x}\n" for r in ratios))
    subprocess.run(
        ["iverilog", "-g2012", f"-Pdivider_sequencer.DELAY_NS={SEQUENCER_DELAY_NS}",
         "-o", str(folder / "divider_sequencer"), str(ROOT / "benches" / "divider_sequencer.sv")],
        check=True)
    period_ns = 1.0 / ghz
    cycles = sum(ratios) + 2 * max(ratios) + 8
    deck = DECK.format(
        ghz=ghz, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        vdd=vdd, half_vdd=vdd / 2, swing=0.7 * vdd,
        step_ps=f"{1000 * period_ns / STEPS_PER_CYCLE:.2f}", stop_ns=f"{cycles * period_ns:.2f}")
    (folder / "divider.sp").write_text(deck)
    mmd = (ROOT / "circuits" / "mmd.spice").read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (folder / "kit_cells.spice").write_text(standard_cells([deck, mmd], netlist))


def run_one(folder):
    with open(folder / "divider.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{folder}: ngspice exited with {result.returncode}")
    return folder / "divider.dat"


def judge(path, vdd):
    t, ckv, div, *bits = load_waveform(path, ["v(ckv)", "v(div)"] + [f"v({b})" for b in BITS])
    ckv_rises = crossings(t, ckv, vdd / 2, rising=True, hysteresis=vdd / 5)
    div_rises = crossings(t, div, vdd / 2, rising=True, hysteresis=vdd / 5)
    div_falls = crossings(t, div, vdd / 2, rising=False, hysteresis=vdd / 5)
    if div_rises.size < len(WARMUP) + 1:
        raise BenchError(f"{path}: only {div_rises.size} DIV rising edges")
    checked_rises = div_rises[len(WARMUP):]
    commanded = bits_at(checked_rises[:len(SEQUENCE)], t, bits, vdd)
    errors, checked = check_periods(ckv_rises, checked_rises, commanded, SEQUENCE)
    highs = []
    for start in checked_rises[:len(SEQUENCE)]:
        later = div_falls[div_falls > start]
        if later.size:
            highs.append(later[0] - start)
    if not highs:
        raise BenchError(f"{path}: no DIV high time")
    return errors, checked, min(highs)


def main():
    base = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    folders = []
    for ghz in FREQUENCIES_GHZ:
        folder = base / f"divider_{ghz:.1f}ghz".replace(".", "p")
        write_run(folder, ghz, vdd)
        folders.append(folder)
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        paths = list(pool.map(run_one, folders))

    total_errors = 0
    total_checked = 0
    least_high = []
    for ghz, path in zip(FREQUENCIES_GHZ, paths):
        errors, checked, high = judge(path, vdd)
        print(f"{ghz} GHz: {errors} wrong of {checked} periods, least DIV high time {high * 1e9:.3f} ns")
        total_errors += errors
        total_checked += checked
        least_high.append(high)
    print(f"period_errors = {total_errors}")
    print(f"div_high_min_ns = {min(least_high) * 1e9:.3f}")
    print(f"periods_checked = {total_checked}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KitError, WaveformError, subprocess.CalledProcessError, KeyError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
