import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from suilo import logic
from suilo.prbs import prbs, words
from suilo.training import ALTERNATING, DUTY_OFFSET_RESET, LA_MIDDLE, Model

ROOT = Path(__file__).resolve().parents[1]
from tests.test_training import flat_parameters  # noqa: E402


def walking_stream(swap_halves=False):
    stream = []
    for bit in range(128):
        value = 1 << bit
        low, high = value & (2**64 - 1), value >> 64
        stream += [high, low] if swap_halves else [low, high]
    return [0, 0, 0] + stream + [0, 0]


def test_word_bits_sends_bit_0_first():
    bits = logic.word_bits(0b1011)
    assert bits[:5].tolist() == [1, 1, 0, 1, 0]
    assert len(bits) == 64


def test_walking_one_known_answer():
    assert logic.check_walking(walking_stream()) == []


def test_walking_one_catches_swapped_halves_and_silence():
    assert logic.check_walking(walking_stream(swap_halves=True))
    assert logic.check_walking([0] * 300)
    assert logic.check_walking(walking_stream()[:100])


def test_walking_one_catches_reversed_bits():
    reversed_stream = [int(f"{word:064b}"[::-1], 2) for word in walking_stream()]
    assert logic.check_walking(reversed_stream)


def test_prbs_check():
    assert logic.check_prbs(7, words(prbs(7, 256))) == []
    assert logic.check_prbs(31, words(prbs(31, 256))) == []
    broken = words(prbs(31, 256)).copy()
    broken[2, 5] ^= 1
    assert logic.check_prbs(31, broken) == ["prbs31: first difference at bit 133"]
    assert logic.check_prbs(7, words(prbs(31, 256)))


def test_per_cycle_expands_changes():
    trace = {"cycle": [1, 4, 6], "state": [0, 1, 2], "vcsel_ma": [1.0, 2.0, 3.0]}
    expanded = logic.per_cycle(trace, 7)
    assert expanded["state"].tolist() == [0, 0, 0, 1, 1, 2, 2]
    assert expanded["cycle"].tolist() == list(range(1, 8))
    with pytest.raises(ValueError):
        logic.per_cycle({"cycle": [], "state": []}, 3)
    with pytest.raises(ValueError):
        logic.per_cycle({"cycle": [2], "state": [1]}, 3)


def test_calibrated_picks_the_highest_trim_under_the_reference():
    model = Model(flat_parameters())
    # replica is 80 + code ua: code 20 gives 100 ua, code 21 gives 101 ua
    assert logic.calibrated(model.mod, 20, 100.0, 0.0)
    assert not logic.calibrated(model.mod, 21, 100.0, 0.0)
    assert not logic.calibrated(model.mod, 19, 100.0, 0.0)
    assert logic.calibrated(model.mod, 22, 100.0, 2.0)


def result(**changes):
    values = {"cal_done": True, "cal_fail": False, "mod_trim": 20, "mod_rtrim": 20, "bias_trim": 31,
              "bias_rtrim": 31, "duty_code": 20, "la_trim": LA_MIDDLE, "duty_done": True, "duty_fail": False}
    values.update(changes)
    return values


def test_check_calibration_in_both_outcomes():
    parameters = flat_parameters()
    assert logic.check_calibration("case", parameters, result(), "done") == []
    assert logic.check_calibration("case", parameters, result(mod_trim=19, mod_rtrim=19), "done")
    assert logic.check_calibration("case", parameters, result(mod_rtrim=21), "done")
    assert logic.check_calibration("case", parameters, result(), "fail")
    failed = result(cal_done=False, cal_fail=True, mod_trim=0, bias_trim=0)
    assert logic.check_calibration("case", parameters, failed, "fail") == []
    assert logic.check_calibration("case", parameters, failed, "done")
    assert logic.check_failed_trims("case", result(mod_trim=0, bias_trim=4), ["mod", "bias"]) == [
        "case: bias_trim 4, expected 0"]


def cap_result(peak_cycle=None, early_code=47):
    cycles = 10
    trace = {"cycle": np.arange(1, cycles + 1), "state": np.array([0, 1, 1, 2, 3, 4, 5, 2, 3, 5]),
             "vcsel_ma": np.full(cycles, 10.0), "mod_code": np.array([47] * 5 + [63] * 5),
             "bias_code": np.array([16] * 5 + [15] * 5)}
    trace["mod_code"][2] = early_code
    if peak_cycle is not None:
        trace["vcsel_ma"][peak_cycle] = 12.7
    return {"trace": trace}


