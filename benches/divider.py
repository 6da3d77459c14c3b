#!/usr/bin/env python3
"""Divider sequence bench: every DIV period against the commanded N, at 0.8 and 1.2 GHz or at the ring's rail."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.divider import (  # noqa: E402
    DividerError, bits_at, check_periods, residual_delay, unwrap_delay)
from measure.edges import crossings  # noqa: E402
from measure.waveform import WaveformError, load_waveform  # noqa: E402
from benches.kit import (  # noqa: E402
    IPED_MIRROR, KitError, NgspiceError, print_views, run_ngspice, standard_cells, use_merged_netlist, views_label)

WARMUP = [16, 16]
# Each kind of step once: 15 and 16 both ways (every N bit and the mode change), a repeated
# ratio, a lone period in each mode, and the larger steps up and down.
SEQUENCE = [16, 15, 15, 16, 14, 18, 21, 22, 14]
# Cycles after the sequence, for the longest run: the first DIV rise comes up to one period
# after the start, then the mmd's delay, which is about four cycles at the ring's rail.
TAIL_CYCLES = max(SEQUENCE) + 12
FREQUENCIES_GHZ = (0.8, 1.2)
SEQUENCER_DELAY_NS = 1.5
# At the ring's rail DIV is high for little more than a nanosecond, so N must follow DIV's rise
# as quickly as the modulator's flip-flops would give it.
RAIL_SEQUENCER_DELAY_NS = 0.3
# Periods are counted, not timed to a picosecond, so 30 steps a cycle serve here. With trtol
# at 7 nearly every step is this long, so the delay figures are good to about 20 ps.
STEPS_PER_CYCLE = 30
BITS = ("n4", "n3", "n2", "n1", "n0")

DECK = """\
* divider sequence bench, {title}
.include {header}
.include {netlist}
.include kit_cells.spice
.include {root}/circuits/mmd.spice

Vdd vdd 0 {vdd}

{clock}

Xdut ckv n4 n3 n2 n1 n0 div vdd 0 mmd

* DIV loads: detector input and modulator clock
Xdiv_load1 div 0 0 vdd vdd div_load1 sky130_fd_sc_hd__inv_2
Xdiv_load2 div 0 0 vdd vdd div_load2 sky130_fd_sc_hd__inv_2

* sequencer in Icarus, N through kit buffers
Adiv_bridge [div ckv] [div_digital ckv_digital] div_adc
.model div_adc adc_bridge in_low={half_vdd} in_high={half_vdd} rise_delay=1p fall_delay=1p
Asequencer [div_digital ckv_digital] [n4_digital n3_digital n2_digital n1_digital n0_digital done_digital] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["divider_sequencer"] delay=1p
Abits [n4_digital n3_digital n2_digital n1_digital n0_digital done_digital] [n4_source n3_source n2_source n1_source n0_source done] bits_dac
.model bits_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
Xn4 n4_source 0 0 vdd vdd n4 sky130_fd_sc_hd__buf_1
Xn3 n3_source 0 0 vdd vdd n3 sky130_fd_sc_hd__buf_1
Xn2 n2_source 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_1
Xn1 n1_source 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_1
Xn0 n0_source 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_1

