import numpy as np
import pytest

from suilo import mux8

COUNT = 6
STEP = 1e-12


def line(bits, opens, delays, edge=40e-12, swing=1.2):
    """Differential output that moves to each slot's bit at its opening edge plus that slot's delay."""
    time = np.arange(0, opens[-1] + 3 * mux8.SLOT, STEP)
    level = np.full_like(time, -swing if not bits[0] else swing)
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            ramp = np.clip((time - opens[n] - delays[n % mux8.SLOTS]) / edge + 0.5, 0, 1)
            level += (2 * swing if bits[n] else -2 * swing) * ramp
    return time, level


def expected():
    return mux8.slot_bits(COUNT)[1:].reshape(-1), mux8.openings(COUNT)


def test_clean_slots_give_their_delay():
    bits, opens = expected()
    time, difference = line(bits, opens, [300e-12] * 8)
    found = mux8.slot_check(time, difference, bits, opens)
    assert found["wrong_slots"] == 0
    assert found["stray_crossings"] == 0
    assert found["missed_edges"] == 0
    assert found["delay_min"] == pytest.approx(300e-12, abs=2e-12)
    assert found["delay_max"] == pytest.approx(300e-12, abs=2e-12)


def test_delay_spread_in_both_orders():
    bits, opens = expected()
    for slow, fast in ((1, 0), (0, 1)):
        delays = [350e-12 if k % 2 == slow else 300e-12 for k in range(8)]
        found = mux8.slot_check(*line(bits, opens, delays), bits, opens)
        assert found["delay_min"] == pytest.approx(300e-12, abs=2e-12)
        assert found["delay_max"] == pytest.approx(350e-12, abs=2e-12)
        assert found["wrong_slots"] == 0


def test_long_delay_beyond_a_slot_is_read():
    bits, opens = expected()
    found = mux8.slot_check(*line(bits, opens, [560e-12] * 8), bits, opens)
    assert found["wrong_slots"] == 0
    assert found["delay_max"] == pytest.approx(560e-12, abs=2e-12)


def test_swapped_slots_are_wrong():
    bits, opens = expected()
    sent = bits.copy()
    sent[[9, 10]] = sent[[10, 9]]
    assert sent[9] != sent[10]
    found = mux8.slot_check(*line(sent, opens, [300e-12] * 8), bits, opens)
    assert found["wrong_slots"] == 2


def test_a_slot_late_is_wrong():
    bits, opens = expected()
    found = mux8.slot_check(*line(bits, opens, [800e-12] * 8), bits, opens)
    assert found["wrong_slots"] > 0


def test_glitch_is_a_stray_crossing():
    bits, opens = expected()
    time, difference = line(bits, opens, [300e-12] * 8)
    middle = opens[12] + 420e-12
    difference = np.where(np.abs(time - middle) < 20e-12, -difference, difference)
    found = mux8.slot_check(time, difference, bits, opens)
    assert found["stray_crossings"] == 2
    assert found["wrong_slots"] == 0


def test_bad_inputs_fail():
    bits, opens = expected()
    time, difference = line(bits, opens, [300e-12] * 8)
    with pytest.raises(ValueError):
        mux8.slot_check(time, difference, bits[:-1], opens)
    with pytest.raises(ValueError):
        mux8.slot_check(time, np.ones_like(time), bits, opens)
    with pytest.raises(ValueError):
        mux8.slot_check(time[: len(time) // 2], difference[: len(time) // 2], bits, opens)


def test_skew_in_both_orders():
    bits, opens = expected()
    time, early = line(bits, opens, [300e-12] * 8)
    _, late = line(bits, opens, [320e-12] * 8)
    out_p, out_n = 0.6 + early / 2, 0.6 - late / 2
    assert mux8.skew(time, out_p, out_n, 0.6, bits, opens) == pytest.approx(20e-12, abs=2e-12)
    out_p, out_n = 0.6 + late / 2, 0.6 - early / 2
    assert mux8.skew(time, out_p, out_n, 0.6, bits, opens) == pytest.approx(20e-12, abs=2e-12)


def test_banks_launch_on_both_edges_of_ph0():
    assert mux8.launch_time(1, 0, 0.0) == pytest.approx(mux8.FIRST_RISE)
    assert mux8.launch_time(1, 3, 1.6e-9) == pytest.approx(mux8.FIRST_RISE + 1.6e-9)
    assert mux8.launch_time(1, 4, 0.0) == pytest.approx(mux8.FIRST_RISE + 2e-9)
    assert mux8.launch_time(2, 7, 1.6e-9) == pytest.approx(mux8.FIRST_RISE + 4e-9 + 2e-9 + 1.6e-9)


def test_every_slot_sees_both_levels_and_edges():
    bits = mux8.slot_bits(COUNT)[1:]
    for slot in range(mux8.SLOTS):
        assert 0 < bits[:, slot].sum() < len(bits)
    serial = bits.reshape(-1)
    for slot in range(mux8.SLOTS):
        edges = [serial[n] - serial[n - 1] for n in range(1, len(serial)) if n % mux8.SLOTS == slot]
        assert 1 in edges and -1 in edges
