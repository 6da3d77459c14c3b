from pathlib import Path

import numpy as np
import pytest

from measure.edges import crossings, frequency, periods
from measure.waveform import WaveformError, load_waveform

CASE = Path(__file__).parent / "cases" / "supply_pulse.txt"


@pytest.fixture(scope="module")
def clock():
    return load_waveform(CASE, ["v(clk)"])


# Pulse of the case deck: 1 ns delay, 100 ps edges, 4 ns flat top, 10 ns period

def test_rising_edges_of_case(clock):
    np.testing.assert_allclose(crossings(*clock, 0.9), [1.05e-9, 11.05e-9, 21.05e-9],
                               rtol=0, atol=1e-15)


def test_falling_edges_of_case(clock):
    np.testing.assert_allclose(crossings(*clock, 0.9, rising=False), [5.15e-9, 15.15e-9],
                               rtol=0, atol=1e-15)


def test_interpolates_on_the_edge(clock):
    assert crossings(*clock, 0.45)[0] == pytest.approx(1.025e-9, abs=1e-15)
    assert crossings(*clock, 0.45, rising=False)[0] == pytest.approx(5.175e-9, abs=1e-15)


def test_frequency_of_case(clock):
    assert frequency(crossings(*clock, 0.9)) == pytest.approx(100e6, rel=1e-9)


def test_sine_frequency_and_periods():
    t = np.linspace(0, 1e-6, 20001)
    v = 0.9 + 0.8 * np.sin(2 * np.pi * 12.5e6 * t + 0.3)
    edges = crossings(t, v, 0.9)
    assert edges.size == 12
    np.testing.assert_allclose(periods(edges), 80e-9, rtol=1e-5)
    assert frequency(edges) == pytest.approx(12.5e6, rel=1e-6)


def test_frequency_over_a_window():
    edges = np.concatenate((np.arange(10) * 2e-9, 20e-9 + np.arange(1, 11) * 1e-9))
    assert frequency(edges, start=19.5e-9) == pytest.approx(1e9)
    assert frequency(edges, end=18.5e-9) == pytest.approx(500e6)


def test_trace_starting_high_has_no_edge_at_zero():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([1.8, 0.0, 0.0, 1.8])
    np.testing.assert_allclose(crossings(t, v, 0.9), [2.5])


# Hysteresis

def slow_noisy_edge():
    t = np.linspace(0, 40e-9, 40001)
    ramp = np.clip((t - 10e-9) / 20e-9, 0, 1) * 1.8
    return t, ramp + 0.05 * np.sin(2 * np.pi * 2e9 * t)


def test_noisy_edge_rejected_with_hysteresis():
    t, v = slow_noisy_edge()
    assert crossings(t, v, 0.9).size > 1
    edges = crossings(t, v, 0.9, hysteresis=0.3)
    assert edges.size == 1
    # the last crossing of the level itself
    plain = crossings(t, v, 0.9)
    assert edges[0] == plain[-1]
    assert 19e-9 < edges[0] < 21e-9


def test_runt_pulse():
    t = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8, 9]) * 1e-9
    v = np.array([0, 0, 1.0, 1.0, 0, 0, 1.8, 1.8, 0, 0])
    assert crossings(t, v, 0.9).size == 2
    np.testing.assert_allclose(crossings(t, v, 0.9, hysteresis=0.4), [5.5e-9])
    np.testing.assert_allclose(crossings(t, v, 0.9, rising=False, hysteresis=0.4), [7.5e-9])


def test_falling_runt_pulse():
    t = np.arange(10) * 1e-9
    v = 1.8 - np.array([0, 0, 1.0, 1.0, 0, 0, 1.8, 1.8, 0, 0])
    np.testing.assert_allclose(crossings(t, v, 0.9, rising=False, hysteresis=0.4), [5.5e-9])


# Bad input

def test_negative_hysteresis():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, hysteresis=-0.1)


def test_unequal_lengths():
    with pytest.raises(WaveformError):
        crossings([0, 1, 2], [0, 1], 0.5)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9]])
def test_periods_need_increasing_edges(edges):
    with pytest.raises(WaveformError):
        periods(edges)


def test_frequency_window_without_a_period():
    with pytest.raises(WaveformError):
        frequency([1e-9, 2e-9, 3e-9], start=2.5e-9)
