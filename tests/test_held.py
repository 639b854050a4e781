import numpy as np
import pytest

from suilo import held

HELD_FAILED = "The temperature limiting function received NaN.\nError: Transient op failed, timestep too small\n"
FIRST_POINT = "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xla.xq2\n"
PASSED = "Note: Transient op finished successfully\nNo. of Data Rows : 10057\n"
PERIOD = 125e-12


def runs(logs):
    tried = []

    def attempt(entry):
        tried.append(entry)
        return 0, logs[len(tried) - 1]

    return tried, attempt


def test_command_of_a_held_transient():
    assert held.command((300e-12, 2e-6)) == "optran 0 0 0 3e-10 2e-06 0"
    assert held.command(None) == ""
    for entry in ((0, 2e-6), (2e-6, 300e-12), (-1e-9, 2e-6)):
        with pytest.raises(ValueError):
            held.command(entry)


def test_the_first_entry_that_gets_past_its_first_point_is_kept():
    schedule = (None, (1e-9, 2e-6), (300e-12, 2e-6), (100e-12, 2e-6))
    tried, attempt = runs([HELD_FAILED, FIRST_POINT, PASSED, PASSED])
    reported = []
    entry, status, text = held.first_point(schedule, attempt, report=reported.append)
    assert entry == (300e-12, 2e-6) and status == 0 and text == PASSED
    assert tried == list(schedule[:3])
    assert reported == ["no first point with a plain operating point", "no first point with 1000 ps steps over 2000 ns"]


def test_another_failure_ends_the_schedule_for_the_caller():
    tried, attempt = runs(["Error: unknown subckt: xlane\n", PASSED])
    entry, _, text = held.first_point(((1e-9, 2e-6), (300e-12, 2e-6)), attempt, report=None)
    assert entry == (1e-9, 2e-6) and "unknown subckt" in text
    assert len(tried) == 1


def test_a_schedule_that_never_passes_fails():
    tried, attempt = runs([HELD_FAILED, FIRST_POINT])
    with pytest.raises(RuntimeError, match="no first point with 1000 ps steps over 2000 ns, 300 ps steps over 2000 ns"):
        held.first_point(((1e-9, 2e-6), (300e-12, 2e-6)), attempt, report=None)
    assert len(tried) == 2
    with pytest.raises(ValueError):
        held.first_point((), attempt)


def test_a_lane_that_passes_no_held_transient_exits(monkeypatch, tmp_path):
    from suilo import lane
    written = []
    monkeypatch.setattr(lane, "ngspice", lambda deck, folder, name: (1, HELD_FAILED))
    with pytest.raises(SystemExit) as stop:
        lane.settled_run(tmp_path, written.append)
    assert stop.value.code != 0 and "no first point" in str(stop.value.code)
    assert written == list(lane.SETTLE)


def test_a_lane_run_that_fails_after_its_operating_point_exits(monkeypatch, tmp_path):
    from suilo import lane
    monkeypatch.setattr(lane, "ngspice", lambda deck, folder, name: (0, PASSED + "tran simulation(s) aborted\n"))
    with pytest.raises(SystemExit):
        lane.settled_run(tmp_path, lambda entry: None)
    monkeypatch.setattr(lane, "ngspice", lambda deck, folder, name: (0, PASSED))
    assert lane.settled_run(tmp_path, lambda entry: None)[0] == lane.SETTLE[0]


def faked_ngspice(monkeypatch, tmp_path, logs):
    """Stands in for ngspice in the duty decks: prints the next of logs and keeps each deck's text."""
    import subprocess
    from suilo import duty
    decks = []

    def run(command, cwd, stdout, stderr):
        decks.append((tmp_path / command[-1]).read_text())
        stdout.write(logs[len(decks) - 1])
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(duty.subprocess, "run", run)
    return decks


