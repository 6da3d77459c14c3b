from fractions import Fraction

import numpy as np
import pytest

from model.modulator_reference import (
    CLEAR, HELD, K1, V, WORD_BITS, Modulator, ModulatorCore, constant, impulse_response,
    integer_coefficients, noise_transfer, period, poles, roots_in_z, signal_transfer,
    simulate, word_for_mean,
)

ONE = 1 << WORD_BITS


def offsets(mean, cycles, start=64):
    integer, _ = word_for_mean(mean)
    return [n - integer for n in simulate(constant(mean, cycles))[start:]]


# Transfer functions

def test_denominator_expands_to_known_coefficients():
    assert V == [1, -2, Fraction(27, 16), Fraction(-1, 2)]


def test_denominator_at_dc_is_k1():
    assert sum(V) == K1


def test_poles_from_design_review():
    magnitudes = sorted(abs(poles()))
    np.testing.assert_allclose(magnitudes, [0.5772, 0.9307, 0.9307], atol=5e-4)


def test_noise_transfer_has_four_zeros_at_dc():
    numerator, _ = noise_transfer()
    zeros = roots_in_z(numerator)
    assert len(zeros) == 4
    np.testing.assert_allclose(zeros, 1, atol=1e-3)


def test_noise_transfer_passes_the_present_error_and_sums_to_zero():
    response = impulse_response(*noise_transfer(), 600)
    assert response[0] == 1
    assert abs(float(sum(response))) < 1e-12


def test_signal_transfer_is_one_cycle_delay():
    response = impulse_response(*signal_transfer(), 40)
    assert response == [0, 1] + [0] * 38


# Sequences

def test_integer_steps_pass_with_one_cycle_delay():
    core = ModulatorCore()
    words = [ONE, ONE, 3 * ONE, 3 * ONE, -2 * ONE, 2 * ONE, 2 * ONE, ONE]
    outputs = [core.step(word) for word in words]
    assert outputs == [0] + [word // ONE for word in words[:-1]]


def test_span_at_20_05():
    sequence = offsets(Fraction(2005, 100), 20000)
    assert (min(sequence), max(sequence)) == (-2, 2)


def test_span_near_the_top_of_a_fraction():
    sequence = offsets(Fraction(2095, 100), 20000)
    assert (min(sequence), max(sequence)) == (-1, 3)


@pytest.mark.parametrize("fraction", [1, ONE - 1])
def test_extreme_words_stay_within_offset_range(fraction):
    sequence = simulate([(fraction, 16)] * 8192)[64:]
    assert min(sequence) >= 14 and max(sequence) <= 19


@pytest.mark.parametrize("fraction, cycles", [(Fraction(1, 2), 8), (Fraction(3, 16), 64),
                                               (Fraction(3, 8), 64)])
def test_mean_is_exact_over_one_period(fraction, cycles):
    _, word = word_for_mean(20 + fraction)
    assert period(word) == cycles
    sequence = offsets(20 + fraction, 2000 + cycles, start=2000)
    assert Fraction(sum(sequence), cycles) == fraction


def test_integer_word_until_the_pipeline_fills():
    assert simulate(constant(Fraction(41, 2), 3)) == [20, 20, 20]
    assert simulate(constant(21, 4)) == [21, 21, 21, 21]


def test_first_offsets_after_a_clear_are_zero_in_the_core():
    core = ModulatorCore()
    _, word = word_for_mean(Fraction(41, 2))
    assert [core.step(0), core.step(word)] == [0, 0]


def test_held_clear_gives_the_integer_word_never_zero():
    sequence = simulate([(HELD, 23)] * 3 + [CLEAR] + constant(Fraction(2005, 100), 3)
                        + [(HELD, 17)] * 2 + [(0, 17)])
    assert sequence == [23, 23, 23, 20, 20, 20, 17, 17, 17]


def test_swing_reaches_five_steps_in_a_long_run_at_20_55():
    sequence = offsets(Fraction(2055, 100), 65536)
    assert (min(sequence), max(sequence)) == (-2, 3)


def test_zero_fraction_clears_on_the_next_edge():
    # The edge that loads the zero clears the core, and N still adds the offset registered
    # on the edge before.
    sequence = simulate(constant(Fraction(41, 2), 500) + constant(20, 100))
    assert len(set(sequence[400:500])) > 1
    assert sequence[501:] == [20] * 99


def test_clear_restarts_the_sequence():
    first = simulate(constant(Fraction(2005, 100), 300))
    both = simulate(constant(Fraction(2005, 100), 123) + [CLEAR]
                    + constant(Fraction(2005, 100), 300))
    assert both[123:] == first


def test_wrong_k1_changes_the_sequence():
    reference = Modulator()
    wrong = Modulator(k1=Fraction(3, 8))
    _, word = word_for_mean(Fraction(2005, 100))
    a = [reference.step(word, 20) for _ in range(400)]
    b = [wrong.step(word, 20) for _ in range(400)]
    assert a != b


# Helpers

def test_word_for_mean():
    assert word_for_mean(Fraction(2005, 100)) == (20, 52429)
    assert word_for_mean(24) == (24, 0)


def test_inexact_coefficients_are_refused():
    with pytest.raises(ValueError):
        integer_coefficients([Fraction(1, 3)], 4)


# Steady-word run against step by step

@pytest.mark.parametrize("fraction, integer, count", [
    (52429, 20, 20000), (1, 16, 3000), (ONE - 1, 23, 5000), (ONE // 2, 0, 4000),
    (0, 20, 10), (52429, 20, 2), (52429, 20, 5)])
def test_run_matches_step_by_step(fraction, integer, count):
    stepped, fast = Modulator(), Modulator()
    expected = [stepped.step(fraction, integer) for _ in range(count)]
    assert fast.run(fraction, integer, count) == expected
    assert [fast.step(fraction, integer) for _ in range(40)] == \
        [stepped.step(fraction, integer) for _ in range(40)]


def test_run_after_a_word_change():
    stepped, fast = Modulator(), Modulator()
    for modulator in (stepped, fast):
        for _ in range(100):
            modulator.step(ONE // 3, 21)
    expected = [stepped.step(52429, 20) for _ in range(3000)]
    assert fast.run(52429, 20, 3000) == expected