.options method=trap
.control
set num_threads=1
* The XSPICE devices would otherwise force trtol to 1 for the whole circuit.
set xtrtol=7
* The sequencer marks the DIV rise that ends the last period, or a checked period of the wrong
* length, and the run stops there.
stop when v(done) > {half_vdd}
tran {step_ps}p {stop_ns}n 0 {step_ps}p{start}
set wr_singlescale
set wr_vecnames
wrdata divider.dat v(ckv) v(div) v(n4) v(n3) v(n2) v(n1) v(n0)
.endc
.end
"""


SINE_CLOCK = """\
* CKV squared up by a kit inverter chain
* A sine drives the chain because it sets no breakpoints, which keeps the step count down.
Vclock clock_source 0 SIN({half_vdd} {swing} {ghz}G)
Xclock1 clock_source 0 0 vdd vdd clock_mid sky130_fd_sc_hd__inv_2
Xclock2 clock_mid 0 0 vdd vdd ckv sky130_fd_sc_hd__inv_4
"""

RING_CLOCK = """\
* CKV from the ring in band 0 with VCTRL at VDD, its fastest case, loaded by div2 and clock_buffer as in
* pll_core but without pll_core's wire loads (20 fF on CKV, 10 fF on CK2)
.include {root}/circuits/vco.spice
Vtune vctrl 0 {vdd}
{mirror}
Xband3 vdd 0 0 vdd vdd band3 sky130_fd_sc_hd__inv_1
Xband2 vdd 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1
Xband1 vdd 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
Xband0 vdd 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1
Xvco vctrl band3 band2 band1 band0 iped ckv vdd 0 vco
Xdiv2 ckv ck2 vdd 0 div2
Xbuffer ck2 ckb ckbn vdd 0 clock_buffer
Cckb ckb 0 20f
Cckbn ckbn 0 20f
.ic v(xvco.p1)=0
"""


def ring_clock(vdd):
    return RING_CLOCK.format(root=ROOT, vdd=vdd, mirror=IPED_MIRROR.format(vdd=vdd))


RING_ONLY = """\
* ring's rail frequency
.include {header}
.include {netlist}
.include kit_cells.spice
Vdd vdd 0 {vdd}
{clock}
.options method=trap
.control
set num_threads=1
tran 5p 16n 0 5p
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(ckv)
.endc
.end
"""


class BenchError(RuntimeError):
    """A run that cannot be judged."""


def write_run(folder, ghz, vdd, ring=False):
    folder.mkdir(parents=True, exist_ok=True)
    ratios = WARMUP + SEQUENCE
    (folder / "divider_sequence.hex").write_text("".join(f"{r:02x}\n" for r in ratios))
    delay = RAIL_SEQUENCER_DELAY_NS if ring else SEQUENCER_DELAY_NS
    subprocess.run(
        ["iverilog", "-g2012", f"-Pdivider_sequencer.DELAY_NS={delay}",
         f"-Pdivider_sequencer.CHECK_FROM={len(WARMUP) + 1}",
         "-o", str(folder / "divider_sequencer"), str(ROOT / "benches" / "divider_sequencer.sv")],
        check=True)
    period_ns = 1.0 / ghz
    cycles = sum(ratios) + TAIL_CYCLES
    if ring:
        clock = ring_clock(vdd)
        title = f"ring at its rail, {ghz:.3f} GHz"
        start = ""
    else:
        clock = SINE_CLOCK.format(half_vdd=vdd / 2, swing=0.7 * vdd, ghz=ghz)
        title = f"{ghz} GHz"
        # At fast the operating point of the mmd and the sequencer fails dynamic gmin stepping
        # and takes about 11,000 Newton iterations, so the sine runs power up from zero, which
        # takes a third off the run there. The warm-up periods take up whatever count the mmd
        # starts from. The rail run keeps its operating point, because the ring must be at its
        # rail before the first checked period.
        start = " uic"
    deck = DECK.format(
        title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        vdd=vdd, half_vdd=vdd / 2, clock=clock, start=start,
        step_ps=f"{1000 * period_ns / STEPS_PER_CYCLE:.2f}", stop_ns=f"{cycles * period_ns:.2f}")
    write_cells(folder, deck)
    return deck


def write_cells(folder, deck):
    texts = [deck] + [(ROOT / "circuits" / name).read_text() for name in ("mmd.spice", "vco.spice")]
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (folder / "kit_cells.spice").write_text(standard_cells(texts, netlist))


def rail_frequency(folder, vdd):
    """Free-running frequency of band 0 with VCTRL at VDD, from a short run of the ring alone."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = RING_ONLY.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                            vdd=vdd, clock=ring_clock(vdd))
    write_cells(folder, deck)
    _, cpu = run_ngspice(folder, "ring", deck)
    t, ckv = load_waveform(folder / "ring.dat", ["v(ckv)"])
    rises = crossings(t, ckv, vdd / 2, rising=True, hysteresis=vdd / 5)
    rises = rises[rises > 6e-9]
    if rises.size < 4:
        raise BenchError(f"{folder}: the ring gave {rises.size} edges at its rail")
    return (rises.size - 1) / (rises[-1] - rises[0]) / 1e9, cpu