def test_check_cap():
    assert logic.check_cap("case", cap_result(), 63, 15) == []
    assert logic.check_cap("case", cap_result(peak_cycle=0), 63, 15) == ["case: model VCSEL current 12.70 mA at cycle 1"]
    assert logic.check_cap("case", cap_result(peak_cycle=9), 63, 15)
    assert logic.check_cap("case", cap_result(early_code=63), 63, 15)
    assert logic.check_cap("case", cap_result(), 62, 15)


def test_residual_width_and_duty_check():
    parameters = flat_parameters()
    # duty_ps is 10 - 0.5 code, la_ps 0.7 per code from 16, so the loop's mean is code 20
    assert logic.residual_ps(parameters, result(duty_code=20, la_trim=16)) == pytest.approx(0.0)
    # 1010 at +3.4 and 0101 at -0.6 ps, then 1010 at -0.6 and 0101 at +3.4 ps: the worse either way
    assert logic.residual_ps(parameters, result(duty_code=16, la_trim=18)) == pytest.approx(3.4)
    assert logic.residual_ps(parameters, result(duty_code=24, la_trim=18)) == pytest.approx(3.4)
    assert logic.residual_ps(parameters, result(duty_code=24, la_trim=14)) == pytest.approx(-3.4)
    assert logic.check_duty("case", parameters, result(duty_code=20 - DUTY_OFFSET_RESET)) == []
    assert logic.check_duty("case", parameters, result(duty_code=16), offset=4) == []
    assert logic.check_duty("case", parameters, result(duty_code=20), offset=0) == []
    assert logic.check_duty("case", parameters, result(duty_code=25), offset=-5) == []
    assert logic.check_duty("case", parameters, result(duty_code=20), offset=4) == [
        "case: duty_code 20 and la_trim 16, where the model's loop gives 16 and 16"]
    assert logic.check_duty("case", parameters, result(duty_code=24), offset=4) == [
        "case: duty_code 24 and la_trim 16, where the model's loop gives 16 and 16"]
    assert logic.check_duty("case", parameters, result(duty_code=16, la_trim=19), offset=4) == [
        "case: duty_code 16 and la_trim 19, where the model's loop gives 16 and 16",
        "case: residual width 2.10 ps on the worse of 1010 and 0101"]
    assert logic.check_duty("case", parameters, result(duty_done=False, duty_fail=True, duty_code=16))


def test_duty_check_of_the_clamp():
    low = flat_parameters(duty_ps=[1 - 0.5 * code for code in range(64)])
    assert logic.check_duty("case", low, result(duty_code=0), offset=7, clamped=True) == []
    assert logic.check_duty("case", low, result(duty_code=0), offset=7) == [
        "case: mean code 2 less offset 7 leaves the trim's range"]
    assert logic.check_duty("case", flat_parameters(), result(duty_code=16), offset=4, clamped=True) == [
        "case: mean code 20 less offset 4 lies within the trim's range"]
    high = flat_parameters(duty_ps=[30.5 - 0.5 * code for code in range(64)])
    assert logic.check_duty("case", high, result(duty_code=63), offset=-8, clamped=True) == []
    assert logic.check_duty("case", high, result(duty_code=61), offset=-8, clamped=True)


def test_duty_check_fails_where_the_model_never_trips():
    parameters = flat_parameters(duty_ps=[10.0] * 64)
    assert logic.check_duty("case", parameters, result()) == ["case: a search of the model's loop never trips"]


def test_bench_cases_cover_the_required_ones():
    labels = [label for label, _, _, _ in logic.cases(flat_parameters())]
    for label in ("calibration gain -25%", "calibration gain -15%", "calibration gain +20%",
                  "calibration gain +40%", "open mod replica", "comparator stuck high", "comparator stuck low",
                  "detector offset -15 mV", "detector offset +0 mV", "detector offset +15 mV", "duty offset -5",
                  "duty offset +7 with the loop's mean at code 3", "duty offset -8 with the loop's mean at code 60"):
        assert label in labels
    assert sum(label.startswith("duty_code rounding error of -") for label in labels) == 2


