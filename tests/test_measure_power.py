from pathlib import Path

import numpy as np
import pytest

from measure.power import average_power, window_mean
from measure.waveform import WaveformError, load_waveform

CASE = Path(__file__).parent / "cases" / "supply_pulse.txt"


# ngspice branch current of a 1.8 V source into 1 kohm

def test_case_supply_source_convention():
    t, current = load_waveform(CASE, ["i(vdd)"])
    assert current[0] < 0
    assert average_power(t, current, 1.8, convention="source") == pytest.approx(3.24e-3, rel=1e-9)


def test_case_supply_load_convention():
    t, current = load_waveform(CASE, ["i(vdd)"])
    assert average_power(t, -current, 1.8, convention="load") == pytest.approx(3.24e-3, rel=1e-9)
    assert average_power(t, current, 1.8, convention="load") == pytest.approx(-3.24e-3, rel=1e-9)


def test_convention_must_be_named():
    with pytest.raises(TypeError):
        average_power([0, 1], [-1, -1], 1.8)
    with pytest.raises(ValueError, match="convention"):
        average_power([0, 1], [-1, -1], 1.8, convention="sink")


# Windows and integration

def step_current():
    # 1 mA drawn for 10 ns, then 3 mA, on an uneven grid
    t = np.array([0, 1, 4, 9.99, 10, 10.01, 13, 20]) * 1e-9
    drawn = np.where(t < 10e-9, 1e-3, 3e-3)
    drawn[4] = 2e-3
    return t, drawn


@pytest.mark.parametrize("start, end, expected", [
    (12e-9, 20e-9, 3e-3 * 1.8),
    (0.0, 9.99e-9, 1e-3 * 1.8),
    (None, None, 2e-3 * 1.8),
])
def test_window_selects_the_right_span(start, end, expected):
    t, drawn = step_current()
    result = average_power(t, -drawn, 1.8, start, end, convention="source")
    assert result == pytest.approx(expected, rel=1e-9)


def test_ramp_between_samples():
    # linear current, so the trapezoid rule and the interpolated ends are exact
    t = np.array([0, 3, 7, 10]) * 1e-9
    drawn = t / 10e-9 * 2e-3
    result = average_power(t, drawn, 1.5, 2.5e-9, 6.5e-9, convention="load")
    assert result == pytest.approx(1.5 * 0.9e-3, rel=1e-12)


def test_supply_trace():
    t = np.array([0, 5, 10]) * 1e-9
    vdd = np.array([1.7, 1.8, 1.9])
    drawn = np.array([1e-3, 1e-3, 3e-3])
    # power samples of 1.7, 1.8 and 5.7 mW
    expected = (1.7e-3 + 1.8e-3) / 4 + (1.8e-3 + 5.7e-3) / 4
    assert average_power(t, drawn, vdd, convention="load") == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("start, end", [(-1e-9, 5e-9), (2e-9, 25e-9), (5e-9, 5e-9), (6e-9, 4e-9)])
def test_window_outside_the_trace(start, end):
    t, drawn = step_current()
    with pytest.raises(WaveformError):
        average_power(t, drawn, 1.8, start, end, convention="load")


def test_bad_supply():
    with pytest.raises(WaveformError):
        average_power([0, 1, 2], [1, 1, 1], [1.8, np.nan, 1.8], convention="load")
    with pytest.raises(ValueError):
        average_power([0, 1, 2], [1, 1, 1], [1.8, 1.8], convention="load")


def test_window_mean_of_a_constant():
    assert window_mean([0, 0.3, 2], [4, 4, 4], 0.1, 1.9) == pytest.approx(4)
