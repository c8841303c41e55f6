import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "offset.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run(tmp_path, case):
    if case:
        shutil.copy(os.path.join(CASES, case, "offset_trials"), tmp_path / "offset_trials")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# KNOWN SWITCHING POINTS
# BL must sit 12.16 mV above BLB before Q reads 1, so the offset reads positive.
def test_positive_offset(tmp_path):
    code, figures = run(tmp_path, "offset_positive")
    assert code == 0
    assert figures == {"offset_mv": pytest.approx(12.1582, abs=1e-3)}


def test_negative_offset(tmp_path):
    code, figures = run(tmp_path, "offset_negative")
    assert code == 0
    assert figures == {"offset_mv": pytest.approx(-29.8828, abs=1e-3)}


# NO SINGLE SWITCHING POINT
def test_not_monotonic_fails(tmp_path):
    code, figures = run(tmp_path, "offset_not_monotonic")
    assert code != 0
    assert figures == {}


def test_one_sided_fails(tmp_path):
    code, figures = run(tmp_path, "offset_one_sided")
    assert code != 0
    assert figures == {}


# BAD INPUT
def test_garbled_fails(tmp_path):
    code, figures = run(tmp_path, "offset_garbled")
    assert code != 0
    assert figures == {}


def test_empty_fails(tmp_path):
    code, figures = run(tmp_path, "offset_empty")
    assert code != 0
    assert figures == {}


def test_missing_fails(tmp_path):
    code, figures = run(tmp_path, None)
    assert code != 0
    assert figures == {}
