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


LA_TOP = duty.LA_CODES - 1
LA_QUARTERS = (0, duty.LA_CODES // 4, duty.LA_MIDDLE, 3 * duty.LA_CODES // 4, LA_TOP)


def test_la_codes_follow_the_logic():
    assert 1 << duty.LA_BITS == duty.LA_CODES
    assert list(duty.LA_RUN) == sorted(set(duty.LA_RUN))
    assert {0, duty.LA_MIDDLE, LA_TOP} <= set(duty.LA_RUN)
    assert len(duty.LA_RUN) == 9
    assert set(duty.pins_at(0, LA_TOP, 0)) >= {f"la{bit}" for bit in range(duty.LA_BITS)}
    with pytest.raises(ValueError):
        duty.pins_at(0, duty.LA_CODES, 0)


def test_duty_tables_run_the_listed_codes_and_interpolate(monkeypatch, tmp_path):
    # a made-up path: width falls with the duty code and bows, la_trim adds 0.7 ps a code, and the
    # detector reads gain x (width + input offset) + shift, its sign reversed when crossed. The width
    # about the pad's mid-level is that about a level 1.2 V away from the mid-level of 1.4 V, plus
    # 10 ps a volt, so that a table read at any other level comes out wrong
    gain, input_offset, shift = 2.0, 0.5, 1.5
    width = lambda code, la: 20.0 - 0.6 * code - 0.004 * (code - 32) ** 2 + 0.7 * (la - duty.LA_MIDDLE)
    at_level = lambda middle, value: value + 10.0 * (middle - 1.4)
    asked = []

    def sweep(header, netlist, supplies, folder, name, pattern, points, temperatures, guess=None):
        asked.append((name, points))
        runs = []
        for code, la, chop in points:
            seen = width(code, la) if pattern == "1010" else -width(code, la) + 0.2
            sign = -1 if chop else 1
            # the reference starts 0.3 ps of width away from the pad's mean
            runs.append(lambda middle, seen=seen, sign=sign: (at_level(middle, seen), averages(sign * gain * (seen + 0.3 + input_offset) + shift), seen + 0.3))
        return runs

    monkeypatch.setattr(duty, "sweep", sweep)
    monkeypatch.setattr(duty, "sweep_results", lambda runs, levels: [run((levels["pad_one"] + levels["pad_zero"]) / 2) for run in runs])
    held = {"pad_one": 1.15, "pad_zero": 1.65, "current_one": 10e-3, "current_zero": 2e-3, "drop_one": 15e-3, "drop_zero": 3e-3}
    held_pins = []
    monkeypatch.setattr(duty, "held_levels", lambda *arguments: held_pins.append(arguments[5]) or held)
    thermal_starts = []
    monkeypatch.setattr(duty, "thermal_state", lambda *arguments, **options: thermal_starts.append(options.get("start"))
                        or {**options.get("start", {}), "xq.t": 30.0})
    monkeypatch.setattr(duty, "comparator_offset", lambda *arguments: 0.002)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcc=2.5\n.param vanode=3.3\n")
    state = {}
    tables = duty.duty_tables(header, None, tmp_path, duty_codes=(0, 8, 16, 24, 32, 40, 48, 56, 63), la_codes=LA_QUARTERS,
                              state=state)
    # the held levels run with every strobe closed, and every later deck starts the held nodes at the mid-level
    assert [{pin: pins[pin] for pin in ("sample_one", "sample_zero", "share")} for pins in held_pins] == [duty.SAMPLING]
    assert thermal_starts[0] == {node: duty.PROVISIONAL_REFERENCE for node in duty.REFERENCE_NODES}
    reference = {node: pytest.approx(1.4) for node in duty.REFERENCE_NODES}
    assert state["1010"] == state["0101"] == {"xq.t": 30.0, **reference}
    assert tables["reference_v"] == pytest.approx(1.4)
    assert tables["pad_one_v"] == 1.15 and tables["pad_zero_v"] == 1.65
    assert tables["trace_ohm"] == pytest.approx(1.5)

    swept = sorted(code for name, points in asked if name.startswith("duty_") for code, _, _ in points)
    assert swept == [0, 8, 16, 24, 32, 40, 48, 56, 63]
    zero = tables["zero_code"]
    assert zero == 33
    la_run = [points for name, points in asked if name == "la"][0]
    assert [point for point in la_run if not point[2]] == [(zero, la, 0) for la in LA_QUARTERS]
    assert tables["duty_codes_run"] == [0, 8, 16, 24, 29, 32, 33, 37, 40, 48, 56, 63]

    # exact at the codes run, the crossed runs' codes beside zero among them, straight between them
    assert tables["duty_ps"][zero] == pytest.approx(width(zero, duty.LA_MIDDLE))
    assert tables["duty_ps"][zero - 4] == pytest.approx(width(zero - 4, duty.LA_MIDDLE))
    assert tables["duty_ps"][zero + 4] == pytest.approx(width(zero + 4, duty.LA_MIDDLE))
    assert tables["duty_ps"][31] == pytest.approx(width(29, duty.LA_MIDDLE) + 2 / 3 * (width(32, duty.LA_MIDDLE) - width(29, duty.LA_MIDDLE)))
    assert tables["duty_ps"][8] == pytest.approx(width(8, duty.LA_MIDDLE))
    assert tables["duty_ps"][4] == pytest.approx((width(0, duty.LA_MIDDLE) + width(8, duty.LA_MIDDLE)) / 2)
    assert tables["duty_ps"][4] != pytest.approx(width(4, duty.LA_MIDDLE), abs=0.01)
    assert tables["la_ps"] == pytest.approx([0.7 * (la - duty.LA_MIDDLE) for la in range(duty.LA_CODES)])
    assert tables["detector_mv_per_ps"] == pytest.approx(gain)
    assert tables["detector_input_offset_ps"] == pytest.approx(input_offset)
    assert tables["detector_offset_mv"] == pytest.approx(shift + 2.0)
    assert tables["la_offset_ps"] == pytest.approx(0.1)


def test_duty_tables_refuse_codes_that_miss_an_end_or_the_middle_la_code(tmp_path):
    middle, top = duty.LA_MIDDLE, LA_TOP
    for duty_codes, la_codes in (((0, 32, 63), (0, middle - 1, top)), ((0, 32, 63), (0, middle, top - 1)),
                                 ((4, 32, 63), (0, middle, top)), ((0, 32, 62), (0, middle, top))):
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


def test_sweep_figures_read_the_pad_about_its_mid_level():
    # pad low for the high of the current, 70 ps of 125; the pad's swing is 0.4 V with 20 ps edges
    time, current_like = pattern(70e-12, low=0.0, high=1.0)
    pad = 1.6 - 0.4 * current_like
    shift = np.full_like(time, 0.9)
    current = 2e-3 + 8e-3 * current_like
    far = pad + 1.5 * current
    raw = {"time": time, "v(pad)": pad, "v(far)": far, "v(xvcsel.jn)": far + 50 * current, "v(xdetector.reference)": np.full_like(time, 1.4),
           "v(xdetector.shift_p)": shift, "v(xdetector.shift_n)": shift,
           "v(xdetector.average_p)": shift / 2, "v(xdetector.average_n)": shift / 2}
    width, averages, seen = duty.sweep_figures(raw, 1.4, 1.5)
    assert width == pytest.approx(15e-12, abs=0.05e-12)
    assert seen == pytest.approx(15e-12, abs=0.05e-12)
    # a level 0.1 V nearer the low pad, a quarter of the swing, cuts 5 ps off each end of the pad's low
    width, _, _ = duty.sweep_figures(raw, 1.3, 1.5)
    assert width == pytest.approx(-5e-12, abs=0.1e-12)
    # a slow drop across the trace that lowers the pad by 10 mV a ns is taken out
    raw["v(pad)"] = pad - 1e7 * time
    width, _, _ = duty.sweep_figures(raw, 1.4, 1.5)
    assert width == pytest.approx(15e-12, abs=0.1e-12)
    with pytest.raises(KeyError):
        duty.sweep_figures({key: value for key, value in raw.items() if key != "v(far)"}, 1.4, 1.5)
    assert averages == pytest.approx({"p": 0.45, "n": 0.45})


def drifting(slope, ripple=2e-3, level=0.47):
    time = np.arange(0, 1.5e-9, 0.5e-12)
    return time, level + slope * time + ripple * np.sin(2 * np.pi * time / PERIOD)


def test_run_drift_fails_on_a_node_not_saved():
    time, values = drifting(0.0)
    raw = {"time": time, **{key: values for key in duty.saved_bias(False)}}
    assert duty.run_drift("run", raw, 0.25e-9, 1.25e-9, False) == pytest.approx(0, abs=1e-6)
    del raw["v(nbias)"]
    with pytest.raises(RuntimeError):
        duty.run_drift("run", raw, 0.25e-9, 1.25e-9, False)
    raw = {"time": time, **{key: values for key in duty.saved_bias(False)}}
    with pytest.raises(RuntimeError):
        duty.run_drift("run", raw, 0.25e-9, 1.25e-9, True)


def edges(rise, fall, low=2e-3, high=10e-3, periods=8, step=0.1e-12):
    """A 1010 current with straight edges of the given full lengths."""
    time = np.arange(0, periods * PERIOD, step)
    phase = time % PERIOD
    up = np.clip((phase - 5e-12) / rise, 0, 1)
    down = np.clip((phase - 5e-12 - 62.5e-12) / fall, 0, 1)
    return time, low + (high - low) * (up - down)


def test_edge_times_known_answer():
    time, current = edges(20e-12, 40e-12)
    rise, fall = duty.edge_times(time, current, 2e-3, 10e-3, 250e-12, 875e-12)
    assert rise == pytest.approx(12e-12, abs=0.05e-12)
    assert fall == pytest.approx(24e-12, abs=0.05e-12)


def test_edge_times_swap_with_the_edges():
    time, current = edges(20e-12, 40e-12)
    rise, fall = duty.edge_times(time, 12e-3 - current, 2e-3, 10e-3, 250e-12, 875e-12)
    assert rise == pytest.approx(24e-12, abs=0.05e-12)
    assert fall == pytest.approx(12e-12, abs=0.05e-12)


def test_edge_times_refuse_missing_or_short_input():
    time, current = edges(20e-12, 40e-12)
    with pytest.raises(ValueError):
        duty.edge_times([], [], 2e-3, 10e-3, 0, 1e-9)
    with pytest.raises(ValueError):
        duty.edge_times(time, current, 10e-3, 2e-3, 250e-12, 875e-12)
    # a current that never reaches 80% of the held swing makes no whole edge
    with pytest.raises(ValueError):
        duty.edge_times(time, 2e-3 + 0.7 * (current - 2e-3), 2e-3, 10e-3, 250e-12, 875e-12)
    with pytest.raises(ValueError):
        duty.edge_times(time, current, 2e-3, 10e-3, 2e-9, 3e-9)


def test_stand_in_names():
    assert duty.stand_in("xsink_a.t") and duty.stand_in("sink_line") and duty.stand_in("xmod_filter.1")
    assert not duty.stand_in("xdac_bias.bline") and not duty.stand_in("xout.xq1.t") and not duty.stand_in("imod_ref")
    assert not duty.stand_in("xmux.a0_p") and not duty.stand_in("xdac_mod.refmain")
    assert all(line.split()[0].startswith("xsink_") for line in duty.BIAS_SINK if not line.startswith("*"))


def test_settled_pad_takes_out_the_slow_drop_only():
    time, current_like = pattern(70e-12, low=0.0, high=1.0)
    current = 2e-3 + 8e-3 * current_like
    settled = 1.65 - 0.05 * (current - 2e-3) / 1e-3
    far = settled + 1.5 * current
    slow = 12e-3 * np.exp(-time / 3.9e-9)
    raw = {"time": time, "v(pad)": settled - slow, "v(far)": far, "v(xvcsel.jn)": far + 50 * current}
    inside = (time > 0.3e-9) & (time < 1.3e-9)
    assert np.max(np.abs(duty.settled_pad(raw, 1.5) - settled)[inside]) < 0.05e-3
    # a wrong resistance leaves the mean current times the error
    assert np.mean((duty.settled_pad(raw, 1.0) - settled)[inside]) == pytest.approx(0.5 * np.mean(current), rel=0.05)
    with pytest.raises(ValueError):
        duty.settled_pad({key: value[:100] for key, value in raw.items()}, 1.5)


def test_trace_resistance_from_the_held_drops():
    held = {"current_one": 10e-3, "current_zero": 2e-3, "drop_one": 15e-3, "drop_zero": 3e-3}
    assert duty.trace_resistance(held) == pytest.approx(1.5)
    with pytest.raises(RuntimeError):
        duty.trace_resistance({**held, "drop_one": 1e-3})
    with pytest.raises(RuntimeError):
        duty.trace_resistance({**held, "current_one": 2e-3})
    with pytest.raises(KeyError):
        duty.trace_resistance({"current_one": 10e-3, "current_zero": 2e-3})


def test_held_figures_from_the_printed_operating_points():
    output = "\n".join(["pad_one = 1.2000e+00", "far_one = 1.2150e+00", "xvcsel_jn_one = 1.7150e+00",
                        "pad_zero = 1.6700e+00", "far_zero = 1.6730e+00", "xvcsel_jn_zero = 1.7730e+00"])
    levels = duty.held_figures(output)
    assert levels["pad_one"] == pytest.approx(1.2) and levels["pad_zero"] == pytest.approx(1.67)
    assert levels["current_one"] == pytest.approx(10e-3) and levels["current_zero"] == pytest.approx(2e-3)
    assert duty.trace_resistance(levels) == pytest.approx(1.5)
    with pytest.raises(RuntimeError):
        duty.held_figures(output.replace("far_zero", "far_naught"))
    control = duty.held_control(2.5)
    assert control.count("op") == 2 and "print pad_one far_one xvcsel_jn_one" in control
    # the data sources end at the alternating pattern's levels
    assert control[-4:] == ["alter vd0p dc = 2.5", "alter vd0n dc = 2.2", "alter vd1p dc = 2.2", "alter vd1n dc = 2.5"]


def test_clock_holds_its_crossing_at_a_plain_operating_point():
    lines = duty.clock_sources(2.5, 1e-9)
    assert " dc 2.35 pwl(0.000000e+00 2.2 " in lines[0]
    assert " dc 2.35 pwl(0.000000e+00 2.5 " in lines[2]


def dac_mod_cells(length="0.13u"):
    lines = [["xmbases", "drainbase", "en", "iout", "gnd", "sg13_lv_nmos", "w=63u", "l=0.13u", "ng=8", "m=1"]]
    lines += [[f"xmcs{bit}", f"drain{bit}", f"codeon{bit}", "iout", "gnd", "sg13_lv_nmos", f"w={4 << bit}u",
               f"l={length if bit == 5 else '0.13u'}", "ng=1", "m=1"] for bit in range(6)]
    lines += [["xmc0", "drain0", "linemain", "gnd", "gnd", "sg13_lv_nmos", "w=8u", "l=2u", "ng=1", "m=4"]]
    return {"dac_mod": {"ports": [], "lines": lines, "others": []}}


def test_mod_switches_follow_the_code():
    lines = duty.mod_switches(dac_mod_cells(), 47)
    assert "xmod_switch mod_drain supply_vdd tail 0 sg13_lv_nmos w=251u l=0.13u ng=31 m=1" in lines
    assert "xmod_idle supply_vdd 0 tail 0 sg13_lv_nmos w=64u l=0.13u ng=8 m=1" in lines
    # the complement code swaps the cells on and off, the base switch staying on
    lines = duty.mod_switches(dac_mod_cells(), 16)
    assert "xmod_switch mod_drain supply_vdd tail 0 sg13_lv_nmos w=127u l=0.13u ng=16 m=1" in lines
    assert "xmod_idle supply_vdd 0 tail 0 sg13_lv_nmos w=188u l=0.13u ng=24 m=1" in lines
    assert not any(line.startswith("xmod_idle") for line in duty.mod_switches(dac_mod_cells(), 63))
    with pytest.raises(ValueError):
        duty.mod_switches({}, 47)
    with pytest.raises(ValueError):
        duty.mod_switches(dac_mod_cells("0.5u"), 47)

