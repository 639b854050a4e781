import os
import subprocess
import sys
from pathlib import Path

from suilo import blocks

ROOT = Path(__file__).resolve().parents[1]
DECK = """rc step
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.tran 10p 3n
.meas tran settled find v(out) at=2.9n
.meas tran delay when v(out)={level}
.end
"""


def run(tmp_path, level):
    deck = tmp_path / "rc_tt.sp"
    deck.write_text(DECK.format(level=level))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "build/ngspice"))
    return subprocess.run([sys.executable, "-m", "suilo.blocks", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, env=environment | {"PYTHONPATH": str(ROOT)})


def test_a_good_deck_passes_with_its_figures(tmp_path):
    done = run(tmp_path, 0.5)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "rc_tt: settled = " in done.stdout and "rc_tt: delay = " in done.stdout


def test_a_failed_measure_fails_the_target(tmp_path):
    done = run(tmp_path, 5)
    assert done.returncode != 0
    assert "delay not printed" in done.stdout


def test_expected_and_printed_figures():
    text = ".meas tran swing pp v(a)\n.control\necho \"eye = $&eye\"\nprint pad_ff\n.endc\n"
    assert blocks.expected_figures(text) == ["swing", "eye", "pad_ff"]
    log = "swing               =  3.0e-01 from=  3.0e-09 to=  4.0e-09\neye = 0.5\npad_ff = failed\nnote = 1.0x\n"
    assert blocks.printed_figures(log) == {"swing": 0.3, "eye": 0.5}
    assert "pad_ff not printed" in blocks.problems(text, log, 0)
    assert blocks.problems(text, "", 0)[-1] == "no figure printed"


def test_measure_lines_with_their_trailing_points_are_read():
    log = ("peak                =  1.500000e+00 at=  2.000000e-09\n"
           "rise_time           =  2.653064e-11 targ=  3.049239e-09 trig=  3.022708e-09\n"
           "error_code16_pad_low_pct=  6.39079e-01\n"
           "level_bias          =  8.993064e-01 from=  3.400000e-06 to=  6.400000e-06\n")
    assert blocks.printed_figures(log) == {"peak": 1.5, "rise_time": 2.653064e-11, "error_code16_pad_low_pct": 0.639079,
                                           "level_bias": 0.8993064}


def test_garbled_figures_are_not_read_and_fail_the_deck():
    text = ".meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1\n.meas tran swing pp v(a)\n.meas tran gain find v(c) at=1n\n"
    log = "delay = 1.2.3e-09\nswing = 3.0e-01x\ngain =\n"
    assert blocks.printed_figures(log) == {}
    found = blocks.problems(text, log, 0)
    for name in ("delay", "swing", "gain"):
        assert f"{name} not printed" in found
    assert blocks.problems(text, "delay = 1e-9\nswing = 0.3\ngain = 2\n", 0) == []
