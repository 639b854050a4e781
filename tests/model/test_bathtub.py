import numpy as np
import pytest

from suilo.model import bathtub
from suilo.model.bench import lane_bits, FIRST_COMPARED
from suilo.lane import lane_words
from suilo.prbs import prbs


def test_walls_of_a_known_bathtub():
    # walls at 20 and 50 ps: log10 of the rate falls 1 a picosecond inside each wall from -12
    phases = np.arange(0, 70.5, 0.5) * 1e-12
    logs = np.maximum(-12 - (phases - 20e-12) / 1e-12, -12 + (phases - 50e-12) / 1e-12)
    ber = 10.0 ** np.minimum(logs, -0.3)
    left, right = bathtub.walls(phases, ber, 1e-12)
    assert left == pytest.approx(20e-12, abs=1e-15)
    assert right == pytest.approx(50e-12, abs=1e-15)
    tighter_left, tighter_right = bathtub.walls(phases, ber, 1e-15)
    assert tighter_left == pytest.approx(23e-12, abs=1e-15)
    assert tighter_right == pytest.approx(47e-12, abs=1e-15)


def test_walls_refuse_a_closed_or_open_ended_eye():
    phases = np.arange(0, 70.5, 0.5) * 1e-12
    with pytest.raises(ValueError):
        bathtub.walls(phases, np.full(len(phases), 1e-6), 1e-12)
    with pytest.raises(ValueError):
        bathtub.walls(phases, np.full(len(phases), 1e-20), 1e-12)


def test_model_compares_the_lane_bits():
    bits = lane_bits()
    assert np.array_equal(bits, lane_words(5).reshape(-1))
    assert np.array_equal(bits, prbs(7, 320))
    assert len(bits) - FIRST_COMPARED == 256