def run_one(folder, deck):
    _, cpu = run_ngspice(folder, "divider", deck)
    return folder / "divider.dat", cpu


def judge(path, vdd):
    """Wrong periods, periods checked, least DIV high time, and the delay modulo one CKV period."""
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
    return errors, checked, min(highs), residual_delay(ckv_rises, checked_rises)


def wrong_of(errors, checked):
    """Words for a run's wrong periods, naming those left unfinished by a run stopped early."""
    unfinished = len(SEQUENCE) - checked
    if unfinished:
        return f"{errors} wrong of {len(SEQUENCE)} periods, {unfinished} of them unfinished when the run stopped"
    return f"{errors} wrong of {checked} periods"


def sequence_runs(base, vdd):
    """The test sequence with CKV from a sine at each frequency, two runs at once."""
    cases = [(ghz, base / f"divider_{ghz:.1f}ghz".replace(".", "p")) for ghz in FREQUENCIES_GHZ]
    decks = [write_run(folder, ghz, vdd) for ghz, folder in cases]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run_one, [folder for _, folder in cases], decks))

    total_errors = 0
    total_checked = 0
    least_high = []
    residuals = []
    print(f"run: divider bench, sequence runs, mmd schematic, corner {os.environ['SIGNOFF_CORNER']}, {vdd} V")
    for (ghz, _), (path, _) in zip(cases, results):
        errors, checked, high, residual = judge(path, vdd)
        print(f"{ghz} GHz: {wrong_of(errors, checked)}, least DIV high time {high * 1e9:.3f} ns")
        total_errors += errors
        total_checked += checked
        least_high.append(high)
        residuals.append(residual)
    print(f"period_errors = {total_errors}")
    print(f"div_high_min_ns = {min(least_high) * 1e9:.3f}")
    print(f"periods_checked = {total_checked}")
    delay, spread = unwrap_delay(residuals, [1e-9 / ghz for ghz in FREQUENCIES_GHZ])
    print(f"ckv_to_div_delay_ns = {delay * 1e9:.3f}")
    print(f"ckv_to_div_delay_spread_ns = {spread * 1e9:.3f}")
    return {folder.name: seconds for (_, folder), (_, seconds) in zip(cases, results)}


def rail_run(base, vdd):
    """The test sequence with CKV from the ring at its rail, after a short run that finds that frequency."""
    view = views_label(print_views(os.environ["SIGNOFF_NETLIST"]))
    use_merged_netlist(base)
    rail_ghz, ring_cpu = rail_frequency(base / "ring_rail", vdd)
    folder = base / "divider_rail"
    path, rail_cpu = run_one(folder, write_run(folder, rail_ghz, vdd, ring=True))
    errors, checked, high, _ = judge(path, vdd)
    print(f"run: divider bench, rail run, mmd schematic, vco {view}, corner {os.environ['SIGNOFF_CORNER']}, {vdd} V")
    print(f"ring at its rail (band 0, VCTRL at VDD), {rail_ghz:.3f} GHz: {wrong_of(errors, checked)}, "
          f"least DIV high time {high * 1e9:.3f} ns")
    print(f"rail_ghz = {rail_ghz:.4f}")
    print(f"rail_period_errors = {errors}")
    print(f"rail_periods_checked = {checked}")
    return {"ring_rail": ring_cpu, "divider_rail": rail_cpu}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rail", action="store_true", help="run the ring's rail case instead of the sine runs")
    args = parser.parse_args()
    base = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    cpu = rail_run(base, vdd) if args.rail else sequence_runs(base, vdd)
    for name, seconds in cpu.items():
        print(f"cpu_{name}_minutes = {seconds / 60:.2f}")
    print(f"cpu_minutes = {sum(cpu.values()) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DividerError, KitError, NgspiceError, WaveformError, subprocess.CalledProcessError, KeyError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
