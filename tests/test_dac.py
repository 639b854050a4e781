import numpy as np
import pytest

from suilo import dac


def test_targets_at_the_ends_and_the_defaults():
    assert dac.mod_target_ma(0) == pytest.approx(2.0)
    assert dac.mod_target_ma(63) == pytest.approx(10.0)
    assert dac.mod_target_ma(47) == pytest.approx(7.968, abs=1e-3)
    assert dac.bias_target_ma(0) == pytest.approx(1.0)
    assert dac.bias_target_ma(31) == pytest.approx(3.0)
    assert dac.bias_target_ma(16) == pytest.approx(2.032, abs=1e-3)


def test_code_errors_picks_the_worst_by_magnitude_in_both_orders():
    target = lambda code: 1.0
    errors, worst = dac.code_errors([1.02, 0.95, 1.01], target)
    assert errors == pytest.approx([2.0, -5.0, 1.0])
    assert worst == pytest.approx(-5.0)
    _, worst = dac.code_errors([0.95, 1.02], target)
    assert worst == pytest.approx(-5.0)
    _, worst = dac.code_errors([1.06, 0.97], target)
    assert worst == pytest.approx(6.0)
    with pytest.raises(ValueError):
        dac.code_errors([], target)


def test_code_errors_uses_the_code_as_index():
    _, worst = dac.code_errors([2.0, 2.0 + 8 / 63], dac.mod_target_ma)
    assert worst == pytest.approx(0.0, abs=1e-9)
    _, worst = dac.code_errors([2.0 + 8 / 63, 2.0], dac.mod_target_ma)
    assert abs(worst) > 5


def test_nonmonotonic_counts_equal_and_falling_steps():
    assert dac.nonmonotonic([1, 2, 3, 4]) == 0
    assert dac.nonmonotonic([1, 2, 2, 4]) == 1
    assert dac.nonmonotonic([4, 3, 2, 1]) == 3
    with pytest.raises(ValueError):
        dac.nonmonotonic([1])


def test_sweep_cases_of_a_sample_run_the_bias_codes_in_the_zero_state_alone():
    trims = {"modtrim": 14, "modrtrim": 14, "biastrim": 13, "biasrtrim": 13}
    full, sample = dac.sweep_cases(trims), dac.sweep_cases(trims, stress=False)
    assert len(full) == 2 * (64 + 32) and len(sample) == 2 * 64 + 32
    labels = {label for label, _, _ in sample}
    assert {f"mod {code} {state}" for code in range(64) for state in (0, 1)} <= labels
    assert {f"bias {code} 0" for code in range(32)} <= labels
    assert not any(label.startswith("bias") and label.endswith(" 1") for label in labels)
    for label, codes, one in sample:
        assert one == label.endswith(" 1") and codes["biastrim"] == 13


def test_allowed_bias_keeps_the_sum_of_targets_within_the_cap():
    assert dac.allowed_bias(0) == 31
    assert dac.allowed_bias(63) == 15
    for mod in range(64):
        bias = dac.allowed_bias(mod)
        assert dac.mod_target_ma(mod) + dac.bias_target_ma(bias) <= 12 + 1e-9
        if bias < 31:
            assert dac.mod_target_ma(mod) + dac.bias_target_ma(bias + 1) > 12


def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 2e-6, 20001)
    tau = 0.1e-6
    signal = np.where(time < 0.5e-6, 1.0, 2.0 - np.exp(-(time - 0.5e-6) / tau))
    settled = dac.settle_time(time, signal, 0.5e-6, 2e-6, 0.005)
    # 2 - exp(-t/tau) within 0.5 % of 2 once exp(-t/tau) < 0.01
    assert settled == pytest.approx(tau * np.log(100), rel=0.01)
    falling = dac.settle_time(time, 3.0 - signal, 0.5e-6, 2e-6, 0.005)
    assert falling == pytest.approx(tau * np.log(1 / 0.005), rel=0.01)
    with pytest.raises(ValueError):
        dac.settle_time(time, signal, 0.5e-6, 3e-6, 0.005)
    with pytest.raises(ValueError):
        dac.settle_time(time, signal[:-1], 0.5e-6, 2e-6, 0.005)


def test_settle_time_refuses_a_signal_still_moving_at_the_end():
    time = np.linspace(0, 1, 101)
    with pytest.raises(ValueError):
        dac.settle_time(time, time, 0.1, 1.0, 0.005)