def test_rounding_check_against_the_common_error():
    # a 2 ps duty step with its null at 20.4 rounds to 20: 1010 alone would take up +0.8 ps
    rounded = flat_parameters(la_offset_ps=1.0)
    rounded["duty_ps"] = logic.rounding_table(rounded, 2.0, 20.4)
    assert logic.rounding_error_ps(rounded) == pytest.approx(0.8)
    assert logic.common_trim(rounded) == 15
    assert logic.single_phase_trim(rounded) == 14
    assert logic.check_rounding("case", rounded, result(la_trim=15)) == []
    assert logic.check_rounding("case", rounded, result(la_trim=14)) == [
        "case: la_trim 14, where the common error alone gives 15"]
    rounded["duty_ps"] = logic.rounding_table(rounded, 2.0, 20.6)
    assert logic.rounding_error_ps(rounded) == pytest.approx(-0.8)
    assert logic.single_phase_trim(rounded) == 16
    assert logic.check_rounding("case", rounded, result(la_trim=16))
    # a table whose null sits on a code leaves nothing to round, so the case would test nothing
    exact = flat_parameters(la_offset_ps=1.0)
    exact["duty_ps"] = logic.rounding_table(exact, 2.0, 20.0)
    assert logic.check_rounding("case", exact, result(la_trim=15)) == [
        "case: the case leaves la_trim 15 on 1010 alone too, so it tests no rounding"]
    assert logic.check_rounding("case", flat_parameters(la_ps=[5.0] * 16 + [0.0] + [5.0] * 15), result()) == [
        "case: the common error alone never trips la_trim"]


def training_record(reference_words=2, settle=3, shift=0, swap=False, order=logic.SEARCH_ORDER, unshared=0,
                    late_share=0, strobes=None):
    """Records of one duty training as the testbench writes them, laid out as tx_duty runs it."""
    ph0 = 4000
    first = 10 * ph0
    levels = settle + 2 * reference_words + 3
    words = [[0, "zeros"]] + [[first + ph0 * n, "ones" if n % 2 == 0 else "zeros"] for n in range(levels)]
    sampled = [first + ph0 * (settle + n) for n in range(2 * reference_words)]
    edges = {"one": [], "zero": [], "share": []}
    for launch, kind in [entry for entry in words if entry[0] in sampled]:
        name = "one" if (kind == "ones") != swap else "zero"
        edges[name] += [[launch + 6000 + shift, 1], [launch + 8000 + shift, 0]]
    if strobes is not None:
        edges.update(strobes)
    start = first + ph0 * levels
    share = start - late_share
    decided = []
    time = start
    for pattern, chop in order:
        words.append([time, pattern])
        for _ in range(2):
            time += 1000 * ph0
            decided.append([time, pattern, chop, 1])
    for entry in decided[:unshared]:
        entry[3] = 0
    words.append([time + ph0, "zeros"])
    edges["share"] += [[share, 1], [time + 2 * ph0, 0]]
    return {"words": words, "strobes": edges, "decided": decided, "reference_words": reference_words,
            "settle_cycles": settle, "ph0_ps": ph0}


def test_reference_check_known_answer():
    # each strobe starts 1.1 ns into its run at the pad and ends 0.9 ns before it ends
    assert logic.check_reference("case", training_record()) == ([], 900)
    assert logic.check_reference("case", training_record(reference_words=3, settle=5)) == ([], 900)


def test_reference_check_catches_misplaced_strobes():
    # half a cycle late, a cycle early, and the two strobes swapped
    for record in (training_record(shift=2000), training_record(shift=-4000), training_record(swap=True)):
        failed, _ = logic.check_reference("case", record)
        assert len(failed) == 1 and "meets" in failed[0]
    # 0.5 ns late leaves 0.4 ns at the end, the least allowed; 0.6 ns does not
    assert logic.check_reference("case", training_record(shift=500)) == ([], 400)
    assert logic.check_reference("case", training_record(shift=600))[0]


def test_reference_check_catches_order_share_and_counts():
    swapped = (logic.SEARCH_ORDER[1], logic.SEARCH_ORDER[0]) + logic.SEARCH_ORDER[2:]
    assert logic.check_reference("case", training_record(order=swapped))[0][0].startswith("case: searches ran as")
    assert logic.check_reference("case", training_record(order=logic.SEARCH_ORDER[:4]))[0]
    assert logic.check_reference("case", training_record(unshared=1))[0] == ["case: 1 decisions without share"]
    # share raised before the last strobe fell
    assert logic.check_reference("case", training_record(late_share=16000))[0]
    record = training_record()
    record["reference_words"] = 3
    assert logic.check_reference("case", record)[0] == ["case: 2 ones and 2 zeros sampled, expected 3 each"]
    record = training_record()
    record["settle_cycles"] = 6
    assert logic.check_reference("case", record)[0] == ["case: the levels ran less than 6 cycles before the first strobe"]
    record = training_record()
    record["strobes"]["share"] = []
    assert logic.check_reference("case", record) == (["case: share never rose"], None)
    record = training_record()
    record["strobes"]["one"].append([10**9, 1])
    assert "case: one still high at the end of the run" in logic.check_reference("case", record)[0]
    with pytest.raises(KeyError):
        logic.check_reference("case", {"strobes": {"one": [], "zero": []}})


