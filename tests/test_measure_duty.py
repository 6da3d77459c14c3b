from pathlib import Path

import numpy as np
import pytest

from measure.duty import duty_cycle
from measure.waveform import WaveformError, load_waveform

CASE = Path(__file__).parent / "cases" / "supply_pulse.txt"


def clock(duty, period=2e-9, cycles=20, edge=50e-12, delay=0.3e-9):
    corners, levels = [0.0], [0.0]
    for k in range(cycles):
        start = delay + k * period
        high = duty * period - edge
        corners += [start, start + edge, start + edge + high, start + 2 * edge + high]
        levels += [0.0, 1.8, 1.8, 0.0]
    return np.array(corners), np.array(levels)


def test_case_pulse():
    # 4.1 ns between the 50% points of a 10 ns pulse
    t, v = load_waveform(CASE, ["v(clk)"])
    assert duty_cycle(t, v, 0.9) == pytest.approx(41.0, abs=1e-6)


@pytest.mark.parametrize("duty", [0.30, 0.58])
def test_known_duty(duty):
    t, v = clock(duty)
    assert duty_cycle(t, v, 0.9) == pytest.approx(100 * duty, abs=1e-6)
    assert duty_cycle(-t[::-1], v[::-1], 0.9) == pytest.approx(100 * duty, abs=1e-6)


def test_window_keeps_whole_periods():
    t, v = clock(0.42)
    assert duty_cycle(t, v, 0.9, start=3.1e-9, end=30.9e-9) == pytest.approx(42.0, abs=1e-6)


def test_mixed_periods_are_weighted_by_time():
    first_t, first_v = clock(0.2, period=2e-9, cycles=3)
    second_t, second_v = clock(0.6, period=2e-9, cycles=3, delay=first_t[-1] + 0.3e-9)
    t = np.concatenate((first_t, second_t[1:]))
    v = np.concatenate((first_v, second_v[1:]))
    # rises at 0.325, 2.325, 4.325, 5.075, 7.075 and 9.075 ns
    high = 3 * 0.4e-9 + 2 * 1.2e-9
    assert duty_cycle(t, v, 0.9) == pytest.approx(100 * high / 8.75e-9, abs=1e-6)


def test_no_whole_period():
    t, v = clock(0.5, cycles=1)
    with pytest.raises(WaveformError):
        duty_cycle(t, v, 0.9)
