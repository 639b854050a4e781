import numpy as np
import pytest

from suilo import measure
from suilo.prbs import prbs

UI = 62.5e-12


def nrz(bits, delay, edge=15e-12, high=8e-3, low=2e-3, step=0.5e-12):
    bits = np.asarray(bits, dtype=int)
    time = np.arange(0, delay + (len(bits) + 8) * UI, step)
    level = np.zeros_like(time)
    for n, bit in enumerate(bits):
        start = delay + n * UI
        ramp = np.clip((time - start) / edge + 0.5, 0, 1)
        previous = bits[n - 1] if n else 0
        level += (bit - previous) * ramp
    return time, low + (high - low) * level


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.sample(time, 2 * time, [0.5])[0] == pytest.approx(1.0)
    with pytest.raises(ValueError):
        measure.sample(time, 2 * time, [2.5])
    with pytest.raises(ValueError):
        measure.sample(time, [1.0, 2.0], [0.5])


def test_eye_opening_in_both_orders():
    assert measure.eye_opening(np.array([1.0, 0.9, 0.1, 0.2]), [1, 1, 0, 0]) == pytest.approx(0.7)
    assert measure.eye_opening(np.array([0.2, 0.1, 0.9, 1.0]), [0, 0, 1, 1]) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        measure.eye_opening(np.array([1.0, 1.0]), [1, 1])


def test_align_finds_the_bit_centre():
    bits = prbs(7, 127)
    time, current = nrz(bits, delay=300e-12)
    centre = measure.align(time, current, bits, UI, 200e-12, 600e-12)
    assert centre == pytest.approx(300e-12 + UI / 2, abs=8e-12)
    samples = measure.sample(time, current, centre + UI * np.arange(len(bits)))
    assert measure.eye_opening(samples, bits) == pytest.approx(6e-3, rel=0.02)
    assert measure.bit_errors(samples, bits, 5e-3) == 0


def test_align_sees_a_one_bit_slip():
    bits = prbs(7, 127)
    time, current = nrz(bits, delay=300e-12 + UI)
    centre = measure.align(time, current, bits, UI, 200e-12, 600e-12)
    assert centre == pytest.approx(300e-12 + 1.5 * UI, abs=8e-12)


def test_align_refuses_a_short_run():
    bits = prbs(7, 127)
    time, current = nrz(bits, delay=0)
    with pytest.raises(ValueError):
        measure.align(time, current, bits, UI, 1e-9, 2e-9)


def test_bit_errors_counts_a_flipped_bit():
    bits = np.array([1, 0, 1, 1, 0])
    samples = np.array([8, 2, 2, 8, 2]) * 1e-3
    assert measure.bit_errors(samples, bits, 5e-3) == 1


def test_settled_levels_of_long_runs():
    bits = np.array([1, 1, 1, 1, 0, 0, 0, 0, 1])
    samples = np.array([7, 7, 7, 8, 3, 3, 3, 2, 9.0])
    assert measure.settled_levels(samples, bits) == (8.0, 2.0)
    with pytest.raises(ValueError):
        measure.settled_levels(samples[:4], bits[:4])


def test_crossing_rising_and_falling():
    time = np.linspace(0, 1e-9, 1001)
    rising = time / 1e-9
    assert measure.crossing(time, rising, 0.25, 0, 1e-9) == pytest.approx(0.25e-9, abs=1e-15)
    assert measure.crossing(time, 1 - rising, 0.25, 0, 1e-9) == pytest.approx(0.75e-9, abs=1e-15)
    with pytest.raises(ValueError):
        measure.crossing(time, rising, 2.0, 0, 1e-9)


def test_power_sign_and_energy():
    time = np.linspace(0, 10e-9, 11)
    vcc = measure.average_power(time, 2.5, np.full(11, -2e-3), 1e-9, 9e-9)
    assert vcc == pytest.approx(5e-3)
    assert measure.energy_per_bit({"vcc": 0.3, "vdd": 0.02}, 16e9) == pytest.approx(20e-12)
    with pytest.raises(ValueError):
        measure.average_power(time, 2.5, np.full(11, -2e-3), 1e-9, 11e-9)
    with pytest.raises(ValueError):
        measure.energy_per_bit({}, 16e9)


