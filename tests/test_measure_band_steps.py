import numpy as np
import pytest

from measure.band_steps import BandStepError, frequency_over_cycles, least_step, step_shares


def clock(frequency, stop, step=1e-12):
    t = np.arange(0, stop, step)
    return t, 0.9 + 0.8 * np.sin(2 * np.pi * frequency * t)


def ideal_bank(unit_share, bands=16, f0=1.5e9):
    # ring frequency falls as 1/C, each code adding unit_share of the fixed load
    return f0 / (1 + unit_share * np.arange(bands))


def test_frequency_known_answer():
    t, v = clock(0.8e9, 40e-9)
    assert frequency_over_cycles(t, v, 0.9, 5, 16, hysteresis=0.3) == pytest.approx(0.8e9, rel=1e-4)


def test_doubled_frequency_is_seen():
    t, v = clock(1.6e9, 40e-9)
    assert frequency_over_cycles(t, v, 0.9, 5, 16, hysteresis=0.3) == pytest.approx(1.6e9, rel=1e-4)


def test_too_few_edges_fail():
    t, v = clock(0.1e9, 40e-9)
    with pytest.raises(BandStepError):
        frequency_over_cycles(t, v, 0.9, 5, 16, hysteresis=0.3)


def test_flat_trace_fails():
    t = np.linspace(0, 40e-9, 4001)
    with pytest.raises(BandStepError):
        frequency_over_cycles(t, np.full_like(t, 0.9), 0.9, 0, 1)


def test_garbled_trace_fails():
    t, v = clock(0.8e9, 40e-9)
    v[100] = np.nan
    with pytest.raises(Exception):
        frequency_over_cycles(t, v, 0.9, 5, 16)


def test_even_steps_are_all_mean():
    f = np.linspace(1.5e9, 0.6e9, 16)
    np.testing.assert_allclose(step_shares(f), 1.0)


def test_ideal_bank_least_step_known_answer():
    # the last step of an ideal 1/C bank is 1/(1 + 14 x) of the mean step
    code, share = least_step(ideal_bank(0.2))
    assert code == 14
    assert share == pytest.approx(1 / (1 + 14 * 0.2))


def test_scaled_frequencies_keep_shares():
    f = ideal_bank(0.1)
    np.testing.assert_allclose(step_shares(2 * f), step_shares(f))


def test_doubled_step_is_seen():
    f = 1.7e9 - 0.1e9 * np.arange(16)
    f[8:] -= 0.1e9
    shares = step_shares(f)
    assert shares[7] == pytest.approx(2 * shares[0])
    assert shares[0] == pytest.approx(1.5 / 1.6)


def test_swapped_codes_give_a_negative_step():
    f = list(ideal_bank(0.1))
    f[7], f[8] = f[8], f[7]
    code, share = least_step(f)
    assert code == 7
    assert share < 0


def test_rising_bands_fail():
    with pytest.raises(BandStepError):
        step_shares(ideal_bank(0.1)[::-1])


@pytest.mark.parametrize("small", [2, 12])
def test_least_step_found_in_either_half(small):
    f = np.linspace(1.5e9, 0.75e9, 16)
    f[small + 1:] += 0.03e9
    code, share = least_step(f)
    assert code == small
    assert share < 1


def test_missing_band_fails():
    f = ideal_bank(0.1)
    f[3] = np.nan
    with pytest.raises(BandStepError):
        step_shares(f)


def test_too_few_bands_fail():
    with pytest.raises(BandStepError):
        step_shares([1.0e9, 0.9e9])
