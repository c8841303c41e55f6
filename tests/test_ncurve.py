import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "ncurve.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def case(tmp_path, *overlays):
    """The nominal case with the files of other cases laid over it."""
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "ncurve_nominal"), folder)
    for overlay in overlays:
        for name in os.listdir(os.path.join(CASES, overlay)):
            shutil.copy(os.path.join(CASES, overlay, name), folder / name)
    return folder


# KNOWN CURVES
def test_nominal(tmp_path):
    code, figures = run(case(tmp_path))
    assert code == 0
    assert figures["svnm_q_mv"] == pytest.approx(426.6, abs=0.05)
    assert figures["svnm_qb_mv"] == pytest.approx(538.18, abs=0.05)
    assert figures["sinm_q_ua"] == pytest.approx(12.0, abs=0.01)
    assert figures["svnm_mv"] == pytest.approx(426.6, abs=0.05)
    assert figures["sinm_ua"] == pytest.approx(12.0, abs=0.01)
    assert figures["wm_q_mv"] == pytest.approx(269.5, abs=0.1)
    assert figures["wm_mv"] == pytest.approx(219.5, abs=0.1)


def test_other_half_worse(tmp_path):
    code, figures = run(case(tmp_path, "ncurve_other_half_worse"))
    assert code == 0
    assert figures["svnm_qb_mv"] == pytest.approx(426.6, abs=0.05)
    assert figures["svnm_mv"] == pytest.approx(426.6, abs=0.05)
    assert figures["sinm_ua"] == pytest.approx(12.0, abs=0.01)
    assert figures["wm_qb_mv"] == pytest.approx(269.5, abs=0.1)
    assert figures["wm_mv"] == pytest.approx(219.5, abs=0.1)


# REJECTED CURVES
@pytest.mark.parametrize("overlay", [
    "ncurve_sign_swapped",
    "ncurve_one_crossing",
    "ncurve_flip_upwards",
    "ncurve_no_flip",
])
def test_rejected(tmp_path, overlay):
    code, figures = run(case(tmp_path, overlay))
    assert code != 0
    assert figures == {}


# MISSING AND GARBLED INPUT
@pytest.mark.parametrize("name", ["ncurve_q", "ncurve_qb", "write_q", "write_qb"])
def test_missing(tmp_path, name):
    folder = case(tmp_path)
    os.remove(folder / name)
    assert run(folder)[0] != 0


def test_empty(tmp_path):
    folder = case(tmp_path)
    (folder / "write_q").write_text("")
    assert run(folder)[0] != 0


def test_garbled_number(tmp_path):
    folder = case(tmp_path)
    lines = (folder / "ncurve_qb").read_text().splitlines()
    lines[300] = lines[300].replace("e-", "x-", 1)
    (folder / "ncurve_qb").write_text("\n".join(lines) + "\n")
    assert run(folder)[0] != 0


def test_short_row(tmp_path):
    folder = case(tmp_path)
    lines = (folder / "write_qb").read_text().splitlines()
    lines[500] = " ".join(lines[500].split()[:-1])
    (folder / "write_qb").write_text("\n".join(lines) + "\n")
    assert run(folder)[0] != 0


def test_no_folder(tmp_path):
    assert run(tmp_path / "absent")[0] != 0
