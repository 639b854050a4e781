import numpy as np
import pytest

from suilo import lane
from suilo.prbs import prbs, words

UI = lane.UI
VDD = 1.2


def made_up(data, delay, word=1, high=9e-3, low=2e-3, edge=15e-12, step=0.5e-12):
    """VCSEL current whose bit 0 of `word` crosses mid-level `delay` after its launching ph0 edge."""
    bits = np.asarray(data, dtype=int).reshape(-1)
    start = lane.FIRST_LAUNCH + (word - 1) * lane.WORD + delay - word * 64 * UI
    time = np.arange(0, lane.FIRST_LAUNCH + (len(data) - 1) * lane.WORD + lane.SEARCH[1] + lane.TAIL, step)
    level = np.full_like(time, float(bits[0]))
    for n in range(1, len(bits)):
        level += (bits[n] - bits[n - 1]) * np.clip((time - start - n * UI) / edge + 0.5, 0, 1)
    points = lane.square(lane.WORD, lane.FIRST_LAUNCH, lane.WORD / 2, lane.PHASE_EDGE, 0, VDD, time[-1])
    phase = np.interp(time, *zip(*points))
    return time, low + (high - low) * level, phase


def transition_words():
    data = words(prbs(7, 320)).astype(int)
    data[1, 0] = 1 - data[0, -1]
    return data


def test_a_clean_waveform_gives_its_levels_and_delay():
    data = transition_words()
    time, current, phase = made_up(data, 5.2e-9)
    figures, instants = lane.analyse(time, current, phase, data, VDD)
    assert figures["errors"] == 0
    assert figures["bits_compared"] == 256
    assert figures["imod_lf_ma"] == pytest.approx(7.0, rel=1e-3)
    assert figures["ibias_ma"] == pytest.approx(2.0, rel=1e-3)
    assert figures["eye_height_ratio"] == pytest.approx(1.0, abs=0.01)
    assert figures["transistor_delay_ns"] == pytest.approx(5.2, abs=1e-3)
    assert figures["delay_bit"] == 0
    assert instants[0] == pytest.approx(lane.FIRST_LAUNCH + 5.2e-9 + UI / 2, abs=3e-12)


def test_the_delay_is_read_back_from_the_first_transition():
    data = transition_words()
    data[1, :6] = data[0, -1]
    data[1, 6] = 1 - data[0, -1]
    time, current, phase = made_up(data, 5.05e-9)
    figures, _ = lane.analyse(time, current, phase, data, VDD)
    assert figures["delay_bit"] == 6
    assert figures["transistor_delay_ns"] == pytest.approx(5.05, abs=1e-3)


def test_flipped_bits_are_counted():
    data = transition_words()
    sent = data.copy()
    for word, bit in ((1, 40), (2, 3), (3, 63)):
        data[word, bit] = 1 - data[word, bit]
    time, current, phase = made_up(data, 5.2e-9)
    figures, _ = lane.analyse(time, current, phase, sent, VDD)
    assert figures["errors"] == 3
    assert figures["eye_height_ratio"] <= 0


def test_a_run_without_a_transition_fails():
    data = np.zeros((5, 64), dtype=int)
    time, current, phase = made_up(data, 5.2e-9)
    with pytest.raises(ValueError):
        lane.analyse(time, current, phase, data, VDD)


def test_energy_counts_every_supply():
    time = np.linspace(0, 10e-9, 1001)
    supplies = {"vdd": (1.2, np.full_like(time, -10e-3)), "vcc": (2.5, np.full_like(time, -60e-3)),
                "vanode": (3.3, np.full_like(time, -6e-3))}
    figures = lane.energy(time, supplies, 1e-9, 9e-9)
    assert figures["power_vcc_mw"] == pytest.approx(150.0)
    assert figures["energy_pj_per_bit"] == pytest.approx((12 + 150 + 19.8) / 16, rel=1e-6)


def test_settling_picks_the_worst_node_in_both_orders():
    time = np.linspace(0, 10e-9, 1001)
    waves = {"a": np.full_like(time, 1.002), "b": np.full_like(time, 0.5)}
    assert lane.settling(time, waves, {"a": 1.0, "b": 0.49}, 8e-9)[:2] == (pytest.approx(2.0408, rel=1e-3), "b")
    assert lane.settling(time, waves, {"b": 0.5, "a": 1.0}, 8e-9)[:2] == (pytest.approx(0.2, rel=1e-3), "a")


def test_settling_sees_a_node_still_moving():
    time = np.linspace(0, 10e-9, 1001)
    ramp = {"a": 0.4 + 0.01 * time / 10e-9}
    deviation, node, mean, _ = lane.settling(time, ramp, {"a": 0.41}, 10e-9)
    assert mean == pytest.approx(0.4095, rel=1e-4)
    assert deviation == pytest.approx(100 * 0.0005 / 0.41, rel=1e-3)


def test_settling_holds_a_node_near_ground_to_the_floor():
    time = np.linspace(0, 10e-9, 1001)
    deviation, _, _, _ = lane.settling(time, {"a": np.full_like(time, 1e-3)}, {"a": 0.0}, 8e-9)
    assert deviation == pytest.approx(100 * 1e-3 / lane.SETTLE_FLOOR)


def test_settling_refuses_a_missing_node():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        lane.settling(time, {"a": np.ones_like(time)}, {"a": 1.0, "b": 1.0}, 8e-9)
    with pytest.raises(ValueError):
        lane.settling(time, {}, {}, 8e-9)


def test_bias_nodes_map_into_the_lane():
    ports = {"pad", "iref"}
    assert lane.lane_node("xdac_mod.biasmain", ports) == "xlane.xdac_mod.biasmain"
    assert lane.lane_node("nbias", ports) == "xlane.nbias"
    assert lane.lane_node("iref", ports) == "iref"
    assert lane.lane_node("sense_mod", ports) == "xlane.sense_mod"
    assert lane.bias_node("xdac_bias.refline") and lane.bias_node("nbias")
    assert not lane.bias_node("xdac_bias.xqk.t") and not lane.bias_node("xdac_bias.xqs.s1")
    assert not lane.bias_node("supply_vdd") and not lane.bias_node("vtail#branch") and not lane.bias_node("mod3")


def test_settling_at_a_single_instant():
    time = np.linspace(0, 10e-9, 1001)
    waves = {"a": 1.0 + 0.01 * time / 10e-9}
    assert lane.settling(time, waves, {"a": 1.0}, 0.0, window=0)[0] == pytest.approx(0.0)
    assert lane.settling(time, waves, {"a": 1.0}, 10e-9, window=0)[0] == pytest.approx(1.0)
