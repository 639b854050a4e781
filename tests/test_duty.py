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


def test_interpolated_known_answer():
    assert duty.interpolated({7: 3.0, 0: 10.0, 4: 6.0}, 8) == pytest.approx([10, 9, 8, 7, 6, 5, 4, 3])
    assert duty.interpolated({0: 1.0, 1: 5.0}, 2) == pytest.approx([1, 5])
    with pytest.raises(ValueError):
        duty.interpolated({0: 1.0, 4: 2.0}, 8)
    with pytest.raises(ValueError):
        duty.interpolated({1: 1.0, 7: 2.0}, 8)
    with pytest.raises(ValueError):
        duty.interpolated({}, 8)


def averages(difference_mv, common=1.0):
    return {"p": common + 0.5e-3 * difference_mv, "n": common - 0.5e-3 * difference_mv}


def test_detector_gain_fits_the_runs_near_zero_width():
    # the detector answers to the width about its reference, here 1.5 ps from the width about the mean
    points = [(width - 1.5, averages(2.5 * width - 3.0), width) for width in (-10.0, -4.0, 1.0, 6.0, 11.0)]
    # a run beyond 12 ps is left out of the fit
    points.append((20.0, averages(0.0), 20.0))
    assert duty.detector_gain(points) == pytest.approx((2.5, -3.0))
    with pytest.raises(RuntimeError):
        duty.detector_gain(points[:3] + points[-1:])
    with pytest.raises(RuntimeError):
        duty.detector_gain([(width, averages(-width), width) for width in (-3.0, -1.0, 1.0, 3.0)])


def test_duty_tables_run_the_listed_codes_and_interpolate(monkeypatch, tmp_path):
    # a made-up path: width falls with the duty code and bows, la_trim adds 0.7 ps a code, and the
    # detector reads gain x (width + input offset) + shift, its sign reversed when crossed
    gain, input_offset, shift = 2.0, 0.5, 1.5
    width = lambda code, la: 20.0 - 0.6 * code - 0.004 * (code - 32) ** 2 + 0.7 * (la - duty.LA_MIDDLE)
    asked = []

    def sweep(header, netlist, supplies, folder, name, pattern, points, temperatures, guess=None):
        asked.append((name, points))
        results = []
        for code, la, chop in points:
            seen = width(code, la) if pattern == "1010" else -width(code, la) + 0.2
            sign = -1 if chop else 1
            # the reference starts 0.3 ps of width away from the pad's mean
            results.append((seen, averages(sign * gain * (seen + 0.3 + input_offset) + shift), seen + 0.3))
        return results

    monkeypatch.setattr(duty, "sweep", sweep)
    monkeypatch.setattr(duty, "thermal_state", lambda *arguments, **options: {})
    monkeypatch.setattr(duty, "comparator_offset", lambda *arguments: 0.002)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcc=2.5\n.param vanode=3.3\n")
    tables = duty.duty_tables(header, None, tmp_path, duty_codes=(0, 8, 16, 24, 32, 40, 48, 56, 63), la_codes=(0, 4, 8, 12, 15))

    swept = sorted(code for name, points in asked if name.startswith("duty_") for code, _, _ in points)
    assert swept == [0, 8, 16, 24, 32, 40, 48, 56, 63]
    zero = tables["zero_code"]
    assert zero == 33
    la_run = [points for name, points in asked if name == "la"][0]
    assert [point for point in la_run if not point[2]] == [(zero, la, 0) for la in (0, 4, 8, 12, 15)]
    assert tables["duty_codes_run"] == [0, 8, 16, 24, 29, 32, 33, 37, 40, 48, 56, 63]

    # exact at the codes run, the crossed runs' codes beside zero among them, straight between them
    assert tables["duty_ps"][zero] == pytest.approx(width(zero, 8))
    assert tables["duty_ps"][zero - 4] == pytest.approx(width(zero - 4, 8))
    assert tables["duty_ps"][zero + 4] == pytest.approx(width(zero + 4, 8))
    assert tables["duty_ps"][31] == pytest.approx(width(29, 8) + 2 / 3 * (width(32, 8) - width(29, 8)))
    assert tables["duty_ps"][8] == pytest.approx(width(8, 8))
    assert tables["duty_ps"][4] == pytest.approx((width(0, 8) + width(8, 8)) / 2)
    assert tables["duty_ps"][4] != pytest.approx(width(4, 8), abs=0.01)
    assert tables["la_ps"] == pytest.approx([0.7 * (la - 8) for la in range(16)])
    assert tables["detector_mv_per_ps"] == pytest.approx(gain)
    assert tables["detector_input_offset_ps"] == pytest.approx(input_offset)
    assert tables["detector_offset_mv"] == pytest.approx(shift + 2.0)
    assert tables["la_offset_ps"] == pytest.approx(0.1)


def test_duty_tables_refuse_codes_that_miss_an_end_or_the_middle_la_code(tmp_path):
    for duty_codes, la_codes in (((0, 32, 63), (0, 4, 12, 15)), ((0, 32, 63), (0, 8, 12)), ((4, 32, 63), (0, 8, 15)),
                                 ((0, 32, 62), (0, 8, 15))):
        with pytest.raises(ValueError):
            duty.duty_tables(tmp_path / "header.spice", None, tmp_path, duty_codes, la_codes)


def test_starting_voltages_keep_nodes_at_the_first_point():
    raw = {"time": np.array([0.0, 1e-12]), "v(tail)": np.array([0.61, 0.7]), "v(xla.xq1.t)": np.array([12.0, 12.5]),
           "v(q.xla.xq1.qnpn13g2#collci)": np.array([2.1, 2.2]), "i(vvcc)": np.array([-0.03, -0.03]),
           "v(pad)": np.array([1.8, 1.2])}
    assert duty.starting_voltages(raw) == {"tail": 0.61, "pad": 1.8}


def test_starting_voltages_refuse_an_empty_or_failed_run():
    with pytest.raises(RuntimeError):
        duty.starting_voltages({"time": np.array([0.0]), "i(vvcc)": np.array([0.1])})
    with pytest.raises(RuntimeError):
        duty.starting_voltages({"time": np.array([0.0]), "v(tail)": np.array([np.nan])})


def test_worse_phase_takes_the_larger_width_of_either_phase():
    figures = {"dcd_vcsel_1010_ps": 0.9, "dcd_vcsel_0101_ps": -5.92}
    assert duty.worse_phase(figures, "vcsel") == (pytest.approx(5.92), "0101")
    figures = {"dcd_vcsel_1010_ps": -5.92, "dcd_vcsel_0101_ps": 0.9}
    assert duty.worse_phase(figures, "vcsel") == (pytest.approx(5.92), "1010")
    with pytest.raises(KeyError):
        duty.worse_phase({"dcd_vcsel_1010_ps": 0.9}, "vcsel")
