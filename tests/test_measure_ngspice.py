from pathlib import Path

import numpy as np
import pytest

from measure.edges import crossings
from measure.lock import lock_report
from measure.phase import phase_errors
from measure.spur import fm_spur_dbc
from measure.waveform import load_waveform

# REF at 50 MHz and 50% duty, DIV 3 ns later at 25% duty, 4 mV of VCTRL ripple at fref
CASE = Path(__file__).parent / "cases" / "locked_edges.txt"


@pytest.fixture(scope="module")
def run():
    t, ref, div, vctrl = load_waveform(CASE, ["v(ref)", "v(div)", "v(vctrl)"])
    return t, crossings(t, ref, 0.9), crossings(t, div, 0.9), vctrl


def test_rising_edges_give_the_lag(run):
    _, ref_edges, div_edges, _ = run
    assert ref_edges.size == div_edges.size == 6
    np.testing.assert_allclose(phase_errors(ref_edges, div_edges), 3e-9, rtol=0, atol=1e-15)


def test_falling_edges_differ(run):
    t, ref, div = load_waveform(CASE, ["v(ref)", "v(div)"])
    errors = phase_errors(crossings(t, ref, 0.9, rising=False), crossings(t, div, 0.9, rising=False))
    np.testing.assert_allclose(errors, -2e-9, rtol=0, atol=1e-15)


def test_ripple_spur(run):
    t, _, _, vctrl = run
    spur = fm_spur_dbc(t, vctrl, 50e6, 2.5e9)
    assert spur.amplitude == pytest.approx(4e-3, rel=2e-3)
    assert spur.dbc == pytest.approx(-20.0, abs=0.02)


def test_lock_over_the_case(run):
    t, ref_edges, div_edges, vctrl = run
    # integer mode: every ratio 20 at a mean of 20
    ratios = np.full(div_edges.size, 20)
    report = lock_report(ref_edges, div_edges, ratios, 20, t, vctrl, 10e-9, 110e-9)
    assert report.locked == 1
    assert report.ref_count == report.div_count == 5
    assert report.mean_lag == pytest.approx(3e-9, abs=1e-15)
    assert abs(report.vctrl_drift) < 1e-6
