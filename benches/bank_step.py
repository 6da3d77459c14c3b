#!/usr/bin/env python3
"""Band bank bench: the ring's frequency in every band at the window's middle, and its least step."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.kit import (  # noqa: E402
    IPED_MIRROR, NgspiceError, mmd_input_stage, print_views, run_ngspice, standard_cells, use_merged_netlist)
from benches.osc import INPUT_LOADS, RAMP_DRIVE, band_lines, vco_fixture  # noqa: E402
from measure.band_steps import BandStepError, frequency_over_cycles, least_step, step_shares  # noqa: E402
from measure.waveform import WaveformError, load_waveform  # noqa: E402

BANDS = 16
WORKERS = 2
SKIP_CYCLES = 5
CYCLES = 16
STEP_PS = 20
# Only a guard: the edge count ends every run.
STOP_NS = 400
# The run stops on a plain crossing count, which start-up crossings too small for the
# hysteresis counter can run ahead of, so it goes on well past the last counted edge.
STOP_EDGES = SKIP_CYCLES + CYCLES + 8
# Middle of the control window that the osc bench finds at each corner with the drawn bank.
WINDOW_MIDDLE_V = {"tt": 1.345, "slow": 1.275, "fast": 1.395}

DECK = """\
* band bank bench, band {band}
.include {header}
.include {netlist}
.include kit_cells.spice
.include {root}/circuits/vco.spice
.include {root}/circuits/div2.spice
.include {root}/circuits/clock_buffer.spice
Vdd vdd 0 {vdd}

{drive}

{fixture}
.meas tran last_edge when v(ckv)={level} rise={edges}
* A 1 Tohm shunt on every node gives a bottom plate that a broken bank leaves open a DC path,
* so the run still finds its operating point.
.options method=trap autostop rshunt=1e12
.control
set num_threads=1
save v(ckv)
tran {step}p {stop}n 0 {step}p
print last_edge
set wr_singlescale
set wr_vecnames
wrdata band{band:02d}.dat v(ckv)
.endc
.end
"""


class BenchError(RuntimeError):
    """A run that cannot be judged."""


def band_frequency(base, header, netlist, vdd, vctrl, band):
    deck = DECK.format(
        band=band, header=header, netlist=netlist, root=ROOT, vdd=vdd,
        drive=RAMP_DRIVE.format(tune=f"{vctrl:.4f}"),
        fixture=vco_fixture(band, vdd, INPUT_LOADS.format(input_stage=mmd_input_stage(ROOT))),
        level=f"{vdd / 2:.4f}", edges=STOP_EDGES, step=STEP_PS, stop=STOP_NS)
    name = f"band{band:02d}"
    try:
        log, cpu = run_ngspice(base, name, deck)
    except NgspiceError as error:
        raise BenchError(str(error)) from error

    # The edge count, not the guard time, must end the run.
    if not any(line.strip().startswith("last_edge") and "=" in line for line in log.splitlines()):
        raise BenchError(f"{name}: the ring did not reach {STOP_EDGES} edges in {STOP_NS} ns")
    t, ckv = load_waveform(base / f"{name}.dat", ["v(ckv)"])
    try:
        frequency = frequency_over_cycles(t, ckv, vdd / 2, SKIP_CYCLES, CYCLES, hysteresis=vdd / 5)
    except (BandStepError, WaveformError) as error:
        raise BenchError(f"{name}: {error}") from error
    return frequency, cpu


def main():
    base = Path(os.environ.get("SIGNOFF_DIR", "."))
    base.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    header = os.environ["SIGNOFF_HEADER"]
    if corner not in WINDOW_MIDDLE_V:
        raise BenchError(f"no window middle for corner {corner}")
    vctrl = WINDOW_MIDDLE_V[corner]

    print(f"run: bank_step bench, corner {corner}, {vdd} V, {temp:g} C, VCTRL {vctrl} V", flush=True)
    print_views(os.environ["SIGNOFF_NETLIST"])
    netlist = str(use_merged_netlist(base))
    texts = [DECK, INPUT_LOADS, IPED_MIRROR, band_lines(0, vdd)]
    texts += [(ROOT / "circuits" / name).read_text()
              for name in ("vco.spice", "mmd.spice", "div2.spice", "clock_buffer.spice")]
    (base / "kit_cells.spice").write_text(standard_cells(texts, Path(netlist).read_text()))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(band_frequency, base, header, netlist, vdd, vctrl, band) for band in range(BANDS)]
        results = [job.result() for job in jobs]
    frequencies = [f for f, _ in results]

    for band, f in enumerate(frequencies):
        print(f"f_b{band:02d}_ghz = {f / 1e9:.4f}")
    for band, share in enumerate(step_shares(frequencies)):
        print(f"step_b{band:02d}_b{band + 1:02d}_pct = {100 * share:.1f}")
    code, share = least_step(frequencies)
    print(f"mean_step_mhz = {(frequencies[0] - frequencies[-1]) / (BANDS - 1) / 1e6:.2f}")
    print(f"least_step_code = {code}")
    print(f"least_step_pct = {100 * share:.1f}")
    print(f"cpu_minutes = {sum(cpu for _, cpu in results) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BandStepError) as error:
        print(f"bank_step bench failed: {error}", file=sys.stderr)
        sys.exit(1)
