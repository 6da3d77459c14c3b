import numpy as np
import pytest

from measure.divider import (
    DividerError, bits_at, check_periods, count_periods, residual_delay, unwrap_delay)
from measure.edges import crossings
from measure.waveform import WaveformError, load_waveform


def edges(ratios, start=0.3):
    """CKV rising edges every 1 ns and DIV rises after each ratio's worth of them."""
    total = sum(ratios) + 5
    ckv = np.arange(total) * 1.0
    div = start + np.concatenate(([0], np.cumsum(ratios)))
    return ckv, div


def test_exact_periods_pass():
    ckv, div = edges([16, 15, 18])
    assert check_periods(ckv, div, [16, 15, 18], [16, 15, 18]) == (0, 3)


def test_doubled_period_is_one_error():
    ckv, div = edges([16, 30, 18])
    assert check_periods(ckv, div, [16, 15, 18], [16, 15, 18]) == (1, 3)


def test_late_edge_spoils_two_periods():
    ckv, div = edges([17, 14, 18])
    assert check_periods(ckv, div, [16, 15, 18], [16, 15, 18]) == (2, 3)


def test_missing_div_edges_count_as_errors():
    ckv, div = edges([16])
    assert check_periods(ckv, div, [16], [16, 15, 18]) == (2, 1)


def test_wrong_command_cannot_be_judged():
    ckv, div = edges([16, 15])
    with pytest.raises(DividerError):
        check_periods(ckv, div, [16, 16], [16, 15])


def test_bits_read_most_significant_first():
    t = np.array([0.0, 1.0])
    high, low = np.full(2, 1.8), np.zeros(2)
    traces = [high, low, high, low, low]
    assert bits_at([0.5], t, traces, 1.8) == [20]
    assert bits_at([0.5], t, traces[::-1], 1.8) == [5]


def test_bit_between_levels_fails():
    t = np.array([0.0, 1.0])
    traces = [np.full(2, 0.9)] + [np.zeros(2)] * 4
    with pytest.raises(DividerError):
        bits_at([0.5], t, traces, 1.8)


def test_swapped_clock_and_divider_edges_fail():
    ckv, div = edges([16, 15, 18])
    errors, checked = check_periods(div, ckv[:4], [16, 15, 18], [16, 15, 18])
    assert errors == 3


def test_edges_out_of_order_cannot_be_judged():
    ckv, div = edges([16, 15])
    with pytest.raises(DividerError):
        check_periods(ckv, div[::-1], [16, 15], [16, 15])


def test_fixed_ratio_count():
    ckv, div = edges([20, 20, 20])
    assert count_periods(ckv, div, 20) == (0, 3)
    ckv, div = edges([20, 40, 20])
    assert count_periods(ckv, div, 20) == (1, 3)


def test_fixed_ratio_without_periods_fails():
    with pytest.raises(DividerError):
        count_periods(np.arange(10.0), [3.0], 20)


def test_bits_read_most_significant_first():
    t = np.array([0.0, 1.0])
    high, low = np.full(2, 1.8), np.zeros(2)
    assert bits_at([0.5], t, [high, low, high, low, low], 1.8) == [20]
    assert bits_at([0.5], t, [low, low, high, low, high], 1.8) == [5]


def test_bit_between_levels_fails():
    t = np.array([0.0, 1.0])
    half = np.full(2, 0.9)
    with pytest.raises(DividerError):
        bits_at([0.5], t, [half] * 5, 1.8)


def test_delay_known_answer():
    ckv = np.arange(100) * 1.25e-9
    div = ckv[[10, 30, 50]] + 0.4e-9
    assert residual_delay(ckv, div) == pytest.approx(0.4e-9)


def test_delay_unwrapped_from_two_frequencies():
    delay = 1.1e-9
    periods = [1.25e-9, 1e-9 / 1.2]
    residuals = [delay % p for p in periods]
    found, spread = unwrap_delay(residuals, periods)
    assert found == pytest.approx(delay)
    assert spread == pytest.approx(0.0, abs=1e-15)
    # doubled delay is told apart
    residuals = [(2 * delay) % p for p in periods]
    assert unwrap_delay(residuals, periods)[0] == pytest.approx(2 * delay)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError):
        load_waveform(tmp_path / "divider.dat", ["v(ckv)", "v(div)"])


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "divider.dat"
    path.write_text(" time v(ckv) v(div)\n 0 1.8 oops\n")
    with pytest.raises(WaveformError):
        load_waveform(path, ["v(ckv)", "v(div)"])
