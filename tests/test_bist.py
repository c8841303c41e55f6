import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "bist.py"

sys.path.insert(0, str(ROOT / "scripts"))
import bist  # noqa: E402

ICARUS = shutil.which("iverilog") and shutil.which("vvp")


def run(folder, path=None, root=ROOT):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(root / "scripts" / "bist.py")], cwd=root,
                          env=environment, capture_output=True, text=True)


# KNOWN LOGS
def test_good_bench_log():
    assert bist.read_log(CASES / "bist_good" / "bist_bench.log", bist.parse_bench) == 3


def test_good_reset_log():
    assert bist.read_log(CASES / "bist_good" / "bist_reset.log", bist.parse_reset) == 33


# LINE SHAPES
# The longest case names and the exact stress wait, as the bench prints them
NEW_SHAPES = (
    "fall_clears_from_below stress stress to first access got 258 expected 258     ok\n"
    "rise_clears_from_above normal fail_background        got 3 expected 0     FAILED\n"
    "short_0_8 stress             stress to first access got 257 expected 258     FAILED\n"
    "decoder normal               fail_address           got 3 expected 3     ok\n"
)


def test_new_line_shapes_count_their_failures():
    assert bist.parse_bench(NEW_SHAPES + "failures = 2\n") == 2


@pytest.mark.parametrize("failures", [0, 1, 4])
def test_new_line_shapes_with_a_wrong_total_fail(failures):
    with pytest.raises(bist.BenchError, match="2 checks FAILED"):
        bist.parse_bench(NEW_SHAPES + f"failures = {failures}\n")


# GARBLED AND MISSING LOGS
def test_cut_off_bench_log():
    with pytest.raises(bist.BenchError, match="last line"):
        bist.read_log(CASES / "bist_garbled" / "bist_bench.log", bist.parse_bench)


def test_error_after_reset_figure():
    with pytest.raises(bist.BenchError, match="last line"):
        bist.read_log(CASES / "bist_garbled" / "bist_reset.log", bist.parse_reset)


@pytest.mark.parametrize("parser", [bist.parse_bench, bist.parse_reset])
def test_missing_log(tmp_path, parser):
    with pytest.raises(bist.BenchError, match="missing"):
        bist.read_log(tmp_path / "bist.log", parser)


CHECK = "short normal       pass                   got 1 expected 0 FAILED\n"


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\n",
    CHECK + "failures = 0\n",
    CHECK + "failures = 2\n",
    CHECK + "failures = -1\n",
    CHECK + "failures = 1.0\n",
    CHECK + "failures = 1 more\n",
    CHECK + "unknown_outputs = 1\n",
    CHECK + "VCD warning: no dump file\nfailures = 1\n",
])
def test_garbled_bench_text(text):
    with pytest.raises(bist.BenchError):
        bist.parse_bench(text)


@pytest.mark.parametrize("text", [
    "unknown_outputs = 0\n",
    "released   unknown output bits 4\nunknown_outputs = 0\n",
    "released   unknown output bits 4\nfailures = 4\n",
    "released   unknown output bits\nunknown_outputs = 0\n",
])
def test_garbled_reset_text(text):
    with pytest.raises(bist.BenchError):
        bist.parse_reset(text)


# TOOL FAILURES
def test_run_that_does_not_finish(tmp_path):
    with pytest.raises(bist.BenchError, match="did not finish"):
        bist.run_tool([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path / "log", 1, tmp_path)


def test_icarus_missing(tmp_path):
    result = run(tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.skipif(not ICARUS, reason="iverilog or vvp is not on PATH")
def test_compile_error(tmp_path):
    copy = tmp_path / "project"
    for folder in ("rtl", "benches", "model", "scripts"):
        shutil.copytree(ROOT / folder, copy / folder)
    with open(copy / "rtl" / "bist.sv", "a") as handle:
        handle.write("module broken (\n")
    result = run(tmp_path, root=copy)
    assert result.returncode != 0
    assert result.stdout == ""


# REAL BENCHES
@pytest.mark.skipif(not ICARUS, reason="iverilog or vvp is not on PATH")
def test_benches(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("failures = 0\nunknown_outputs = 0\ncpu_s = ")
    # 21 cases in two modes: 14 checks each in normal mode, one more in stress mode
    log = (tmp_path / "bist_bench.log").read_text()
    assert log.count(" ok\n") == 21 * 14 + 21 * 15