def test_duty_decks_take_a_held_transient_where_the_operating_point_fails(monkeypatch, tmp_path):
    from suilo import duty
    decks = faked_ngspice(monkeypatch, tmp_path, [HELD_FAILED, FIRST_POINT, PASSED])
    text = "deck\n.control\nset filetype=binary\ntran 2e-12 1e-9\n.endc\n"
    assert duty.run_deck(tmp_path, "sweep", text) == PASSED
    assert "optran" not in decks[0]
    assert "set filetype=binary\noptran 0 0 0 2e-11 2e-08 0\ntran" in decks[1]
    assert "optran 0 0 0 1e-10 2e-08 0" in decks[2]

    decks = faked_ngspice(monkeypatch, tmp_path, [HELD_FAILED] * 4)
    with pytest.raises(RuntimeError, match="no first point"):
        duty.run_deck(tmp_path, "sweep", text)
    assert len(decks) == len(duty.HELD_OPERATING_POINT[False])


def test_duty_decks_try_newton_from_a_nearby_solution_before_a_held_transient(monkeypatch, tmp_path):
    from suilo import duty
    text = "deck\n.control\nset filetype=binary\ntran 2e-12 1e-9\n.endc\n"
    guessed = "deck\n.nodeset v(tail)=0.6\n.control\nset filetype=binary\ntran 2e-12 1e-9\n.endc\n"
    decks = faked_ngspice(monkeypatch, tmp_path, [HELD_FAILED, PASSED])
    assert duty.run_deck(tmp_path, "final", text, guessed) == PASSED
    assert decks == [text, guessed]

    decks = faked_ngspice(monkeypatch, tmp_path, [HELD_FAILED, FIRST_POINT, PASSED])
    assert duty.run_deck(tmp_path, "final", text, guessed) == PASSED
    assert decks[:2] == [text, guessed] and "optran 0 0 0 2e-11 2e-08 0" in decks[2] and ".nodeset" not in decks[2]

    decks = faked_ngspice(monkeypatch, tmp_path, [HELD_FAILED] * 5)
    with pytest.raises(RuntimeError, match="no first point"):
        duty.run_deck(tmp_path, "final", text, guessed)
    assert len(decks) == len(duty.HELD_OPERATING_POINT[False]) + 1


def drifting(slope, ripple=2e-3, level=0.47):
    time = np.arange(0, 1.5e-9, 0.5e-12)
    return time, level + slope * time + ripple * np.sin(2 * np.pi * time / PERIOD)


def test_bias_drift_known_answer_and_sign():
    time, rising = drifting(1e6)
    _, falling = drifting(-2e6)
    drift = held.bias_drift(time, {"nbias": rising, "xbias.pbias": falling}, 0.25e-9, 1.25e-9, PERIOD)
    # from the mean over the first period to that over the last, 0.875 ns apart
    assert drift["nbias"] == pytest.approx(0.875e-3, abs=1e-6)
    assert drift["xbias.pbias"] == pytest.approx(-1.75e-3, abs=1e-6)
    assert held.bias_drift(time, {"nbias": drifting(0.0)[1]}, 0.25e-9, 1.25e-9, PERIOD)["nbias"] == pytest.approx(0, abs=1e-7)
    with pytest.raises(ValueError):
        held.bias_drift(time, {}, 0.25e-9, 1.25e-9, PERIOD)
    with pytest.raises(ValueError):
        held.bias_drift(time, {"nbias": rising}, 0.25e-9, 0.45e-9, PERIOD)


def test_checked_drift_takes_the_worst_node_and_fails_beyond_a_millivolt():
    for drifts in ({"nbias": 0.4e-3, "imod_ref": -0.9e-3}, {"imod_ref": -0.9e-3, "nbias": 0.4e-3}):
        assert held.checked_drift("run", drifts) == pytest.approx(0.9e-3)
    with pytest.raises(RuntimeError):
        held.checked_drift("run", {"nbias": 0.4e-3, "imod_ref": -1.1e-3})
    with pytest.raises(RuntimeError):
        held.checked_drift("run", {"imod_ref": 1.1e-3, "nbias": 0.4e-3})
    with pytest.raises(RuntimeError):
        held.checked_drift("run", {"nbias": 0.1e-3, "imod_ref": float("nan")})
    with pytest.raises(ValueError):
        held.checked_drift("run", {})
