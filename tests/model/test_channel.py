import os
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from suilo.model import channel

ROOT = Path(__file__).resolve().parents[2]
PARTS = ROOT / "benches" / "parts"
NETLIST = PARTS / "channel.spice"
SPICE_INIT = ROOT / "build" / "ngspice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

PULSE_WIDTH = 62.5e-12
PULSE_RISE = 20e-12
PULSE_START = 20e-12

TERMINATED = """channel {analysis}
.include {netlist}

vsource source 0 dc 0 ac 1 pulse(0 1 {start} {rise} {rise} {flat} 100n)
rsource source near 50
xchannel near far 0 channel
rload far 0 50

.control
{analysis} {arguments}
wrdata {analysis}.txt v(near) v(far)
.endc
.end
"""


def ngspice_columns(deck, workdir, name):
    """columns that the deck's wrdata writes to name.txt"""
    workdir = Path(workdir)
    (workdir / f"{name}.sp").write_text(deck)
    output = workdir / f"{name}.txt"
    output.unlink(missing_ok=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(SPICE_INIT))
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, env=environment,
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    if run.returncode != 0 or "error" in log.lower() or not output.is_file():
        raise RuntimeError(f"ngspice {name} failed:\n{log[-2000:]}")
    return np.loadtxt(output, ndmin=2).T


def terminated_columns(netlist, workdir, analysis, arguments):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(netlist)
    deck = TERMINATED.format(
        analysis=analysis, arguments=arguments, netlist=netlist.resolve(),
        start=PULSE_START, rise=PULSE_RISE, flat=PULSE_WIDTH - PULSE_RISE,
    )
    return ngspice_columns(deck, workdir, analysis)


def ngspice_network(netlist, workdir):
    """two-port of the channel from ngspice .ac, 10 mhz steps up to 40 ghz"""
    columns = terminated_columns(netlist, workdir, "ac", "lin 4000 10meg 40g")
    frequency = columns[0]
    near = columns[1] + 1j * columns[2]
    far = columns[4] + 1j * columns[5]

    # the ladder is symmetric and reciprocal, so one driven port gives all four
    reflection = 2 * near - 1
    transmission = 2 * far
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = reflection
    s[:, 0, 1] = s[:, 1, 0] = transmission
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


def ngspice_pulse(netlist, workdir):
    columns = terminated_columns(netlist, workdir, "tran", "1p 1.5n 0 1p")
    return columns[0], columns[3]


@pytest.fixture(scope="module")
def network(tmp_path_factory):
    return ngspice_network(NETLIST, tmp_path_factory.mktemp("ac"))


def test_loss_at_eight_gigahertz(network):
    loss = -network["8ghz"].s_db[0, 1, 0]
    assert abs(loss - channel.LOSS_DB) < 0.25, f"loss at 8 ghz is {loss:.3f} db"


def test_netlist_matches_fit(network):
    band = network["0-20ghz"]
    fitted = channel.ladder_network(band.frequency.f)
    error = np.abs(band.s_db[:, 1, 0] - fitted.s_db[:, 1, 0])
    assert error.max() < 0.05, f"netlist departs from its fit by {error.max():.3f} db"


def test_match_and_delay(network):
    band = network["1-20ghz"]
    assert band.s_db[:, 0, 0].max() < -15
    phase = np.unwrap(np.angle(network.s[:, 1, 0]))
    index = np.argmin(np.abs(network.frequency.f - channel.LOSS_FREQUENCY))
    delay = -phase[index] / (2 * np.pi * network.frequency.f[index])
    assert 90e-12 < delay < 110e-12, f"delay at 8 ghz is {delay * 1e12:.1f} ps"


def test_pulse_matches_spectrum(network, tmp_path):
    time, voltage = ngspice_pulse(NETLIST, tmp_path)
    spectral_time, spectral_voltage = channel.pulse_response(
        network, width=PULSE_WIDTH, rise=PULSE_RISE, start=PULSE_START)
    expected = np.interp(time, spectral_time, spectral_voltage)
    peak = voltage.max()
    error = np.abs(voltage - expected).max() / peak
    assert 0.2 < peak < 0.5
    assert error < 0.03, f"transient and spectrum differ by {error:.1%} of the peak"


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        ngspice_network(tmp_path / "channel.spice", tmp_path)


def test_garbled_netlist_raises(tmp_path):
    lines = NETLIST.read_text().splitlines()
    garbled = tmp_path / "channel.spice"
    garbled.write_text("\n".join(line[::-1] for line in lines) + "\n")
    with pytest.raises(RuntimeError):
        ngspice_network(garbled, tmp_path)


def test_truncated_netlist_raises(tmp_path):
    text = NETLIST.read_text()
    truncated = tmp_path / "channel.spice"
    truncated.write_text(text[: len(text) // 2])
    with pytest.raises(RuntimeError):
        ngspice_network(truncated, tmp_path)


VCSEL = """vcsel
.include {parts}/vcsel.spice
.temp 25

iforce 0 anode dc 1m
xvcsel anode 0 vcsel

.control
dc iforce 0.5m 12m 0.05m
wrdata vcsel.txt v(anode)-v(xvcsel.jn) v(xvcsel.jn)/50
.endc
.end
"""

PAD = """pad
.lib {models}/cornerCAP.lib cap_typ
.include {parts}/pad.spice

vdefault default 0 dc 0 ac 1
xdefault default 0 pad
vsmall small 0 dc 0 ac 1
xsmall small 0 pad pad_extra=40f

.control
ac lin 1 1g 1g
let default = imag(-i(vdefault)) / (2 * pi * frequency)
let small = imag(-i(vsmall)) / (2 * pi * frequency)
wrdata pad.txt default small
.endc
.end
"""


def test_vcsel_threshold(tmp_path):
    columns = ngspice_columns(VCSEL.format(parts=PARTS), tmp_path, "vcsel")
    junction, current = columns[1], columns[3]
    threshold = np.interp(1e-3, current, junction)
    slope = np.gradient(junction, current)
    resistance = np.interp(6e-3, current, slope)
    assert abs(threshold - 1.5) < 0.01, f"{threshold:.4f} v at 1 ma"
    assert 3 < resistance < 6, f"{resistance:.2f} ohm at 6 ma"


def test_pad_capacitance(tmp_path):
    columns = ngspice_columns(PAD.format(models=MODELS, parts=PARTS), tmp_path, "pad")
    assert columns[1][0] == pytest.approx(90e-15, rel=1e-3)
    assert columns[4][0] == pytest.approx(40e-15, rel=1e-3)
