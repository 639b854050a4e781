import itertools

import numpy as np
import pytest

from suilo.model import eye
from suilo.prbs import prbs

UI = eye.UI
STEP = 0.25e-12


def ramp(length, delay, edge):
    time = np.arange(length) * STEP
    return np.clip((time - delay) / edge + 0.5, 0, 1)


def response(rise, fall, low=2e-3, high=10e-3):
    amplitude = high - low
    return {"step": STEP, "low": low, "high": high, "rise": amplitude * rise, "fall": -amplitude * fall}


def first_order(length, delay, constant):
    time = np.arange(length) * STEP - delay
    return np.where(time > 0, 1 - np.exp(-np.clip(time, 0, None) / constant), 0.0)


def test_waveform_places_each_edge_with_its_own_shape():
    shapes = response(ramp(4000, 100e-12, 20e-12), ramp(4000, 100e-12, 2e-12))
    time, current = eye.waveform(shapes, [0, 1, 1, 0, 0])
    at = lambda t: np.interp(t, time, current)
    assert at(50e-12) == pytest.approx(2e-3)
    # rising edge of bit 1: halfway at its delay, 20 ps wide
    assert at(UI + 100e-12) == pytest.approx(6e-3, rel=1e-3)
    assert at(UI + 95e-12) == pytest.approx(4e-3, rel=1e-2)
    # falling edge of bit 3: 2 ps wide, so 5 ps after its centre it is already low
    assert at(3 * UI + 95e-12) == pytest.approx(10e-3)
    assert at(3 * UI + 105e-12) == pytest.approx(2e-3)


def test_waveform_holds_the_swing_past_the_memory():
    shapes = response(ramp(400, 20e-12, 10e-12), ramp(400, 20e-12, 10e-12))
    shapes["fall"] = shapes["fall"] * 1.01
    bits = np.tile([1, 0], 50)
    time, current = eye.waveform(shapes, np.concatenate([bits, [1] * 20]))
    assert current[-1] == pytest.approx(10e-3)


def test_waveform_refuses_bad_input():
    shapes = response(ramp(400, 20e-12, 10e-12), ramp(400, 20e-12, 10e-12))
    with pytest.raises(ValueError):
        eye.waveform(shapes, [])
    with pytest.raises(ValueError):
        eye.waveform(shapes, [0, 2, 1])
    with pytest.raises(ValueError):
        eye.waveform(dict(shapes, fall=shapes["fall"][:-1]), [0, 1])
    with pytest.raises(ValueError):
        eye.waveform(dict(shapes, high=1e-3), [0, 1])
    with pytest.raises(ValueError):
        eye.waveform(dict(shapes, step=0.3e-12), [0, 1])


def test_prbs_eye_of_clean_edges_is_fully_open():
    shapes = response(ramp(4000, 100e-12, 15e-12), ramp(4000, 100e-12, 25e-12))
    bits = prbs(7, 320)
    result = eye.prbs_eye(shapes, bits, first=64)
    assert result["ratio"] == pytest.approx(1.0, abs=1e-6)
    assert result["imod_lf"] == pytest.approx(8e-3)


def test_prbs_eye_of_a_first_order_driver():
    # worst one follows six zeros, worst zero six ones: 1 - 2 exp(-2) at the end of the bit
    constant = UI / 2
    shapes = response(first_order(4000, 100e-12, constant), first_order(4000, 100e-12, constant))
    ratio = eye.prbs_eye_ratio(shapes, prbs(7, 320), first=64)
    assert 0.62 < ratio <= 1 - 2 * np.exp(-2) + 1e-3


def test_prbs_eye_is_worse_for_a_slower_fall():
    fast = response(ramp(4000, 100e-12, 15e-12), first_order(4000, 100e-12, UI / 3))
    slow = response(ramp(4000, 100e-12, 15e-12), first_order(4000, 100e-12, UI / 1.5))
    bits = prbs(7, 320)
    assert eye.prbs_eye_ratio(slow, bits, 64) < eye.prbs_eye_ratio(fast, bits, 64) - 0.1


def brute_force_eye(shapes, phase, memory):
    """Worst one and worst zero at one phase by enumerating every pattern over the memory."""
    worst_one, worst_zero = np.inf, -np.inf
    for pattern in itertools.product([0, 1], repeat=memory + 1):
        bits = list(pattern) + [0, 0]
        time, current = eye.waveform(shapes, bits)
        value = np.interp(memory * UI + phase, time, current)
        if pattern[-1]:
            worst_one = min(worst_one, value)
        else:
            worst_zero = max(worst_zero, value)
    return worst_one, worst_zero


def test_statistical_histograms_reach_the_worst_patterns():
    # a slow fall and a fast rise with a short memory, so every pattern can be listed
    shapes = response(first_order(1000, 40e-12, 12e-12), first_order(1000, 40e-12, 30e-12))
    phase = 90e-12
    levels = 2e-3 + 8e-3 * np.linspace(-0.4, 1.4, 8192)
    ones, zeros = eye.isi_histograms(shapes, [phase], levels, memory=4)
    lowest_one = levels[np.flatnonzero(ones[0] > 1e-9)[0]]
    highest_zero = levels[np.flatnonzero(zeros[0] > 1e-9)[-1]]
    # the waveform starts from rest low, so patterns before the memory matter: enumerate six bits
    worst_one, worst_zero = brute_force_eye(shapes, phase, 6)
    width = levels[1] - levels[0]
    assert lowest_one == pytest.approx(worst_one, abs=3 * width)
    assert highest_zero == pytest.approx(worst_zero, abs=3 * width)
    assert ones.sum() == pytest.approx(1.0)


def test_statistical_eye_height_with_gaussian_noise():
    shapes = response(ramp(2000, 100e-12, 15e-12), ramp(2000, 100e-12, 15e-12))
    noise = 100e-6
    result = eye.statistical_eye(shapes, noise_one=noise, noise_zero=noise, memory=8)
    # 7.034 is the Gaussian tail at 1e-12
    assert result["eye_height"] == pytest.approx(8e-3 - 2 * 7.034 * noise, abs=5e-6)
    assert result["ratio"] == pytest.approx(result["eye_height"] / 8e-3)


def test_total_jitter_from_dcd_and_random_jitter():
    shapes = response(ramp(2000, 100e-12, 0.5e-12), ramp(2000, 100e-12, 0.5e-12))
    rj, dcd = 0.5e-12, 2e-12
    result = eye.statistical_eye(shapes, rj=rj, dcd=dcd, memory=8)
    # an edge in every other bit and an error on one side of the dual Dirac: the tail at 4e-12 is 6.835
    expected = (dcd + 2 * 6.835 * rj) / UI
    assert result["tj_ui"] == pytest.approx(expected, abs=0.3e-12 / UI)
    wider = eye.statistical_eye(shapes, rj=2 * rj, dcd=dcd, memory=8)
    assert wider["tj_ui"] > result["tj_ui"] + 5e-12 / UI


def test_statistical_eye_closed_by_noise():
    shapes = response(ramp(2000, 100e-12, 15e-12), ramp(2000, 100e-12, 15e-12))
    result = eye.statistical_eye(shapes, noise_one=1e-3, noise_zero=1e-3, memory=8)
    assert result["eye_height"] == 0.0
    assert result["tj_ui"] == 1.0
