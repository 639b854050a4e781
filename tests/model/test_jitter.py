import math
import re
import os
from pathlib import Path

import numpy as np
import pytest

from suilo.model import jitter, pulse

ROOT = Path(__file__).resolve().parents[2]
BOLTZMANN = 1.380649e-23


def test_crossing_slew_of_a_triangle():
    time = np.linspace(0, 1e-9, 100001)
    # 0.4 v peak to peak every 100 ps, so 8 mv/ps on both edges
    wave = 0.4 * np.abs((time / 100e-12) % 1 - 0.5) * 2 - 0.2
    slew, count = jitter.crossing_slew(time, wave, 0.0, 0.0)
    assert slew == pytest.approx(8e9, rel=1e-3)
    assert count == 20
    with pytest.raises(ValueError):
        jitter.crossing_slew(time, wave + 1.0, 0.0, 0.0)


def test_response_slew_of_ramps():
    step = 0.25e-12
    grid = np.arange(2000) * step
    rise = 8e-3 * np.clip((grid - 100e-12) / 20e-12 + 0.5, 0, 1)
    fall = -8e-3 * np.clip((grid - 100e-12) / 40e-12 + 0.5, 0, 1)
    response = {"step": step, "low": 2e-3, "high": 10e-3, "rise": rise, "fall": fall}
    # 8 ma over 20 ps and over 40 ps
    assert jitter.response_slew(response) == pytest.approx(0.5 * (8e-3 / 20e-12 + 8e-3 / 40e-12), rel=1e-3)
    with pytest.raises(ValueError):
        jitter.response_slew(dict(response, rise=np.zeros(2000)))


def test_budget_adds_in_quadrature():
    noise = {"noise_balance_v": 50 * 30e-6, "noise_one_v": 50 * 10e-6, "noise_zero_v": 50 * 5e-6}
    budget = jitter.budget(noise, 4e-3, 40e9, 0.1e9 * 1e3, dcd=1e-12)
    # 30 ua over 0.1 ma/ps is 0.3 ps, 4 mv over 40 mv/ps is 0.1 ps
    assert budget["rj_driver"] == pytest.approx(0.3e-12)
    assert budget["rj_serialiser"] == pytest.approx(0.1e-12)
    assert budget["rj"] == pytest.approx(math.hypot(0.3e-12, 0.1e-12))
    assert budget["noise_one"] == pytest.approx(10e-6)
    assert budget["noise_zero"] == pytest.approx(5e-6)
    assert budget["dcd"] == 1e-12


def test_figures_need_every_name():
    text = "noise_one_v = 1.5e-04\nnoise_zero_v = 2.0E-05\n"
    assert jitter.figures(text, ["noise_one_v", "noise_zero_v"]) == {"noise_one_v": 1.5e-4, "noise_zero_v": 2e-5}
    with pytest.raises(RuntimeError):
        jitter.figures(text, ["noise_balance_v"])
    with pytest.raises(RuntimeError):
        jitter.figures("noise_one_v = nan\n", ["noise_one_v"])


RC = """resistor noise on a capacitor
vsource source 0 dc 0 ac 1
rload source node 1k
cload node 0 1p
.control
{command}
echo "noise_rc_v = $&onoise_total"
.endc
.end
"""


def test_noise_of_an_rc_matches_kt_over_c(tmp_path):
    os.environ.setdefault("SPICE_USERINIT_DIR", str(ROOT / "build" / "ngspice"))
    text = pulse.ngspice(tmp_path, "rc", RC.format(command=jitter.noise_command("v(node)", "vsource")))
    measured = jitter.figures(text, ["noise_rc_v"])["noise_rc_v"]
    # kT/C less the part below the band's lower end, with the pole at 159 mhz
    pole = 1 / (2 * math.pi * 1e3 * 1e-12)
    share = 1 - 2 / math.pi * (math.atan(jitter.BAND[0] / pole) + math.atan(pole / jitter.BAND[1]))
    expected = math.sqrt(BOLTZMANN * 300.15 / 1e-12 * share)
    assert measured == pytest.approx(expected, rel=0.03)


def test_ngspice_refuses_an_ignored_line(tmp_path):
    with pytest.raises(RuntimeError):
        pulse.ngspice(tmp_path, "broken", "broken\nrload a b\n.control\nop\n.endc\n.end\n")


def test_nodeset_lines_group_sorted_nodes():
    state = {f"v(n{k})": 0.1 * k for k in range(8)}
    lines = jitter.nodeset_lines(state)
    assert lines == [".nodeset v(n0)=0 v(n1)=0.1 v(n2)=0.2 v(n3)=0.3 v(n4)=0.4 v(n5)=0.5",
                     ".nodeset v(n6)=0.6 v(n7)=0.7"]
    with pytest.raises(ValueError):
        jitter.nodeset_lines({})


def test_node_voltages_leave_out_device_and_source_nodes():
    raw = {"v(ser_p)": np.array([2.47]), "v(ser_n)": np.array([2.46]), "v(xla.xq7.t)": np.array([33.0]),
           "v(q.xla.xq7.qnpn13g2v#collci)": np.array([0.4]), "v(ck8p_src)": np.array([2.45]),
           "i(vvdd)": np.array([-2e-4])}
    assert jitter.node_voltages(raw) == {"v(ser_p)": 2.47, "v(ser_n)": 2.46, "v(xla.xq7.t)": 33.0}
    with pytest.raises(RuntimeError):
        jitter.node_voltages({"v(ser_p)": np.array([2.47])})
    with pytest.raises(RuntimeError):
        jitter.node_voltages(dict(raw, **{"v(xla.xq7.t)": np.array([np.nan])}))


