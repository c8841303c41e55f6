import math
import os
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(case):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / case))
    result = subprocess.run([sys.executable, "scripts/loop.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def poles_gain(frequency, dc_gain, poles):
    gain = dc_gain * numpy.ones_like(frequency, dtype=complex)
    for pole in poles:
        gain = gain / (1 + 1j * frequency / pole)
    return gain


def first_crossing_margin(frequency, gain):
    magnitude = numpy.abs(gain)
    index = numpy.argmax(magnitude < 1)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    return 180 + phase[index]


# KNOWN LOOPS
def test_two_pole_margin():
    dc_gain, pole1, pole2 = 1000.0, 1e3, 1e6
    a = 1 / (pole1 ** 2 * pole2 ** 2)
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - dc_gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    code, figures = run("loop_two_pole")
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["crossing_mhz"] == pytest.approx(crossing / 1e6, rel=0.02)
    assert figures["drop_mv"] == pytest.approx(147.25)


def test_one_pole_margin():
    dc_gain, pole = 1000.0, 1e3
    crossing = pole * math.sqrt(dc_gain ** 2 - 1)
    expected = 180 - math.degrees(math.atan(crossing / pole))
    code, figures = run("loop_one_pole")
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["drop_mv"] == pytest.approx(131.5)


def test_phase_past_180_reads_negative():
    frequency = numpy.logspace(3, 7, 400001)
    expected = first_crossing_margin(frequency, poles_gain(frequency, 1000.0, [1e3, 1e5, 2e5]))
    code, figures = run("loop_past_180")
    assert code == 0
    assert expected < 0
    assert figures["pm_deg"] == pytest.approx(expected, abs=1.0)


def test_swapped_sign_reads_negative_without_drop():
    # The settled point of a loop with the wrong sign has run to a rail and lost the cells, and the
    # loop gain is taken at Newton's balanced point, so the margin reads negative.
    loop = numpy.loadtxt(CASES / "loop_swapped_sign" / "loop_gain", skiprows=1)
    gain = loop[:, 1] + 1j * loop[:, 2]
    index = numpy.argmax(numpy.abs(gain) < 1)
    expected = 180 + numpy.degrees(numpy.unwrap(numpy.angle(gain)))[index] - 360
    code, figures = run("loop_swapped_sign")
    assert code == 0
    assert expected < -45
    assert figures["pm_deg"] == pytest.approx(expected, abs=1.0)
    assert "drop_mv" not in figures


def test_first_of_two_crossings():
    frequency = numpy.logspace(4, 7, 300001)
    resonance_frequency, zero_q, pole_q = 3e6, 1.0, 50.0
    ratio = 1j * frequency / resonance_frequency
    resonance = (ratio ** 2 + ratio / zero_q + 1) / (ratio ** 2 + ratio / pole_q + 1)
    gain = poles_gain(frequency, 1000.0, [1e3, 1e6]) * resonance
    assert numpy.abs(gain)[frequency > 2e6].max() > 1
    code, figures = run("loop_second_crossing")
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(first_crossing_margin(frequency, gain), abs=0.5)
    assert figures["crossing_mhz"] < 1


# MISMATCH SAMPLES
def test_sample_gives_drop_without_loop_gain():
    code, figures = run("loop_sample")
    assert code == 0
    assert figures == {"drop_mv": pytest.approx(139.8)}


def test_nominal_run_needs_loop_gain():
    # The same operating point as a nominal run must not stand in for a missing loop gain.
    code, figures = run("loop_missing_gain")
    assert code != 0
    assert figures == {}


# LOOPS THAT MUST FAIL
@pytest.mark.parametrize("case", [
    "loop_no_crossing",
    "loop_low_gain",
    "loop_metastable_array",
    "loop_sample_metastable",
    "loop_settled_metastable",
    "loop_newton_elsewhere",
])
def test_bad_loop_fails(case):
    code, figures = run(case)
    assert code != 0
    assert "pm_deg" not in figures
    assert "drop_mv" not in figures


# BAD INPUT
@pytest.mark.parametrize("case", [
    "loop_missing_gain",
    "loop_missing_operating_point",
    "loop_garbled",
    "loop_empty",
    "loop_no_such_case",
    "loop_sample_flag_missing",
    "loop_sample_flag_garbled",
    "loop_missing_newton_point",
])
def test_bad_input_fails(case):
    code, figures = run(case)
    assert code != 0
    assert figures == {}
