import math

import numpy as np
import pytest

from measure.spur import fm_spur_dbc, harmonic_amplitude, lock_point, nearest_band, zero_drift_lag
from measure.waveform import WaveformError

FREF = 50e6
PERIOD = 1 / FREF
KVCO = 2.5e9


def uneven_grid(periods, steps_per_period=200, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, int(periods * steps_per_period)) * PERIOD / steps_per_period
    return np.concatenate(([0.0], np.cumsum(steps)))


def ripple(t, first=6e-3, second=3e-3, phase=0.7):
    return (1.0 + first * np.cos(2 * np.pi * FREF * t + phase)
            + second * np.cos(4 * np.pi * FREF * t))


def test_amplitude_and_spur():
    t = uneven_grid(20.4)
    spur = fm_spur_dbc(t, ripple(t), FREF, KVCO)
    assert spur.periods == 20
    assert spur.amplitude == pytest.approx(6e-3, rel=1e-3)
    # 20 log10(2.5e9 * 6e-3 / 1e8)
    assert spur.dbc == pytest.approx(-16.478, abs=0.01)


def test_harmonic_is_not_taken_for_the_fundamental():
    t = uneven_grid(12)
    spur = fm_spur_dbc(t, ripple(t, first=0.0), FREF, KVCO)
    assert spur.amplitude < 1e-6


@pytest.mark.parametrize("first, expected", [(1e-3, -32.04), (4e-3, -20.00)])
def test_spur_follows_amplitude(first, expected):
    t = uneven_grid(10)
    assert fm_spur_dbc(t, ripple(t, first=first), FREF, KVCO).dbc == pytest.approx(expected, abs=0.01)


def test_spur_follows_gain():
    t = uneven_grid(10)
    low = fm_spur_dbc(t, ripple(t), FREF, KVCO / 2).dbc
    high = fm_spur_dbc(t, ripple(t), FREF, KVCO).dbc
    assert high - low == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_triangle_is_exact():
    # a triangle sampled at its corners is piecewise linear, with fundamental 8 A / pi^2
    rng = np.random.default_rng(3)
    corners = np.arange(0, 8.5, 0.5) * PERIOD
    extra = rng.uniform(0, 8 * PERIOD, 300)
    t = np.unique(np.concatenate((corners, extra)))
    phase = (t / PERIOD) % 1
    v = 1.2 + 2e-3 * (4 * np.abs(phase - 0.5) - 1)
    assert harmonic_amplitude(t, v, FREF, 0.0, 8 * PERIOD) == pytest.approx(
        8 * 2e-3 / np.pi**2, rel=1e-9)


def test_window_ends_at_end():
    # the first 5 periods ring at 20 mV and must stay out of the figure
    t = uneven_grid(15)
    v = ripple(t, first=np.where(t < 5 * PERIOD, 20e-3, 6e-3))
    spur = fm_spur_dbc(t, v, FREF, KVCO, start=5 * PERIOD)
    assert spur.periods == math.floor(t[-1] / PERIOD) - 5
    assert spur.amplitude == pytest.approx(6e-3, rel=2e-3)
    assert fm_spur_dbc(t, v, FREF, KVCO).amplitude > 7e-3


def test_dc_does_not_leak():
    t = uneven_grid(7.3, steps_per_period=30)
    assert fm_spur_dbc(t, np.full(t.shape, 1.3), FREF, KVCO).amplitude < 1e-12


def test_flat_trace_has_no_spur():
    t = uneven_grid(3)
    assert fm_spur_dbc(t, np.zeros(t.shape), FREF, KVCO).dbc == -math.inf


@pytest.mark.parametrize("start, end", [(None, 0.9 * PERIOD), (-1e-9, None), (3 * PERIOD, 2 * PERIOD)])
def test_bad_window(start, end):
    t = uneven_grid(4)
    with pytest.raises(WaveformError):
        fm_spur_dbc(t, ripple(t), FREF, KVCO, start=start, end=end)


def test_bad_parameters():
    t = uneven_grid(4)
    with pytest.raises(ValueError):
        fm_spur_dbc(t, ripple(t), -FREF, KVCO)
    with pytest.raises(ValueError):
        fm_spur_dbc(t, ripple(t), FREF, 0.0)


# lag of zero drift

