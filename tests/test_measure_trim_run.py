import numpy as np
import pytest

from measure.duty import (DutyError, duty_from_edges, edge_movement, edge_residuals, ramp_offset, trim_codes,
                          trim_run_figures, worst_case)
from measure.waveform import WaveformError

VDD = 1.8
PERIOD = 1 / 600e6
COMPARE = 80e-9
FIRST_STEP = 80e-9
EDGE = 20e-12
# two re-arm spans of four contrary decisions and one more, as in the duty bench
REARM = 4
STRETCH = 2 * REARM + 1


def duty_of(code):
    # 0.4% a fine code, 12 fine codes a coarse code, 50% between codes 89 and 90
    return 50.0 + 0.4 * (12 * (code >> 4) + (code & 15) - 69.5)


def search(decisions=None, length=18):
    """Codes after each step, from the decisions that the clock's duty gives."""
    codes, said = [64], []
    for k in range(length):
        high = duty_of(codes[-1]) > 50 if decisions is None else decisions[k]
        said.append(high)
        codes.append(trim_codes(said)[0][-1])
    return codes, said


CODES, SAID = search()
SETTLED_STEP = trim_codes(SAID)[1] + 1


def clock_points(codes, step_times, end, shift=None):
    times, levels = [0.0], [0.0]
    start = 0.5e-9
    while start + PERIOD < end:
        index = int(np.searchsorted(step_times, start, side="right"))
        high = duty_of(codes[index]) / 100 * PERIOD
        delay = shift(index) if shift else 0.0
        times += [start + delay, start + delay + EDGE, start + high, start + high + EDGE]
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


def write_run(path, codes=CODES, said=SAID, settled_step=SETTLED_STEP, shift=None):
    steps = FIRST_STEP + COMPARE * np.arange(len(codes) - 1)
    end = steps[-1] + 2e-9
    rises = steps - 20e-9
    compare_edges = np.ravel(np.column_stack((rises, steps)))
    traces = {"v(clk_out)": clock_points(codes, steps, end, shift),
              "v(cmp_clk)": square(compare_edges, end),
              "v(ckb)": clock_points([64] * len(codes), steps, end)}
    traces["v(settled)"] = square([steps[settled_step - 1]] if settled_step else [], end)
    # the comparator's answer after each decision
    decision_edges, high = [], False
    for moment, answer in zip(rises, said):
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


def test_reference_search():
    # coarse 6, 5 and 5 by successive approximation, then fine 8, 12, 10 and 9, frozen at 89
    assert CODES[:8] == [64, 96, 80, 88, 92, 90, 89, 89]
    assert SETTLED_STEP == 7
    assert set(CODES[7:]) == {89}


