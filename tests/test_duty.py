import numpy as np
import pytest

from suilo import duty

PERIOD = 125e-12


def pattern(high_time, edge=20e-12, low=-0.4, high=0.4, offset=0.0, periods=12, step=0.25e-12):
    """A 1010 waveform whose high level lasts high_time at the middle of its edges."""
    time = np.arange(0, periods * PERIOD, step)
    phase = time % PERIOD
    rise = np.clip((phase - 10e-12) / edge + 0.5, 0, 1)
    fall = np.clip((phase - 10e-12 - high_time) / edge + 0.5, 0, 1)
    return time, low + (high - low) * (rise - fall) + offset


def test_width_difference_known_answer():
    time, signal = pattern(70e-12)
    assert duty.width_difference(time, signal, 200e-12, 4) == pytest.approx(15e-12, abs=0.05e-12)


def test_width_difference_sign_follows_the_longer_level():
    time, signal = pattern(55e-12)
    assert duty.width_difference(time, signal, 200e-12, 4) == pytest.approx(-15e-12, abs=0.05e-12)
    assert duty.width_difference(time, -signal, 200e-12, 4) == pytest.approx(15e-12, abs=0.05e-12)


def test_width_difference_at_a_level():
    time, signal = pattern(62.5e-12, offset=2e-3, low=2e-3, high=10e-3)
    assert duty.width_difference(time, signal, 200e-12, 4, level=8e-3) == pytest.approx(0, abs=0.05e-12)
    # a threshold a quarter of the swing below the middle moves each edge by a quarter of its 20 ps
    assert duty.width_difference(time, signal, 200e-12, 4, level=6e-3) == pytest.approx(20e-12, abs=0.1e-12)


def test_width_difference_refuses_short_or_garbled_input():
    time, signal = pattern(62.5e-12, periods=3)
    with pytest.raises(ValueError):
        duty.width_difference(time, signal, 200e-12, 4)
    with pytest.raises(ValueError):
        duty.width_difference(time, np.full_like(time, 0.3), 0, 1)
    with pytest.raises(ValueError):
        duty.width_difference([], [], 0, 1)


def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    times, rising = duty.crossings(time, np.array([-1.0, 1.0, 1.0, -1.0]))
    assert times == pytest.approx([0.5, 2.5])
    assert list(rising) == [True, False]


def test_period_average_known_answer():
    time, signal = pattern(93.75e-12, low=0.0, high=1.0)
    assert duty.period_average(time, signal, 250e-12, 4, PERIOD) == pytest.approx(0.75, abs=2e-3)
    with pytest.raises(ValueError):
        duty.period_average(time, signal, 11 * PERIOD, 4, PERIOD)


def test_steady_temperature_of_a_first_order_node():
    thermal_time, final, start = 5.1e-9, 12.0, 27.0
    time = np.arange(0, 1.6e-9, 0.5e-12)
    # heating power with a ripple at the clock, so that the node ripples as in a run
    ripple = 0.3 * np.sin(2 * np.pi * time / PERIOD)
    temperature = final + (start - final) * np.exp(-time / thermal_time) + ripple
    found = duty.steady_temperature(time, temperature, (0.5e-9, 1.5e-9), thermal_time)
    assert found == pytest.approx(final, abs=0.1)
    cooler = duty.steady_temperature(time, 2 * final - temperature, (0.5e-9, 1.5e-9), thermal_time)
    assert cooler == pytest.approx(final, abs=0.1)
    with pytest.raises(ValueError):
        duty.steady_temperature(time, temperature, (0.5e-9, 0.6e-9), thermal_time)


def test_extrapolate_geometric_sequence():
    assert duty.extrapolate(10.0, 11.2, 11.92) == pytest.approx(13.0)
    assert duty.extrapolate(10.0, 8.8, 8.08) == pytest.approx(7.0)
    # steps that do not shrink are not extrapolated
    assert duty.extrapolate(1.0, 2.0, 3.5) == 3.5
    assert duty.extrapolate(3.0, 3.0, 3.0) == 3.0


def test_code_bits_and_range():
    assert duty.code_bits("la", 8, 4) == {"la0": 0, "la1": 0, "la2": 0, "la3": 1}
    assert duty.code_bits("duty", 5, 6)["duty2"] == 1
    with pytest.raises(ValueError):
        duty.code_bits("la", 16, 4)


def test_instance_line_by_port_name():
    cells = {"cell": {"ports": ["b", "a"], "lines": []}}
    assert duty.instance_line("x1", "cell", cells, {"a": "net_a", "b": "net_b"}) == "x1 net_b net_a cell"
    with pytest.raises(ValueError):
        duty.instance_line("x1", "cell", cells, {"a": "net_a"})
    with pytest.raises(ValueError):
        duty.instance_line("x1", "other", cells, {})


def test_header_supplies(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.14\n.param vcc=2.375\n.param vanode=3.135\n")
    assert duty.header_supplies(header) == {"vdd": 1.14, "vcc": 2.375, "vanode": 3.135}
    header.write_text(".param vdd=1.2\n")
    with pytest.raises(ValueError):
        duty.header_supplies(header)
