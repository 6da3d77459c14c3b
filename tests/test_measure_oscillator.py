import math

import numpy as np
import pytest

from measure.waveform import WaveformError, load_waveform

from measure.oscillator import (
    OscillatorError, band_overlaps, curve_at, cycle_frequencies, gain_ratio, live_bottom,
    segment_slopes, step_pushing, tone_deviations, worst)


def clock(frequency, stop, step=1e-12, second=0.0):
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * t
    return t, 0.9 + 0.8 * np.sin(phase) + second * np.sin(2 * phase)


def test_cycle_frequencies_known_answer():
    t, v = clock(1.25e9, 20e-9)
    middles, frequencies = cycle_frequencies(t, v, 0.9, 0.3)
    assert np.allclose(frequencies, 1.25e9, rtol=1e-3)
    assert np.all(np.diff(middles) > 0)


def test_doubled_frequency_is_seen():
    t, v = clock(2.5e9, 20e-9)
    _, frequencies = cycle_frequencies(t, v, 0.9, 0.3)
    assert np.allclose(frequencies, 2.5e9, rtol=1e-3)


def test_duty_does_not_move_frequency():
    t, v = clock(1.0e9, 20e-9, second=0.3)
    _, frequencies = cycle_frequencies(t, v, 0.9, 0.3)
    assert np.allclose(frequencies, 1.0e9, rtol=1e-3)


def test_stopped_oscillator_fails():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(OscillatorError):
        cycle_frequencies(t, np.full_like(t, 0.9), 0.9, 0.3)


def test_curve_fit_on_a_line():
    x = np.linspace(1.0, 1.6, 200)
    y = 2.0 * x - 1.0
    assert curve_at(x, y, [1.2, 1.5], 0.05) == pytest.approx([1.4, 2.0])


def test_curve_outside_samples_fails():
    x = np.linspace(1.0, 1.6, 200)
    with pytest.raises(OscillatorError):
        curve_at(x, x, [1.9], 0.05)


def test_gain_ratio_of_a_parabola():
    x = np.linspace(1.0, 1.6, 601)
    y = x ** 2
    slopes = segment_slopes(x, y, 1.1, 1.5, 0.1, 0.05)
    # slopes at 1.15, 1.25, 1.35, 1.45 are 2.3 ... 2.9
    assert slopes == pytest.approx([2.3, 2.5, 2.7, 2.9], rel=1e-3)
    assert gain_ratio(slopes) == pytest.approx(2.9 / 2.3, rel=1e-3)


def test_flipped_sign_gives_infinite_ratio():
    assert math.isinf(gain_ratio([1.0, 2.0, -0.5]))
    assert math.isinf(gain_ratio([-1.0, -2.0]))


def test_flat_segment_gives_infinite_ratio():
    assert math.isinf(gain_ratio([1.0, 0.0, 2.0]))


def test_worst_band_in_both_orders():
    assert worst([1.2, 3.1, 2.0]) == (1, 3.1)
    assert worst([2.0, 3.1, 1.2][::-1]) == (1, 3.1)
    assert worst([3.1, 1.2]) == (0, 3.1)
    assert worst([1.2, 3.1]) == (1, 3.1)
    assert worst([1.0, math.inf, 2.0]) == (1, math.inf)


def test_overlap_known_answer():
    lows = [1.0, 0.9]
    highs = [2.0, 1.5]
    # common span 1.0 to 1.5 over the narrower span 0.6
    assert band_overlaps(lows, highs) == pytest.approx([100 * 0.5 / 0.6])


def test_overlap_of_disjoint_bands_is_negative():
    assert band_overlaps([1.0, 0.5], [1.5, 0.9]) == pytest.approx([-25.0])


def test_swapped_band_ends_fail():
    with pytest.raises(OscillatorError):
        band_overlaps([2.0, 0.9], [1.0, 1.5])


def test_tone_amplitudes_known_answer():
    t = np.arange(0, 120e-9, 1e-9)
    f = 1e9 + 2e6 * np.sin(2 * np.pi * 10e6 * t + 0.3) + 0.5e6 * np.cos(2 * np.pi * 50e6 * t)
    deviations = tone_deviations(t, f, (10e6, 30e6, 50e6), 20e-9, 120e-9)
    assert deviations == pytest.approx([2e6, 0.0, 0.5e6], abs=1e3)


def test_tone_doubled_amplitude_is_seen():
    t = np.arange(0, 120e-9, 1e-9)
    f = 1e9 + 4e6 * np.sin(2 * np.pi * 30e6 * t)
    assert tone_deviations(t, f, (30e6,), 20e-9, 120e-9) == pytest.approx([4e6], rel=1e-3)


def test_step_pushing_sign():
    assert step_pushing(1.000, 1.002, 0.04) == pytest.approx(0.05)
    assert step_pushing(1.002, 1.000, 0.04) == pytest.approx(-0.05)


def test_live_bottom_known_answer():
    v = np.linspace(0.9, 1.6, 71)
    share = np.clip((v - 0.9) / 0.4, 0, 1)
    # share reaches 0.75 at 1.2 V
    assert live_bottom(v, share, 0.75) == pytest.approx(1.2, abs=0.011)
    assert live_bottom(v[::-1], share[::-1], 0.75) == pytest.approx(1.2, abs=0.011)


def test_live_bottom_without_follower_fails():
    v = np.linspace(0.9, 1.6, 71)
    with pytest.raises(OscillatorError):
        live_bottom(v, np.zeros_like(v), 0.75)


def test_missing_ramp_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        load_waveform(tmp_path / "ramp_b00.dat", ["v(ckv)", "v(vctrl)"])


def test_garbled_ramp_file_fails(tmp_path):
    path = tmp_path / "ramp_b00.dat"
    path.write_text(" time v(ckv) v(vctrl)\n 0 0.1 1.2\n 1e-12 nan? 1.2\n")
    with pytest.raises(WaveformError):
        load_waveform(path, ["v(ckv)", "v(vctrl)"])


def test_ramp_file_without_a_trace_fails(tmp_path):
    path = tmp_path / "ramp_b00.dat"
    path.write_text(" time v(ckv)\n 0 0.1\n 1e-12 0.2\n")
    with pytest.raises(WaveformError):
        load_waveform(path, ["v(ckv)", "v(vctrl)"])
