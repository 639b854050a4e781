import numpy as np
import pytest

from suilo.training import (ALTERNATING, DUTY_OFFSET_RESET, LA_CODES, LA_MIDDLE, Comparator, DutyDetector, Model, Replica,
                            duty_loop, load_parameters, read_figures, seed_parameters, write_parameters, mod_target_ma,
                            bias_target_ma)


def flat_parameters(**changes):
    parameters = {
        "replica_mod_ua": [80 + code for code in range(32)],
        "replica_bias_ua": [100.0] * 32,
        "iref_ua": 100.0,
        "comparator_offset_ua": 0.0,
        "comparator": "normal",
        "duty_ps": [10 - 0.5 * code for code in range(64)],
        "la_ps": [0.7 * (code - 16) for code in range(32)],
        "detector_mv_per_ps": 4.0,
        "detector_offset_mv": 0.0,
    }
    parameters.update(changes)
    return parameters


def test_targets_follow_the_code_table():
    assert mod_target_ma(0) == 2 and mod_target_ma(63) == pytest.approx(10)
    assert mod_target_ma(47) == pytest.approx(7.968, abs=1e-3)
    assert bias_target_ma(16) == pytest.approx(2.032, abs=1e-3)
    assert bias_target_ma(31) == pytest.approx(3)


def test_replica_gain_error_and_open_circuit():
    replica = Replica([80 + code for code in range(32)], 100.0, gain_error=0.25)
    assert replica.current_ua(20) == pytest.approx(125.0)
    assert replica.gain(20) == pytest.approx(1.25)
    assert Replica([100.0] * 32, 100.0, open_circuit=True).current_ua(5) == 0.0
    assert Replica([100.0] * 32, 100.0, open_circuit=True).gain(5) == pytest.approx(1.0)


def test_replica_rejects_bad_tables_and_codes():
    with pytest.raises(ValueError):
        Replica([100.0] * 31, 100.0)
    with pytest.raises(ValueError):
        Replica([100.0] * 31 + [float("nan")], 100.0)
    with pytest.raises(ValueError):
        Replica([100.0] * 32, 100.0).current_ua(32)
    with pytest.raises(ValueError):
        Replica([100.0] * 32, 0.0)


def test_comparator_offset_in_both_directions():
    assert Comparator(0.0).high(100.5, 100.0)
    assert not Comparator(0.0).high(99.5, 100.0)
    assert not Comparator(1.0).high(100.5, 100.0)
    assert Comparator(-1.0).high(99.5, 100.0)
    assert Comparator(0.0, "stuck_high").high(0.0, 100.0)
    assert not Comparator(0.0, "stuck_low").high(500.0, 100.0)
    with pytest.raises(ValueError):
        Comparator(0.0, "stuck")


def test_detector_width_by_pattern_with_amplifier_offset():
    detector = DutyDetector([4.0] * 64, [0.5 * (code - 16) for code in range(32)], 4.0, 0.0, la_offset_ps=1.0)
    assert detector.width_ps("1010", 10, 16) == pytest.approx(4.0)
    assert detector.width_ps("0101", 10, 16) == pytest.approx(-3.0 + 1.0)
    assert detector.width_ps("1010", 10, 18) == pytest.approx(5.0)
    assert detector.width_ps("0101", 10, 18) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        detector.width_ps("1100", 10, 16)


def test_alternating_width_is_the_common_part_less_the_seam():
    # 1010 and 0101 at 4.0 and -2.0 ps: the mean is the amplifier's 1.0 ps, of which a block pair
    # counts 31 pulses of 32
    detector = DutyDetector([4.0] * 64, [0.5 * (code - 16) for code in range(32)], 4.0, 0.0, la_offset_ps=1.0)
    assert detector.width_ps(ALTERNATING, 10, 16) == pytest.approx(31 / 32)
    assert detector.width_ps(ALTERNATING, 10, 20) == pytest.approx(3.0 * 31 / 32)
    assert detector.width_ps(ALTERNATING, 10, 12) == pytest.approx(-1.0 * 31 / 32)
    sloped = DutyDetector([20 - 0.6 * code for code in range(64)], [0.0] * 32, 4.0, 0.0, la_offset_ps=-0.5)
    assert sloped.width_ps(ALTERNATING, 0, 16) == pytest.approx(sloped.width_ps(ALTERNATING, 63, 16))
    assert sloped.width_ps(ALTERNATING, 0, 16) == pytest.approx(-0.5 * 31 / 32)


def test_detector_chop_flips_the_signal_but_not_the_offset():
    duty = [2.0] * 64
    la = [0.0] * 32
    assert DutyDetector(duty, la, 4.0, 0.0).high("1010", 0, 0, 16)
    assert not DutyDetector(duty, la, 4.0, 0.0).high("1010", 1, 0, 16)
    # 8 mV of signal against 10 mV of offset: the offset wins in both chop states
    assert DutyDetector(duty, la, 4.0, 10.0).high("1010", 1, 0, 16)
    assert not DutyDetector(duty, la, 4.0, -10.0).high("1010", 0, 0, 16)


