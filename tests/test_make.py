# ==============================================================================
# test_make.py    make's corner check before a run folder is emptied
# ==============================================================================
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corners  # noqa: E402

COPIED = ("Makefile", "benches/corners.py", "signoff/ramp.limits.toml")


@pytest.fixture
def tree(tmp_path):
    for name in COPIED:
        os.makedirs(tmp_path / os.path.dirname(name), exist_ok=True)
        shutil.copy(os.path.join(ROOT, name), tmp_path / name)
    return tmp_path


@pytest.mark.parametrize("target,folder", [("run", "ramp.sim.run"), ("model", "ramp.sim.model"),
                                           ("refshort", "ramp.sim.trim")])
def test_unknown_corner_keeps_the_last_run(tree, target, folder):
    kept = tree / "build" / "signoff" / folder / "ramp_wave.txt"
    os.makedirs(kept.parent)
    kept.write_text("last run\n")
    result = subprocess.run(["make", "-C", str(tree), target, "CORNER=nokit"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown corner 'nokit'" in result.stderr
    assert "signoff sim" not in result.stdout
    assert kept.read_text() == "last run\n"


def test_corner_supplies():
    assert corners.vdd("tt_1v80_27C") == 1.8
    assert corners.vdd("ss_1v62_m40C") == 1.62
    assert corners.vdd("ff_1v98_85C") == 1.98
    with pytest.raises(corners.CornerError):
        corners.vdd("nokit")