def test_balance_noise_checks_the_output_both_ways():
    assert jitter.balance_noise("output_left_v = 4e-3\nnoise_serialiser_v = 7.2e-3\n") == pytest.approx(7.2e-3)
    for left in ("6e-3", "-6e-3", "nan"):
        with pytest.raises(RuntimeError):
            jitter.balance_noise(f"output_left_v = {left}\nnoise_serialiser_v = 7.2e-3\n")
    with pytest.raises(RuntimeError):
        jitter.balance_noise("noise_serialiser_v = 7.2e-3\n")


def test_starting_points_fall_back_in_order(monkeypatch):
    tried = []

    def ngspice(folder, name, text):
        tried.append(text)
        if len(tried) < 3:
            raise RuntimeError("no operating point")
        return "done"

    monkeypatch.setattr(pulse, "ngspice", ngspice)
    guess = {"v(a)": 1.0}
    assert jitter.starting_points("unused", "deck", lambda nodes, start: f"{nodes} {start}", guess) == "done"
    assert tried == [f"{guess} ", "None ", f"None {jitter.HELD_START}"]

    tried.clear()
    with pytest.raises(RuntimeError):
        jitter.starting_points("unused", "deck", lambda nodes, start: f"{nodes} {start}", None)
    assert tried == ["None ", f"None {jitter.HELD_START}"]


@pytest.mark.parametrize("gain", [40.0, -25.0])
def test_balance_level_starts_each_level_from_the_nearest(monkeypatch, tmp_path, gain):
    vcc, crossing = 2.625, 2.4596
    guesses = []

    def starting_points(folder, name, deck, guess):
        text = deck(guess, "")
        level = float(re.search(r"^vck8p ck8p_src 0 dc ([-+\d.]+)$", text, re.M)[1])
        guesses.append((level, guess))
        output = np.tanh(gain * (level - crossing))
        return f"output_left_v = {output:.9g}\n"

    def read_raw(path):
        level = guesses[-1][0]
        return {"v(ser_p)": np.array([np.tanh(gain * (level - crossing))]), "v(ser_n)": np.array([0.0]),
                "v(level)": np.array([level])}

    monkeypatch.setattr(jitter, "starting_points", starting_points)
    monkeypatch.setattr(jitter, "read_raw", read_raw)
    level, state = jitter.balance_level("header", "cells", tmp_path, 1.26, vcc)
    # 120 mv over 2**14 steps, so within 7.3 uv
    assert abs(level - crossing) < 7.4e-6
    assert state["v(level)"] == pytest.approx(level, abs=1e-7)
    assert guesses[0][1] is None
    for k, (at, guess) in enumerate(guesses[1:], 1):
        nearest = min(abs(known - at) for known, _ in guesses[:k])
        assert abs(guess["v(level)"] - at) == pytest.approx(nearest, abs=2e-7)


def test_nodesets_choose_the_solution_of_a_bistable_pair(tmp_path):
    os.environ.setdefault("SPICE_USERINIT_DIR", str(ROOT / "build" / "ngspice"))
    deck = ("two inverters in a ring\n"
            "bb b 0 v=2.5/(1+exp(20*(v(c)-1.25)))\n"
            "bc c 0 v=2.5/(1+exp(20*(v(b)-1.25)))\n"
            "rb b 0 1meg\nrc c 0 1meg\n"
            "{nodesets}\n"
            ".control\nop\necho \"ring_b_v = $&v(b)\"\n.endc\n.end\n")
    levels = {}
    for high in ("b", "c"):
        guess = {f"v({high})": 2.4, f"v({'c' if high == 'b' else 'b'})": 0.1}
        text = pulse.ngspice(tmp_path, f"ring_{high}", deck.format(nodesets="\n".join(jitter.nodeset_lines(guess))))
        levels[high] = jitter.figures(text, ["ring_b_v"])["ring_b_v"]
    assert levels["b"] == pytest.approx(2.5, abs=1e-3)
    assert levels["c"] == pytest.approx(0.0, abs=1e-3)


def test_an_unbalanced_noise_run_stops_the_bench(monkeypatch, tmp_path):
    from suilo.model import bench

    driver = "noise_balance_v = 2e-3\nnoise_one_v = 4e-4\nnoise_zero_v = 2e-4\n"
    monkeypatch.setattr(pulse, "ngspice", lambda folder, name, text: driver)
    monkeypatch.setattr(jitter, "balance_level", lambda *args: (2.4596, {"v(ser_p)": 2.47, "v(ser_n)": 2.47}))
    monkeypatch.setattr(jitter, "starting_points",
                        lambda folder, name, deck, guess: driver if name == "driver_noise"
                        else "output_left_v = 0.014\nnoise_serialiser_v = 2.2e-3\n")
    with pytest.raises(RuntimeError, match="off its crossing"):
        jitter.measure_noise("header", "cells", tmp_path, 1.26, 2.625, response=None)

    def model(*args, **kwargs):
        jitter.measure_noise("header", "cells", tmp_path, 1.26, 2.625, response=None)

    monkeypatch.setattr(bench, "model", model)
    for name, value in {"SIGNOFF_HEADER": "header", "SIGNOFF_NETLIST": "cells", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "1.26", "SIGNOFF_VCC": "2.625"}.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit) as stopped:
        bench.main([])
    assert stopped.value.code not in (0, None)
    assert "off its crossing" in str(stopped.value.code)