def test_detector_rejects_a_trim_table_not_zero_at_the_middle():
    with pytest.raises(ValueError):
        DutyDetector([0.0] * 64, [0.1] * 32, 4.0, 0.0)
    with pytest.raises(ValueError):
        DutyDetector([0.0] * 64, [0.0] * 32, 0.0, 0.0)
    # a table of the 4-bit trim
    with pytest.raises(ValueError):
        DutyDetector([0.0] * 64, [0.0] * 16, 4.0, 0.0)
    with pytest.raises(ValueError):
        DutyDetector([0.0] * 64, [0.0] * 32, 4.0, 0.0).width_ps("1010", 0, 32)


def test_model_vcsel_current_known_answer():
    model = Model(flat_parameters(mod_gain_error=0.17))
    # trim 20 gives 100 ua, so the main dac runs at 1.17 of target
    assert model.vcsel_ma(63, 20, 31, 3) == pytest.approx(10 * 1.17 + 3)
    assert model.vcsel_ma(63, 0, 0, 0) == pytest.approx(10 * 0.8 * 1.17 + 1)
    assert model.vcsel_ma(63, 20, 31, 3, enable=0) == 0.0


def test_model_comparator_reads_the_selected_replica():
    model = Model(flat_parameters(bias_gain_error=-0.5))
    assert model.cal_high(0, 21, 0)
    assert not model.cal_high(0, 20, 31)
    assert not model.cal_high(1, 31, 31)


def test_model_needs_every_parameter():
    parameters = flat_parameters()
    del parameters["la_ps"]
    with pytest.raises(KeyError):
        Model(parameters)
    with pytest.raises(ValueError):
        Model(flat_parameters(open_replica="both"))


def test_read_figures_marks_failed_measures():
    figures = read_figures("irep_nominal        =  1.001228e-04\nerror_pct =   failed\nnoise line\nx = text\n")
    assert figures["irep_nominal"] == pytest.approx(1.001228e-4)
    assert figures["error_pct"] is None
    assert "x" not in figures


def block_figures():
    return {"dac_mod.irep_nominal": 100e-6, "dac_bias.irep_nominal": 80e-6,
            "duty_code0": -20e-12, "duty_code32": 0.0, "duty_code63": 31e-12}


def test_seed_parameters_from_block_figures():
    parameters = seed_parameters(block_figures())
    assert parameters["replica_mod_ua"][16] == pytest.approx(100.0)
    assert parameters["replica_mod_ua"][0] == pytest.approx(80.0)
    assert parameters["replica_bias_ua"][31] == pytest.approx(80 * 95 / 80)
    # 1010 width is the clock's low minus high, with the 45% input 12.5 ps short of high
    assert parameters["duty_ps"][0] == pytest.approx(32.5)
    assert parameters["duty_ps"][32] == pytest.approx(12.5)
    assert parameters["duty_ps"][63] == pytest.approx(-18.5)
    assert parameters["duty_ps"][16] == pytest.approx(22.5)
    assert parameters["la_ps"][LA_MIDDLE] == 0.0
    assert len(parameters["la_ps"]) == LA_CODES == 32
    assert parameters["la_ps"][LA_MIDDLE + 2] == pytest.approx(0.7)
    Model(parameters)


def test_seed_parameters_refuse_missing_or_failed_figures():
    figures = block_figures()
    del figures["duty_code32"]
    with pytest.raises(KeyError):
        seed_parameters(figures)
    figures = block_figures()
    figures["dac_mod.irep_nominal"] = None
    with pytest.raises(ValueError):
        seed_parameters(figures)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.toml"
    write_parameters(flat_parameters(), path, "a test")
    assert path.read_text().startswith("# generated by a test")
    assert load_parameters(path)["replica_mod_ua"][3] == pytest.approx(83.0)
    path.write_text("replica_mod_ua = [1.0]\n")
    with pytest.raises((KeyError, ValueError)):
        load_parameters(path)


def test_committed_parameters_load():
    parameters = load_parameters()
    assert len(parameters["duty_ps"]) == 64
    assert len(parameters["la_ps"]) == 32
    assert np.all(np.diff(parameters["replica_mod_ua"]) > 0)
    assert np.all(np.diff(parameters["la_ps"]) > 0)


