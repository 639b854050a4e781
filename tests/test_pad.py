import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOTAL_FF = 150.0


def pad_extra_ff():
    text = (ROOT / "benches/parts/pad.spice").read_text()
    found = re.search(r"pad_extra=([\d.]+)f", text)
    if not found:
        raise ValueError("benches/parts/pad.spice has no pad_extra in fF")
    return float(found[1])


def capacitance_ff(folder, netlists, frequency=1e9, pad_volts=1.5):
    """Small-signal capacitance that the IP puts on the pad, with the driver sending a 0."""
    deck = f"""pad capacitance of the ip
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
{"".join(f".include {path}" + chr(10) for path in netlists)}
vvcc vcc 0 2.5
vvdd vdd 0 1.2
vvanode vanode 0 3.3
vpad pad 0 dc {pad_volts} ac 1
vinp inp 0 1.1
vinn inn 0 1.5
vtail tail 0 0.6
xout inp inn pad tail vcc vanode 0 output_stage
iref vdd iref 100u
vlow low 0 0
vhigh high 0 1.2
xbias low low low low high low low low low high low low low low high high iref pad irep vdd vcc 0 dac_bias
vrep irep 0 1.5
iref_detector vdd iref_detector 100u
xbias_detector iref_detector nbias imod_ref ibias_ref ical_mod ical_bias vdd vcc 0 bias_gen
* both strobes on, so the held levels and the reference sit at the pad's level and the
* preamplifier at its balance, the detector's largest load
xdetector pad 0 high high 0 0 high nbias vdd vcc 0 duty_detector
.control
ac lin 1 {frequency} {frequency}
let c = imag(-i(vpad)) / (2 * pi * {frequency})
print c
.endc
.end
"""
    path = folder / "pad.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "build/ngspice"))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT, capture_output=True, text=True, env=environment, timeout=300)
    found = re.search(r"^c = ([-+\d.e]+)", done.stdout, re.M)
    if done.returncode or not found:
        raise RuntimeError(f"ngspice gave no pad capacitance:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return float(found[1]) * 1e15


def test_pad_load_adds_up_to_150_ff(tmp_path):
    netlists = [ROOT / f"build/netlist/{cell}.spice" for cell in ("output_stage", "dac_bias", "duty_detector", "bias_gen")]
    ip = capacitance_ff(tmp_path, netlists)
    assert 20 < ip < TOTAL_FF
    assert ip + pad_extra_ff() == pytest.approx(TOTAL_FF, abs=5)


def test_pad_capacitance_refuses_a_missing_block(tmp_path):
    with pytest.raises(RuntimeError):
        capacitance_ff(tmp_path, [ROOT / "build/netlist/output_stage.spice"])
