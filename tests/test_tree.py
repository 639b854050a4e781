import numpy as np
import pytest

from suilo.prbs import prbs, words, stream_and_slot, slots_of
from suilo.tree import serialise


def sampled(output, first_ps, count):
    return output[(first_ps + 31 + 62.5 * np.arange(count)).astype(int)].astype(int)


def test_prbs7_period_and_balance():
    bits = prbs(7, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    runs = np.diff(np.flatnonzero(np.diff(np.r_[2, bits[:127], 2])))
    assert runs.max() == 7


def test_prbs_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs(7, 10, seed=0)


def test_bit_map_is_a_permutation():
    places = {stream_and_slot(bit) for bit in range(64)}
    assert len(places) == 64
    assert stream_and_slot(0) == (0, 0)
    assert stream_and_slot(1) == (1, 0)
    assert stream_and_slot(4) == (4, 0)
    assert stream_and_slot(8) == (0, 1)


def test_bit_map_rejects_bits_outside_a_word():
    with pytest.raises(ValueError):
        stream_and_slot(64)


def test_walking_one_leaves_in_order():
    # the falling-edge latch timing must put bit n n-th on the line
    for bit in range(64):
        word = np.zeros(64, dtype=np.uint8)
        word[bit] = 1
        output, _ = serialise([word, np.zeros(64, np.uint8)], {2: 250, 4: 375, 8: 437})
        line = sampled(output, 437, 64)
        assert np.flatnonzero(line).tolist() == [bit]


def test_prbs_words_survive_the_tree():
    data = words(prbs(7, 64 * 4))
    output, _ = serialise(list(data))
    line = sampled(output, 437, 64 * 3)
    assert np.array_equal(line, data[:3].reshape(-1))


def test_swapped_order_is_caught():
    # d1 first instead of d0 would swap bit pairs
    data = words(prbs(7, 64 * 2))
    output, _ = serialise(list(data))
    line = sampled(output, 437, 64)
    swapped = data[0].reshape(-1, 2)[:, ::-1].reshape(-1)
    assert not np.array_equal(line, swapped)


def test_slots_of_places_bits():
    word = np.arange(64)
    table = slots_of(word)
    assert table[3, 2] == 19
    assert table[7, 7] == 63


# first 32 bits from the all-ones seed, worked by hand from y(n) = y(n-7) xor y(n-6) and
# y(n) = y(n-31) xor y(n-28), with y before bit 0 all ones
PRBS7_FIRST = "00000010000011000010100011110010"
PRBS31_FIRST = "00000000000000000000000000001110"


def test_prbs7_first_bits_from_the_all_ones_seed():
    assert "".join(map(str, prbs(7, 32))) == PRBS7_FIRST


def test_prbs31_first_bits_from_the_all_ones_seed():
    assert "".join(map(str, prbs(31, 32))) == PRBS31_FIRST
