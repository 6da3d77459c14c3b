import numpy as np
import pytest

from measure.lock import lock_report, predicted_displacement
from measure.waveform import WaveformError

PERIOD = 20e-9
MEAN = 20.05
T_VCO = PERIOD / MEAN
START, END = 10e-9, 1010e-9
# A pattern of mean 20.05 that swings from 19 to 22, as the real sequence does
PATTERN = np.resize([20, 21, 19, 20, 21, 20, 20, 19, 22, 20, 20, 20, 19, 20, 20, 21, 20, 19, 20, 20], 120)


def loop_run(vco_period=T_VCO, drift_v=0.0, lag=5e-9, jitter=None, ratios=PATTERN):
    """REF at 20 ns, DIV from an oscillator at vco_period counting the ratios, VCTRL ramp."""
    ref = np.arange(0, 101) * PERIOD
    div = lag + np.concatenate(([0.0], np.cumsum(ratios * vco_period)))
    # a locked loop's DIV keeps the REF grid on average: shift so DIV 0 pairs REF 0
    div = div[:110]
    if jitter:
        div = div.copy()
        for index, shift in jitter.items():
            div[index] += shift
    t = np.linspace(0, ref[-1], 20001)
    slope = drift_v / (48 * PERIOD)
    v = 0.9 + slope * t + 3e-3 * np.cos(2 * np.pi * t / PERIOD)
    return ref, div, ratios[:109], t, v


def report_of(**kwargs):
    ref, div, ratios, t, v = loop_run(**kwargs)
    return lock_report(ref, div, ratios, MEAN, t, v, START, END)


def test_displacement_known_answer():
    # N = 21 then 19 at a mean of 20: one oscillator period late, then back
    np.testing.assert_allclose(predicted_displacement([21, 19, 20], 20, 20e-9),
                               [0, 1e-9, 0, 0], rtol=0, atol=1e-21)


def test_locked_modulated_run():
    report = report_of()
    assert report.locked == 1
    assert report.ref_count == report.div_count == 50
    assert report.residual_span == pytest.approx(0, abs=1e-15)
    assert report.residual_slope == pytest.approx(0, abs=1e-16)


def test_the_modulator_moves_the_lag_by_more_than_the_residual_bound():
    ref, div, ratios, t, v = loop_run()
    lags = div[1:51] - ref[1:51]
    assert np.ptp(lags) > 1e-9
    assert report_of().locked == 1


@pytest.mark.parametrize("error", [0.006, -0.006])
def test_div_off_frequency_with_flat_vctrl_fails(error):
    # DIV 0.6% fast (or slow) with a flat VCTRL: within the modulator's excursion at
    # first, but the residual slope is 0.12 ns a period
    report = report_of(vco_period=T_VCO * (1 - error))
    assert report.locked == 0
    assert abs(report.vctrl_drift) < 1e-6
    assert report.residual_slope == pytest.approx(-error * PERIOD, rel=0.02)


def test_slope_alone_fails():
    # 0.075% fast: the residual spans 0.74 ns, inside its bound, with a 15 ps slope
    report = report_of(vco_period=T_VCO * (1 - 0.00075))
    assert report.residual_span < 1e-9
    assert report.ref_count == report.div_count
    assert report.locked == 0


def test_a_small_frequency_error_passes():
    report = report_of(vco_period=T_VCO * (1 - 0.0002))
    assert abs(report.residual_slope) < 10e-12
    assert report.locked == 1


@pytest.mark.parametrize("drift", [2.5e-3, -2.5e-3])
def test_drift_in_either_direction_unlocks(drift):
    report = report_of(drift_v=drift)
    assert report.locked == 0
    assert report.vctrl_drift == pytest.approx(drift, rel=1e-6)


@pytest.mark.parametrize("shifts, worst", [
    ({20: 1.3e-9, 40: -0.6e-9}, 1.3e-9),
    ({20: -0.6e-9, 40: 1.3e-9}, 1.3e-9),
    ({20: -1.3e-9, 40: 0.6e-9}, 1.3e-9),
    ({20: 0.6e-9, 40: -1.3e-9}, 1.3e-9),
])
def test_worst_residual_in_either_order(shifts, worst):
    report = report_of(jitter=shifts)
    assert report.locked == 0
    assert report.residual_span == pytest.approx(worst, abs=0.05e-9)


def test_exchanged_ratios_fail():
    # the displacement of another sequence does not cancel the real one
    ref, div, ratios, t, v = loop_run()
    report = lock_report(ref, div, np.roll(ratios, 7), MEAN, t, v, START, END)
    assert report.locked == 0


def test_missing_div_edge():
    ref, div, ratios, t, v = loop_run()
    report = lock_report(ref, np.delete(div, 30), np.delete(ratios, 30), MEAN, t, v, START, END)
    assert report.locked == 0
    assert report.div_count == report.ref_count - 1


def test_too_few_ratios():
    ref, div, ratios, t, v = loop_run()
    with pytest.raises(WaveformError):
        lock_report(ref, div, ratios[:50], MEAN, t, v, START, END)


def test_window_too_short():
    ref, div, ratios, t, v = loop_run()
    with pytest.raises(WaveformError):
        lock_report(ref, div, ratios, MEAN, t, v, 10e-9, 50e-9)


def test_vctrl_must_cover_the_window():
    ref, div, ratios, t, v = loop_run()
    keep = t < 500e-9
    with pytest.raises(WaveformError):
        lock_report(ref, div, ratios, MEAN, t[keep], v[keep], START, END)
