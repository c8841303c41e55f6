import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model  # noqa: E402
from pattern import MeasureError  # noqa: E402

SUPPLY = 1.2
SEQUENCE = model.SEQUENCE


def ramp(time, start, before, after, width=0.2e-9):
    share = np.clip((time - start) / width, 0, 1)
    return before + (after - before) * share


def clock(time):
    signal = np.zeros_like(time)
    for index in range(len(SEQUENCE.cycles)):
        edge = SEQUENCE.edge(index)
        signal = np.maximum(signal, ramp(time, edge - 0.1e-9, 0, SUPPLY) * (time < edge + SEQUENCE.period / 2))
    return signal


def pulse(time, start, stop):
    return ramp(time, start - 0.1e-9, 0, SUPPLY) * (time < stop)


def path_table(wordline=1.5e-9, replica=0.2e-9, sense=0.8e-9):
    time = np.linspace(0, SEQUENCE.stop, 20001)
    table = {"time": time, "v(vdd)": np.full_like(time, SUPPLY), "v(clk)": clock(time)}
    edge = SEQUENCE.edge(model.READ_INDEX)
    rise = edge + wordline
    table[f"v(xmacro.wl{model.ROW})"] = pulse(time, rise, rise + 10e-9)
    table["v(xmacro.rwl)"] = pulse(time, rise + replica, rise + 10e-9)
    # The replica and SAE also fire in the read of row 6, one period earlier.
    earlier = rise - SEQUENCE.period
    table["v(xmacro.rwl)"] += pulse(time, earlier + replica, earlier + 10e-9)
    table["v(xmacro.sae)"] = (pulse(time, rise + replica + sense, rise + 12e-9)
                              + pulse(time, earlier + replica + sense, earlier + 12e-9))
    # The cycle flop takes every edge and clears 20 ns after it.
    table[model.CYCLE_FLOP] = sum(pulse(time, SEQUENCE.edge(index) + 0.5e-9, SEQUENCE.edge(index) + 20e-9)
                                  for index in range(len(SEQUENCE.cycles)))
    return table


# PATH
def test_path_figures_known_delays():
    figures = model.path_figures(path_table(1.5e-9, 0.2e-9, 0.8e-9))
    assert figures["wordline_ns"] == pytest.approx(1.5, abs=0.02)
    assert figures["replica_ns"] == pytest.approx(0.2, abs=0.02)
    assert figures["sae_ns"] == pytest.approx(0.8, abs=0.02)


def test_path_figures_take_the_read_of_row_7_not_row_6():
    figures = model.path_figures(path_table(3.0e-9, 0.5e-9, 2.0e-9))
    assert figures["wordline_ns"] == pytest.approx(3.0, abs=0.02)
    assert figures["sae_ns"] == pytest.approx(2.0, abs=0.02)


def test_path_figures_fail_when_sae_comes_before_the_wordline():
    table = path_table()
    edge = SEQUENCE.edge(model.READ_INDEX)
    table[f"v(xmacro.wl{model.ROW})"] = pulse(table["time"], edge + 5e-9, edge + 15e-9)
    with pytest.raises(MeasureError):
        model.path_figures(table)


