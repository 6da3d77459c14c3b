import random
from fractions import Fraction

import pytest

from benches import modulator as bench
from model.modulator_reference import CLEAR, constant, simulate


class Finished:
    returncode = 0

    def communicate(self):
        return "", None


# Reference by runs of one word

@pytest.mark.parametrize("records", [
    bench.random_case(random.Random(bench.SEED)),
    bench.held_case(),
    constant(Fraction(41, 2), 1000) + constant(20, 200),
    constant(Fraction(2005, 100), 3000),
    [(1, 23)] * 500 + [CLEAR] + [(bench.FULL_SCALE - 1, 16)] * 500,
])
def test_reference_matches_step_by_step(records):
    assert bench.reference(records) == simulate(records)


# Result file checks

def results_for(tmp_path, text):
    path = tmp_path / "modulator_results.txt"
    path.write_bytes(text)
    return path


def test_full_results_split_by_case(tmp_path):
    cases = {"a": [(1, 20)] * 3, "b": [CLEAR, (1, 21)]}
    results = results_for(tmp_path, b"+TTT++U")
    split, pulse_errors = bench.collect_rtl(Finished(), results, cases)
    assert split == {"a": [20, 20, 20], "b": [21]}
    assert pulse_errors == 0


def test_short_results_fail(tmp_path):
    cases = {"a": [(1, 20)] * 3}
    with pytest.raises(bench.BenchError):
        bench.collect_rtl(Finished(), results_for(tmp_path, b"+TT"), cases)


def test_missing_results_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.collect_rtl(Finished(), tmp_path / "none.txt", {"a": [(1, 20)]})
