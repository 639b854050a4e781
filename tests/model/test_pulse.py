import os
from pathlib import Path

import numpy as np
import pytest

from suilo.model import pulse

ROOT = Path(__file__).resolve().parents[2]
UI = pulse.UI


def levels(text):
    numbers = [float(word) for word in text.split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_stimulus_puts_each_bit_after_the_start():
    positive, negative, stop = pulse.stimulus(2.5, [0, 1, 1, 0], start=1e-9)
    time, value = levels(positive)
    _, complement = levels(negative)
    assert np.interp(1e-9 + UI / 2, time, value) == pytest.approx(2.5 - pulse.SWING)
    assert np.interp(1e-9 + UI, time, value) == pytest.approx(2.5 - pulse.SWING / 2)
    assert np.interp(1e-9 + UI + pulse.EDGE / 2, time, value) == pytest.approx(2.5)
    assert np.interp(1e-9 + 2.5 * UI, time, value) == pytest.approx(2.5)
    assert np.interp(1e-9 + 3.5 * UI, time, value) == pytest.approx(2.5 - pulse.SWING)
    assert np.allclose(value + complement, 2 * 2.5 - pulse.SWING)
    assert stop == pytest.approx(1e-9 + 4 * UI)


def test_edge_from_20_to_80_percent_is_16_ps():
    positive, _, _ = pulse.stimulus(2.5, [0, 1], start=1e-9)
    time, value = levels(positive)
    low = 2.5 - pulse.SWING
    fine = np.linspace(time[0], time[-1], 200001)
    wave = np.interp(fine, time, value)
    first = fine[np.flatnonzero(wave >= low + 0.2 * pulse.SWING)[0]]
    last = fine[np.flatnonzero(wave >= low + 0.8 * pulse.SWING)[0]]
    assert last - first == pytest.approx(16e-12, abs=0.1e-12)


def synthetic_run(rise_edge, fall_edge, low=2e-3, high=10e-3):
    time = np.arange(0, pulse.RISE + 2 * pulse.HOLD, 0.5e-12)
    fall = pulse.RISE + pulse.HOLD
    up = np.clip((time - pulse.RISE - 100e-12) / rise_edge + 0.5, 0, 1)
    down = np.clip((time - fall - 100e-12) / fall_edge + 0.5, 0, 1)
    return time, low + (high - low) * (up - down)


def test_edge_responses_keep_rise_and_fall_apart():
    time, current = synthetic_run(30e-12, 10e-12)
    response = pulse.edge_responses(time, current)
    step = response["step"]
    assert response["low"] == pytest.approx(2e-3)
    assert response["high"] == pytest.approx(10e-3)
    at = lambda shape, t: np.interp(t, np.arange(len(shape)) * step, shape)
    # 10 ps before the half point: a quarter of the 30 ps rise, no part yet of the 10 ps fall
    assert at(response["rise"], 90e-12) == pytest.approx(8e-3 * (0.5 - 10 / 30), rel=1e-3)
    assert at(response["fall"], 90e-12) == pytest.approx(0.0, abs=1e-9)
    assert at(response["fall"], 110e-12) == pytest.approx(-8e-3)
    assert pulse.settling_error(response) == pytest.approx(0.0, abs=1e-9)


def test_edge_responses_refuse_a_short_or_inverted_run():
    time, current = synthetic_run(20e-12, 20e-12)
    with pytest.raises(ValueError):
        pulse.edge_responses(time[: len(time) // 2], current[: len(time) // 2])
    with pytest.raises(ValueError):
        pulse.edge_responses(time, 12e-3 - current)
    with pytest.raises(ValueError):
        pulse.edge_responses(time, current[:-1])


def test_deck_names_the_cells_and_holds_the_codes():
    text = pulse.deck("header.spice", "cells.spice", 1.2, 2.5, [0, 1])
    for cell in ("limiting_amp", "output_stage", "dac_mod", "dac_bias", "bias_gen", "cal_comparator"):
        assert f" {cell}\n" in text
    # default mod code 47 is 101111
    assert "rt_mod4 mod4 0 10k" in text and "rt_mod5 mod5 supply_vdd 10k" in text
    assert "vvanode supply_vanode 0 {vanode}" in text
    # kept on the 0.25 ps grid, solver steps up to 1 ps
    assert "tran 2.500e-13 " in text and text.split("tran ")[1].split()[3] == "1.000e-12"


def test_deck_saves_the_bias_nodes_it_is_given():
    text = pulse.deck("header.spice", "cells.spice", 1.2, 2.5, [0, 1], bias=["nbias", "xbias.pbias"])
    for line in (".save ", "linearize "):
        assert " v(nbias) v(xbias.pbias)" in text.split(line)[1].splitlines()[0]
    assert "v(nbias)" not in pulse.deck("header.spice", "cells.spice", 1.2, 2.5, [0, 1])


def test_run_refuses_a_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    with pytest.raises(FileNotFoundError):
        pulse.run(header, tmp_path / "cells.spice", tmp_path, 1.2, 2.5, [0, 1])


def test_run_fails_on_a_netlist_without_the_cells(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n.param vanode=3.3\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cells here\n")
    environment = os.environ.get("SPICE_USERINIT_DIR")
    os.environ["SPICE_USERINIT_DIR"] = str(ROOT / "build" / "ngspice")
    try:
        with pytest.raises(ValueError, match="no known subcircuit"):
            pulse.run(header, cells, tmp_path, 1.2, 2.5, [0, 1])
    finally:
        if environment is None:
            os.environ.pop("SPICE_USERINIT_DIR")
        else:
            os.environ["SPICE_USERINIT_DIR"] = environment


def test_codes_override_the_defaults_and_refuse_bad_ones():
    lines = pulse.code_ties(["mod", "modtrim"], {"modtrim": 18})
    assert "rt_modtrim1 modtrim1 supply_vdd 10k" in lines and "rt_modtrim4 modtrim4 supply_vdd 10k" in lines
    assert "rt_mod5 mod5 supply_vdd 10k" in lines
    with pytest.raises(ValueError):
        pulse.code_ties(["mod"], {"mod": 64})
    with pytest.raises(ValueError):
        pulse.code_ties(["mod"], {"gain": 3})
