import pytest

from model import noise


def test_corrector_term_in_quadrature():
    total, term = noise.with_corrector(3.0, movement_ps=8.0)
    assert term == pytest.approx(4.0)
    assert total == pytest.approx(5.0)


def test_frozen_trim_adds_little():
    total, term = noise.with_corrector(11.4)
    assert term == pytest.approx(noise.CORRECTOR_MOVEMENT_PS / 2)
    assert 11.4 <= total < 11.4 + term


def test_stepping_trim_of_the_review():
    # 26 ps peak to peak, as a trim that never froze gave at slow, is 13 ps rms at most
    total, term = noise.with_corrector(0.0, movement_ps=26.0)
    assert term == total == pytest.approx(13.0)


def test_negative_movement_fails():
    with pytest.raises(noise.NoiseError):
        noise.with_corrector(1.0, movement_ps=-0.1)