def test_compare_wait_after_the_last_wrong_decision():
    instants = [1.0, 2.0, 3.0, 4.0]
    assert dac.compare_wait(instants, [False, False, True, True], 0.5) == (2.5, True)
    assert dac.compare_wait(instants, [True, False, True, True], 0.5) == (2.5, True)
    assert dac.compare_wait(instants, [True, True, True, True], 0.5) == (0.0, True)
    assert dac.compare_wait(instants, [True, True, True, False], 0.5) == (3.5, False)
    with pytest.raises(ValueError):
        dac.compare_wait([], [], 0.0)


def test_decisions_read_the_levels_and_refuse_a_level_between_them():
    assert list(dac.decisions([0.01, 1.19, 0.2], 1.2)) == [False, True, False]
    with pytest.raises(ValueError):
        dac.decisions([0.0, 0.6], 1.2)
    with pytest.raises(ValueError):
        dac.decisions([], 1.2)
    with pytest.raises(ValueError):
        dac.decisions([0.0, float("nan")], 1.2)


def test_trip_bracket_finds_the_turn_and_refuses_garbled_decisions():
    assert dac.trip_bracket([-1.0, 0.0, 1.0, 2.0], [False, False, True, True]) == (0.0, 1.0)
    for levels, highs in (([-1.0, 0.0, 1.0], [False, False, False]), ([-1.0, 0.0, 1.0], [True, True, True]),
                          ([-1.0, 0.0, 1.0], [True, False, False]), ([-1.0, 0.0, 1.0, 2.0], [False, True, False, True]),
                          ([-1.0, 0.0, 1.0], [False, True]), ([1.0, 0.0, -1.0], [False, True, True]),
                          ([-1.0, 0.0, 1.0], [0.0, 1.2, 1.2]), ([0.0], [False])):
        with pytest.raises(ValueError):
            dac.trip_bracket(levels, highs)


def test_offset_search_finds_a_known_trip_on_each_side():
    trips = {"mod": 0.137, "bias": -0.21}
    calls = []

    def decide(levels):
        calls.append(levels)
        return {side: [level > trips[side] for level in points] for side, points in levels.items()}

    found = dac.offset_search(decide)
    assert len(calls) == 1 + dac.OFFSET_BISECTIONS
    for side, trip in trips.items():
        offset, step = found[side]
        assert step < 0.005
        assert abs(offset - trip) <= step + 1e-12
    with pytest.raises(ValueError):
        dac.offset_search(lambda levels: {"mod": [True] * len(levels["mod"]), "bias": [False] * len(levels["bias"])})
    with pytest.raises(ValueError):
        dac.offset_search(lambda levels: {"mod": [level > 0 for level in levels["mod"]]})
    with pytest.raises(ValueError):
        dac.offset_search(lambda levels: {side: [level > 0 for level in points][1:] for side, points in levels.items()})


def test_offset_search_bisects_after_five_levels():
    sizes = []

    def decide(levels):
        sizes.append(len(levels["mod"]))
        return {side: [level > 0.137 for level in points] for side, points in levels.items()}

    trip, half = dac.offset_search(decide, sides=("mod",))["mod"]
    assert sizes == [5] + [1] * 6
    # 0.5 uA between the first levels, halved six times
    assert half == pytest.approx(0.5 / 2 ** 7)
    assert abs(trip - 0.137) <= half
    # 44 compares for both sides and both histories, against 60 for three rounds of five
    assert 4 * sum(sizes) == 44


