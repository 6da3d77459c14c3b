#!/usr/bin/env python3
"""Flow bench: synth_control through the stock OpenROAD flow, figures from its own reports."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow import (FlowReportError, antenna_nets, metric, route_violations, slacks,  # noqa: E402
                          step_cpu_seconds)

CONFIG = ROOT / "flow" / "config.mk"
PLATFORM, DESIGN, VARIANT = "sky130hd", "synth_control", "base"
# One thread, which on the same layout took 1.8 CPU-minutes less than two (in placement, the
# clock tree and pin access) and 17 minutes of wall time in place of 11.
THREADS = 1
# Pin access spends close to half its time in glibc's malloc and free, and runs about a third
# faster with jemalloc.
ALLOCATOR = Path("/usr/lib/x86_64-linux-gnu/libjemalloc.so.2")
STAGES = {"1": "synthesis", "2": "floorplan", "3": "placement", "4": "clock tree", "5_1": "global route",
          "5_2": "detailed route", "5_3": "finish", "6": "finish"}


def cpu_minutes():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (children.ru_utime + children.ru_stime) / 60


def run_flow(work):
    """The flow from synthesis to the final GDS, in work; its log goes to work/flow.log."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowReportError("FLOW_HOME does not hold the stock flow")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    if not ALLOCATOR.is_file():
        raise FlowReportError(f"missing {ALLOCATOR} (Debian package libjemalloc2)")
    environment = dict(os.environ, TMPDIR="/tmp", LD_PRELOAD=str(ALLOCATOR))
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-15:]
        raise FlowReportError(f"the flow stopped (exit {status.returncode}):\n" + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise FlowReportError(f"missing {path}")
    return path.read_text(errors="replace")


def stage_cpu(logs):
    """CPU-minutes of each stage, summed over its step logs."""
    minutes = {}
    for log in sorted(logs.glob("[0-9]_*.log")):
        if log.name.endswith(".tmp.log"):
            continue
        stage = next((name for prefix, name in STAGES.items() if log.name.startswith(prefix + "_")), None)
        if stage is None:
            raise FlowReportError(f"step log {log.name} belongs to no stage")
        minutes[stage] = minutes.get(stage, 0.0) + step_cpu_seconds(read(log)) / 60
    missing = set(STAGES.values()) - set(minutes)
    if missing:
        raise FlowReportError(f"no step log for {', '.join(sorted(missing))}")
    return minutes


def main():
    scratch = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = scratch / "orfs"
    run_flow(work)

    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    setup, hold = slacks(read(reports / "6_finish.rpt"))
    route_log = read(logs / "5_2_route.log")
    violations = route_violations(route_log)
    antennas = antenna_nets(route_log)
    route_metrics = read(logs / "5_2_route.json")
    if metric(route_metrics, "detailedroute__route__drc_errors") != violations:
        raise FlowReportError("the route log and its metrics disagree on the violation count")
    finish = read(logs / "6_report.json")
    cells = metric(finish, "finish__design__instance__count__stdcell")
    area = metric(finish, "finish__design__instance__area__stdcell")
    core = metric(finish, "finish__design__core__area")
    by_stage = stage_cpu(logs)

    threads = "one thread" if THREADS == 1 else f"{THREADS} threads"
    print(f"run: stock OpenROAD flow on synth_control (sky130hd), slow ss_100C_1v60 and fast ff_n40C_1v95 "
          f"Liberty in one session with a 5% derate late and early, {threads} with jemalloc, "
          f"{cpu_minutes():.2f} CPU-minutes; routed layout in {work}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"placed_area_um2 = {area:.1f}")
    print(f"core_area_um2 = {core:.1f}")
    print(f"antenna_nets = {antennas}")
    print("CPU-minutes by stage: " + ", ".join(f"{stage} {minutes:.2f}" for stage, minutes in by_stage.items()))


if __name__ == "__main__":
    try:
        main()
    except (FlowReportError, OSError, subprocess.SubprocessError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
