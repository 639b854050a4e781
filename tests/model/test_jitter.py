import math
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