def test_path_figures_fail_without_a_wordline():
    # With no wordline it would be taken at the end of the run, after SAE.
    table = path_table()
    table[f"v(xmacro.wl{model.ROW})"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        model.path_figures(table)


def test_path_figures_take_a_missing_sae_at_the_end_of_the_run():
    table = path_table(1.5e-9, 0.2e-9, 0.8e-9)
    table["v(xmacro.sae)"] = np.zeros_like(table["time"])
    figures = model.path_figures(table)
    end = (table["time"][-1] - SEQUENCE.edge(model.READ_INDEX)) * 1e9
    assert figures["wordline_ns"] + figures["replica_ns"] + figures["sae_ns"] == pytest.approx(end, abs=0.01)


# LOADS
def charges(**farads):
    values = {"supply_v": SUPPLY}
    steps = {"bl": SUPPLY / 2, "vdda": 0.15}
    for name, _, _, _ in model.LOADS:
        values[f"charge_{name}"] = -farads.get(name, 20e-15) * steps.get(name, SUPPLY)
    return values


def test_loads_known_capacitances():
    loads = model.load_capacitances(charges(bl=35e-15, wl=40e-15, vdda=1.8e-12))
    assert loads["bl"] == pytest.approx(35e-15)
    assert loads["wl"] == pytest.approx(40e-15)
    assert loads["vdda"] == pytest.approx(1.8e-12)


def test_loads_fail_on_a_missing_charge():
    values = charges()
    del values["charge_rwl"]
    with pytest.raises(KeyError):
        model.load_capacitances(values)


def test_loads_fail_on_no_charge():
    with pytest.raises(MeasureError):
        model.load_capacitances(charges(wl=0.0))


# SENSE
SENSE_TIMES = (1.3e-9, 1.1e-9, 0.95e-9, 0.85e-9, 0.8e-9, 0.78e-9)


def sense_table(times):
    time = np.linspace(0, 15e-9, 15001)
    enable = 5.25e-9
    table = {"time": time, "v(vdd)": np.full_like(time, SUPPLY), "v(sae)": pulse(time, enable, 20e-9)}
    for index, delay in enumerate(times):
        table[f"v(q{index})"] = pulse(time, enable + delay, 20e-9)
    return table


def test_sense_known_times():
    figures = model.sense_figures(sense_table(SENSE_TIMES))
    assert figures["sense_40_mv_ns"] == pytest.approx(1.3, abs=0.005)
    assert figures["sense_320_mv_ns"] == pytest.approx(0.85, abs=0.005)
    assert figures["sense_half_supply_ns"] == pytest.approx(0.8, abs=0.005)
    assert figures["sense_supply_ns"] == pytest.approx(0.78, abs=0.005)
    assert len(figures) == len(model.SPLITS)


def test_sense_fails_when_a_larger_split_is_slower():
    times = list(SENSE_TIMES)
    times[1], times[2] = times[2], times[1]
    with pytest.raises(MeasureError):
        model.sense_figures(sense_table(times))


def test_sense_fails_when_the_offset_split_is_not_the_slowest():
    with pytest.raises(MeasureError):
        model.sense_figures(sense_table([0.8e-9] * len(model.SPLITS)))


def test_sense_fails_when_an_output_never_turns():
    table = sense_table(SENSE_TIMES)
    table["v(q3)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        model.sense_figures(table)


def test_sense_fails_on_a_missing_output():
    table = sense_table(SENSE_TIMES)
    del table["v(q5)"]
    with pytest.raises(KeyError):
        model.sense_figures(table)


# CELL
CELL = {"read_current_ua": 40.0, "read_current_half_ua": 30.0, "read_current_stress_ua": 32.0,
        "rise_charge_fc": 60.0, "other_half_charge_fc": 0.5}
PATH = {"wordline_ns": 1.5, "replica_ns": 0.5, "sae_ns": 1.5}


def test_cell_figures_known_answer():
    figures = model.cell_figures(CELL, 36.0, PATH)
    assert figures["read_current_ua"] == pytest.approx(36.0)
    assert figures["read_current_half_ua"] == pytest.approx(27.0)
    assert figures["read_current_stress_ua"] == pytest.approx(28.8)
    # 60 fC at 40 uA is 1.5 ns of full current before SAE, 2 ns after the wordline.
    assert figures["current_start_ns"] == pytest.approx(0.5)
    assert figures["other_half_charge_fc"] == pytest.approx(0.5)


def test_cell_figures_fail_on_a_current_of_the_wrong_sign():
    with pytest.raises(MeasureError):
        model.cell_figures(CELL, -36.0, PATH)
    with pytest.raises(MeasureError):
        model.cell_figures(dict(CELL, read_current_ua=-40.0), 36.0, PATH)


@pytest.mark.parametrize("array_current", [19.0, 81.0])
def test_cell_figures_fail_when_the_extracted_cell_is_far_off(array_current):
    with pytest.raises(MeasureError):
        model.cell_figures(CELL, array_current, PATH)


def test_cell_figures_fail_on_a_missing_charge():
    cell = dict(CELL)
    del cell["rise_charge_fc"]
    with pytest.raises(KeyError):
        model.cell_figures(cell, 36.0, PATH)


def test_wordline_rise_runs_from_the_edge_to_sae():
    table = path_table(1.5e-9, 0.2e-9, 0.8e-9)
    path = model.path_figures(table)
    points, sense = model.wordline_rise(table, path)
    assert sense == pytest.approx(2.5e-9, abs=0.02e-9)
    assert points[0] == (0.0, pytest.approx(0.0, abs=1e-6))
    assert points[-1][0] == pytest.approx(sense)
    assert points[-1][1] == pytest.approx(SUPPLY, abs=1e-6)
    times = [time for time, _ in points]
    assert times == sorted(times)
    # Half supply 1.5 ns after the edge, as the path figures say.
    volts = np.array([value for _, value in points])
    assert np.interp(SUPPLY / 2, volts[:np.argmax(volts)], times[:np.argmax(volts)]) == pytest.approx(1.5e-9, abs=0.02e-9)


def test_pwl_lines_keep_every_point():
    points = [(index * 1e-10, index / 10) for index in range(9)]
    lines = model.pwl_lines("vwl", "wl", "0", points)
    assert lines[0] == "vwl wl 0 pwl("
    assert lines[-1] == "+ )"
    words = " ".join(line[2:] for line in lines[1:-1]).split()
    assert len(words) == 18
    assert words[-2:] == ["0.8n", "0.8"]


# RAIL
def rail_table(step=0.15, tau=1e-6, error=0.005):
    time = np.linspace(0, model.STRESS_STOP, 8001)
    edge = model.STRESS_EDGE
    reference = SUPPLY - model.STRESS_STEP
    final = reference + error
    rail = np.where(time < edge, SUPPLY, final + (SUPPLY - final) * np.exp(-(time - edge) / tau))
    return {"time": time, "v(vdd)": np.full_like(time, SUPPLY), "v(stress)": pulse(time, edge, 1.0),
            "v(vref)": np.full_like(time, reference), "v(vdda)": rail}


def test_rail_known_settling():
    figures = model.rail_figures(rail_table(tau=1e-6, error=0.005))
    assert figures["stress_settle_ns"] == pytest.approx(1e3 * math.log(10), rel=0.02)
    assert figures["regulation_error_mv"] == pytest.approx(5.0, abs=0.2)
    assert figures["drop_mv"] == pytest.approx(145.0, abs=0.5)


def test_rail_fails_when_the_rail_rises():
    table = rail_table()
    table["v(vdda)"] = 2 * SUPPLY - table["v(vdda)"]
    with pytest.raises(MeasureError):
        model.rail_figures(table)


def test_rail_fails_when_still_moving():
    with pytest.raises(MeasureError):
        model.rail_figures(rail_table(tau=5e-6))


# VALUES AND AGREEMENT
def test_read_values(tmp_path):
    path = tmp_path / "cell.txt"
    path.write_text("read_current_ua 44.5\nread_bump_v 1.2E-01\n")
    assert model.read_values(path) == {"read_current_ua": 44.5, "read_bump_v": 0.12}


@pytest.mark.parametrize("text", ["read_current_ua\n", "read_current_ua fast\n", "a 1 2\n", "a nan\n"])
def test_read_values_fail_on_garbled_lines(tmp_path, text):
    path = tmp_path / "cell.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.read_values(path)


def test_read_values_fail_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        model.read_values(tmp_path / "cell.txt")


def test_agreement_in_both_orders():
    assert model.agreement_pct(11.0, 10.0) == pytest.approx(10.0)
    assert model.agreement_pct(9.0, 10.0) == pytest.approx(10.0)
    assert model.agreement_pct(10.0, 9.0) == pytest.approx(100 / 9)


def test_macro_split_at_sae():
    time = np.linspace(0, SEQUENCE.stop, 20001)
    edge = SEQUENCE.edge(model.READ_INDEX)
    enable = edge + 3e-9
    table = {"time": time, "v(vdd)": np.full_like(time, SUPPLY), "v(clk)": clock(time),
             "v(xmacro.sae)": pulse(time, enable, enable + 5e-9) + pulse(time, enable - 50e-9, enable - 45e-9),
             f"v(xmacro.bl{model.COLUMN})": np.where(time > edge, SUPPLY - 0.1e9 * np.clip(time - edge, 0, None), SUPPLY),
             f"v(xmacro.blb{model.COLUMN})": np.full_like(time, SUPPLY)}
    # The bitline falls 100 mV a nanosecond from the edge; SAE crosses half supply 3 ns after it.
    assert model.macro_split(table) == pytest.approx(300.0, abs=5)


# MODEL OUTPUT
GOOD_OUTPUT = "\n".join([f"model_check {name} pass" for name in model.MODEL_CHECKS] + [
    "model_access_ns = 3.1000", "model_split_mv = 720.00", "model_stress_access_ns = 3.1200",
    "model_stress_split_mv = 610.00", "model_errors = 0", "$finish called at 1 (1ps)"])


def test_model_output_known_answer():
    values = model.model_output(GOOD_OUTPUT)
    assert values["model_split_mv"] == 720.0
    assert values["model_stress_access_ns"] == 3.12
    assert values["model_check_failures"] == 0


def test_model_output_counts_failed_checks():
    text = GOOD_OUTPUT.replace("stress_rail_retention pass", "stress_rail_retention fail")
    values = model.model_output(text)
    assert values["model_check_failures"] == 1
    assert model.model_access(values) == pytest.approx(model.SAMPLE_POINT_NS)


@pytest.mark.parametrize("old, new", [
    ("model_check unknown_enable_word pass\n", ""),
    ("model_split_mv = 720.00\n", ""),
    ("unknown_enable_word pass", "unknown_enable_word maybe"),
    ("unknown_enable_word pass", "unknown_enable_word"),
    ("unknown_enable_word pass", "unknown_enable_words pass"),
    ("model_split_mv = 720.00", "model_split_mv = wide"),
    ("model_split_mv = 720.00", "model_split_mv = nan"),
    ("model_errors = 0", "model_errors = 0\nmodel_errors = 0"),
    ("model_check retention_before pass", "model_check retention_before pass\nmodel_check retention_before pass"),
])
def test_model_output_fails_on_missing_or_garbled_lines(old, new):
    assert old in GOOD_OUTPUT
    with pytest.raises(MeasureError):
        model.model_output(GOOD_OUTPUT.replace(old, new))


def test_split_error_in_both_orders():
    assert model.split_error_pct(800.0, 700.0) == pytest.approx(100 / 7)
    assert model.split_error_pct(600.0, 700.0) == pytest.approx(100 / 7)
    assert model.split_error_pct(700.0, 600.0) == pytest.approx(100 / 6)
    with pytest.raises(MeasureError):
        model.split_error_pct(700.0, 0.0)


# MODEL RUN
FLAT_SENSE = {f"sense_{name}_ns": 1.0 for name, _ in model.SPLITS}
FIGURES = {"wordline_ns": 2.0, "replica_ns": 0.5, "sae_ns": 1.5, "current_start_ns": 0.5,
           "read_current_ua": 40.0, "read_current_stress_ua": 32.0, "read_current_half_ua": 30.0,
           "other_half_charge_fc": 0.35, "bitline_ff": 35.0, **FLAT_SENSE,
           "regulation_error_mv": 5.0, "stress_settle_ns": 1000.0}
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


@needs_icarus
def test_model_access_is_the_sum_of_its_parts(tmp_path):
    values = model.run_model(tmp_path, FIGURES, SUPPLY)
    # Every split senses in 1 ns, so access is the plain sum.
    assert values["model_access_ns"] == pytest.approx(2.0 + 0.5 + 1.5 + 1.0, abs=0.01)
    assert values["model_split_mv"] > 400
    assert values["model_errors"] == 0
    assert values["model_check_failures"] == 0


@needs_icarus
def test_model_split_known_answer(tmp_path):
    # With the same current at VDD and at VDD / 2 the bitline falls at 10 uA / 35 fF for the 1.5 ns
    # from the current's start to SAE, 428.6 mV, and BLB by 0.35 fC / 35 fF, 10 mV.
    figures = dict(FIGURES, read_current_ua=10.0, read_current_half_ua=10.0, read_current_stress_ua=8.0)
    values = model.run_model(tmp_path, figures, SUPPLY)
    assert values["model_split_mv"] == pytest.approx(1000 * 10 * 1.5 / 35 - 10.0, abs=0.5)


@needs_icarus
def test_model_sense_time_follows_the_split_in_its_logarithm(tmp_path):
    times = (3.0, 2.0, 1.5, 1.2, 1.1, 1.0)
    sense = {f"sense_{name}_ns": time for (name, _), time in zip(model.SPLITS, times)}
    figures = dict(FIGURES, **sense, read_current_ua=10.0, read_current_half_ua=10.0, read_current_stress_ua=8.0)
    values = model.run_model(tmp_path, figures, SUPPLY)
    split = values["model_split_mv"]
    assert 320 < split < 600
    expected = 1.2 + (1.1 - 1.2) * math.log(split / 320) / math.log(600 / 320)
    assert values["model_access_ns"] == pytest.approx(2.0 + 0.5 + 1.5 + expected, abs=0.002)


@needs_icarus
def test_model_current_starting_after_sae_reads_x(tmp_path):
    values = model.run_model(tmp_path, dict(FIGURES, current_start_ns=2.5), SUPPLY)
    # No current before SAE leaves only the other half's charge, a negative split.
    assert values["model_split_mv"] == pytest.approx(-10.0, abs=0.5)
    assert values["model_errors"] == 4


@needs_icarus
def test_model_split_below_the_offset_limit_reads_x(tmp_path):
    figures = dict(FIGURES, read_current_ua=0.4, read_current_stress_ua=0.3, read_current_half_ua=0.3)
    values = model.run_model(tmp_path, figures, SUPPLY)
    assert values["model_split_mv"] < 40
    assert values["model_errors"] == 4
    # Every read fails, so the access is at least the sample point, past the 30 ns limit.
    assert model.model_access(values) == pytest.approx(model.SAMPLE_POINT_NS)


@needs_icarus
def test_model_read_that_never_senses_is_slow(tmp_path):
    figures = dict(FIGURES, sae_ns=900.0)
    values = model.run_model(tmp_path, figures, SUPPLY)
    assert values["model_errors"] == 4
    assert model.model_access(values) == pytest.approx(2.0 + 0.5 + 900.0 + 1.0, abs=0.01)


def test_model_access_without_errors_is_its_own():
    values = {"model_access_ns": 7.0, "model_stress_access_ns": 7.5, "model_errors": 0, "model_check_failures": 0}
    assert model.model_access(values) == 7.0



def test_path_figures_take_a_read_whose_edge_the_cycle_flop_lost_as_one_that_never_completes():
    # A slow cycle before it still runs, so ACT stays high through the read's edge and the replica
    # and SAE of that cycle come late; row 7's wordline never moves.
    table = path_table(1.5e-9, 0.2e-9, 0.8e-9)
    time = table["time"]
    edge = SEQUENCE.edge(model.READ_INDEX)
    earlier = SEQUENCE.edge(model.READ_INDEX - 1)
    table[model.CYCLE_FLOP] = pulse(time, earlier + 0.5e-9, edge + 30e-9)
    table[f"v(xmacro.wl{model.ROW})"] = np.zeros_like(time)
    table["v(xmacro.rwl)"] = pulse(time, edge + 20e-9, edge + 30e-9)
    table["v(xmacro.sae)"] = pulse(time, edge + 25e-9, edge + 30e-9)
    figures = model.path_figures(table)
    end = (time[-1] - edge) * 1e9
    assert figures["wordline_ns"] == pytest.approx(end, abs=0.01)
    assert figures["replica_ns"] == 0 and figures["sae_ns"] == 0
