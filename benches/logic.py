#!/usr/bin/env python3
"""Logic bench: Icarus reset test, then synth_control under cocotb against the loop model."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import Blocks, BlocksError  # noqa: E402

SOURCES = sorted((ROOT / "logic").glob("*.sv"))
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"
BLOCKS = ROOT / "tests" / "cases" / "blocks_tt.json"


class BenchError(Exception):
    pass


def reset_test(folder):
    """Unknown outputs and N faults of the reset test."""
    executable = folder / "logic_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(executable), str(RESET_BENCH)]
                           + [str(source) for source in SOURCES], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    if run.returncode != 0 or "unknown_outputs" not in figures or "n_faults" not in figures:
        raise BenchError(f"the reset test did not finish:\n{run.stdout}{run.stderr}")
    return int(figures["unknown_outputs"]), int(figures["n_faults"]), figures.get("unknown_ports", "")


def cocotb_cases(folder, blocks_path, only=None, start_up=None):
    """Runs every case and returns the recorded results, one dictionary a case.

    start_up is the ring's start-up table that the supply ramp cases need, and they are
    skipped without it.
    """
    from cocotb_tools.runner import get_runner

    results = folder / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    environment = {"LOGIC_BLOCKS": str(blocks_path), "LOGIC_RESULTS": str(results), "PYTHONPATH": str(ROOT)}
    if start_up is not None:
        environment["LOGIC_START_UP"] = str(start_up)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="synth_control", build_dir=folder / "sim_build",
                 build_args=["-Wall"], timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    runner.test(test_module="benches.logic_cases", hdl_toplevel="synth_control",
                build_dir=folder / "sim_build", test_dir=folder, testcase=only, results_xml=str(folder / "results.xml"),
                extra_env=environment, log_file=folder / "cases.log")
    if not results.exists():
        raise BenchError("the cocotb run recorded no case")
    return [json.loads(line) for line in results.read_text().splitlines() if line.strip()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", type=Path, default=BLOCKS, help="block figures of the typical corner")
    parser.add_argument("--case", action="append", help="run only this case (while designing)")
    arguments = parser.parse_args()

    with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
        folder = Path(os.environ.get("SIGNOFF_DIR") or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        started = time.process_time()

        unknown, reset_n_faults, ports = reset_test(folder)
        print("run: reset test, synth_control RTL in Icarus, REF running and DIV stopped")
        print(f"unknown_outputs = {unknown}")
        print(f"reset_n_faults = {reset_n_faults}")
        if unknown:
            print(f"unknown outputs, in port order from n to cal_fail: {ports}")

        try:
            blocks = Blocks.load(arguments.blocks)
        except BlocksError as error:
            raise BenchError(str(error)) from None
        cases = cocotb_cases(folder, arguments.blocks, arguments.case)
        children = os.times()
        cpu = time.process_time() - started + children.children_user + children.children_system

    # Verdicts
    failures = reset_n_faults
    misses = []
    out_of_band_failed = 0
    for case in cases:
        for description, passed, detail in case["checks"]:
            if not passed:
                failures += 1
                misses.append(f"{case['case']}: {description} {detail}".rstrip())
        if case["case"] == "out_of_band":
            out_of_band_failed = case["notes"].get("out_of_band_failed", 0)
        for name, value in case["notes"].items():
            if name != "out_of_band_failed":
                print(f"  {case['case']}: {name} = {value}")

    # A case that stopped before recording counts as a failure of its own.
    recorded = {case["case"] for case in cases}
    expected = {"power_up_0.8_GHz", "power_up_1.0_GHz", "power_up_1.2_GHz", "power_up_20.05", "retune_16_24_16",
                "new_fraction_20.05_20.30", "reset_in_search", "loss_of_lock_frequency_step", "out_of_band",
                "offset_on_16.05_ref_duty_25", "offset_off_20.37", "forced_band_gain_count",
                "forced_band_gain_count_path"}
    for name in sorted(expected - recorded):
        failures += 1
        misses.append(f"{name}: case did not record its checks")

    checks = sum(len(case["checks"]) for case in cases)
    print(f"run: logic bench, synth_control RTL in Icarus under cocotb against the loop model, "
          f"block figures of corner {blocks.corner} from {arguments.blocks.name}, {len(cases)} cases, "
          f"{checks} checks, {cpu / 60:.2f} CPU-minutes")
    for miss in misses:
        print(f"miss: {miss}")
    print(f"failures = {failures}")
    print(f"out_of_band_failed = {out_of_band_failed}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ImportError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
