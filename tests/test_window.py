import numpy as np
import pytest

from suilo import window

STEP = 1e-12


def nrz(time, edges, first, swing=0.3, ramp=40e-12):
    """Differential signal of +-swing that starts at the sign of first and flips at each edge with a linear ramp."""
    level = np.full_like(time, swing if first else -swing)
    sign = 1 if first else -1
    for edge in edges:
        level -= 2 * swing * sign * np.clip((time - edge) / ramp + 0.5, 0, 1)
        sign = -sign
    return level


def clock(time, fall, period, swing=0.3, ramp=20e-12):
    """Differential clock whose falling zero crossings lie at fall + k * period."""
    phase = np.mod(time - fall + period / 2, period)
    high = (np.clip(phase / ramp + 0.5, 0, 1) - np.clip((phase - period / 2) / ramp + 0.5, 0, 1)
            + np.clip((phase - period) / ramp + 0.5, 0, 1))
    return swing * (2 * high - 1)


def test_transitions_are_the_half_swing_band():
    time = np.arange(0, 3e-9, STEP)
    signal = nrz(time, [1.0e-9, 1.5e-9, 2.2e-9], True)
    found = window.transitions(time, signal, 0.5e-9)
    assert len(found) == 3
    for (begin, end), edge in zip(found, [1.0e-9, 1.5e-9, 2.2e-9]):
        assert begin == pytest.approx(edge - 10e-12, abs=2e-12)
        assert end == pytest.approx(edge + 10e-12, abs=2e-12)


def test_a_dip_that_returns_is_no_transition():
    time = np.arange(0, 3e-9, STEP)
    signal = nrz(time, [1.0e-9, 2.0e-9], True)
    dip = np.abs(time - 1.5e-9) < 15e-12
    signal = np.where(dip, -0.1, signal)
    assert len(window.transitions(time, signal, 0.5e-9)) == 2


def test_transitions_need_points():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError):
        window.transitions(time, np.zeros_like(time), 2e-9)


def test_falling_edges_of_a_clock():
    time = np.arange(0, 2e-9, STEP)
    edges = window.falling_edges(time, clock(time, 0.3e-9, 250e-12), 0.0)
    assert np.allclose(edges, 0.05e-9 + 250e-12 * np.arange(8), atol=1e-12)
    assert len(window.falling_edges(time, clock(time, 0.3e-9, 250e-12), 0.1e-9)) == 7


def test_stage_margins_in_both_orders():
    # one transition with 30 ps of setup and 55 ps of lead, one with 70 ps and 35 ps, in either order
    edges = np.array([1.0e-9, 1.25e-9, 1.5e-9])
    for order in ([(0.93e-9, 0.97e-9), (1.16e-9, 1.18e-9)], [(0.91e-9, 0.93e-9), (1.18e-9, 1.22e-9)]):
        setup, lead = window.stage_margins(order, edges, 250e-12)
        assert setup == pytest.approx(30e-12)
        assert lead == pytest.approx(35e-12)


def test_a_transition_after_the_edge_has_negative_lead():
    edges = np.array([1.0e-9, 1.25e-9])
    setup, lead = window.stage_margins([(1.01e-9, 1.03e-9)], edges, 250e-12)
    assert setup == pytest.approx(220e-12)
    assert lead < 0


def test_stage_margins_need_transitions_and_edges():
    with pytest.raises(ValueError):
        window.stage_margins([], np.array([1e-9, 2e-9]), 250e-12)
    with pytest.raises(ValueError):
        window.stage_margins([(0.5e-9, 0.6e-9)], np.array([1e-9]), 250e-12)


def test_ends_reach_both_limits_of_every_spacing():
    runs = list(window.ends().values())
    spacing = {rate: sorted(run[rate] - run[rate // 2] for run in runs) for rate in (4, 8)}
    assert spacing[4] == pytest.approx([window.WINDOW[4][0] - window.WINDOW[2][1], window.WINDOW[4][1] - window.WINDOW[2][0]])
    assert spacing[8] == pytest.approx([window.WINDOW[8][0] - window.WINDOW[4][1], window.WINDOW[8][1] - window.WINDOW[4][0]])
    assert sorted(run[2] for run in runs) == pytest.approx(list(window.WINDOW[2]))


def test_slots_four_to_seven_launch_on_the_falling_edge():
    assert window.launch(1, 0) == pytest.approx(window.FIRST_LAUNCH + window.REGISTER_DELAY)
    assert window.launch(1, 31) == pytest.approx(window.FIRST_LAUNCH + window.REGISTER_DELAY)
    assert window.launch(1, 32) == pytest.approx(window.FIRST_LAUNCH + 2e-9 + window.REGISTER_DELAY)
    assert window.launch(2, 63) == pytest.approx(window.FIRST_LAUNCH + 6e-9 + window.REGISTER_DELAY)


def synthetic_run(falls, compared, flipped=None):
    """Vectors of a run: output bits from the middle of the first-bit search, stage inputs that
    change 30 ps after the rising edge before each sampling edge."""
    time = np.arange(0, 9e-9, STEP)
    raw = {"time": time, "v(nbias)": np.full_like(time, 0.7)}
    start = window.first_bit_search(falls)[0] + window.UI / 2
    bits = compared.copy()
    if flipped is not None:
        bits[flipped] ^= 1
    edges = [start - window.UI / 2 + n * window.UI for n in range(1, len(bits)) if bits[n] != bits[n - 1]]
    output = nrz(time, edges, bool(bits[0]), ramp=15e-12)
    raw["v(ser_p)"], raw["v(ser_n)"] = 2.4 + output / 2, 2.4 - output / 2
    for rate, (inputs, pins) in window.STAGES.items():
        period = window.PERIOD[rate]
        fall = window.FIRST_LAUNCH + falls[rate]
        differential = clock(time, fall, period)
        raw[f"v({pins}_p)"], raw[f"v({pins}_n)"] = 1.4 + differential / 2, 1.4 - differential / 2
        changes = fall - period / 2 + 30e-12 + period * np.arange(-2, int(9e-9 / period))
        for index, net in enumerate(inputs):
            signal = nrz(time, changes[changes > 0], index % 2 == 0, ramp=20e-12)
            raw[f"v({net}_p)"], raw[f"v({net}_n)"] = 2.4 + signal / 2, 2.4 - signal / 2
    return raw


def test_analysis_of_a_known_run():
    falls = window.centre()
    compared = window.word_bits(window.WORDS).reshape(-1)[window.FIRST_COMPARED:window.LAST_COMPARED]
    figures = window.analyse(synthetic_run(falls, compared), falls, compared)
    assert figures["errors"] == 0
    assert figures["eye_mv"] == pytest.approx(600, abs=5)
    for rate, period in window.PERIOD.items():
        assert figures[f"lead_{rate}g_ps"] == pytest.approx(25, abs=2)
        assert figures[f"setup_{rate}g_ps"] == pytest.approx(1e12 * period / 2 - 35, abs=2)
    flipped = window.analyse(synthetic_run(falls, compared, flipped=10), falls, compared)
    assert flipped["errors"] == 1
