"""Duty cycle of a clock trace, and the figures of a closed-loop trim run."""

import numpy as np

from measure.edges import crossings
from measure.waveform import WaveformError, load_waveform


class DutyError(WaveformError):
    """A trim run that gives no figure: no settling, too few intervals, a bad code."""


def duty_cycle(t, v, level, hysteresis=0.0, start=None, end=None):
    """High-time share in percent, over the whole periods in [start, end].

    Periods run from one rising crossing to the next, so a partial cycle at
    either end of the window never enters the figure.
    """
    rises = crossings(t, v, level, rising=True, hysteresis=hysteresis)
    falls = crossings(t, v, level, rising=False, hysteresis=hysteresis)
    return duty_from_edges(rises, falls, start, end)


def duty_from_edges(rises, falls, start=None, end=None):
    """High-time share in percent from rising and falling edge times."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if start is not None:
        rises, falls = rises[rises >= start], falls[falls >= start]
    if end is not None:
        rises, falls = rises[rises <= end], falls[falls <= end]
    if rises.size < 2:
        raise WaveformError("duty_cycle: no whole period in the window")
    if np.any(np.diff(rises) <= 0) or np.any(np.diff(falls) <= 0):
        raise WaveformError("duty_cycle: edge times do not increase")

    # One fall inside each period
    index = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(index >= falls.size) or np.any(falls[np.minimum(index, falls.size - 1)] >= rises[1:]):
        raise WaveformError("duty_cycle: a period has no falling edge")
    high = falls[index] - rises[:-1]
    return 100.0 * high.sum() / (rises[-1] - rises[0])


def worst_case(errors):
    """Name and value of the largest error in a mapping of case name to error."""
    if not errors:
        raise DutyError("worst_case: no cases")
    name = max(errors, key=lambda key: errors[key])
    return name, errors[name]


def code_at(traces, level, when):
    """Trim code from the bit traces (trim0 first) sampled at time when."""
    t = traces[0]
    code = 0
    for bit, trace in enumerate(traces[1:]):
        value = np.interp(when, t, trace)
        code += (1 << bit) * int(value > level)
    return code


def trim_run_figures(path, vdd, period, guard=5e-9, settle=1.5e-9):
    """Figures of one closed-loop trim run from its wrdata file.

    The trim steps on CMP_CLK's falling edges. Settled rises on the step that
    undoes the single-code step before it, so the two intervals before that step
    hold both codes of the dither. The run goes on through the next interval and
    the step that ends it, which must keep the trim on the same two codes: a
    sensor that drifts moves the trim off the pair there. The error is the
    largest |duty - 50%| of the three intervals.
    """
    names = ["v(clk_out)", "v(cmp_clk)", "v(settled)", "v(duty_hi)"]
    names += [f"v(trim{bit})" for bit in range(7)]
    t, out, compare, settled, duty_hi, *bits = load_waveform(path, names)
    level = vdd / 2
    steps = crossings(t, compare, level, rising=False)
    decisions = crossings(t, compare, level, rising=True)
    settled_at = crossings(t, settled, level, rising=True)
    if settled_at.size == 0:
        raise DutyError(f"{path}: the trim never settled in {steps.size} steps")

    # one step a falling edge: 32, 16, 8, 4 and 2 codes, then single codes, clamped at the ends
    bounds = np.concatenate(([t[0]], steps, [t[-1]]))
    every_code = [code_at((t, *bits), level, (bounds[k] + bounds[k + 1]) / 2) for k in range(steps.size)]
    for k in range(1, len(every_code)):
        expected = 32 >> (k - 1) if k <= 5 else 1
        change = abs(every_code[k] - every_code[k - 1])
        if change != expected and not (every_code[k] in (0, 127) and change < expected):
            raise DutyError(f"{path}: step {k} moved the trim by {change} codes, not {expected}")

    # the two intervals before the settling step and the one after it
    first = int(np.searchsorted(steps, settled_at[0] - guard))
    if first < 6 or first >= steps.size:
        raise DutyError(f"{path}: settled at step {first + 1}, earlier than the search allows")
    if first + 1 >= steps.size or t[-1] < steps[first + 1] + settle:
        raise DutyError(f"{path}: the run ends before the trim step after settling")
    intervals = [(steps[k] + guard, steps[k + 1]) for k in (first - 2, first - 1, first)]
    trace = (t, *bits)
    codes, duties, wrong = [], [], 0
    for start, end in intervals:
        codes.append(code_at(trace, level, (start + end) / 2))
        duties.append(duty_cycle(t, out, level, start=start, end=end))
        inside = decisions[(decisions > start) & (decisions < end)]
        for moment in inside:
            said_high = np.interp(moment + 2e-9, t, duty_hi) > level
            wrong += int(said_high != (duties[-1] > 50.0))
    following = code_at(trace, level, steps[first + 1] + settle)
    spread = max(codes + [following]) - min(codes + [following])
    if spread > 1:
        raise DutyError(f"{path}: the trim left its pair after settling (codes {codes + [following]})")
    errors = [abs(duty - 50.0) for duty in duties]
    worst = int(np.argmax(errors))
    figures = {
        "error_pct": errors[worst],
        "worst_duty_pct": duties[worst],
        "worst_code": codes[worst],
        "settling_steps": first + 1,
        "final_step_ps": (max(duties) - min(duties)) / 100.0 * period * 1e12,
        "code_spread": spread,
        "wrong_decisions": wrong,
    }
    return figures


def ramp_offset(t, decision, clock, ramp, level, guard=1e-9):
    """Input difference at which a clocked comparator first says high on a rising ramp.

    Each decision is read as the held output just before the next clock edge, so a
    glitch of an undecided latch does not count. The first decision only clears
    the power-up state, and the second must be low.
    """
    edges = crossings(t, clock, level, rising=True)
    if edges.size < 3:
        raise DutyError("ramp_offset: fewer than three decisions")
    held = np.interp(edges[1:] - guard, t, decision) > level
    if held[1]:
        raise DutyError("ramp_offset: the comparator said high at the start of the ramp")
    high = np.nonzero(held[1:])[0]
    if high.size == 0:
        raise DutyError("ramp_offset: the comparator never said high")
    return float(np.interp(edges[high[0] + 1], t, ramp))
