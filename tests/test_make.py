import hashlib
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLOT = ROOT / "doc/plots/eye_tt.png"


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def test_make_lane_fails_with_its_run_and_keeps_the_plot(tmp_path):
    before = digest(PLOT)
    done = subprocess.run(["make", "-s", "lane", "SIGNOFF=false", f"LANE_OUT={tmp_path}"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "lane failed" in done.stdout
    assert digest(PLOT) == before
    assert not (tmp_path / "eye_tt.png").exists()


def test_make_blocks_fails_on_a_failed_figure(tmp_path):
    deck = tmp_path / "rc_tt.sp"
    deck.write_text("rc step\nv1 in 0 pwl(0 0 1n 1)\nr1 in out 1k\nc1 out 0 1p\n.tran 10p 3n\n"
                    ".meas tran settled find v(out) at=2.9n\n.meas tran delay when v(out)=5\n.end\n")
    done = subprocess.run(["make", "-s", "blocks", f"BLOCK_DECKS={deck}"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "rc_tt: delay not printed" in done.stdout


def test_lane_and_check_install_the_pinned_packages_first():
    for target in ("lane", "check"):
        done = subprocess.run(["make", "-n", "-W", "requirements.txt", target], cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        lines = done.stdout.splitlines()
        install = [index for index, line in enumerate(lines) if "pip install" in line and "-r requirements.txt" in line]
        assert len(install) == 1, target
        first_run = [index for index, line in enumerate(lines) if "signoff" in line or "pytest" in line]
        assert first_run and install[0] < first_run[0], target


def test_requirements_are_pinned():
    lines = [line.strip() for line in (ROOT / "requirements.txt").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    assert {line.split("==")[0] for line in lines} >= {"numpy", "scipy", "scikit-rf", "matplotlib", "pytest", "cocotb"}
    assert all("==" in line for line in lines)
