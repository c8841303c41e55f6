import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import run_rows  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "run_rows.py")
CASES = os.path.join(ROOT, "tests", "cases")
CONFIG = "signoff/vesta_retain.toml"


def run(folder, *arguments):
    result = subprocess.run([sys.executable, SCRIPT, CONFIG, folder, "--bench", "pattern", *arguments],
                            cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout


def covered(monkeypatch, corner, **point):
    # The configuration names its included limits from the project's root.
    monkeypatch.chdir(ROOT)
    corners, rows = run_rows.load(os.path.join(ROOT, CONFIG))
    return {row["name"] for row in rows if row["figure"].startswith("pattern.")
            and run_rows.covers(row, corners, corner, point)}


# ROWS OF A POINT
def test_typical_run_covers_the_typical_row_alone(monkeypatch):
    assert covered(monkeypatch, "tt", vdd=1.2) == {"function_typical"}
    assert covered(monkeypatch, "tt") == {"function_typical"}


def test_slow_run_at_1v0_covers_its_rows(monkeypatch):
    assert covered(monkeypatch, "ss", vdd=1.0) == {"pattern_errors", "access_time", "access_time_corners", "bitline_split",
                                      "write_pulse_width_slow"}
    assert covered(monkeypatch, "tt", vdd=1.0) == {"pattern_errors", "access_time_corners", "bitline_split",
                                      "write_pulse_width_fast"}
    assert covered(monkeypatch, "sf", vdd=0.9) == {"pattern_errors_0v9"}
    assert covered(monkeypatch, "ss", vdd=1.2) == set()


CORNERS = {"tt": {"name": "tt", "vdd": 1.2, "temp": 25}, "ss": {"name": "ss", "vdd": 1.0, "temp": 0}}


@pytest.mark.parametrize("row, corner, point, expected", [
    ({"at": {"temp": [0, 70]}}, "tt", {}, False),
    ({"at": {"temp": [0, 70]}}, "tt", {"temp": 70}, True),
    ({"at": {"vdd": 1.0}}, "ss", {}, True),
    ({"at": {"vdd": 1.0}}, "tt", {}, False),
    ({"corners": ["ss"]}, "tt", {}, False),
    ({"corners": ["ss"]}, "ss", {"vdd": 1.2}, False),
    ({"at": {"pulse": 4}}, "tt", {}, False),
    ({"at": {"pulse": 4}}, "tt", {"pulse": 4}, True),
    ({}, "tt", {"pulse": 4}, False),
    ({"samples": 30}, "tt", {}, False),
])
def test_covers(row, corner, point, expected):
    assert run_rows.covers(row, CORNERS, corner, point) is expected


# JUDGED FROM THE TABLE
def test_misses_at_other_points_leave_the_run_passing():
    code, output = run(os.path.join(CASES, "rows_pattern_tt"), "--corner", "tt", "--at", "vdd=1.2")
    assert code == 0
    assert "| function_typical | 0 |  | at most 0 | met on the schematic |" in output
    assert "write_pulse_width_fast" in output.split("not this run's:")[1]


def test_a_miss_of_the_run_fails():
    assert run(os.path.join(CASES, "rows_typical_missed"), "--corner", "tt", "--at", "vdd=1.2")[0] == 1


def test_a_table_of_another_point_fails():
    assert run(os.path.join(CASES, "rows_other_point"), "--corner", "tt", "--at", "vdd=1.2")[0] == 1
    assert run(os.path.join(CASES, "rows_pattern_tt"), "--corner", "tt")[0] == 1


def test_a_run_that_no_row_is_stated_at_fails():
    assert run(os.path.join(CASES, "rows_pattern_tt"), "--corner", "ss", "--at", "vdd=1.2")[0] == 1


@pytest.mark.parametrize("case", ["rows_row_missing", "rows_garbled", "rows_not_measured", "no_such_case"])
def test_missing_or_garbled_tables_fail(case):
    assert run(os.path.join(CASES, case), "--corner", "tt", "--at", "vdd=1.2")[0] == 1


def test_stretch_rows_gate_nothing():
    line = {"Status": "missed on the schematic (stretch)"}
    assert run_rows.holds({"stretch": True}, line)
    assert not run_rows.holds({}, line)
    assert run_rows.holds({}, {"Status": "met on the schematic"})
