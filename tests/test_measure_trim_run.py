import numpy as np
import pytest

from measure.duty import DutyError, duty_from_edges, ramp_offset, trim_run_figures, worst_case
from measure.waveform import WaveformError

VDD = 1.8
PERIOD = 1 / 600e6
COMPARE = 80e-9
FIRST_STEP = 80e-9
EDGE = 20e-12

# trim after each step, and the duty that the clock takes at each code
CODES = [64, 96, 80, 88, 92, 90, 91, 90, 91, 90]
DUTY = {64: 42.0, 96: 54.0, 80: 48.0, 88: 51.0, 92: 52.5, 90: 49.7, 91: 50.2}
SETTLED_STEP = 7


def clock_points(codes, step_times, end):
    times, levels = [0.0], [0.0]
    start = 0.5e-9
    while start + PERIOD < end:
        index = int(np.searchsorted(step_times, start, side="right"))
        high = DUTY[codes[index]] / 100 * PERIOD
        times += [start, start + EDGE, start + high, start + high + EDGE]
        levels += [0.0, VDD, VDD, 0.0]
        start += PERIOD
    return np.array(times), np.array(levels)


def square(edges, end, starts_high=False):
    times, levels = [0.0], [VDD if starts_high else 0.0]
    level = levels[0]
    for edge in edges:
        times += [edge, edge + EDGE]
        levels += [level, VDD - level]
        level = VDD - level
    times.append(end)
    levels.append(level)
    return np.array(times), np.array(levels)


def write_run(path, codes=CODES, settled_step=SETTLED_STEP, invert_decision=False):
    steps = FIRST_STEP + COMPARE * np.arange(len(codes) - 1)
    end = steps[-1] + 1e-9
    rises = steps - 20e-9
    compare_edges = np.ravel(np.column_stack((rises, steps)))
    traces = {"v(clk_out)": clock_points(codes, steps, end),
              "v(cmp_clk)": square(compare_edges, end)}
    traces["v(settled)"] = square([steps[settled_step - 1]] if settled_step else [], end)
    # the comparator's answer after each decision, for the code in force then
    decision_edges, high = [], False
    for k, moment in enumerate(rises):
        index = int(np.searchsorted(steps, moment, side="right"))
        answer = (DUTY[codes[index]] > 50) != invert_decision
        if answer != high:
            decision_edges.append(moment + 0.5e-9)
            high = answer
    traces["v(duty_hi)"] = square(decision_edges, end)
    for bit in range(7):
        edges = [steps[k - 1] for k in range(1, len(codes)) if (codes[k] >> bit & 1) != (codes[k - 1] >> bit & 1)]
        traces[f"v(trim{bit})"] = square(edges, end, starts_high=bool(codes[0] >> bit & 1))

    grid = np.unique(np.concatenate([trace[0] for trace in traces.values()]))
    grid = grid[grid <= end]
    columns = [np.interp(grid, *trace) for trace in traces.values()]
    with open(path, "w") as stream:
        stream.write("time " + " ".join(traces) + "\n")
        for row in zip(grid, *columns):
            stream.write(" ".join(f"{value:.15e}" for value in row) + "\n")
    return path


@pytest.fixture(scope="module")
def run_file(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("trim") / "loop.txt")


def test_known_answer(run_file):
    figures = trim_run_figures(run_file, VDD, PERIOD)
    # the intervals around the settling step hold codes 90, 91 and 90 at 49.7%, 50.2% and 49.7%
    assert figures["error_pct"] == pytest.approx(0.3, abs=1e-6)
    assert figures["worst_duty_pct"] == pytest.approx(49.7, abs=1e-6)
    assert figures["worst_code"] == 90
    assert figures["final_step_ps"] == pytest.approx(0.5 / 100 * PERIOD * 1e12, abs=1e-3)
    assert figures["settling_steps"] == SETTLED_STEP
    assert figures["code_spread"] == 1
    assert figures["wrong_decisions"] == 0


def test_flipped_decision_is_counted(tmp_path):
    # one decision in each of the three intervals, the one after settling included
    figures = trim_run_figures(write_run(tmp_path / "loop.txt", invert_decision=True), VDD, PERIOD)
    assert figures["wrong_decisions"] == 3


