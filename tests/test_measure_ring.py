import numpy as np
import pytest

from measure.ring import CurveFit, divider_delay, fit_curve, monotonic_in, oscillator_point
from measure.waveform import WaveformError


def test_oscillator_point_over_whole_periods():
    t = np.linspace(0, 40e-9, 40001)
    rises = 0.3e-9 + np.arange(40) * 1e-9
    supply = 1.0 + 0.01 * np.sin(2 * np.pi * (t - 0.3e-9) / 1e-9)
    current = np.where(t < 15e-9, 1e-3, 2e-4)
    point = oscillator_point(t, rises, supply, current, 15e-9)
    assert point.frequency == pytest.approx(1e9, rel=1e-9)
    assert point.supply == pytest.approx(1.0, abs=1e-6)
    assert point.current == pytest.approx(2e-4, rel=1e-6)


def test_oscillator_point_needs_periods():
    with pytest.raises(WaveformError):
        oscillator_point([0, 1e-9], [0.5e-9, 1.5e-9], [1, 1], [1, 1], 0)


def test_fit_recovers_a_quadratic_and_reports_the_worst_residual():
    x = np.linspace(0.9, 1.1, 5)
    y = 0.2 + 0.8 * x + 0.1 * x ** 2
    fit = fit_curve(x, y, 2)
    np.testing.assert_allclose(fit.coefficients, [0.2, 0.8, 0.1], atol=1e-9)
    assert fit.worst_residual < 1e-12
    bumped = y.copy()
    bumped[2] += 0.01
    assert fit_curve(x, bumped, 2).worst_residual > 0.004


def test_fit_needs_a_spare_point():
    with pytest.raises(WaveformError):
        fit_curve([1, 2, 3], [1, 2, 3], 2)


def test_knee_inside_the_fit_is_caught():
    fit = CurveFit(np.array([1.0, -2.0, 1.0]), 0.0, 0.5, 1.5)
    assert not monotonic_in(fit)
    assert monotonic_in(CurveFit(np.array([1.0, -2.0, 1.0]), 0.0, 1.1, 1.5))


def counter(period, delay, count=20, edges=3, start=5e-9):
    clock = start + np.arange(count * edges + 5) * period
    div = clock[count * np.arange(1, edges + 1) - 1] + delay
    return clock, div


@pytest.mark.parametrize("delay", [0.35e-9, 1.4e-9])
def test_divider_delay_known_answer(delay):
    assert divider_delay(*counter(1.0e-9, delay), *counter(0.9e-9, delay)) == \
        pytest.approx(delay, abs=1e-15)


def test_divider_delay_in_either_order():
    delay = 0.62e-9
    a, b = counter(1.0e-9, delay), counter(0.9e-9, delay)
    assert divider_delay(*b, *a) == pytest.approx(delay, abs=1e-15)


def test_divider_delay_rejects_runs_that_disagree():
    clock_a, div_a = counter(1.0e-9, 0.4e-9)
    clock_b, div_b = counter(0.9e-9, 0.4e-9, count=21)
    with pytest.raises(WaveformError):
        divider_delay(clock_a, div_a, clock_b, div_b)


def test_divider_delay_needs_two_periods():
    with pytest.raises(WaveformError):
        divider_delay(*counter(1e-9, 0.4e-9), *counter(1e-9, 0.4e-9))
