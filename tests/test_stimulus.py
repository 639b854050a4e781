import numpy as np
import pytest

from suilo import lane


def levels_at(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


def test_square_has_its_edges_and_starting_level():
    points = lane.square(4e-9, 2.25e-9, 2e-9, 60e-12, 0.0, 1.2, 12e-9)
    assert levels_at(points, 0.0) == pytest.approx(1.2)
    assert levels_at(points, 1e-9) == pytest.approx(0.0)
    assert levels_at(points, 2.25e-9) == pytest.approx(0.6)
    assert levels_at(points, 3e-9) == pytest.approx(1.2)
    assert levels_at(points, 4.25e-9) == pytest.approx(0.6)
    assert levels_at(points, 5e-9) == pytest.approx(0.0)


def test_square_starts_low_before_a_late_rise():
    points = lane.square(4e-9, 0.5e-9, 2e-9, 60e-12, 0.0, 1.2, 6e-9)
    assert levels_at(points, 0.0) == pytest.approx(0.0)
    assert levels_at(points, 1e-9) == pytest.approx(1.2)


def test_data_changes_after_each_launch():
    points = lane.data_points(np.array([1, 0, 0, 1]), 1.2, 20e-9)
    start = lane.FIRST_LAUNCH + lane.REGISTER_DELAY
    assert levels_at(points, start - 1e-12) == pytest.approx(1.2)
    assert levels_at(points, start + lane.DATA_EDGE) == pytest.approx(0.0)
    assert levels_at(points, start + lane.WORD + 1e-12) == pytest.approx(0.0)
    assert levels_at(points, start + 2 * lane.WORD + lane.DATA_EDGE) == pytest.approx(1.2)


def test_pwl_drops_repeated_times():
    assert lane.pwl([(0.0, 1.0), (0.0, 2.0), (1e-9, 3.0)]) == "0.000000e+00 1 1.000000e-09 3"


def test_lane_words_start_word_one_with_a_transition():
    data = lane.lane_words(5)
    assert data.shape == (5, 64)
    assert data[1, 0] != data[0, -1]


def test_lane_instance_names_supplies_apart_from_parameters():
    line = lane.lane_instance().split()
    assert line[0] == "xlane" and line[-1] == "suilo_lane"
    assert "vcc" not in line and "supply_vcc" in line and "0" in line
