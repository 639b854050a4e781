import numpy as np
import pytest

from suilo import lane
from suilo.netlist import logical_lines, subcircuits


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
    points = lane.data_points(np.array([1, 0, 0, 1]), 0, 1.2, 20e-9)
    start = lane.FIRST_LAUNCH + lane.REGISTER_DELAY
    assert levels_at(points, start - 1e-12) == pytest.approx(1.2)
    assert levels_at(points, start + lane.DATA_EDGE) == pytest.approx(0.0)
    assert levels_at(points, start + lane.WORD + 1e-12) == pytest.approx(0.0)
    assert levels_at(points, start + 2 * lane.WORD + lane.DATA_EDGE) == pytest.approx(1.2)


def test_upper_slots_launch_on_the_falling_edge():
    assert lane.launch_time(1, 31) == pytest.approx(lane.FIRST_LAUNCH + lane.REGISTER_DELAY)
    assert lane.launch_time(1, 32) == pytest.approx(lane.FIRST_LAUNCH + lane.WORD / 2 + lane.REGISTER_DELAY)
    assert lane.launch_time(3, 63) == pytest.approx(lane.FIRST_LAUNCH + 2.5 * lane.WORD + lane.REGISTER_DELAY)
    points = lane.data_points(np.array([0, 1]), 40, 1.2, 20e-9)
    assert levels_at(points, lane.FIRST_LAUNCH + 1e-9) == pytest.approx(0.0)
    assert levels_at(points, lane.launch_time(1, 40) + lane.DATA_EDGE) == pytest.approx(1.2)


def test_pwl_drops_repeated_times():
    assert lane.pwl([(0.0, 1.0), (0.0, 2.0), (1e-9, 3.0)]) == "0.000000e+00 1 1.000000e-09 3"


def test_deck_instance_matches_the_lane_ports():
    line = lane.deck_instance().split()
    ports = subcircuits((lane.ROOT / "spice/suilo_lane.spice").read_text())["suilo_lane"]["ports"]
    assert line[0] == "xlane" and line[-1] == "suilo_lane"
    assert line[1:-1] == [{"gnd": "0", **lane.SUPPLIES}.get(port, port) for port in ports]
    assert "vcc" not in line and "supply_vcc" in line


def test_every_code_pin_is_tied():
    codes = dict(mod=47, bias=16, modtrim=3, modrtrim=28, biastrim=16, biasrtrim=16, duty=33, la=8, en=1, cal_sel=0, cal_clk=0, chop=0, sample_one=0, sample_zero=0, share=0, duty_clk=0)
    levels = lane.code_levels(codes)
    assert [levels[f"mod{bit}"] for bit in range(6)] == [1, 1, 1, 1, 0, 1]
    assert [levels[f"modrtrim{bit}"] for bit in range(5)] == [0, 0, 1, 1, 1]
    assert levels["en"] == 1 and "en0" not in levels
    ports = subcircuits((lane.ROOT / "spice/suilo_lane.spice").read_text())["suilo_lane"]["ports"]
    text = lane.stimulus(np.zeros((2, 64), dtype=int), codes, 1.2, 2.5, 10e-9)
    driven = {line.split()[1] for line in text.splitlines() if line[:1] in "rv" and len(line.split()) > 2}
    driven |= {line.split()[2] for line in text.splitlines() if line[:1] in "ri" and len(line.split()) > 2}
    assert set(ports) - {"pad", "cal_high", "duty_high", "vdd", "vcc", "vanode", "gnd"} <= driven
    with pytest.raises(ValueError):
        lane.code_levels(dict(codes, duty=64))


def test_lane_codes_take_the_trained_trims():
    training = dict(mod_trim=9, mod_rtrim=21, bias_trim=14, bias_rtrim=17, duty_code=30, la_trim=6)
    codes = lane.lane_codes(training)
    assert (codes["modtrim"], codes["modrtrim"], codes["biastrim"], codes["biasrtrim"], codes["duty"]) == (9, 21, 14, 17, 30)
    assert (codes["mod"], codes["bias"], codes["en"]) == (47, 16, 1)
    with pytest.raises(ValueError):
        lane.lane_codes({key: value for key, value in training.items() if key != "bias_trim"})


def test_bias_deck_places_the_cells_as_the_lane_does():
    lane_lines = {words[0]: words for words in subcircuits((lane.ROOT / "spice/suilo_lane.spice").read_text())["suilo_lane"]["lines"]}
    nets = {"gnd": "0", **lane.SUPPLIES}
    placed = [line.split() for line in logical_lines(lane.BIAS_DECK.read_text()) if line.startswith("x")]
    assert {words[0] for words in placed} == {"xbias", "xdac_mod", "xdac_bias", "xcmp"}
    for words in placed:
        assert words == [nets.get(word, word) for word in lane_lines[words[0]]]
