import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "supply.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run(tmp_path, case, *arguments):
    if case:
        shutil.copy(os.path.join(CASES, case, "supply.txt"), tmp_path / "supply.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT, *arguments], env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# KNOWN AVERAGES
# A plain mean of the samples would read about 9.8 uA here.
def test_standby_nonuniform(tmp_path):
    code, figures = run(tmp_path, "supply_nonuniform", "standby", "--from", "0", "--to", "10u")
    assert code == 0
    assert figures == {"i_standby_ua": pytest.approx(1.89955, rel=1e-4)}


def test_standby_window_between_samples(tmp_path):
    code, figures = run(tmp_path, "supply_nonuniform", "standby", "--from", "8000n", "--to", "10us")
    assert code == 0
    assert figures["i_standby_ua"] == pytest.approx(5.49775, rel=1e-4)


def test_power_nonuniform(tmp_path):
    code, figures = run(tmp_path, "supply_nonuniform", "power", "--from", "0", "--to", "10u")
    assert code == 0
    assert figures == {"p_uw": pytest.approx(2.89905, rel=1e-4)}


def test_sign(tmp_path):
    code, figures = run(tmp_path, "supply_sign", "standby", "--from", "100n", "--to", "900n")
    assert code == 0
    assert figures["i_standby_ua"] == pytest.approx(1.0, rel=1e-6)
    code, figures = run(tmp_path, "supply_sign", "power", "--from", "100n", "--to", "900n")
    assert figures["p_uw"] == pytest.approx(1.8, rel=1e-6)


# REJECTED WINDOWS AND INPUT
@pytest.mark.parametrize("start, stop", [("0", "11u"), ("-1u", "5u"), ("5u", "4u"), ("5u", "5u")])
def test_window_outside(tmp_path, start, stop):
    assert run(tmp_path, "supply_nonuniform", "standby", "--from", start, "--to", stop)[0] != 0


def test_sparse_window(tmp_path):
    assert run(tmp_path, "supply_sparse", "standby", "--from", "150n", "--to", "250n")[0] != 0
    assert run(tmp_path, "supply_sparse", "standby", "--from", "0", "--to", "1u")[0] == 0


def test_missing(tmp_path):
    assert run(tmp_path, None, "standby", "--from", "0", "--to", "1u")[0] != 0


def test_empty(tmp_path):
    (tmp_path / "supply.txt").write_text("")
    assert run(tmp_path, None, "standby", "--from", "0", "--to", "1u")[0] != 0


def test_garbled(tmp_path):
    assert run(tmp_path, "supply_garbled", "standby", "--from", "0", "--to", "300n")[0] != 0


@pytest.mark.parametrize("arguments", [
    ["idle", "--from", "0", "--to", "1u"],
    ["standby", "--from", "0", "--to", "1 micro"],
    ["standby", "--from", "0"],
])
def test_bad_arguments(tmp_path, arguments):
    assert run(tmp_path, "supply_sign", *arguments)[0] != 0


# POWER OF EACH BLOCK
# The control draws 2 uA for the first half of the window and 6 uA for the second.
def test_power_of_each_block(tmp_path):
    code, figures = run(tmp_path, "supply_blocks", "power", "--from", "0", "--to", "1u")
    assert code == 0
    assert figures == {"p_uw": pytest.approx(12.0, rel=1e-3), "p_header_uw": pytest.approx(1.2, rel=1e-3),
                       "p_control_uw": pytest.approx(4.8, rel=1e-3), "p_columns_uw": pytest.approx(6.0, rel=1e-3)}


def test_standby_refuses_several_sources(tmp_path):
    assert run(tmp_path, "supply_blocks", "standby", "--from", "0", "--to", "1u")[0] != 0


def test_column_that_is_not_a_current_fails(tmp_path):
    text = open(os.path.join(CASES, "supply_blocks", "supply.txt")).read()
    (tmp_path / "supply.txt").write_text(text.replace("i(vcontrol)", "v(control)", 1))
    assert run(tmp_path, None, "power", "--from", "0", "--to", "1u")[0] != 0