def test_corner_parameters_merge_the_bench_tables(monkeypatch, tmp_path):
    import sys
    import types
    from suilo import training
    tables = flat_parameters()
    dac = types.ModuleType("suilo.dac")
    asked = []
    dac.replica_tables = lambda header, netlist, folder, trims: asked.append(trims) or {
        "replica_mod_ua": tables["replica_mod_ua"], "replica_bias_ua": tables["replica_bias_ua"], "settle_us": 0.4}
    duty = types.ModuleType("suilo.duty")
    duty.duty_tables = lambda header, netlist, folder, codes: asked.append(codes) or {"offset": 0.5}
    duty.training_parameters = lambda found: dict(
        {key: tables[key] for key in ("duty_ps", "la_ps", "detector_mv_per_ps", "detector_offset_mv")},
        replica_mod_ua=[1.0] * 32, la_offset_ps=found["offset"])
    monkeypatch.setitem(sys.modules, "suilo.dac", dac)
    monkeypatch.setitem(sys.modules, "suilo.duty", duty)
    parameters = training.corner_parameters("header", "netlist", tmp_path)
    assert set(parameters) == set(training.REQUIRED) | {"la_offset_ps"}
    assert parameters["replica_mod_ua"][0] == 80
    assert parameters["la_offset_ps"] == 0.5
    assert parameters["comparator"] == "normal"
    assert asked == [(0, 4, 8, 12, 16, 20, 24, 28, 31), (0, 8, 16, 24, 32, 40, 48, 56, 63)]
    duty.training_parameters = lambda found: {"duty_ps": tables["duty_ps"]}
    with pytest.raises(KeyError):
        training.corner_parameters("header", "netlist", tmp_path)


def test_duty_loop_known_answers():
    model = Model(flat_parameters())
    loop = duty_loop(model, 0)
    assert loop["trips"] == {"duty_trip_1010_straight": 19.5, "duty_trip_1010_crossed": 20.5,
                             "duty_trip_0101_straight": 20.5, "duty_trip_0101_crossed": 19.5,
                             "la_trip_straight": 16.5, "la_trip_crossed": 15.5}
    assert (loop["mean_code"], loop["duty_code"], loop["la_trim"]) == (20, 20, 16)
    assert duty_loop(model, 4)["duty_code"] == 16
    assert duty_loop(model, -5)["duty_code"] == 25
    assert duty_loop(model)["duty_code"] == 20 - DUTY_OFFSET_RESET


def test_duty_loop_with_an_amplifier_offset():
    # 1010 trips where the width is 0, 0101 where it is 2 ps, so the mean falls between at code 18
    model = Model(flat_parameters(la_offset_ps=1.0))
    loop = duty_loop(model, 0)
    assert loop["trips"]["duty_trip_0101_straight"] == 16.5
    assert loop["trips"]["duty_trip_0101_crossed"] == 15.5
    # the amplifier's 1.0 ps nulls at 16 - 1.0 / 0.7, between codes 14 and 15 on either chop
    assert (loop["mean_code"], loop["la_trim"]) == (18, 15)
    assert (loop["trips"]["la_trip_straight"], loop["trips"]["la_trip_crossed"]) == (14.5, 14.5)


def test_duty_loop_leaves_the_rounding_of_duty_code_to_it():
    # null of the clock at code 20.4 with 2 ps a code: the duty trips give 20.5 each, so the mean
    # rounds up to 21 and leaves -1.2 ps on 1010 and +1.2 ps on 0101; la_trim must not move
    rounded = Model(flat_parameters(duty_ps=[2.0 * (20.4 - code) for code in range(64)]))
    loop = duty_loop(rounded, 0)
    assert loop["mean_code"] == 21
    assert rounded.detector.width_ps("1010", 21, 16) == pytest.approx(-1.2)
    assert loop["la_trim"] == 16
    # with an amplifier offset the same rounding leaves la_trim where the offset alone puts it
    offset = flat_parameters(la_offset_ps=1.0)
    offset["duty_ps"] = [1.0 + 2.0 * (20.4 - code) for code in range(64)]
    assert duty_loop(Model(offset), 0)["la_trim"] == duty_loop(Model(flat_parameters(la_offset_ps=1.0)), 0)["la_trim"] == 15


def test_duty_loop_clamps_to_the_trim():
    low = Model(flat_parameters(duty_ps=[1 - 0.5 * code for code in range(64)]))
    assert (duty_loop(low, 7)["mean_code"], duty_loop(low, 7)["duty_code"]) == (2, 0)
    assert duty_loop(low, -7)["duty_code"] == 9
    high = Model(flat_parameters(duty_ps=[30.5 - 0.5 * code for code in range(64)]))
    assert (duty_loop(high, -8)["mean_code"], duty_loop(high, -8)["duty_code"]) == (61, 63)
    assert duty_loop(high, 7)["duty_code"] == 54


def test_duty_loop_without_a_trip_and_with_a_bad_offset():
    assert duty_loop(Model(flat_parameters(duty_ps=[10.0] * 64)))["duty_code"] is None
    for offset in (8, -9, 1.5, True):
        with pytest.raises(ValueError):
            duty_loop(Model(flat_parameters()), offset)
