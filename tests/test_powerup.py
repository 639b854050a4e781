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
    # duty 32 is 100000 and la 16 is 10000: only the top bits high
    assert "bduty5 duty5_src 0 v = v(supply_vdd)" in text
    assert "rduty4_tie duty4_src zero 1" in text
    assert "bla4 la4_src 0 v = v(supply_vdd)" in text
    assert "rchop_tie chop_src zero 1" in text
    assert "ben en_src 0 v = v(supply_vdd) * v(enable_written)" in text
    assert text.count("ben ") == 1
    for rate in powerup.CLOCK_RATES:
        assert f"bck{rate}p ck{rate}p_src 0 v = v(supply_vcc)" in text
    assert ".save v(pad)" in text


def test_data_state_swaps_every_serialiser_input():
    volts = {"vanode": 3.3, "vcc": 2.5, "vdd": 1.2}
    one = powerup.stimulus(("vanode", "vcc", "vdd"), True, volts, [])
    zero = powerup.stimulus(("vanode", "vcc", "vdd"), False, volts, [])
    for index in range(powerup.SERIALISER_INPUTS):
        assert f"bs{index}p s{index}p_src 0 v = v(supply_vcc)" in one
        assert f"bs{index}n s{index}n_src 0 v = max(0" in one
        assert f"bs{index}n s{index}n_src 0 v = v(supply_vcc)" in zero
        assert f"bs{index}p s{index}p_src 0 v = max(0" in zero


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
    assert figures["beyond"] == {}


def test_figures_list_every_device_beyond_its_limit():
    time = np.linspace(0, 1e-6, 11)
    raw = {"time": time, "i(vsense)": np.zeros(11), "v(pad)": np.zeros(11),
           "v(a)": np.full(11, 2.5), "v(b)": np.full(11, 0.5)}
    found = {"xhv": ("sg13_hv_nmos", {"d": "a", "g": "0", "s": "0", "b": "0"}),
             "xlv": ("sg13_lv_nmos", {"d": "a", "g": "b", "s": "0", "b": "0"}),
             "xq": ("npn13g2", {"c": "a", "b": "b", "e": "b", "s": "0"})}
    figures, device = powerup.figures_of(raw, found)
    assert device == "xlv"
    assert figures["soa_margin_v"] == pytest.approx(1.32 - 2.5)
    assert figures["beyond"] == {"xlv": pytest.approx(1.32 - 2.5), "xq": pytest.approx(1.6 - 2.0)}


@pytest.mark.parametrize("first", [0, 1])
def test_beyond_any_keeps_each_device_at_its_least_margin(first):
    cases = [{"beyond": {"xa": -0.2, "xb": -0.05}}, {"beyond": {"xa": -0.4}}]
    if first:
        cases.reverse()
    assert powerup.beyond_any(cases) == {"xa": -0.4, "xb": -0.05}


def test_bench_devices_read_every_block_of_the_deck():
    from suilo.lane import IP_FILES
    netlists = sorted((powerup.ROOT / "build/netlist").glob("*.spice"))
    if not netlists:
        pytest.skip("make netlists has not been run")
    text = "".join(path.read_text() for path in netlists) + "".join((powerup.ROOT / name).read_text() for name in IP_FILES)
    found = powerup.bench_devices(text)
    blocks = {name.split(".")[0] for name in found}
    assert blocks == set(powerup.TOP)
    assert any(name.startswith("xser.xfinal.") for name in found)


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