def test_soa_margin_picks_the_worst_in_both_orders():
    wave = np.linspace(0, 1, 5)
    hbt = ("npn13g2", {"c": 1.0 + wave, "b": wave, "e": 0.2 * wave})
    mos = ("sg13_lv_nmos", {"d": 1.2 * wave, "g": 0 * wave, "s": 0 * wave, "b": 0 * wave})
    assert measure.soa_margin({"q1": hbt, "m1": mos}) == (pytest.approx(1.6 - 1.8), "q1")
    assert measure.soa_margin({"m1": mos, "q1": hbt}) == (pytest.approx(1.6 - 1.8), "q1")
    low = ("npn13g2v", {"c": 1.0 + 0 * wave, "b": wave, "e": 0 * wave})
    assert measure.soa_margin({"q2": low, "m1": mos}) == (pytest.approx(0.12), "m1")


def test_soa_margin_refuses_unknown_models():
    with pytest.raises(ValueError):
        measure.soa_margin({"x": ("nokit_nmos", {"d": np.zeros(2), "s": np.zeros(2)})})
    with pytest.raises(ValueError):
        measure.soa_margin({})
    known = ("sg13_hv_nmos", {"d": np.zeros(2), "g": np.zeros(2), "s": np.zeros(2), "b": np.zeros(2)})
    with pytest.raises(ValueError, match="sg13_hv_nmoss"):
        measure.margins({"m1": known, "m2": ("sg13_hv_nmoss", known[1])})
    with pytest.raises(ValueError):
        measure.margins({})


def test_crossing_returns_the_first_of_two():
    time = np.linspace(0, 2e-9, 2001)
    pulse = np.where((time > 0.4e-9) & (time < 1.4e-9), 1.0, 0.0)
    assert measure.crossing(time, pulse, 0.5, 0, 2e-9) == pytest.approx(0.4e-9, abs=1.5e-12)
    assert measure.crossing(time, pulse, 0.5, 0.8e-9, 2e-9) == pytest.approx(1.4e-9, abs=1.5e-12)


def test_power_of_a_step_inside_the_window():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert measure.average_power(time, 2.0, current, 4e-9, 8e-9) == pytest.approx(2.0 * 2.5e-3, rel=1e-3)
    assert measure.average_power(time, 2.0, current, 2e-9, 6e-9) == pytest.approx(2.0 * 1.5e-3, rel=1e-3)


def test_bit_errors_refuse_empty_or_unequal_inputs():
    with pytest.raises(ValueError):
        measure.bit_errors(np.array([]), np.array([]), 5e-3)
    with pytest.raises(ValueError):
        measure.bit_errors(np.array([8e-3, 2e-3]), np.array([1, 0, 1]), 5e-3)
    with pytest.raises(ValueError):
        measure.bit_errors(np.array([8e-3, 2e-3, 8e-3]), np.array([1, 0]), 5e-3)


def test_soa_margin_reads_hv_mos_against_their_own_limit():
    wave = np.ones(3)
    across = {"d": 2.5 * wave, "g": 1.2 * wave, "s": 0 * wave, "b": 0 * wave}
    hv, lv = ("sg13_hv_nmos", across), ("sg13_lv_nmos", across)
    assert measure.soa_margin({"m1": hv}) == (pytest.approx(3.3 - 2.5), "m1")
    assert measure.soa_margin({"m1": hv, "m2": lv}) == (pytest.approx(1.32 - 2.5), "m2")
    assert measure.soa_margin({"m2": lv, "m1": hv}) == (pytest.approx(1.32 - 2.5), "m2")
    pmos = ("sg13_hv_pmos", {"d": 0 * wave, "g": 0 * wave, "s": 2.5 * wave, "b": 2.5 * wave})
    assert measure.soa_margin({"m3": pmos}) == (pytest.approx(0.8), "m3")
