import math

import numpy as np
import pytest

from measure.lock import lock_report
from measure.waveform import WaveformError

PERIOD = 20e-9
FREF = 1 / PERIOD
REF = np.arange(0, 101) * PERIOD
START, END = 10e-9, 1010e-9
EXCURSION = 1.5e-9


def loop_run(drift_v=0.0, div_shift=None, swing=1.5e-9):
    """Locked REF, DIV and VCTRL with a 5 ns lag, a modulator pattern and a VCTRL ramp."""
    lag = 5e-9 + np.resize([0.0, swing, -swing, 0.0], REF.size)
    if div_shift:
        for index, shift in div_shift.items():
            lag[index] += shift
    div = REF + lag
    t = np.linspace(0, REF[-1], 20001)
    # The 48 periods between the first and last period centres in the window
    slope = drift_v / (48 * PERIOD)
    v = 0.9 + slope * t + 3e-3 * np.cos(2 * np.pi * FREF * t) + 1e-3 * np.sin(4 * np.pi * FREF * t)
    return REF, div, t, v


def test_locked_run():
    report = lock_report(*loop_run(drift_v=1.5e-3), START, END, EXCURSION)
    assert report.locked == 1
    assert report.ref_count == report.div_count == 50
    assert report.mean_error == pytest.approx(5e-9, abs=1e-15)
    assert report.worst_deviation == pytest.approx(1.5e-9, abs=1e-15)
    assert report.deviation_limit == pytest.approx(2.5e-9)
    assert report.vctrl_drift == pytest.approx(1.5e-3, rel=1e-6)


@pytest.mark.parametrize("drift", [2.5e-3, -2.5e-3])
def test_drift_in_either_direction_unlocks(drift):
    report = lock_report(*loop_run(drift_v=drift), START, END, EXCURSION)
    assert report.locked == 0
    assert report.vctrl_drift == pytest.approx(drift, rel=1e-6)
    assert report.ref_count == report.div_count


# One edge 1.984 ns from the mean, over the 1.5 ns limit, and one at 1.216 ns within it
@pytest.mark.parametrize("shifts", [
    {20: 2.0e-9, 40: -1.2e-9},
    {20: -1.2e-9, 40: 2.0e-9},
    {20: -2.0e-9, 40: 1.2e-9},
    {20: 1.2e-9, 40: -2.0e-9},
])
def test_worst_phase_deviation_in_either_order(shifts):
    report = lock_report(*loop_run(div_shift=shifts, swing=0.5e-9), START, END, 0.5e-9)
    assert report.locked == 0
    assert report.worst_deviation == pytest.approx(1.984e-9, abs=1e-15)


def test_excursion_comes_from_the_caller():
    ref, div, t, v = loop_run()
    assert lock_report(ref, div, t, v, START, END, 0.7e-9).locked == 1
    report = lock_report(ref, div, t, v, START, END, 0.3e-9)
    assert report.locked == 0
    assert report.deviation_limit == pytest.approx(1.3e-9)


def test_missing_div_edge():
    ref, div, t, v = loop_run()
    report = lock_report(ref, np.delete(div, 30), t, v, START, END, EXCURSION)
    assert report.locked == 0
    assert report.div_count == report.ref_count - 1
    assert report.worst_deviation == math.inf


def test_extra_div_edge():
    ref, div, t, v = loop_run()
    div = np.sort(np.append(div, ref[30] + 15e-9))
    report = lock_report(ref, div, t, v, START, END, EXCURSION)
    assert report.locked == 0
    assert report.div_count == report.ref_count + 1


def test_fast_div_fails_on_count():
    ref, _, t, v = loop_run()
    div = 5e-9 + np.arange(120) * PERIOD * 50 / 51
    report = lock_report(ref, div, t, v, START, END, EXCURSION)
    assert report.locked == 0
    assert report.div_count == 51


def test_window_too_short():
    ref, div, t, v = loop_run()
    with pytest.raises(WaveformError):
        lock_report(ref, div, t, v, 10e-9, 50e-9, EXCURSION)


def test_vctrl_must_cover_the_window():
    ref, div, t, v = loop_run()
    keep = t < 500e-9
    with pytest.raises(WaveformError):
        lock_report(ref, div, t[keep], v[keep], START, END, EXCURSION)


def test_modulator_ripple_pattern_is_not_drift():
    # Each period's average moves by up to 1.5 mV with the modulator, with no trend
    ref, div, t, v = loop_run()
    pattern = np.resize([1.5e-3, -1.5e-3, 0.5e-3, -0.5e-3, 0.0], ref.size)
    v = v + pattern[np.minimum(np.searchsorted(ref, t, side="right") - 1, ref.size - 1)]
    report = lock_report(ref, div, t, v, START, END, EXCURSION)
    assert abs(report.vctrl_drift) < 0.2e-3
    assert report.locked == 1
