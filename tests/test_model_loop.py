"""Known answers of the loop model."""

import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

from model.blocks import Blocks, BlocksError
from model.linear import margins
from model.loop import (PUMP, VCTRL, FilterPropagator, LoopModel, ModelError, filter_matrices,
                        step_response)
from model.control import (GAIN_SCALE, OFFSET_SCALE_UP_TO, count_differences, forced_gain_tap,
                           forced_gain_taps, gain_taps, offset_scale, pump_code)
from model.loop import Oscillator, interpolate
from tests.model_blocks import ICP, ideal_blocks

LOGIC = Path(__file__).resolve().parents[1] / "logic"


def run(model, ratio, cycles):
    end = model.ref_time(model.state.ref_index + cycles)
    t = 0.0
    while t < end:
        t = model.next_div_edge(ratio)


def locked_model(blocks, band=0, code=26, offset=True, ratio=20, vctrl=None):
    model = LoopModel(blocks)
    model.preset(vctrl if vctrl is not None else model.oscillator.voltage_for(band, ratio * blocks.fref))
    model.set_controls(band, code, offset)
    model.start_divider(at=0.0)
    return model


def lags(model, count):
    div = model.div_edges[-count:]
    ref = model.ref_edges
    return np.array([d - ref[ref <= d][-1] for d in div])


# Filter

def test_propagator_matches_matrix_exponential():
    a, b = filter_matrices(ideal_blocks())
    propagator = FilterPropagator(a, b)
    x0 = np.array([1.30, 1.31, 1.32, 1.33, 0.0])
    u = np.array([10e-6, 0.0])
    for t in (1e-9, 20e-9, 3e-6):
        augmented = np.zeros((6, 6))
        augmented[:5, :5] = a
        augmented[:5, 5] = b @ u
        exact = (expm(augmented * t) @ np.append(x0, 1.0))[:5]
        assert np.allclose(propagator.states(x0, u, [t])[0][:4], exact[:4], atol=1e-9)


def test_current_into_r1_c1_gives_the_rc_step():
    # With C2, C3 and C4 negligible, VCTRL follows I R1 + I t / C1.
    blocks = ideal_blocks()
    blocks.c2 = blocks.c3 = blocks.c4 = 1e-16
    blocks.follower_gate = 0.0
    a, b = filter_matrices(blocks)
    propagator = FilterPropagator(a, b)
    current, t = 10e-6, 2e-6
    x = propagator.states(np.zeros(5), np.array([current, 0.0]), [t])[0]
    expected = current * blocks.r1 + current * t / blocks.c1
    assert x[VCTRL] == pytest.approx(expected, rel=1e-4)
    assert x[PUMP] == pytest.approx(expected, rel=1e-4)


def test_pump_source_tapers_to_zero_at_the_supply():
    from model.loop import Pump
    blocks = ideal_blocks()
    blocks.pump_vctrl = [0.9, 1.2, 1.5, 1.6]
    pump = Pump(blocks)
    code = blocks.codes[-1]
    top = pump.grid[-1]
    inside = pump.current("up", code, top)
    halfway = pump.current("up", code, (top + blocks.vdd) / 2)
    assert halfway == pytest.approx(inside / 2, rel=1e-6)
    assert pump.current("up", code, blocks.vdd) == 0.0
    assert pump.current("up", code, blocks.vdd + 0.1) == 0.0
    assert pump.current("down", code, blocks.vdd + 0.1) > 0.0
    assert pump.current("down", code, 0.0) == 0.0
    assert pump.current("offset", code, pump.grid[0] / 2) == pytest.approx(
        pump.current("offset", code, pump.grid[0]) / 2, rel=1e-6)


def test_loop_cannot_pull_vctrl_above_the_supply():
    blocks = ideal_blocks()
    blocks.pump_vctrl = [0.9, 1.2, 1.5, 1.6]
    model = locked_model(blocks, band=0, code=blocks.codes[-1], offset=False)
    model.oscillator.scale = 0.3
    run(model, 20, 3000)
    assert model.vctrl < blocks.vdd


def test_precharge_settles_at_the_tap():
    model = LoopModel(ideal_blocks(), vctrl=0.0)
    model.set_controls(0, 0, False, precharge_v=1.2)
    model.advance_to(3e-6)
    assert model.vctrl == pytest.approx(1.2, abs=1e-4)
    assert model.c1top == pytest.approx(1.2, abs=1e-4)


# Loop

