import numpy as np
import pytest

from suilo import clocking, window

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


def test_transitions_span_the_settled_band():
    # a 40 ps ramp is inside half its swing for 20 ps about its crossing
    time = np.arange(0, 3e-9, STEP)
    signal = nrz(time, [1.0e-9, 1.5e-9, 2.2e-9], True)
    found = window.transitions(time, signal, 0.5e-9)
    assert len(found) == 3
    for (begin, end), edge in zip(found, [1.0e-9, 1.5e-9, 2.2e-9]):
        assert begin == pytest.approx(edge - 10e-12, abs=0.5e-12)
        assert end == pytest.approx(edge + 10e-12, abs=0.5e-12)


def test_a_crossing_in_the_step_that_leaves_the_band():
    # 4 ps points on an 8 ps ramp: the signal leaves its band and crosses zero between the same two points
    time = np.arange(0, 3e-9, 4e-12)
    found = window.transitions(time, nrz(time, [1.002e-9, 2.002e-9], True, ramp=8e-12), 0.5e-9)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(1.0e-9, abs=0.5e-12)
    assert found[0][1] == pytest.approx(1.004e-9, abs=0.5e-12)


def test_a_change_that_never_settles_ends_at_the_next():
    # two edges 25 ps apart with 40 ps ramps: the middle level reaches a quarter of the swing, not half
    time = np.arange(0, 3e-9, STEP)
    signal = nrz(time, [1.0e-9, 1.025e-9, 2.0e-9], True)
    found = window.transitions(time, signal, 0.5e-9)
    assert len(found) == 3
    assert found[0][1] == pytest.approx(1.025e-9, abs=0.5e-12)
    assert found[1][0] == pytest.approx(1.0e-9, abs=0.5e-12)


def test_a_dip_that_returns_is_no_transition():
    time = np.arange(0, 3e-9, STEP)
    signal = nrz(time, [1.0e-9, 2.0e-9], True)
    dip = np.abs(time - 1.5e-9) < 15e-12
    signal = np.where(dip, -0.1, signal)
    assert len(window.transitions(time, signal, 0.5e-9)) == 2


def test_transitions_need_points_and_swing():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError):
        window.transitions(time, np.ones_like(time), 2e-9)
    with pytest.raises(ValueError):
        window.transitions(time, np.zeros_like(time), 0.0)


def test_clock_edges_of_both_kinds():
    time = np.arange(0, 2e-9, STEP)
    signal = clock(time, 0.3e-9, 250e-12)
    assert np.allclose(window.clock_edges(time, signal, 0.0, True), 0.05e-9 + 250e-12 * np.arange(8), atol=1e-13)
    assert np.allclose(window.clock_edges(time, signal, 0.0, False), 0.175e-9 + 250e-12 * np.arange(8), atol=1e-13)
    assert len(window.clock_edges(time, signal, 0.1e-9, True)) == 7


def test_latch_input_margins_in_both_orders():
    # one transition with 30 ps of setup and 55 ps of hold, one with 70 ps and 35 ps, in either order
    edges = np.array([1.0e-9, 1.25e-9, 1.5e-9])
    for order in ([(1.055e-9, 1.22e-9), (1.285e-9, 1.43e-9)], [(1.285e-9, 1.43e-9), (1.055e-9, 1.22e-9)]):
        setup, hold = window.setup_hold(order, edges, edges)
        assert setup == pytest.approx(30e-12)
        assert hold == pytest.approx(35e-12)


def test_a_transition_across_the_edge_has_negative_setup():
    edges = np.array([1.0e-9, 1.25e-9, 1.5e-9])
    setup, hold = window.setup_hold([(1.23e-9, 1.26e-9)], edges, edges)
    assert setup == pytest.approx(-10e-12)
    assert hold == pytest.approx(230e-12)


def test_selector_input_still_from_setup_edge_to_hold_edge():
    falls = np.array([1.0e-9, 1.125e-9, 1.25e-9])
    rises = falls + 62.5e-12
    # a0 is passed from each falling edge to the rising edge after it: a change 10 ps after the rising
    # edge, settled 15 ps later, has 10 ps of hold and 37.5 ps of setup
    setup, hold = window.setup_hold([(1.0725e-9, 1.0875e-9)], falls, rises)
    assert setup == pytest.approx(37.5e-12)
    assert hold == pytest.approx(10e-12)
    # the same change taken as b2 lies where b2 must hold still
    setup, hold = window.setup_hold([(1.0725e-9, 1.0875e-9)], rises, falls)
    assert setup < 0 and hold < 0
    assert setup == pytest.approx(1.0625e-9 - 1.0875e-9)
    assert hold == pytest.approx(1.0725e-9 - 1.125e-9)


def test_margins_need_transitions_between_edges():
    with pytest.raises(ValueError):
        window.setup_hold([], np.array([1e-9, 2e-9]), np.array([1e-9, 2e-9]))
    with pytest.raises(ValueError):
        window.setup_hold([(0.5e-9, 0.6e-9)], np.array([1e-9]), np.array([1e-9]))


