import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "write_pulse.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def case(tmp_path, name="write_pulse_nominal"):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, name), folder)
    return folder


# KNOWN PULSES
# Q flips 0.40 ns and QB 0.65 ns after WWLEN rises, under pulses of 4.0 and 3.5 ns.
def test_nominal(tmp_path):
    code, figures = run(case(tmp_path))
    assert code == 0
    assert figures["write_failures"] == 0
    assert figures["write_flip_q_ns"] == pytest.approx(0.40, abs=0.005)
    assert figures["write_flip_qb_ns"] == pytest.approx(0.65, abs=0.005)
    assert figures["write_flip_ns"] == pytest.approx(0.65, abs=0.005)
    assert figures["write_pulse_ns"] == pytest.approx(3.5, abs=0.005)


def test_other_side_slower(tmp_path):
    code, figures = run(case(tmp_path, "write_pulse_other_side_slower"))
    assert code == 0
    assert figures["write_flip_q_ns"] == pytest.approx(0.65, abs=0.005)
    assert figures["write_flip_qb_ns"] == pytest.approx(0.40, abs=0.005)
    assert figures["write_flip_ns"] == pytest.approx(0.65, abs=0.005)
    assert figures["write_pulse_ns"] == pytest.approx(3.5, abs=0.005)


# FAILED WRITES
def test_pulse_that_does_not_flip(tmp_path):
    code, figures = run(case(tmp_path, "write_pulse_second_fails"))
    assert code == 0
    assert figures["write_failures"] == 1
    assert figures["write_flip_q_ns"] == pytest.approx(0.40, abs=0.005)
    assert "write_flip_qb_ns" not in figures
    assert "write_flip_ns" not in figures


def test_flip_back_fails_both(tmp_path):
    # The second pulse then starts from its own data, which proves nothing.
    code, figures = run(case(tmp_path, "write_pulse_flip_back"))
    assert code == 0
    assert figures["write_failures"] == 2
    assert "write_flip_ns" not in figures


# REJECTED RUNS
@pytest.mark.parametrize("name", [
    "write_pulse_missing",
    "write_pulse_no_preset",
    "write_pulse_one_direction",
    "write_pulse_cut_short",
])
def test_rejected(tmp_path, name):
    code, figures = run(case(tmp_path, name))
    assert code != 0
    assert figures == {}


# MISSING AND GARBLED INPUT
def test_missing(tmp_path):
    folder = case(tmp_path)
    os.remove(folder / "pulses")
    assert run(folder)[0] != 0


def test_empty(tmp_path):
    folder = case(tmp_path)
    (folder / "pulses").write_text("")
    assert run(folder)[0] != 0


def test_garbled_number(tmp_path):
    folder = case(tmp_path)
    lines = (folder / "pulses").read_text().splitlines()
    lines[12] = lines[12].replace("e", "#", 1)
    (folder / "pulses").write_text("\n".join(lines) + "\n")
    assert run(folder)[0] != 0


def test_missing_column(tmp_path):
    folder = case(tmp_path)
    text = (folder / "pulses").read_text().replace("v(xcell.qb)", "v(xcell.qx)", 1)
    (folder / "pulses").write_text(text)
    assert run(folder)[0] != 0


def test_no_folder(tmp_path):
    assert run(tmp_path / "absent")[0] != 0
