from fractions import Fraction

import pytest

from benches.logic_cases import band_misses, band_reaches, outside_every_band, override_case, split_targets
from model.loop import LoopModel
from tests.model_blocks import ideal_blocks


@pytest.fixture
def blocks():
    # Bands at 1.0, 0.96 and 0.92 GHz at 1.35 V, 2.5 GHz/V, window 1.15 to 1.55 V
    return ideal_blocks(bands=(0, 1, 2))


def test_band_reaches_inside_the_window_only(blocks):
    model = LoopModel(blocks)
    assert band_reaches(blocks, model, 0, 1.0e9)
    assert not band_reaches(blocks, model, 0, 1.6e9)
    model.oscillator.scale = 1.5
    assert band_reaches(blocks, model, 0, 1.5e9)


def test_band_misses_counts_the_whole_supply_range(blocks):
    model = LoopModel(blocks)
    assert not band_misses(blocks, model, 0, 1.0e9)
    assert band_misses(blocks, model, 0, 3.5e9)


def test_split_targets_sit_either_side_of_each_middle_frequency():
    blocks = ideal_blocks(bands=(0, 1, 2))
    blocks.vcal_taps = {f"tap{k}": 1.2 + 0.04 * k for k in range(8)}
    blocks.vcal_resistance = {name: [600.0, 200.0, 100.0] for name in blocks.vcal_taps}
    targets = split_targets(blocks)
    assert len(targets) == 6
    for band, side, mean in targets:
        middle = (1.0e9 + 2.5e9 * (1.36 - 1.35)) * (1 - 0.04 * band)
        assert float(mean) * 50e6 == pytest.approx(middle * side, rel=1e-5)


def test_out_of_band_ratio_lies_outside_every_band(blocks):
    # The bands cover about 0.46 to 1.5 GHz, so 8 (0.4 GHz) lies outside and 31 (1.55 GHz) does not.
    assert outside_every_band(blocks) == (8, 1.0)


def test_out_of_band_slows_the_ring_when_the_bands_cover_every_ratio():
    # One band from 0.125 to 1.875 GHz over 1.1 to 1.6 V, 1.7 GHz at the window's top
    wide = ideal_blocks(kvco=3.5e9, bands=(0,))
    ratio, scale = outside_every_band(wide)
    assert ratio == 24
    assert scale == pytest.approx(1.2e9 / (1.1 * 1.7e9))


def test_override_case_has_a_band_that_reaches_and_one_that_misses():
    blocks = ideal_blocks(kvco=0.5e9, bands=(0, 8, 20))
    chosen = override_case(blocks)
    assert chosen is not None
    mean, right, wrong = chosen
    model = LoopModel(blocks)
    assert band_reaches(blocks, model, right, float(mean) * 50e6)
    assert not band_reaches(blocks, model, wrong, float(mean) * 50e6)
    assert mean == Fraction(20)