def test_locked_loop_without_offset_has_no_phase_error():
    model = locked_model(ideal_blocks(), offset=False)
    run(model, 20, 400)
    assert np.max(np.abs(lags(model, 50))) < 20e-12


def test_offset_of_a_quarter_icp_holds_a_quarter_period_lag():
    model = locked_model(ideal_blocks())
    run(model, 20, 400)
    assert np.mean(lags(model, 50)) == pytest.approx(5e-9, abs=20e-12)
    assert np.min(model.up_only[-50:, 1]) == pytest.approx(5e-9, abs=20e-12)


def test_frequency_offset_drifts_as_expected():
    blocks = ideal_blocks()
    model = LoopModel(blocks)
    v = model.oscillator.voltage_for(0, 20 * blocks.fref * 1.01)
    model.preset(v)
    model.set_controls(0, 0, False)
    model.start_divider(at=0.0)
    edges = [model.next_div_edge(20) for _ in range(10)]
    period = 20 / (20 * blocks.fref * 1.01)
    assert np.allclose(np.diff(edges), period, rtol=1e-6)


def test_correction_has_the_right_sign():
    blocks = ideal_blocks()
    model = LoopModel(blocks)
    lock = model.oscillator.voltage_for(0, 20 * blocks.fref)
    changes = []
    for offset in (-5e-3, 5e-3):
        model = locked_model(blocks, offset=False, vctrl=lock + offset)
        run(model, 20, 10)
        changes.append(model.vctrl - (lock + offset))
    slow_ring, fast_ring = changes
    assert slow_ring > 0 > fast_ring


def test_mismatch_moves_the_lag():
    # DN overlaps UP for the reset width, so a DN current 10% high adds a tenth of it.
    plain = locked_model(ideal_blocks())
    skewed = locked_model(ideal_blocks(mismatch=0.1))
    for model in (plain, skewed):
        run(model, 20, 400)
    shift = np.mean(lags(skewed, 20)) - np.mean(lags(plain, 20))
    assert shift == pytest.approx(0.1 * 0.3e-9, abs=3e-12)


def test_control_change_recomputes_the_pending_edge():
    model = locked_model(ideal_blocks())
    first = model.next_div_edge(20)
    second = model.next_div_edge(20)
    same = model.set_controls(0, 26, True, at=first + 5e-9)
    assert same == pytest.approx(second, abs=1e-15)
    later = model.set_controls(1, 26, True, at=first + 6e-9)
    assert later > second


def test_time_before_present_is_refused():
    model = locked_model(ideal_blocks())
    first = model.next_div_edge(20)
    model.next_div_edge(20)
    with pytest.raises(ModelError):
        model.set_controls(0, 26, True, at=first - 1e-9)


def test_step_response_returns_to_its_lag():
    result = step_response(ideal_blocks(), 0, 26, step=5e-9)
    assert result.initial == pytest.approx(5e-9, abs=20e-12)
    assert result.final == pytest.approx(5e-9, abs=50e-12)
    assert result.peak == pytest.approx(-5e-9, abs=0.2e-9)
    assert 0.2e-6 < result.settling_time < 5e-6
    opposite = step_response(ideal_blocks(), 0, 26, step=-5e-9)
    assert opposite.peak > 0


def test_step_settling_is_judged_against_the_lag_before_the_step():
    full = step_response(ideal_blocks(), 0, 26, step=5e-9)
    assert full.errors[0] == pytest.approx(full.initial - 5e-9, abs=20e-12)

    # Cut 15 cycles after settling, the tail is still 0.2 ns out, and judging against it
    # would shorten the settling time by 0.4 us.
    cycles = int(full.settling_time * 50e6) + 15
    short = step_response(ideal_blocks(), 0, 26, step=5e-9, record_cycles=cycles)
    assert abs(short.final - short.initial) > 0.1e-9
    assert short.settling_time == pytest.approx(full.settling_time, rel=1e-9)


@pytest.mark.parametrize("scale, extra_edges", [(1.001, 0), (1.01, 1), (1.03, 3)])
def test_ring_off_by_a_fraction_counts_and_drifts(scale, extra_edges):
    # At 0.1% the four 32-cycle windows still count exactly, and only the lag's drift
    # (2.56 ns over 128 cycles) shows the ring is off.
    blocks = ideal_blocks()
    model = locked_model(blocks, code=0, offset=False)
    model.oscillator.scale = scale
    run(model, 20, 128)
    div, ref = model.div_edges, model.ref_edges
    assert np.mean(np.diff(div)) == pytest.approx(20e-9 / scale, rel=1e-6)
    window = model.ref_time(128)
    assert np.count_nonzero(div < window) == np.count_nonzero(ref < window) + extra_edges
    drift = 128 * 20e-9 * (1 - 1 / scale)
    assert div[0] - div[127] + 127 * 20e-9 == pytest.approx(127 * 20e-9 * (1 - 1 / scale), rel=1e-4)
    assert drift > 1e-9