def test_search_order_runs_both_chops_on_each_pattern():
    assert logic.SEARCH_ORDER == (("1010", 0), ("1010", 1), ("0101", 0), ("0101", 1), (ALTERNATING, 0),
                                  (ALTERNATING, 1))


def test_rtl_synthesises_with_yosys(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    sources = " ".join(str(path) for path in logic.RTL)
    run = subprocess.run(["yosys", "-p", f"read_slang {sources} --top tx_logic; synth -top tx_logic"],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    assert "Build succeeded: 0 errors" in run.stdout


def test_rtl_prbs_in_icarus(tmp_path):
    sent, latency = logic.output_words("prbs7", 4, tmp_path)
    assert logic.check_prbs(7, sent) == []
    assert latency == 1


def test_rtl_reference_and_searches_in_icarus(tmp_path):
    # short waits, so that one training runs in a few seconds
    built = logic.build(tmp_path, {"BIAS_SETTLE": 64, "CAL_SETTLE": 16, "DUTY_SETTLE": 16, "REFERENCE_WORDS": 3})
    parameters = flat_parameters(la_offset_ps=1.0)
    trained = logic.train(parameters, tmp_path, built=built)
    assert (trained["reference_words"], trained["settle_cycles"]) == (3, 16)
    assert logic.check_run("case", trained) == []
    assert logic.check_reference("case", trained) == ([], 900)
    assert logic.check_duty("case", parameters, trained) == []
    assert (trained["duty_code"], trained["la_trim"]) == (18, 15)


@pytest.mark.parametrize("original, changed, problem", [
    # each strobe high for the whole cycle, from 1 ns before its run reaches the pad
    ("assign sample_one = one_early && one_late;", "assign sample_one = one_early;", "meets"),
    # la_trim searched on 1010 alone
    ("train_alternating <= 1'b1;", "train_alternating <= 1'b0;", "searches ran as"),
])
def test_rtl_faults_in_the_reference_and_searches_are_caught(tmp_path, monkeypatch, original, changed, problem):
    copies = []
    for source in logic.RTL:
        text = source.read_text()
        if source.name == "tx_duty.sv":
            assert text.count(original) == 1
            text = text.replace(original, changed)
        copy = tmp_path / source.name
        copy.write_text(text)
        copies.append(copy)
    monkeypatch.setattr(logic, "RTL", copies)
    built = logic.build(tmp_path, {"BIAS_SETTLE": 64, "CAL_SETTLE": 16, "DUTY_SETTLE": 16, "REFERENCE_WORDS": 3})
    failed = logic.check_run("case", logic.train(flat_parameters(), tmp_path, built=built))
    assert failed and problem in failed[0]


def test_reset_latencies_count_a_lost_marker_as_the_limit():
    latencies, problems = logic.reset_latencies({"latencies": [1, 1, None], "split": 0})
    assert latencies == [1, 1, logic.MARKER_LIMIT]
    assert problems == ["resets: the marker was lost after 1 resets"]
    latencies, problems = logic.reset_latencies({"latencies": [2, 1], "split": 1})
    assert max(latencies) - min(latencies) == 1
    assert problems == ["resets: the marker's halves were split after 1 resets"]
    with pytest.raises(ValueError):
        logic.reset_latencies({"latencies": [], "split": 0})
    with pytest.raises(KeyError):
        logic.reset_latencies({"latencies": [1]})


def test_parameters_with_numpy_tables_reach_the_simulator():
    assert logic.plain(np.arange(3.0)) == [0.0, 1.0, 2.0]
    assert logic.plain(np.int64(4)) == 4
    with pytest.raises(TypeError):
        logic.plain(object())


def test_bench_exits_non_zero_when_it_cannot_run(monkeypatch, tmp_path, capsys):
    def broken(folder, parameters, workers):
        raise RuntimeError("icarus is missing")
    monkeypatch.setattr(logic, "run_bench", broken)
    assert logic.main([str(tmp_path)]) == 1
    assert "did not run" in capsys.readouterr().out


def test_a_job_whose_test_does_not_exist_fails(tmp_path):
    built = logic.build(tmp_path)
    with pytest.raises(RuntimeError):
        logic.run_job("no_such_job", {}, tmp_path, "missing", built)