def test_spacing_limits_move_with_setup_and_hold():
    falls = {2: 600e-12, 4: 700e-12, 8: 740e-12}
    least = {}
    for rate, period in clocking.CLOCK_PERIOD.items():
        for name in window.TAKEN:
            least[(rate, name, "setup")] = least[(rate, name, "hold")] = 0.4 * period
        least[(rate, "a0", "setup")] = 0.2 * period
        least[(rate, "d1", "hold")] = 0.3 * period
        least[(rate, "b2", "setup")] = 0.0
    limits = window.spacing_limits(falls, least)
    # a0's setup and d1's hold bind, each less the 12.5 ps margin; b2's setup of 0 moves no limit
    assert limits["spacing_low_8g_ps"] == pytest.approx(40 - (25 - 12.5))
    assert limits["spacing_high_8g_ps"] == pytest.approx(40 + (37.5 - 12.5))
    assert limits["spacing_low_4g_ps"] == pytest.approx(100 - (50 - 12.5))
    assert limits["spacing_high_2g_ps"] == pytest.approx(600 + (150 - 12.5))


def test_the_serialiser_has_seven_muxes():
    found = window.muxes()
    assert sorted(rate for rate, *_ in found) == [2, 2, 2, 2, 4, 4, 8]
    final = [entry for entry in found if entry[0] == 8][0]
    assert final == (8, "xser.xfinal", "xser.n0", "xser.n1")
    assert {entry[2] for entry in found if entry[0] == 2} | {entry[3] for entry in found if entry[0] == 2} == {f"s{k}" for k in range(8)}