def test_comparator_trips_inject_the_current_per_reference_with_the_latch_held(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcc=2.5\n.param vanode=3.3\n")
    tables = {"replica_mod_ua": [80 + 1.3 * trim for trim in range(32)],
              "replica_bias_ua": [81 + 1.25 * trim for trim in range(32)]}
    # the transistor comparator: replica plus test current against the reference, its offset and a
    # hysteresis that raises the trip after a low decision
    offsets, hysteresis = {"mod": 0.4, "bias": -0.3}, {"mod": 0.05, "bias": 0.12}
    scales = {"mod": 4, "bias": 1}
    trims = {"mod": 15, "bias": 15}

    def run(folder, name, text):
        assert "iinject_mod sense_mod 0 0" in text and f"modrtrim0_src 0 {1.2:g}" in text
        after_low = ".ic v(xcmp.keep)=1.2 v(xcmp.keepb)=0" in text
        assert after_low or ".ic v(xcmp.keep)=0 v(xcmp.keepb)=1.2" in text
        lines, current = [], {}
        for line in text.splitlines():
            if line.startswith("alter iinject_"):
                side = line.split()[1][len("iinject_"):]
                current[side] = float(line.split("dc=")[1])
            elif line.startswith("echo compare "):
                side = line.split()[2]
                seen = tables[f"replica_{side}_ua"][trims[side]] + 1e6 * current[side] / scales[side]
                trip = 100 + offsets[side] + (hysteresis[side] if after_low else -hysteresis[side])
                lines += [line[5:], f"high = {1.2 if seen > trip else 0.0:.3e}"]
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(dac, "run", run)
    trips, read_at = dac.comparator_trips(header, None, tmp_path, tables)
    assert read_at == trims
    offsets_found = dac.model_offsets(trips)
    for side, offset in offsets.items():
        assert trips[side]["rising"][0] == pytest.approx(offset + hysteresis[side], abs=0.01)
        assert trips[side]["falling"][0] == pytest.approx(offset - hysteresis[side], abs=0.01)
        assert offsets_found[side] == pytest.approx(offset, abs=0.01)

    def silent(folder, name, text):
        return "\n".join(line for line in run(folder, name, text).splitlines() if line != "compare bias 3") + "\n"

    monkeypatch.setattr(dac, "run", silent)
    with pytest.raises(ValueError):
        dac.comparator_trips(header, None, tmp_path, tables)


def test_trip_neighbours_take_the_offset_with_its_sign():
    table = [90.0 + trim for trim in range(32)]
    assert dac.trip_neighbours(table, 0.3, 10) == (10, 11)
    assert dac.trip_neighbours(table, 0.3, 11) == (10, 11)
    assert dac.trip_neighbours(table, -0.3, 10) == (9, 10)
    assert dac.trip_neighbours(table, -0.3, 9) == (9, 10)
    with pytest.raises(ValueError):
        dac.trip_neighbours(table, 0.3, 5)
    with pytest.raises(ValueError):
        dac.trip_neighbours(table, 0.3, 32)
    with pytest.raises(ValueError):
        dac.trip_neighbours(table[:-1], 0.3, 10)
    with pytest.raises(ValueError):
        dac.trip_neighbours([101.0 + trim for trim in range(32)], 0.0, 0)


def test_code_levels_put_bit_0_on_pin_0():
    levels = dac.code_levels(dac.default_codes(mod=5, modrtrim=16), 1.2)
    assert [levels[f"mod{bit}"] for bit in range(6)] == pytest.approx([1.2, 0, 1.2, 0, 0, 0])
    assert [levels[f"modrtrim{bit}"] for bit in range(5)] == pytest.approx([0, 0, 0, 0, 1.2])
    assert levels["en"] == pytest.approx(1.2)
    assert set(levels) == set(dac.pins())


def test_alter_moves_only_the_pins_that_change():
    before = dac.default_codes()
    lines = dac.alter(dac.default_codes(mod=46), 1.2, before)
    assert lines == ["alter vmod0 dc=0"]


def test_header_supplies_read_and_refuse(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.14\n.param vcc=2.375\n.param vanode=3.135\n")
    assert dac.header_supplies(header) == pytest.approx((1.14, 2.375))
    header.write_text(".param vdd=1.14\n")
    with pytest.raises(ValueError):
        dac.header_supplies(header)


def test_printed_reads_values_after_each_marker_and_refuses_missing_ones():
    text = "state 0\nv(far) = 1.0e+00\nv(xvcsel.jn) = 1.25e+00\nstate 1\nv(far) = 1.1e+00\nv(xvcsel.jn) = 1.5e+00\n"
    blocks = dac.printed(text, ["v(far)", "v(xvcsel.jn)"])
    assert dac.vcsel_ma(blocks["state 0"]) == pytest.approx(5.0)
    assert dac.vcsel_ma(blocks["state 1"]) == pytest.approx(8.0)
    with pytest.raises(ValueError):
        dac.printed("state 0\nv(far) = 1.0\n", ["v(far)", "v(xvcsel.jn)"])


def test_read_columns_refuses_a_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 1\n 1 2\n")
    assert dac.read_columns(good)["v(a)"] == pytest.approx([1, 2])
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a)\n 0 1 5\n")
    with pytest.raises(ValueError):
        dac.read_columns(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        dac.read_columns(empty)


def test_printed_checks_only_the_markers_of_its_kind():
    text = "replica repeat\ni(vclamp_mod) = -1e-06\nstate 0\nv(far) = 1.0\nv(xvcsel.jn) = 1.25\n"
    blocks = dac.printed(text, ["v(far)", "v(xvcsel.jn)"], "state")
    assert blocks["replica repeat"]["i(vclamp_mod)"] == pytest.approx(-1e-6)
    with pytest.raises(ValueError):
        dac.printed(text, ["i(vclamp_mod)", "i(vclamp_bias)"], "replica")


def test_replica_tables_interpolate_between_the_trims_run(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcc=2.5\n.param vanode=3.3\n")
    decks = []

    def run(folder, name, text):
        decks.append(text)
        # replicas of 80 uA + 1.25 uA a code (mod) and 81 uA + 1.2 uA a code (bias), bowed for the bias
        lines = []
        for trim in (0, 4, 8, 31):
            mod, bias = 80 + 1.25 * trim, 81 + 1.2 * trim + 0.01 * trim * (31 - trim)
            lines += [f"replica {trim}", f"i(vclamp_mod) = {4 * (100 - mod) * 1e-6:.9e}",
                      f"i(vclamp_bias) = {(100 - bias) * 1e-6:.9e}", "v(xcmp.tailfilt) = 5.0e-01", "v(sense_mod) = 5.0e-01"]
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(dac, "run", run)
    tables = dac.replica_tables(header, None, tmp_path, trims=(8, 0, 31, 4))
    assert "echo replica 4" in decks[0] and "echo replica 5" not in decks[0]
    assert tables["replica_mod_ua"] == pytest.approx([80 + 1.25 * trim for trim in range(32)])
    assert tables["replica_bias_ua"][8] == pytest.approx(81 + 9.6 + 0.01 * 8 * 23)
    assert tables["replica_bias_ua"][6] == pytest.approx((tables["replica_bias_ua"][4] + tables["replica_bias_ua"][8]) / 2)
    assert len(tables["replica_bias_ua"]) == 32
    with pytest.raises(ValueError):
        dac.replica_tables(header, None, tmp_path, trims=(0, 4, 30))
    # a trim that the run asked for but did not print fails
    with pytest.raises(ValueError):
        dac.replica_tables(header, None, tmp_path, trims=(0, 12, 31))


def test_calibrate_folds_each_side_offset_into_its_table(monkeypatch, tmp_path):
    from suilo import logic
    from suilo.training import Comparator, Model

    tables = {"replica_mod_ua": [80 + 1.3 * trim for trim in range(32)],
              "replica_bias_ua": [81 + 1.25 * trim for trim in range(32)]}
    offsets = {"mod": 0.6, "bias": -0.4}
    seen = {}

    def train(parameters, folder):
        seen.update(parameters)
        return {"mod_trim": 15, "mod_rtrim": 15, "bias_trim": 15, "bias_rtrim": 15, "cal_done": True, "cal_fail": False}

    monkeypatch.setattr(logic, "train", train)
    dac.calibrate(tables, offsets, tmp_path)
    Model(seen)
    assert seen["comparator_offset_ua"] == 0.0
    for side, offset in offsets.items():
        folded = seen[f"replica_{side}_ua"]
        assert folded == pytest.approx([value - offset for value in tables[f"replica_{side}_ua"]])
        # the model on the folded table decides as a comparator with the offset on the measured one
        with_offset, without = Comparator(offset), Comparator(0.0)
        for value, shifted in zip(tables[f"replica_{side}_ua"], folded):
            assert with_offset.high(value, 100.0) == without.high(shifted, 100.0)


def test_comparator_trips_repeat_a_failed_run_once_with_the_step_held(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcc=2.5\n.param vanode=3.3\n")
    tables = {"replica_mod_ua": [80 + 1.3 * trim for trim in range(32)],
              "replica_bias_ua": [81 + 1.25 * trim for trim in range(32)]}
    limited = []

    def run(folder, name, text):
        if " 0 2.0000e-11" not in text:
            raise RuntimeError(f"{name}: timestep too small")
        limited.append(name)
        lines, current = [], {}
        for line in text.splitlines():
            if line.startswith("alter iinject_"):
                current[line.split()[1]] = float(line.split("dc=")[1])
            elif line.startswith("echo compare "):
                side = line.split()[2]
                lines += [line[5:], f"high = {1.2 if current[f'iinject_{side}'] > 0 else 0.0:.3e}"]
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(dac, "run", run)
    trips, _ = dac.comparator_trips(header, None, tmp_path, tables)
    assert len(limited) == 2 * (1 + dac.OFFSET_BISECTIONS)
    # a comparator that turns at no test current trips at the clamped reading of trim 15
    assert trips["bias"]["rising"][0] == pytest.approx(tables["replica_bias_ua"][15] - 100, abs=0.01)

    def broken(folder, name, text):
        raise RuntimeError(f"{name}: timestep too small")

    monkeypatch.setattr(dac, "run", broken)
    with pytest.raises(RuntimeError):
        dac.comparator_trips(header, None, tmp_path, tables)


def test_offset_search_keeps_the_last_bracket_where_a_finer_round_turns_twice():
    def decide(levels):
        decide.rounds += 1
        if decide.rounds == 3:
            return {side: [True, False, True, True, True] for side in levels}
        return {side: [level > 0.3 for level in points] for side, points in levels.items()}
    decide.rounds = 0
    found = dac.offset_search(decide, sides=("mod",), rounds=3, inner=5)
    trip, half = found["mod"]
    assert trip - half <= 0.3 <= trip + half
    assert 0.03 < half < 0.1

    def garbled(levels):
        return {side: [True, False, True, True, True] for side in levels}
    with pytest.raises(ValueError):
        dac.offset_search(garbled, sides=("mod",), rounds=3, inner=5)


def test_settle_run_clocks_the_comparator_from_its_first_trim_step_and_checks_the_bias_drift(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcc=2.5\n.param vanode=3.3\n")
    tables = {"replica_mod_ua": [80 + 1.3 * trim for trim in range(32)],
              "replica_bias_ua": [81 + 1.25 * trim for trim in range(32)]}
    trips = {side: {"rising": (0.05, 0.004), "falling": (-0.05, 0.004)} for side in ("mod", "bias")}
    trims = {"modtrim": 15, "modrtrim": 15, "biastrim": 15, "biasrtrim": 15}
    decks, ramp = {}, {"mv": 0.0}

    def run(folder, name, text):
        decks[name] = text
        stop = float(next(line for line in text.splitlines() if line.startswith("tran 2n")).split()[2])
        names = text.split("wrdata settle.txt ")[1].splitlines()[0].split()
        time = np.linspace(0, stop, 20001)
        columns = {column: np.full_like(time, 0.5) for column in names}
        columns["v(xvcsel.jn)"] = np.full_like(time, 1.4)
        columns["v(cal_high)"] = np.full_like(time, 1.2)
        columns["v(nbias)"] = 0.47 + 1e-3 * ramp["mv"] * time / stop
        lines = [" ".join(["time"] + names)] + [" ".join(f"{value:.9e}" for value in row)
                                                for row in np.column_stack([time] + [columns[column] for column in names])]
        (folder / "settle.txt").write_text("\n".join(lines) + "\n")
        return ""

    monkeypatch.setattr(dac, "run", run)
    figures = dac.settle_run(header, None, tmp_path, trims, tables, trips)
    assert figures["bias_drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["settle_us"] == 0.0
    clock = next(line for line in decks["settle"].splitlines() if line.startswith("vcal_clk "))
    points = [float(word) for word in clock.split("pwl(")[1].rstrip(")").split()]
    rises = [time for time, level, after in zip(points[0::2], points[1::2], points[3::2]) if level == 0 and after > 0.6]
    # the code steps end at 1.6 us and the first step to trim 31 comes 0.15 us before the first compare at 1.8 us
    assert rises[0] == pytest.approx(1.68e-6, abs=1e-12)
    assert len(rises) == 344
    for line in decks["settle"].splitlines():
        if line.startswith("vmod0 "):
            steps = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()[0::2]]
            assert steps[1:] == pytest.approx([0.2e-6, 0.201e-6, 0.5e-6, 0.501e-6, 0.9e-6, 0.901e-6])

    # the drift is read over the last 1.3 us of each mod window, so 20 mV over the 12.7 us run is
    # about 2 mV there, beyond the duty bench's 1 mV
    ramp["mv"] = 20.0
    with pytest.raises(RuntimeError):
        dac.settle_run(header, None, tmp_path, trims, tables, trips)
    ramp["mv"] = -5.0
    figures = dac.settle_run(header, None, tmp_path, trims, tables, trips)
    assert figures["bias_drift_mv"] == pytest.approx(5.0 * (1.3 - 0.032) / 12.7, rel=0.01)
