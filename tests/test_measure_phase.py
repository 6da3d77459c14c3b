import numpy as np
import pytest

from measure.phase import indexed_phase_errors, phase_errors, step_response
from measure.waveform import WaveformError

PERIOD = 20e-9
REF = np.arange(1, 41) * PERIOD


# Sign and pairing

@pytest.mark.parametrize("offset", [3e-9, -2e-9])
def test_sign_follows_div_lag(offset):
    np.testing.assert_allclose(phase_errors(REF, REF + offset), offset, rtol=0, atol=1e-18)


def test_per_cycle_values():
    pattern = np.resize([1e-9, -0.5e-9, 2e-9, 0.0], REF.size)
    np.testing.assert_allclose(phase_errors(REF, REF + pattern), pattern, rtol=0, atol=1e-18)


def test_locked_error_near_half_a_period():
    # 6 to 12 ns of lag: the nearest DIV edge of a 12 ns lag belongs to the next REF edge
    lag = np.resize([6e-9, 12e-9, 9e-9], REF.size)
    np.testing.assert_allclose(phase_errors(REF, REF + lag), lag, rtol=0, atol=1e-18)
    with pytest.raises(WaveformError):
        phase_errors(REF, REF + lag, expected=0.0)


def test_div_edges_outside_the_span_are_ignored():
    div = np.concatenate(([-100e-9, -60e-9], REF + 4e-9, [REF[-1] + 40e-9]))
    np.testing.assert_allclose(phase_errors(REF, div), 4e-9, rtol=0, atol=1e-18)


def test_missing_div_edge():
    div = np.delete(REF + 2e-9, 17)
    with pytest.raises(WaveformError, match="no DIV edge"):
        phase_errors(REF, div)


def test_extra_div_edge():
    div = np.sort(np.append(REF + 2e-9, REF[9] + 7e-9))
    with pytest.raises(WaveformError, match="2 DIV edges"):
        phase_errors(REF, div)


def test_missing_ref_edge():
    with pytest.raises(WaveformError):
        phase_errors(np.delete(REF, 20), REF + 1e-9)


def test_cycle_slip():
    div = REF[0] + 1e-9 + np.arange(REF.size) * PERIOD * 1.05
    with pytest.raises(WaveformError):
        phase_errors(REF, div)


@pytest.mark.parametrize("ref, div", [
    ([1e-9], [1e-9]),
    ([2e-9, 1e-9, 3e-9], [1e-9, 2e-9, 3e-9]),
    ([1e-9, 2e-9, 3e-9], [1e-9, np.nan, 3e-9]),
])
def test_bad_edge_lists(ref, div):
    with pytest.raises(WaveformError):
        phase_errors(ref, div)


# Step response

def decaying(deviations, final=5e-9, step_index=3):
    deviations = np.concatenate((np.zeros(step_index), deviations, np.zeros(12)))
    times = np.arange(deviations.size) * PERIOD
    return final + deviations, times, step_index * PERIOD


@pytest.mark.parametrize("sign", [1, -1])
def test_step_peak_and_settling(sign):
    deviations = sign * np.array([4, -2.5, 1.6, -0.8, 0.3]) * 1e-9
    errors, times, step = decaying(deviations)
    response = step_response(errors, times, step, band=1e-9)
    assert response.peak == pytest.approx(sign * 4e-9, abs=1e-18)
    assert response.peak_time == pytest.approx(step)
    assert response.final == pytest.approx(5e-9, abs=1e-18)
    # band left between 1.6 and -0.8 ns: (1.6 - 1) / (1.6 + 0.8) of a cycle
    assert response.settling_time == pytest.approx((2 + 0.6 / 2.4) * PERIOD, rel=1e-12)


@pytest.mark.parametrize("deviations, peak", [
    ([3e-9, -4e-9, 1e-9], -4e-9),
    ([-3e-9, 4e-9, 1e-9], 4e-9),
    ([4e-9, -3e-9, 1e-9], 4e-9),
    ([-4e-9, 3e-9, 1e-9], -4e-9),
])
def test_peak_takes_the_larger_in_either_order(deviations, peak):
    errors, times, step = decaying(np.array(deviations))
    assert step_response(errors, times, step, band=0.5e-9).peak == pytest.approx(peak, abs=1e-18)


def test_samples_before_the_step_are_ignored():
    errors, times, step = decaying(np.array([2e-9, 0.5e-9]))
    errors[1] = 5e-9 + 9e-9
    response = step_response(errors, times, step, band=1e-9)
    assert response.peak == pytest.approx(2e-9, abs=1e-18)
    assert response.settling_time == pytest.approx(PERIOD * (1 / 1.5), rel=1e-12)


def test_already_settled():
    errors, times, step = decaying(np.array([0.2e-9, -0.1e-9]))
    assert step_response(errors, times, step, band=1e-9).settling_time == 0.0


def test_given_final_value():
    errors, times, step = decaying(np.array([3e-9, 1e-9]), final=0.0)
    response = step_response(errors, times, step, band=1.5e-9, final=-1e-9)
    assert response.peak == pytest.approx(4e-9, abs=1e-18)
    assert response.settling_time == pytest.approx(PERIOD * (1 + 0.5 / 1), rel=1e-12)
    assert response.final == -1e-9


def test_never_settles():
    times = np.arange(30) * PERIOD
    errors = np.resize([3e-9, -3e-9], 30)
    with pytest.raises(WaveformError, match="does not settle"):
        step_response(errors, times, 0.0, band=1e-9, final=0.0)


def test_too_few_samples_after_step():
    times = np.arange(30) * PERIOD
    with pytest.raises(WaveformError):
        step_response(np.zeros(30), times, times[-5], band=1e-9)


# Index pairing through a frequency error

def test_indexed_follows_a_frequency_error():
    # DIV 2% fast: the lag falls by 0.4 ns a cycle from 3 ns
    div = 3e-9 + np.arange(1, 41) * PERIOD * 0.98 + PERIOD * 0.02
    expected = div - REF
    np.testing.assert_allclose(indexed_phase_errors(REF, div), expected, rtol=0, atol=1e-18)
    assert expected[-1] < -10e-9


@pytest.mark.parametrize("offset", [4e-9, -3e-9])
def test_indexed_sign_follows_div_lag(offset):
    np.testing.assert_allclose(indexed_phase_errors(REF, REF + offset), offset, rtol=0, atol=1e-18)


def test_indexed_skips_earlier_div_edges():
    div = np.concatenate(([5e-9, 12e-9], REF + 2e-9))
    np.testing.assert_allclose(indexed_phase_errors(REF, div), 2e-9, rtol=0, atol=1e-18)


def test_indexed_fails_when_div_stops_early():
    with pytest.raises(WaveformError, match="stops 3 edges"):
        indexed_phase_errors(REF, REF[:-3] + 1e-9)