def test_ends_reach_both_limits_of_every_spacing():
    runs = list(clocking.ends().values())
    spacing = {rate: sorted(run[rate] - run[rate // 2] for run in runs) for rate in (4, 8)}
    window_ = clocking.WINDOW
    assert spacing[4] == pytest.approx([window_[4][0] - window_[2][1], window_[4][1] - window_[2][0]])
    assert spacing[8] == pytest.approx([window_[8][0] - window_[4][1], window_[8][1] - window_[4][0]])
    assert sorted(run[2] for run in runs) == pytest.approx(list(window_[2]))


def test_slots_four_to_seven_launch_on_the_falling_edge():
    assert window.launch(1, 0) == pytest.approx(window.FIRST_LAUNCH + window.REGISTER_DELAY)
    assert window.launch(1, 31) == pytest.approx(window.FIRST_LAUNCH + window.REGISTER_DELAY)
    assert window.launch(1, 32) == pytest.approx(window.FIRST_LAUNCH + 2e-9 + window.REGISTER_DELAY)
    assert window.launch(2, 63) == pytest.approx(window.FIRST_LAUNCH + 6e-9 + window.REGISTER_DELAY)


# each timed node of the synthetic run changes this long after the edge that opens it, with 20 ps ramps
# that are inside half the swing for 5 ps to either side of their crossing
OPENS = {"d0": ("rise", 30e-12), "d1": ("rise", 30e-12), "a0": ("rise", 15e-12), "b1": ("rise", 15e-12),
         "b2": ("fall", 15e-12)}


def synthetic_run(falls, compared, flipped=None):
    """Vectors of a run: output bits from the middle of the first-bit search, and every latch and
    selector input changing a fixed time after the clock edge that opens it."""
    time = np.arange(0, 9e-9, STEP)
    raw = {"time": time, "v(nbias)": np.full_like(time, 0.7)}
    start = window.first_bit_search(falls)[0] + window.UI / 2
    bits = compared.copy()
    if flipped is not None:
        bits[flipped] ^= 1
    edges = [start - window.UI / 2 + n * window.UI for n in range(1, len(bits)) if bits[n] != bits[n - 1]]
    output = nrz(time, edges, bool(bits[0]), ramp=15e-12)
    raw["v(ser_p)"], raw["v(ser_n)"] = 2.4 + output / 2, 2.4 - output / 2
    for rate, period in clocking.CLOCK_PERIOD.items():
        fall = window.FIRST_LAUNCH + falls[rate]
        differential = clock(time, fall, period)
        raw[f"v(c{rate}_p)"], raw[f"v(c{rate}_n)"] = 1.4 + differential / 2, 1.4 - differential / 2
    for index, (rate, node, name) in enumerate(window.timed_nodes()):
        period = clocking.CLOCK_PERIOD[rate]
        edge, delay = OPENS[name]
        first = window.FIRST_LAUNCH + falls[rate] - (period / 2 if edge == "rise" else 0)
        changes = first + delay + period * np.arange(-2, int(9e-9 / period))
        signal = nrz(time, changes[changes > 0], index % 2 == 0, ramp=20e-12)
        raw[f"v({node}_p)"], raw[f"v({node}_n)"] = 2.4 + signal / 2, 2.4 - signal / 2
    return raw


def test_analysis_of_a_known_run():
    falls = clocking.centre()
    compared = window.word_bits(window.WORDS).reshape(-1)[window.FIRST_COMPARED:window.LAST_COMPARED]
    figures = window.analyse(synthetic_run(falls, compared), falls, compared)
    assert figures["errors"] == 0
    assert figures["eye_mv"] == pytest.approx(600, abs=5)
    for rate, period in clocking.CLOCK_PERIOD.items():
        half = 1e12 * period / 2
        assert figures[f"input_setup_{rate}g_ps"] == pytest.approx(half - 35, abs=0.5)
        assert figures[f"input_hold_{rate}g_ps"] == pytest.approx(half + 25, abs=0.5)
        assert figures[f"inner_setup_{rate}g_ps"] == pytest.approx(half - 20, abs=0.5)
        assert figures[f"inner_hold_{rate}g_ps"] == pytest.approx(10, abs=0.5)
    # the 8 GHz input setup of 27.5 ps is 15 ps above its margin, and the latch outputs' holds of 10 ps
    # are 10 ps above their need of 0
    assert figures["timing_margin_ps"] == pytest.approx(15, abs=0.5)
    assert figures["race_margin_ps"] == pytest.approx(10, abs=0.5)
    flipped = window.analyse(synthetic_run(falls, compared, flipped=10), falls, compared)
    assert flipped["errors"] == 1


def test_analysis_needs_every_node():
    falls = clocking.centre()
    compared = window.word_bits(window.WORDS).reshape(-1)[window.FIRST_COMPARED:window.LAST_COMPARED]
    raw = synthetic_run(falls, compared)
    del raw["v(xser.xfinal.a0_p)"]
    with pytest.raises(KeyError):
        window.analyse(raw, falls, compared)


BIAS_GEN = """.subckt bias_gen iref nbias imod_ref vdd vcc gnd
XMD refd refd gnd gnd sg13_lv_nmos w=20u l=5u ng=2 m=1
XMC pbias iref refd gnd sg13_lv_nmos w=20u l=0.5u ng=2 m=1
XM1 nbias nbias gnd gnd sg13_lv_nmos w=5u l=0.5u ng=1 m=2
XC1 nbias gnd cap_cmim w=45e-6 l=45e-6 m=1
XM3 pbias pbias vdd vdd sg13_lv_pmos w=480u l=4u ng=48 m=1
XM4 imod_ref pbias vdd vdd sg13_lv_pmos w=480u l=4u ng=48 m=1
XM8 nbias pbias vdd vdd sg13_lv_pmos w=480u l=4u ng=48 m=1
.ends
"""


def test_bias_nodes_are_the_nets_of_bias_gen_without_its_supplies():
    assert window.bias_nodes(BIAS_GEN) == ["imod_ref", "iref", "nbias", "xbias.pbias", "xbias.refd"]
    with pytest.raises(KeyError):
        window.bias_nodes(BIAS_GEN.replace("bias_gen", "bias_other"))


def biased_run(drifts, stop=8e-9):
    """Raw vectors whose bias nodes ramp by the given drift between the means that the check compares,
    under a few millivolts of ripple at 2 and 8 GHz."""
    time = np.arange(0, stop, STEP)
    start = window.timed_start()
    apart = (stop - window.DRIFT_SPAN) - start
    ripple = 3e-3 * np.sin(2 * np.pi * time / 500e-12) + 1e-3 * np.sin(2 * np.pi * time / 125e-12)
    raw = {"time": time}
    for node, drift in drifts.items():
        raw[f"v({node})"] = 0.47 + drift * (time - start) / apart + ripple
    return raw


def test_bias_check_passes_inside_a_millivolt_either_way():
    for drift in (0.9e-3, -0.9e-3):
        raw = biased_run({"nbias": drift, "xbias.pbias": 0.2e-3})
        assert window.bias_check("run", raw, ["nbias", "xbias.pbias"]) == pytest.approx(0.9e-3, abs=0.02e-3)


def test_bias_check_fails_beyond_a_millivolt_either_way_and_in_either_order():
    for drifts in ({"nbias": 0.2e-3, "xbias.pbias": 1.1e-3}, {"xbias.pbias": -1.1e-3, "nbias": 0.2e-3},
                   {"nbias": 1.1e-3, "xbias.pbias": -0.2e-3}, {"xbias.pbias": 0.2e-3, "nbias": -1.1e-3}):
        with pytest.raises(RuntimeError, match="beyond 1 mV"):
            window.bias_check("run", biased_run(drifts), list(drifts))


def test_bias_check_fails_on_a_node_not_saved_or_no_node():
    raw = biased_run({"nbias": 0.0})
    with pytest.raises(RuntimeError, match="saved no xbias.pbias"):
        window.bias_check("run", raw, ["nbias", "xbias.pbias"])
    with pytest.raises(RuntimeError):
        window.bias_check("run", raw, [])
    with pytest.raises(ValueError):
        window.bias_check("run", biased_run({"nbias": 0.0}, stop=3e-9), ["nbias"])