# Linear margins

def test_margins_of_a_plain_second_order_loop():
    blocks = ideal_blocks()
    blocks.c2 = blocks.c3 = blocks.c4 = 1e-18
    blocks.follower_gate = 0.0
    blocks.r3 = blocks.r4 = 1e-3
    blocks.fref = 1e12
    kvco, n = 2.5e9, 20
    k = ICP * kvco / (n * blocks.c1)
    tau = blocks.r1 * blocks.c1
    omega = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k)) / 2)
    ugf, pm = margins(blocks, ICP, kvco, n)
    assert ugf == pytest.approx(omega / (2 * math.pi), rel=1e-3)
    assert pm == pytest.approx(math.degrees(math.atan(omega * tau)), abs=0.05)


def test_margins_fall_with_gain():
    blocks = ideal_blocks()
    low = margins(blocks, ICP, 2.5e9, 20)
    high = margins(blocks, 2 * ICP, 2.5e9, 20)
    assert high[0] > low[0] * 1.5
    assert high[1] < low[1]


# Control rules

def test_pump_code_follows_n_over_the_difference():
    # 2.5 GHz/V over taps 0.105 V apart gives 42 counts, and code 26 at N = 20.
    assert pump_code(20, 42) == 26
    assert pump_code(20, 21) == 52
    assert pump_code(16, 42) == 21
    assert pump_code(20, 0) == 127
    assert pump_code(20, 2000) == 127


def rtl_gain_scale(pump_gain, synth_control):
    """GAIN_SCALE as synth_control builds pump_gain: its override if it sets one, else the default."""
    default = re.findall(r"parameter\s+(?:int\s+)?GAIN_SCALE\s*=\s*(\d+)", pump_gain)
    if len(default) != 1:
        raise ValueError(f"pump_gain declares GAIN_SCALE {len(default)} times")
    override = re.search(r"\bpump_gain\s*#\s*\((.*?)\)\s*\w+\s*\(", synth_control, re.S)
    if override:
        value = re.search(r"\.GAIN_SCALE\s*\(\s*(\d+)\s*\)", override.group(1))
        if value:
            return int(value.group(1))
    return int(default[0])


def test_gain_scale_matches_the_rtl():
    rtl = rtl_gain_scale((LOGIC / "pump_gain.sv").read_text(), (LOGIC / "synth_control.sv").read_text())
    assert rtl == GAIN_SCALE


def test_offset_threshold_matches_the_rtl():
    text = (LOGIC / "pump_gain.sv").read_text()
    found = re.findall(r"integer_part\s*<=\s*5'd(\d+)", text)
    assert found == [str(OFFSET_SCALE_UP_TO)]


@pytest.mark.parametrize("synth_control, expected", [
    ("pump_gain gain (.clk(ref_clk));", 219),
    ("pump_gain #(.GAIN_SCALE(230)) gain (.clk(ref_clk));", 230),
    ("pump_gain #(\n    .GAIN_SCALE(199)\n) gain (\n .clk(ref_clk));", 199),
])
def test_gain_scale_reader(synth_control, expected):
    assert rtl_gain_scale("parameter int GAIN_SCALE = 219", synth_control) == expected
    with pytest.raises(ValueError):
        rtl_gain_scale("localparam int OTHER = 219", synth_control)


def test_offset_scale_rises_at_low_ratios():
    assert offset_scale(16.05) == 1
    assert offset_scale(17.9) == 1
    assert offset_scale(18.0) == 0


def test_gain_taps_are_centred_on_the_lock_voltage():
    taps = {f"tap{k}": 1.2 + 0.04 * k for k in range(8)}
    assert gain_taps(taps, 1.21) == pytest.approx((1.2, 1.28))
    assert gain_taps(taps, 1.40) == pytest.approx((1.36, 1.44))
    assert gain_taps(taps, 1.60) == pytest.approx((1.40, 1.48))
    assert gain_taps(taps, 1.32, spread=1) == [pytest.approx(p) for p in ((1.24, 1.32), (1.28, 1.36), (1.32, 1.40))]
    assert len(gain_taps(taps, 1.21, spread=1)) == 2