def test_never_settled_fails(tmp_path):
    with pytest.raises(DutyError):
        trim_run_figures(write_run(tmp_path / "loop.txt", settled_step=0), VDD, PERIOD)


def test_settled_during_halving_fails(tmp_path):
    with pytest.raises(DutyError):
        trim_run_figures(write_run(tmp_path / "loop.txt", settled_step=4), VDD, PERIOD)


def test_trim_leaving_its_pair_after_settling_fails(tmp_path):
    # a sensor that drifts after the search sends the trim on past the pair (89 after 90, 91, 90)
    DUTY.update({89: 49.2, 88: 48.8})
    codes = [64, 96, 80, 88, 92, 90, 91, 90, 89, 88]
    with pytest.raises(DutyError, match="left its pair"):
        trim_run_figures(write_run(tmp_path / "loop.txt", codes=codes), VDD, PERIOD)


def test_run_that_stops_at_settled_fails(tmp_path):
    with pytest.raises(DutyError, match="ends before"):
        trim_run_figures(write_run(tmp_path / "loop.txt", codes=CODES[:SETTLED_STEP + 1]), VDD, PERIOD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        trim_run_figures(tmp_path / "absent.txt", VDD, PERIOD)


def test_garbled_file_fails(tmp_path, run_file):
    lines = run_file.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    garbled = tmp_path / "loop.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        trim_run_figures(garbled, VDD, PERIOD)


def test_edges_known_duty():
    rises = np.arange(5) * 2e-9
    falls = rises + 0.84e-9
    assert duty_from_edges(rises, falls) == pytest.approx(42.0)
    # exchanged edges give the complement, never the same figure
    assert duty_from_edges(falls, rises + 2e-9) == pytest.approx(58.0)


def test_edges_without_fall_fail():
    with pytest.raises(WaveformError):
        duty_from_edges([0, 2e-9, 4e-9], [0.8e-9])


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_case_in_both_orders(order):
    values = {"low": 0.2, "high": 0.7}
    errors = {name: values[name] for name in order}
    assert worst_case(errors) == ("high", 0.7)


def test_worst_case_needs_cases():
    with pytest.raises(DutyError):
        worst_case({})


def ramp_case(offset, clock_period=20e-9, stop=2e-6, span=0.012):
    t = np.linspace(0, stop, 40001)
    ramp = span * (t / stop - 0.5)
    edges = np.arange(15e-9, stop, clock_period)
    clock = np.where(((t - 15e-9) % clock_period < 5e-9) & (t >= 15e-9), VDD, 0.0)
    decided = edges[np.interp(edges, t, ramp) > offset]
    decision = np.where(t >= decided[0] + 0.3e-9, VDD, 0.0)
    return t, decision, clock, ramp, decided[0]


@pytest.mark.parametrize("offset", [-1.3e-3, 0.8e-3])
def test_ramp_offset_known(offset):
    t, decision, clock, ramp, edge = ramp_case(offset)
    found = ramp_offset(t, decision, clock, ramp, VDD / 2)
    # read at the deciding edge, within one clock's worth of ramp above the true offset
    assert offset < found <= offset + 0.012 * 20e-9 / 2e-6 + 1e-9
    assert found == pytest.approx(np.interp(edge, t, ramp), abs=2e-6)


def test_ramp_offset_needs_a_flip():
    t, decision, clock, ramp, _ = ramp_case(0.0)
    with pytest.raises(DutyError):
        ramp_offset(t, np.zeros_like(t), clock, ramp, VDD / 2)
    with pytest.raises(DutyError):
        ramp_offset(t, VDD - decision, clock, ramp, VDD / 2)


def test_double_step_fails(tmp_path):
    codes = [64, 96, 80, 88, 92, 90, 91, 90, 92, 91]
    with pytest.raises(DutyError):
        trim_run_figures(write_run(tmp_path / "loop.txt", codes=codes), VDD, PERIOD)


def test_clamped_step_passes(tmp_path):
    codes = [64, 96, 112, 120, 124, 126, 127, 127, 127, 127]
    for code in codes:
        DUTY.setdefault(code, 48.0)
    figures = trim_run_figures(write_run(tmp_path / "loop.txt", codes=codes, settled_step=7), VDD, PERIOD)
    assert figures["worst_code"] == 127
