import re

import numpy as np
import pytest

from suilo import powerup


def test_six_orders_each_supply_once():
    orders = powerup.orders()
    assert len(orders) == len(set(orders)) == 6
    assert all(sorted(order) == sorted(powerup.SUPPLIES) for order in orders)


def test_each_supply_ramps_after_the_one_before():
    starts, powered, disable = powerup.schedule(("vdd", "vanode", "vcc"))
    assert starts["vdd"] == 0
    assert starts["vanode"] == pytest.approx(powerup.RAMP + powerup.GAP)
    assert starts["vcc"] == pytest.approx(2 * (powerup.RAMP + powerup.GAP))
    assert powered == pytest.approx(starts["vcc"] + powerup.RAMP)
    assert disable > powered


def test_stimulus_follows_the_order_and_the_reset_codes():
    volts = {"vanode": 3.3, "vcc": 2.5, "vdd": 1.2}
    text = powerup.stimulus(("vcc", "vdd", "vanode"), True, volts, ["v(pad)"])
    ramps = {name: float(re.search(rf"^v{name} supply_{name} 0 pwl\(0 0 (\S+) 0", text, re.M)[1]) for name in volts}
    assert ramps["vcc"] < ramps["vdd"] < ramps["vanode"]
    assert re.search(r"^vvanode supply_vanode 0 pwl\(.* 3\.3\)$", text, re.M)
    # mod 47 is 101111: bit 4 tied low, bit 5 high
    assert "bmod5 mod5_src 0 v = v(supply_vdd)" in text
    assert "rmod4_tie mod4_src zero 1" in text
    assert "bbias4 bias4_src 0 v = v(supply_vdd)" in text
    assert "rbias0_tie bias0_src zero 1" in text
    assert ".save v(pad)" in text


def test_data_state_swaps_the_final_mux_sides():
    volts = {"vanode": 3.3, "vcc": 2.5, "vdd": 1.2}
    one = powerup.stimulus(("vanode", "vcc", "vdd"), True, volts, [])
    zero = powerup.stimulus(("vanode", "vcc", "vdd"), False, volts, [])
    assert "bser_p ser_p_src 0 v = v(supply_vcc)" in one
    assert "bser_n ser_n_src 0 v = v(supply_vcc)" in zero


def test_figures_read_peak_and_least_margin():
    time = np.linspace(0, 1e-6, 11)
    raw = {"time": time, "i(vsense)": np.linspace(0, 0.01, 11), "v(pad)": np.full(11, 2.0),
           "v(a)": np.full(11, 2.0), "v(b)": np.full(11, 0.5)}
    found = {"xq": ("npn13g2v", {"c": "a", "b": "b", "e": "0", "s": "0"}),
             "xm": ("sg13_lv_nmos", {"d": "b", "g": "0", "s": "0", "b": "0"})}
    figures, device = powerup.figures_of(raw, found)
    assert figures["peak_current_ma"] == pytest.approx(10.0)
    assert figures["soa_margin_v"] == pytest.approx(0.2)
    assert device == "xq"
    assert figures["pad_max_v"] == pytest.approx(2.0)


def test_figures_refuse_a_missing_node():
    time = np.linspace(0, 1e-6, 3)
    raw = {"time": time, "i(vsense)": np.zeros(3), "v(pad)": np.zeros(3)}
    with pytest.raises(ValueError):
        powerup.figures_of(raw, {"xq": ("npn13g2v", {"c": "a", "b": "b", "e": "0", "s": "0"})})


@pytest.mark.parametrize("first", [0, 1])
def test_worst_picks_across_cases_in_either_order(first):
    cases = [{"case": "a", "peak_current_ma": 11.0, "soa_margin_v": 0.3},
             {"case": "b", "peak_current_ma": 9.0, "soa_margin_v": -0.2}]
    if first:
        cases.reverse()
    peak, least = powerup.worst(cases)
    assert peak["case"] == "a"
    assert least["case"] == "b"


def test_worst_refuses_no_case():
    with pytest.raises(ValueError):
        powerup.worst([])
