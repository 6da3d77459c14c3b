"""Figures of a stock OpenROAD flow run, read from its own reports, logs and metrics."""

import json
import math
import re

SECTION_RULE = "=" * 74
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")
STEP_CPU = re.compile(r"^Elapsed time: \S+ CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) ", re.MULTILINE)


class FlowReportError(ValueError):
    """A report that is missing a part, or cannot be read."""


def sections(text):
    """The report's sections by title ("finish report_wns" and so on), each with its body."""
    parts = text.split(SECTION_RULE)
    found = {}
    for part in parts[1:]:
        lines = part.strip("\n").split("\n")
        if len(lines) < 2 or not set(lines[1].strip()) <= {"-"} or not lines[1].strip():
            raise FlowReportError(f"section without its rule: {lines[0]!r}")
        found[lines[0].strip()] = "\n".join(lines[2:])
    if not found:
        raise FlowReportError("no section in the report")
    return found


def section(found, stage, name):
    title = f"{stage} {name}"
    if title not in found:
        raise FlowReportError(f"no section {title!r}")
    return found[title]


def worst_path_slack(body, what):
    """Least slack of the paths in a report_checks section (one path for each group)."""
    values = [float(value) for value in SLACK.findall(body)]
    if not values:
        raise FlowReportError(f"no path slack in the {what} section")
    return min(values)


def slacks(text, stage="finish"):
    """Worst setup and hold slack in ns: report_worst_slack's figure for setup, checked
    against the worst path of report_checks -path_delay max, and the worst path of
    report_checks -path_delay min for hold."""
    found = sections(text)
    worst = re.search(r"^worst slack max (-?\d+(?:\.\d+)?)\s*$", section(found, stage, "report_worst_slack"),
                      re.MULTILINE)
    if not worst:
        raise FlowReportError("report_worst_slack gives no figure")
    setup = float(worst.group(1))
    setup_path = worst_path_slack(section(found, stage, "report_checks -path_delay max"), "setup")
    if not math.isclose(setup, setup_path, abs_tol=0.011):
        raise FlowReportError(f"worst setup slack {setup} differs from the worst path's {setup_path}")
    hold = worst_path_slack(section(found, stage, "report_checks -path_delay min"), "hold")
    return setup, hold


def route_violations(log_text):
    """Violations left after the detailed router's last iteration."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowReportError("the detailed-route log gives no violation count")
    if "Complete detail routing" not in log_text:
        raise FlowReportError("the detailed-route log does not reach its end")
    return int(counts[-1])


def antenna_nets(log_text):
    """Nets that break the antenna rule in the routed layout, from the last check_antennas."""
    counts = ANTENNA_NETS.findall(log_text)
    if not counts:
        raise FlowReportError("the detailed-route log gives no antenna check")
    return int(counts[-1])


def step_cpu_seconds(log_text):
    """User and system CPU of one step of the flow, every thread, from the time line of its log."""
    times = STEP_CPU.findall(log_text)
    if len(times) != 1:
        raise FlowReportError(f"{len(times)} CPU time lines in a step log, not one")
    user, system = times[0]
    return float(user) + float(system)


def metric(text, name):
    """One figure of a stage's metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"metrics file: {error}") from None
    if name not in metrics:
        raise FlowReportError(f"no metric {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"metric {name} is {value!r}")
    return value
