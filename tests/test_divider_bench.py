import numpy as np
import pytest

from benches.divider import BenchError, bits_at, check_periods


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
    with pytest.raises(BenchError):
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
    with pytest.raises(BenchError):
        bits_at([0.5], t, traces, 1.8)
