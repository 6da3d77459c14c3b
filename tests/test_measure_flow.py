from pathlib import Path

import pytest

from measure.flow import (FlowReportError, antenna_nets, metric, route_violations, sections, slacks,
                          step_cpu_seconds)

CASES = Path(__file__).resolve().parent / "cases"


def finish_report():
    return (CASES / "flow_finish.rpt").read_text()


def test_slacks_of_a_finish_report():
    # Setup from report_worst_slack (0.42, the worst of 3.58, 0.42, 6.85); hold from the worst
    # of 0.15, 0.35, 0.08; the unconstrained section's -9.99 is not a check.
    assert slacks(finish_report()) == (pytest.approx(0.42), pytest.approx(0.08))


def test_negative_setup_slack_is_read_with_its_sign():
    text = finish_report().replace("worst slack max 0.42", "worst slack max -1.27")
    text = text.replace("   0.42   slack (MET)", "  -1.27   slack (VIOLATED)")
    assert slacks(text)[0] == pytest.approx(-1.27)


def test_worst_slack_must_agree_with_the_worst_path():
    text = finish_report().replace("worst slack max 0.42", "worst slack max 0.90")
    with pytest.raises(FlowReportError):
        slacks(text)


@pytest.mark.parametrize("title", ["report_worst_slack", "report_checks -path_delay min",
                                   "report_checks -path_delay max"])
def test_missing_section_fails(title):
    text = finish_report().replace(f"finish {title}\n", "finish something_else\n")
    with pytest.raises(FlowReportError):
        slacks(text)


def test_section_without_a_path_fails():
    text = finish_report().replace("slack (MET)", "slack")
    with pytest.raises(FlowReportError):
        slacks(text)


def test_other_stage_fails():
    with pytest.raises(FlowReportError):
        slacks(finish_report(), stage="cts final")


def test_empty_report_fails():
    with pytest.raises(FlowReportError):
        sections("")


def test_route_violations_are_the_last_iteration():
    assert route_violations((CASES / "flow_route.log").read_text()) == 0


def test_route_log_without_its_end_fails():
    text = (CASES / "flow_route.log").read_text().replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowReportError):
        route_violations(text)


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowReportError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_nets_are_the_last_check():
    assert antenna_nets((CASES / "flow_route.log").read_text()) == 0


def test_route_log_without_an_antenna_check_fails():
    with pytest.raises(FlowReportError):
        antenna_nets("[INFO DRT-0198] Complete detail routing.\n")


def test_step_cpu_is_user_and_system():
    assert step_cpu_seconds((CASES / "flow_route.log").read_text()) == pytest.approx(345.05)


def test_step_log_without_its_time_line_fails():
    text = (CASES / "flow_route.log").read_text()
    with pytest.raises(FlowReportError):
        step_cpu_seconds(text.replace("CPU time:", "CPU:"))
    with pytest.raises(FlowReportError):
        step_cpu_seconds(text + text)


def test_metrics():
    text = (CASES / "flow_report.json").read_text()
    assert metric(text, "finish__design__instance__count__stdcell") == 7411
    assert metric(text, "finish__design__instance__area__stdcell") == pytest.approx(54120.3)
    with pytest.raises(FlowReportError):
        metric(text, "finish__timing__hold__ws")
    with pytest.raises(FlowReportError):
        metric(text, "finish__design__die__area")
    with pytest.raises(FlowReportError):
        metric("{not json", "finish__design__core__area")