def pump_current(lag, icp=13e-6, offset=13e-6 / 4, period=PERIOD, extra=0.4e-9):
    # UP for the lag plus the reset overlap's net, offset sinking all the time
    return icp * (lag + extra) / period - offset


def test_zero_drift_lag():
    lags = [4e-9, 7e-9]
    assert zero_drift_lag(lags, [pump_current(t) for t in lags]) == pytest.approx(4.6e-9, rel=1e-9)


def test_zero_drift_lag_in_either_order_and_extrapolated():
    lags = [8e-9, 6e-9, 7e-9]
    assert zero_drift_lag(lags, [pump_current(t) for t in lags]) == pytest.approx(4.6e-9, rel=1e-9)


def test_zero_drift_lag_scales_with_offset():
    lags = [4e-9, 7e-9]
    double = [pump_current(t, offset=13e-6 / 2) for t in lags]
    assert zero_drift_lag(lags, double) == pytest.approx(9.6e-9, rel=1e-9)


def test_exchanged_up_and_down_fails():
    lags = [4e-9, 7e-9]
    with pytest.raises(WaveformError):
        zero_drift_lag(lags, [-pump_current(t) for t in lags])


@pytest.mark.parametrize("lags, currents", [([5e-9], [1e-6]), ([5e-9, 5e-9], [1e-6, 2e-6]),
                                             ([4e-9, 7e-9], [1e-6])])
def test_zero_drift_lag_bad_input(lags, currents):
    with pytest.raises(ValueError):
        zero_drift_lag(lags, currents)


# lock point and gain

def test_lock_point_on_a_line():
    volts = np.linspace(1.1, 1.46, 7)
    freqs = 0.6e9 + 2.5e9 * (volts - 1.1)
    voltage, gain = lock_point(volts, freqs, 1.0e9)
    assert voltage == pytest.approx(1.26, abs=1e-9)
    assert gain == pytest.approx(2.5e9, rel=1e-9)


def test_lock_point_on_a_bend_takes_the_slope_not_the_secant():
    def curve(v):
        return 0.5e9 + 4e9 * (v - 1.1) - 6e9 * (v - 1.1) ** 3

    volts = np.linspace(1.1, 1.46, 7)
    freqs = curve(volts)
    fine = np.linspace(1.1, 1.46, 360001)
    exact_v = fine[np.argmin(abs(curve(fine) - 1.0e9))]
    exact_gain = 4e9 - 18e9 * (exact_v - 1.1) ** 2
    voltage, gain = lock_point(volts, freqs, 1.0e9)
    assert voltage == pytest.approx(exact_v, abs=2e-3)
    assert gain == pytest.approx(exact_gain, rel=0.03)
    above = np.searchsorted(freqs, 1.0e9)
    secant = (freqs[above] - freqs[above - 1]) / (volts[above] - volts[above - 1])
    assert abs(gain - exact_gain) < abs(secant - exact_gain)


def test_lock_point_in_any_order():
    volts = np.linspace(1.1, 1.46, 7)
    freqs = 0.6e9 + 2.5e9 * (volts - 1.1) + 1e9 * (volts - 1.1) ** 2
    forward = lock_point(volts, freqs, 1.0e9)
    backward = lock_point(volts[::-1], freqs[::-1], 1.0e9)
    assert forward == pytest.approx(backward, rel=1e-12)


def test_lock_point_outside_the_curve_fails():
    volts = np.linspace(1.1, 1.46, 7)
    with pytest.raises(WaveformError):
        lock_point(volts, 0.6e9 + 0.5e9 * (volts - 1.1), 1.0e9)


def test_falling_curve_fails():
    volts = np.linspace(1.1, 1.46, 7)
    with pytest.raises(WaveformError):
        lock_point(volts, 1.6e9 - 2.5e9 * (volts - 1.1), 1.0e9)


def test_nearest_band():
    assert nearest_band({3: 0.93e9, 4: 1.04e9, 5: 1.2e9}, 1.0e9) == 4
    assert nearest_band({5: 1.2e9, 4: 0.97e9, 3: 1.04e9}, 1.0e9) == 4
    assert nearest_band({7: 1.05e9, 6: 0.95e9}, 1.0e9) == 6
    with pytest.raises(ValueError):
        nearest_band({}, 1.0e9)
