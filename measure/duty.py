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


def trim_codes(decisions, rearm=4):
    """Codes that duty_trim_counter takes from mid-scale after each decision, and where it settled.

    A reference of the counter's search: successive approximation of the coarse code with the fine
    code at 0, fine steps of 4, 2 and 1 against the decision, a fine code that wraps into the next
    coarse code from the fine middle, and a freeze when a decision turns after a single step, held
    until rearm decisions in a row contradict the frozen one. Returns the codes and the index of the
    decision on which the trim froze (None if it never did).
    """
    coarse, trial, fine, level = 4, 4, 0, 2
    phase, single_seen, last_hi, frozen_hi, contrary, settled = "coarse", False, False, False, 0, None
    codes = []

    def tracked(high):
        step = 1 << level
        if high:
            if fine >= step:
                return coarse, fine - step, False
            if level:
                return coarse, 0, False
            return (coarse - 1, 8, True) if coarse else (coarse, fine, True)
        if fine + step <= 15:
            return coarse, fine + step, False
        if level:
            return coarse, 15, False
        return (coarse + 1, 8, True) if coarse < 7 else (coarse, fine, True)

    for k, high in enumerate(bool(decision) for decision in decisions):
        if phase == "coarse":
            kept = coarse & ~trial if high else coarse
            if trial == 1:
                coarse, fine, phase = kept, 8, "fine"
            else:
                coarse, trial = kept | trial >> 1, trial >> 1
        elif phase == "fine":
            if level == 0 and single_seen and high != last_hi:
                phase, frozen_hi, contrary = "frozen", high, 0
                if settled is None:
                    settled = k
            else:
                coarse, fine, wrapped = tracked(high)
                single_seen = level == 0 and not wrapped
                level = max(level - 1, 0)
        elif high == frozen_hi:
            contrary = 0
        elif contrary == rearm - 1:
            coarse, fine, _ = tracked(high)
            phase, single_seen, contrary = "fine", False, 0
        else:
            contrary += 1
        last_hi = high
        codes.append(16 * coarse + fine)
    return codes, settled


def edge_residuals(rises, period):
    """Rising-edge times less a grid of the clock's own period from the first of them."""
    rises = np.asarray(rises, dtype=float)
    if rises.size < 2:
        raise DutyError("edge_movement: fewer than two rising edges")
    cycles = np.round((rises - rises[0]) / period)
    if np.any(np.diff(cycles) != 1):
        raise DutyError("edge_movement: a rising edge is missing or doubled")
    return rises - rises[0] - cycles * period


def edge_movement(rises, period, steps):
    """Peak-to-peak movement of the mean rising-edge position from one trim step to the next.

    Each interval between steps holds one code, so a trim that moves shifts every edge of its
    interval. The mean over an interval leaves out the single-edge deviations of a few ps that the
    simulator's time grid gives after each comparator decision, which the ideal input clock shows too.
    """
    residual = edge_residuals(rises, period)
    group = np.searchsorted(np.asarray(steps, dtype=float), np.asarray(rises, dtype=float))
    means = [residual[group == index].mean() for index in np.unique(group)]
    if len(means) < 2:
        raise DutyError("edge_movement: fewer than two intervals between trim steps")
    return float(max(means) - min(means))


def trim_run_figures(path, vdd, period, stretch, guard=5e-9, settle=1.5e-9):
    """Figures of one closed-loop trim run from its wrdata file.

    The trim steps on CMP_CLK's falling edges, and every step must give the code that the counter's
    reference gives for the decisions read just before it. Settled rises on the step at which the
    trim freezes, and the run goes on through stretch more decisions and their steps. The error is the
    largest |duty - 50%| between steps in that stretch, and the edge movement is CLK_OUT's mean
    rising-edge position between steps against the clock's own period, so a trim that moves after
    settling shows in both. The spread of single edges is given for CLK_OUT and for CKB, whose
    source is ideal, so the simulator's own timing floor can be read beside it.
    """
    names = ["v(clk_out)", "v(cmp_clk)", "v(settled)", "v(duty_hi)", "v(ckb)"]
    names += [f"v(trim{bit})" for bit in range(7)]
    t, out, compare, settled, duty_hi, ckb, *bits = load_waveform(path, names)
    level = vdd / 2
    trace = (t, *bits)
    steps = crossings(t, compare, level, rising=False)
    decisions = crossings(t, compare, level, rising=True)
    settled_at = crossings(t, settled, level, rising=True)
    if settled_at.size == 0:
        raise DutyError(f"{path}: the trim never settled in {steps.size} steps")

    # every step up to the freeze as the counter's reference gives it from the decisions the counter
    # took (the comparator's output settles several ns after its clock edge, so each decision is read
    # where the counter takes it, just before the step); after the freeze the figures show any step
    said_high = [bool(np.interp(step - 0.5e-9, t, duty_hi) > level) for step in steps]
    expected, frozen_at = trim_codes(said_high)
    first = int(np.searchsorted(steps, settled_at[0] - guard))
    if frozen_at is None or first != frozen_at:
        raise DutyError(f"{path}: settled rose at step {first + 1}, the reference froze at "
                        f"{'no step' if frozen_at is None else frozen_at + 1}")
    if code_at(trace, level, steps[0] - settle) != 64:
        raise DutyError(f"{path}: the trim did not start from mid-scale")
    for k in range(first + 1):
        code = code_at(trace, level, steps[k] + settle)
        if code != expected[k]:
            raise DutyError(f"{path}: step {k + 1} gave code {code}, the counter's reference {expected[k]}")
    if first + stretch >= steps.size or t[-1] < steps[first + stretch] + settle:
        raise DutyError(f"{path}: the run ends before {stretch} decisions after settling")

    intervals = [(steps[k] + guard, steps[k + 1]) for k in range(first, first + stretch)]
    window_codes, duties, wrong = [], [], 0
    for start, end in intervals:
        window_codes.append(code_at(trace, level, (start + end) / 2))
        duties.append(duty_cycle(t, out, level, start=start, end=end))
        if not np.any((decisions > start) & (decisions < end)):
            raise DutyError(f"{path}: no decision between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
        high = np.interp(end - 0.5e-9, t, duty_hi) > level
        wrong += int(high != (duties[-1] > 50.0))
    def window(times):
        return times[(times >= steps[first] + guard) & (times <= steps[first + stretch])]

    rises = window(crossings(t, out, level, rising=True))
    input_rises = window(crossings(t, ckb, level, rising=True))
    boundaries = steps[first + 1:first + stretch]

    # the other code of the pair that the trim froze beside
    pair = (steps[first - 2] + guard, steps[first - 1]) if first >= 2 else None
    pair_duty = duty_cycle(t, out, level, start=pair[0], end=pair[1]) if pair else duties[0]
    errors = [abs(duty - 50.0) for duty in duties]
    worst = int(np.argmax(errors))
    return {
        "error_pct": errors[worst],
        "worst_duty_pct": duties[worst],
        "worst_code": window_codes[worst],
        "settling_steps": first + 1,
        "final_step_ps": abs(duties[0] - pair_duty) / 100.0 * period * 1e12,
        "code_spread": max(window_codes) - min(window_codes),
        "edge_movement_ps": edge_movement(rises, period, boundaries) * 1e12,
        "edge_spread_ps": float(np.ptp(edge_residuals(rises, period))) * 1e12,
        "input_edge_spread_ps": float(np.ptp(edge_residuals(input_rises, period))) * 1e12,
        "wrong_decisions": wrong,
    }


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