@pytest.mark.parametrize("middle, end, first", [
    (32, 0, 3),
    (40, 24, 1),
    (33, 32, 0),
    (40, 34, 3),
    (26, 38, 4),
    (26, 32, 5),
    (26, 30, 3),
])
def test_forced_gain_tap_follows_band_search(middle, end, first):
    assert forced_gain_tap(middle, end) == first


def test_forced_gain_taps_of_a_linear_band():
    # Band 0 runs 1.0 GHz at 1.35 V with 2.5 GHz/V, so 18, 20 and 24 lock at 1.31, 1.35 and 1.43 V,
    # and 28 lies beyond the top tap, where the band cannot say.
    oscillator = Oscillator(ideal_blocks())
    taps = {f"tap{k}": 1.2 + 0.04 * k for k in range(8)}
    assert forced_gain_taps(oscillator, 0, 18, taps, 50e6) == [pytest.approx((1.28, 1.36))]
    assert forced_gain_taps(oscillator, 0, 20, taps, 50e6) == [pytest.approx((1.32, 1.40))]
    assert forced_gain_taps(oscillator, 0, 24, taps, 50e6) == [pytest.approx(p) for p in ((1.36, 1.44), (1.40, 1.48))]
    assert forced_gain_taps(oscillator, 0, 28, taps, 50e6) == [pytest.approx((1.32, 1.40))]


def test_count_difference_of_a_known_gain():
    oscillator = Oscillator(ideal_blocks())
    differences = count_differences(oscillator, 0, 1.30, 1.38, 50e6)
    assert 32 in differences and max(differences) - min(differences) <= 2


# Block figures

def test_blocks_round_trip():
    blocks = ideal_blocks()
    again = Blocks.from_json(blocks.to_json())
    assert again == blocks


def test_blocks_missing_field_fails():
    text = ideal_blocks().to_json().replace('"r1"', '"r_one"')
    with pytest.raises(BlocksError):
        Blocks.from_json(text)


def test_blocks_garbled_text_fails():
    with pytest.raises(BlocksError):
        Blocks.from_json(ideal_blocks().to_json()[:-20])


def test_blocks_missing_file_fails(tmp_path):
    with pytest.raises(BlocksError):
        Blocks.load(tmp_path / "none.json")


def test_follower_outside_c4_fails():
    blocks = ideal_blocks()
    data = blocks.to_json().replace('"follower_gate": 1.2e-12', '"follower_gate": 2e-12')
    with pytest.raises(BlocksError):
        Blocks.from_json(data)


def test_curve_sums_match_scipy_to_the_last_bit():
    blocks = Blocks.load(Path(__file__).parent / "cases" / "blocks_tt.json")
    oscillator = Oscillator(blocks)
    grid = oscillator.grid
    rng = np.random.default_rng(3)
    points = np.concatenate((grid, rng.uniform(grid[0], grid[-1], 500)))
    for band, curve in oscillator.curves.items():
        assert np.array_equal(oscillator._curve(band, points), curve(points))
        assert oscillator._curve(band, grid[-1]) == curve(grid[-1])


def test_pump_interpolation_matches_numpy_to_the_last_bit():
    rng = np.random.default_rng(5)
    grid = np.sort(rng.uniform(0.9, 1.8, 15))
    values = rng.normal(0.0, 1e-5, 15)
    points = np.concatenate((grid, rng.uniform(0.8, 1.9, 2000), [np.nan]))
    got = [interpolate(float(x), list(grid), list(values)) for x in points]
    np.testing.assert_array_equal(got, np.interp(points, grid, values))


def test_filter_modes_with_a_floating_node_match_the_matrix_exponential():
    blocks = Blocks.load(Path(__file__).parent / "cases" / "blocks_tt.json")
    a, b = filter_matrices(blocks)
    propagator = FilterPropagator(a, b)
    assert np.any(propagator.eigenvalues == 0)
    x0 = np.array([1.2, 1.25, 1.3, 1.3, 1.0])
    u = np.array([10e-6, 0.0])
    t = 40e-9
    # the forced term of the zero mode grows linearly, so the exponential of the augmented matrix checks it
    augmented = np.zeros((7, 7))
    augmented[:5, :5] = a
    augmented[:5, 5:] = b
    expected = (expm(augmented * t) @ np.concatenate((x0, u)))[:5]
    np.testing.assert_allclose(propagator.states(x0, u, [t])[0], expected, rtol=1e-9, atol=1e-12)
