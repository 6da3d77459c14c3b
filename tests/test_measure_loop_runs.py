import numpy as np
import pytest

from measure.loop_runs import (commanded_ratios, detector_idle, lock_start, period_errors,
                               periodic_change, state_after, up_only_widths)
from measure.waveform import WaveformError

VDD = 1.8
T_VCO = 1e-9


def divider_run(ratios, vco_period=T_VCO, start=10e-9):
    """DIV rises after each commanded count, falls 4 periods later; N changes after each rise."""
    rises = start + np.concatenate(([0.0], np.cumsum(ratios) * vco_period))
    falls = rises + 4 * vco_period
    t = np.arange(0, rises[-1] + 5e-9, 0.01e-9)
    word = np.zeros_like(t)
    # the word for period k is written 1 ns after rise k - 1, so the fall before rise k holds it
    for k in range(1, len(ratios)):
        word[t >= rises[k - 1] + 1e-9] = ratios[k]
    word[t < rises[0] + 1e-9] = ratios[0]
    bit_traces = [VDD * ((word.astype(int) >> b) & 1) for b in range(4, -1, -1)]
    ckv = start + np.arange(int(sum(ratios)) + 1) * vco_period
    return t, bit_traces, rises, falls, ckv


def test_ratios_follow_the_retiming():
    ratios = [20, 21, 19, 22, 20, 18]
    t, traces, rises, falls, _ = divider_run(ratios)
    found = commanded_ratios(t, traces, rises, falls, VDD)
    assert np.isnan(found[0])
    np.testing.assert_array_equal(found[1:len(ratios)], ratios[1:])


def test_swapped_bit_order_reads_other_ratios():
    ratios = [20, 21, 19, 22, 20, 18]
    t, traces, rises, falls, _ = divider_run(ratios)
    found = commanded_ratios(t, traces[::-1], rises, falls, VDD)
    assert not np.array_equal(found[1:len(ratios)], ratios[1:])


def test_period_errors_count_a_wrong_period():
    ratios = [20, 21, 19, 22, 20, 18, 20]
    t, traces, rises, falls, ckv = divider_run(ratios)
    commanded = commanded_ratios(t, traces, rises, falls, VDD)
    assert period_errors(commanded, rises, ckv, rises[1]) == (0, len(ratios) - 1)
    wrong = commanded.copy()
    wrong[3] += 1
    assert period_errors(wrong, rises, ckv, rises[1]) == (1, len(ratios) - 1)


def test_period_errors_skip_periods_before_start():
    ratios = [20, 21, 19, 22]
    t, traces, rises, falls, ckv = divider_run(ratios)
    commanded = commanded_ratios(t, traces, rises, falls, VDD)
    assert period_errors(commanded, rises, ckv, rises[2])[1] == 2


@pytest.mark.parametrize("error", [0.0, 0.001, -0.003])
def test_lock_start_scales_by_the_ratios(error):
    ratios = np.array([20, 21, 19, 20, 22])
    rises = 10e-9 + np.concatenate(([0.0], np.cumsum(ratios))) * (20e-9 / 20.05) * (1 + error)
    start = lock_start(rises, ratios, rises[3] - 5e-9, 20.05)
    assert start.periods == 2
    assert start.deviation == pytest.approx(error, abs=1e-12)


def test_lock_start_needs_periods_before_closing():
    ratios = np.array([20, 21, 19])
    rises = np.concatenate(([0.0], np.cumsum(ratios))) * 1e-9
    with pytest.raises(WaveformError):
        lock_start(rises, ratios, rises[1] - 1e-9, 20.05)
    with pytest.raises(WaveformError):
        lock_start(rises, ratios, rises[-1] + 1e-9, 20.05)


def detector(up_delay, dn_delay, cycles=6):
    t = np.arange(0, cycles * 20e-9, 0.02e-9)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    for k in range(cycles):
        edge = 2e-9 + k * 20e-9
        up[(t >= edge + up_delay) & (t < edge + dn_delay + 0.3e-9)] = VDD
        dn[(t >= edge + dn_delay) & (t < edge + dn_delay + 0.3e-9)] = VDD
    return t, up, dn


def test_up_only_width():
    t, up, dn = detector(0.0, 5e-9)
    widths = up_only_widths(t, up, dn, VDD, 0, t[-1])
    np.testing.assert_allclose(widths, 5e-9, atol=0.03e-9)


def test_exchanged_up_and_dn_fail():
    t, up, dn = detector(0.0, 5e-9)
    with pytest.raises(WaveformError):
        up_only_widths(t, dn, up, VDD, 0, t[-1])


def test_periodic_change_cancels_ripple_and_keeps_sign():
    ref = np.arange(0, 12) * 20e-9
    t = np.linspace(0, ref[-1], 24001)
    ripple = 5e-3 * np.sin(2 * np.pi * t / 20e-9)
    for slope in (1e-3, -1e-3):
        v = 1.2 + slope * t / 200e-9 + ripple
        change = periodic_change(t, v, ref, ref[0], ref[-1])
        # the first and last period centres are 200 ns apart less one period
        assert change == pytest.approx(slope * (ref[-1] - ref[0] - 20e-9) / 200e-9, rel=1e-3)


def test_periodic_change_needs_two_periods():
    ref = np.arange(0, 3) * 20e-9
    t = np.linspace(0, ref[-1], 100)
    with pytest.raises(WaveformError):
        periodic_change(t, t, ref, 0, 25e-9)


# detector state at the start and the filter state at a phase

def test_idle_detector_passes_and_a_set_output_fails():
    t = np.linspace(0, 10e-9, 1001)
    low = np.zeros_like(t)
    high_early = np.where(t < 2e-9, VDD, 0.0)
    assert detector_idle(t, low, low, VDD, 5e-9)
    assert not detector_idle(t, high_early, low, VDD, 5e-9)
    assert not detector_idle(t, low, high_early, VDD, 5e-9)
    # a pulse after the first DIV edge is normal operation
    late = np.where(t > 6e-9, VDD, 0.0)
    assert detector_idle(t, late, late, VDD, 5e-9)


def test_idle_detector_needs_samples_before_the_edge():
    t = np.linspace(1e-9, 10e-9, 101)
    with pytest.raises(WaveformError):
        detector_idle(t, np.zeros_like(t), np.zeros_like(t), VDD, 0.5e-9)


def test_state_after_reads_the_phase_of_a_sawtooth():
    period = 20e-9
    t = np.linspace(0, 200e-9, 20001)
    # jumps to 5 mV at each edge and falls 0.5 mV a ns
    phase = np.mod(t, period)
    v = 1.36 + 5e-3 - 0.5e-3 * phase * 1e9
    edges = np.arange(1, 9) * period
    assert state_after(t, v, edges, 1e-9) == pytest.approx(1.3645, abs=2e-6)
    assert state_after(t, v, edges, 2e-9) == pytest.approx(1.364, abs=2e-6)
    assert state_after(t, v, edges, 14e-9) == pytest.approx(1.358, abs=2e-6)


def test_state_after_rejects_edges_outside_the_trace():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(WaveformError):
        state_after(t, np.zeros_like(t), [50e-9, 99.5e-9], 1e-9)
    with pytest.raises(WaveformError):
        state_after(t, np.zeros_like(t), [], 1e-9)
