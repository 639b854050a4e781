import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from suilo.raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
DECK = """rc step
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.control
set filetype={kind}
tran 10p 5n
linearize
write {raw} v(out) v(in)
.endc
.end
"""


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_rc_step_reads_back(tmp_path, kind):
    raw = tmp_path / "rc.raw"
    (tmp_path / "rc.sp").write_text(DECK.format(kind=kind, raw=raw))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "build/ngspice"))
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True, env=environment)
    data = read_raw(raw)
    time, out = data["time"], data["v(out)"]
    one_tau = np.interp(2.001e-9, time, out)
    assert one_tau == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert data["v(in)"][-1] == pytest.approx(1.0)


def test_garbled_and_cut_files_fail(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nnothing else\n")
    with pytest.raises(ValueError):
        read_raw(garbled)
    cut = tmp_path / "cut.raw"
    cut.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n"
                    + np.zeros(4).tobytes())
    with pytest.raises(ValueError):
        read_raw(cut)
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "missing.raw")