def test_known_answer(run_file):
    figures = trim_run_figures(run_file, VDD, PERIOD, STRETCH)
    # frozen at 89, 49.8%, beside 90 at 50.2%
    assert figures["error_pct"] == pytest.approx(0.2, abs=1e-6)
    assert figures["worst_duty_pct"] == pytest.approx(49.8, abs=1e-6)
    assert figures["worst_code"] == 89
    assert figures["final_step_ps"] == pytest.approx(0.4 / 100 * PERIOD * 1e12, abs=1e-3)
    assert figures["settling_steps"] == SETTLED_STEP
    assert figures["code_spread"] == 0
    assert figures["edge_movement_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["edge_spread_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["input_edge_spread_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["wrong_decisions"] == 0


def test_trim_that_keeps_stepping_shows(tmp_path):
    # the freeze broken: the trim goes on between 89 and 90 after settled, and its edge with it
    codes = CODES[:SETTLED_STEP + 1] + [90 - k % 2 for k in range(len(CODES) - SETTLED_STEP - 1)]
    figures = trim_run_figures(write_run(tmp_path / "loop.txt", codes=codes,
                                         shift=lambda index: 4e-12 * (codes[index] == 90)), VDD, PERIOD, STRETCH)
    assert figures["edge_movement_ps"] == pytest.approx(4.0, abs=1e-3)
    assert figures["code_spread"] == 1


def test_flipped_decision_is_counted(tmp_path):
    flipped = SAID[SETTLED_STEP:SETTLED_STEP + REARM - 1]
    said = SAID[:SETTLED_STEP] + [not answer for answer in flipped] + SAID[SETTLED_STEP + REARM - 1:]
    # fewer contrary decisions than re-arm the trim hold the frozen code, so the clock is that of the
    # frozen search
    figures = trim_run_figures(write_run(tmp_path / "loop.txt", said=said), VDD, PERIOD, STRETCH)
    assert figures["wrong_decisions"] == REARM - 1
    assert figures["code_spread"] == 0


def test_rearmed_trim_shows_in_window(tmp_path):
    # a lasting error after settled: REARM contrary decisions re-arm the trim, which steps off 89 on the
    # last of them and then tracks, and its edge moves 4 ps with the code
    frozen = SAID[SETTLED_STEP - 1]
    said = SAID[:SETTLED_STEP] + [not frozen] * REARM + [frozen, not frozen] * REARM
    codes = [64] + trim_codes(said)[0]
    assert codes[SETTLED_STEP + REARM - 1] == 89 and codes[SETTLED_STEP + REARM] != 89
    run = write_run(tmp_path / "loop.txt", codes=codes, said=said,
                    shift=lambda index: 4e-12 * (codes[index] != 89))
    figures = trim_run_figures(run, VDD, PERIOD, STRETCH)
    assert figures["edge_movement_ps"] == pytest.approx(4.0, abs=1e-3)
    assert figures["code_spread"] >= 1
    # a window of three decisions ends before the re-armed step and misses it
    short = trim_run_figures(run, VDD, PERIOD, 3)
    assert short["edge_movement_ps"] == pytest.approx(0.0, abs=1e-3)
    assert short["code_spread"] == 0


def test_never_settled_fails(tmp_path):
    with pytest.raises(DutyError, match="never settled"):
        trim_run_figures(write_run(tmp_path / "loop.txt", settled_step=0), VDD, PERIOD, STRETCH)


def test_settled_early_fails(tmp_path):
    with pytest.raises(DutyError, match="reference froze"):
        trim_run_figures(write_run(tmp_path / "loop.txt", settled_step=4), VDD, PERIOD, STRETCH)


def test_double_step_fails(tmp_path):
    codes = list(CODES)
    codes[5] = 89
    with pytest.raises(DutyError, match="reference"):
        trim_run_figures(write_run(tmp_path / "loop.txt", codes=codes), VDD, PERIOD, STRETCH)


def test_run_that_stops_at_settled_fails(tmp_path):
    short = write_run(tmp_path / "loop.txt", codes=CODES[:SETTLED_STEP + 2], said=SAID[:SETTLED_STEP + 1])
    with pytest.raises(DutyError, match="ends before"):
        trim_run_figures(short, VDD, PERIOD, STRETCH)


def test_edge_movement_known():
    rises = 1e-9 + PERIOD * np.arange(30)
    steps = [rises[10] + 0.1e-9, rises[20] + 0.1e-9]
    # a trim step of 3 ps after the first boundary, back by 1 ps after the second
    rises[11:21] += 3e-12
    rises[21:] += 2e-12
    assert edge_movement(rises, PERIOD, steps) == pytest.approx(3e-12, abs=1e-18)
    # one edge out by 2 ps moves the mean of its interval's eleven edges by 2/11 ps
    rises[5] += 2e-12
    assert edge_movement(rises, PERIOD, steps) == pytest.approx(3e-12 - 2e-12 / 11, abs=1e-18)
    assert np.ptp(edge_residuals(rises, PERIOD)) == pytest.approx(3e-12, abs=1e-18)


def test_edge_movement_needs_every_edge_and_two_intervals():
    rises = 1e-9 + PERIOD * np.array([0, 1, 2, 4, 5])
    with pytest.raises(DutyError):
        edge_movement(rises, PERIOD, [rises[2] + 0.1e-9])
    with pytest.raises(DutyError):
        edge_movement(rises[:1], PERIOD, [])
    rises = 1e-9 + PERIOD * np.arange(10)
    with pytest.raises(DutyError):
        edge_movement(rises, PERIOD, [rises[-1] + 1e-9])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        trim_run_figures(tmp_path / "absent.txt", VDD, PERIOD, STRETCH)


def test_garbled_file_fails(tmp_path, run_file):
    lines = run_file.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    garbled = tmp_path / "loop.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        trim_run_figures(garbled, VDD, PERIOD, STRETCH)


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


def test_clamped_search_passes(tmp_path):
    # a duty that stays low ends at code 127, clamped, and never settles
    codes, said = search(decisions=[False] * 12, length=12)
    assert codes[-1] == 127
    assert trim_codes(said)[1] is None
