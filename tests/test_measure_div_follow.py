import numpy as np
import pytest

from measure.div_follow import div_follow

TREF = 20e-9


def locked_edges(lag=5e-9, count=200, period=TREF, wobble=None):
    edges = lag + period * np.arange(count)
    if wobble is not None:
        edges = edges + wobble[np.arange(count) % wobble.size]
    return edges


def test_locked_edges_give_the_reference_period_and_no_drift():
    report = div_follow(locked_edges(), TREF)
    assert report.period == pytest.approx(TREF, rel=1e-12)
    assert report.drift == pytest.approx(0, abs=1e-15)
    assert report.lag_mean == pytest.approx(5e-9)


def test_modulator_wobble_moves_neither_period_nor_mean():
    wobble = np.array([0, 1.2, 2.5, 1.3, -0.4, -1.9, -2.6, -1.1]) * 1e-9
    wobble -= wobble.mean()
    report = div_follow(locked_edges(count=192, wobble=wobble), TREF)
    assert report.period == pytest.approx(TREF, rel=2e-5)
    assert report.lag_min == pytest.approx(5e-9 + wobble.min())
    assert report.lag_max == pytest.approx(5e-9 + wobble.max())
    assert report.drift < 0.1e-9


def test_a_slow_divider_drifts():
    # 0.1% slow over 200 periods moves the lag 4 ns, 2 ns between the halves' means
    report = div_follow(locked_edges(lag=0.0, period=TREF * 1.001), TREF)
    assert report.period == pytest.approx(TREF * 1.001)
    assert report.drift == pytest.approx(2e-9, rel=0.02)


def test_doubled_period_is_seen():
    report = div_follow(locked_edges(period=2 * TREF), TREF)
    assert report.period == pytest.approx(2 * TREF)


def test_leading_divider_has_a_negative_lag():
    report = div_follow(locked_edges(lag=-3e-9), TREF)
    assert report.lag_mean == pytest.approx(-3e-9)
    assert report.lag_max < 0


def test_worst_lags_in_either_order():
    edges = locked_edges()
    edges[10] += 2e-9
    edges[150] -= 3e-9
    forward = div_follow(edges, TREF)
    edges = locked_edges()
    edges[10] -= 3e-9
    edges[150] += 2e-9
    backward = div_follow(edges, TREF)
    for report in (forward, backward):
        assert report.lag_max == pytest.approx(7e-9)
        assert report.lag_min == pytest.approx(2e-9)


@pytest.mark.parametrize("edges", [[], locked_edges(count=5), locked_edges()[::-1],
                                   np.append(locked_edges(), np.nan)])
def test_missing_or_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        div_follow(edges, TREF)
