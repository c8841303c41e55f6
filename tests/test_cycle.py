import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cycle  # noqa: E402
from pattern import MeasureError  # noqa: E402
from sequence import COLUMNS, CYCLES, ROWS, checker_word  # noqa: E402

CYCLE = CYCLES[8]
LOW = CYCLES[13]


def ramp(time, start, before, after, width=0.2e-9):
    share = np.clip((time - start) / width, 0, 1)
    return before + (after - before) * share


def index_at(period, kind, sequence=CYCLE):
    """Cycle index of the write or read of the falling list at a period in ns."""
    for index, item in enumerate(sequence.cycles[:sequence.overrun_start]):
        if item[0] == kind and round(sequence.period_of(index) * 1e9) == period:
            return index
    raise KeyError(period)


def overrun_writes(sequence=CYCLE):
    return [index for index in range(sequence.overrun_start, sequence.overrun_end)
            if sequence.cycles[index][0] == "write"]


def default_taken(sequence):
    """Every access of the falling list, and every other access of the overrun segment."""
    return {index for index, item in enumerate(sequence.cycles) if item[0] != "idle"
            and (index < sequence.overrun_start or (index - sequence.overrun_start) % 2 == 0)}


def write_run(folder, delays=None, wrong=(), missing=(), variant=None, sequence=CYCLE, supply=1.0, taken=None,
              applied=None, flips=(), act_after_idle=False, initial=0):
    """pattern.txt, wwlen.txt, act.txt and cells.txt of a cycle run.

    Reads and writes of the falling list are named by their period in ns. taken holds the edges the
    cycle flop takes, applied the writes that reach the cells (by default the taken ones), and flips
    the cells that end up inverted.
    """
    delays = delays or {}
    taken = default_taken(sequence) if taken is None else taken
    applied = {index for index in taken if sequence.cycles[index][0] == "write"} if applied is None else applied
    stop = sequence.stop
    time = np.unique(np.concatenate([np.linspace(0, stop, 12001), np.linspace(0, stop, 313)]))
    clock = np.zeros_like(time)
    for index in range(len(sequence.cycles)):
        edge = sequence.edge(index)
        clock = np.maximum(clock, ramp(time, edge - 0.25e-9, 0, supply, 0.5e-9)
                           * (time < edge + sequence.period_of(index) / 2))
    outputs = np.array([np.full_like(time, ((initial >> bit) & 1) * supply) for bit in range(COLUMNS)])
    previous = initial
    for index, row, word in sequence.expected_reads():
        period = round(sequence.period_of(index) * 1e9)
        edge = sequence.edge(index)
        listed = index < sequence.overrun_start
        if listed and period in wrong:
            word ^= 1 << 6
        delay = delays.get(period, 6e-9) if listed else 6e-9
        for bit in range(COLUMNS):
            before = ((previous >> bit) & 1) * supply
            after = ((word >> bit) & 1) * supply
            outputs[bit] = np.where(time >= edge, ramp(time, edge + delay, before, after), outputs[bit])
        previous = word
    enable = np.zeros_like(time)
    active = np.zeros_like(time)
    for index, item in enumerate(sequence.cycles):
        edge = sequence.edge(index)
        if index in taken or (act_after_idle and item[0] == "idle" and index == len(sequence.cycles) - 1):
            active += ramp(time, edge + 1e-9, 0, supply, 0.5e-9) - ramp(time, edge + 9e-9, 0, supply, 0.5e-9)
        listed = index < sequence.overrun_start
        pulsed = round(sequence.period_of(index) * 1e9) not in missing if listed else index in taken
        if item[0] == "write" and pulsed:
            start = edge + 3e-9
            enable += ramp(time, start, 0, supply, 0.5e-9) - ramp(time, start + 6e-9, 0, supply, 0.5e-9)
    names = ["time", "v(vdd)", "v(clk)", "v(variant)"] + [f"v(q{c})" for c in range(COLUMNS)]
    columns = [time, np.full_like(time, supply), clock, np.full_like(time, variant or sequence.variant)] + list(outputs)
    np.savetxt(folder / "pattern.txt", np.array(columns).T, header=" ".join(names), comments="")
    np.savetxt(folder / "wwlen.txt", np.array([time, enable]).T, header="time v(xmacro.wwlen)", comments="")
    np.savetxt(folder / "act.txt", np.array([time, active]).T, header="time v(xmacro.xctrl.act)", comments="")
    memory = [checker_word(row) for row in range(ROWS)]
    for index in sorted(applied):
        memory[sequence.cycles[index][1]] = sequence.cycles[index][2]
    write_cells(folder, memory, flips, supply)


def write_cells(folder, memory, flips=(), supply=1.0):
    lines = ["node voltage"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            bit = ((memory[row] >> column) & 1) ^ ((row, column) in flips)
            for side, level in (("q", bit * supply), ("qb", (1 - bit) * supply)):
                lines.append(f"xmacro.xarray.xr{row}c{column}_{side} {level:.4f}")
    (folder / "cells.txt").write_text("\n".join(lines) + "\n")


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = cycle.main()
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    return status, {name: float(value) for name, value in values.items()}


# SEQUENCES
def test_sequence_periods_fall_and_reads_toggle():
    listed = [item for item in CYCLE.expected_reads() if item[0] < CYCLE.overrun_start]
    assert [round(CYCLE.period_of(index) * 1e9) for index, _, _ in listed][:3] == [50, 36, 32]
    assert all(first ^ second == 0xFFFF for (_, _, first), (_, _, second) in zip(listed, listed[1:]))
    assert CYCLE.edge(index_at(32, "read")) - CYCLE.edge(index_at(32, "write")) == pytest.approx(32e-9)


@pytest.mark.parametrize("variant, least, overrun", [(8, 30, 12), (12, 40, 25), (13, 50, 30)])
def test_each_supply_reaches_under_its_row_and_overruns_below(variant, least, overrun):
    sequence = CYCLES[variant]
    listed = sorted({round(sequence.period_of(index) * 1e9) for index in range(2, sequence.overrun_start)})
    assert len([period for period in listed if period < least]) >= 3
    assert round(sequence.overrun * 1e9) == overrun < listed[0]


@pytest.mark.parametrize("variant", [8, 12, 13])
def test_overrun_writes_every_row_with_its_inverse_and_reads_every_row(variant):
    sequence = CYCLES[variant]
    segment = sequence.cycles[sequence.overrun_start:sequence.overrun_end]
    memory = sequence.replay()[1]
    before = [checker_word(row) for row in range(ROWS)]
    for item in sequence.cycles[:sequence.overrun_start]:
        if item[0] == "write":
            before[item[1]] = item[2]
    writes = {item[1]: item[2] for item in segment if item[0] == "write"}
    assert sorted(writes) == list(range(ROWS))
    assert all(writes[row] ^ before[row] == 0xFFFF and memory[row] == writes[row] for row in range(ROWS))
    assert sorted(item[1] for item in segment if item[0] == "read") == list(range(ROWS))
    assert all(item[0] == "idle" for item in sequence.cycles[sequence.overrun_end:])


def test_plans_share_one_frame():
    frames = [[item for item in sequence.cycles] for sequence in CYCLES.values()]
    assert all(frame == frames[0] for frame in frames)


# LEAST CYCLE
def test_every_period_passes(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["least_cycle_ns"] == pytest.approx(24.0)
    assert values["cells_changed"] == 0
    assert values["edges_lost"] == 16


def test_wrong_read_ends_the_cycle(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, wrong={30})
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["least_cycle_ns"] == pytest.approx(32.0)


def test_write_without_pulse_ends_the_cycle(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, missing={26})
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["least_cycle_ns"] == pytest.approx(28.0)


@pytest.mark.parametrize("read, write, least", [(32, 24, 36), (24, 32, 36)])
def test_longest_failing_period_wins(tmp_path, monkeypatch, capsys, read, write, least):
    write_run(tmp_path, wrong={read}, missing={write})
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["least_cycle_ns"] == pytest.approx(least)


def test_pass_after_a_failure_does_not_count(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, wrong={28})
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["least_cycle_ns"] == pytest.approx(30.0)


def test_read_settling_after_the_next_edge_fails(tmp_path, monkeypatch, capsys):
    # At 26 ns the read's outputs move 25.8 ns after its edge, past the sample 0.5 ns before the next.
    write_run(tmp_path, delays={26: 25.8e-9})
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["least_cycle_ns"] == pytest.approx(28.0)


def test_longest_period_failing_gives_no_least_cycle(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, missing={50})
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status == 0 and "least_cycle_ns" not in values


def test_overrun_failures_do_not_set_the_least_cycle(tmp_path, monkeypatch, capsys):
    # Every other overrun write has no pulse and its reads see the unwritten words.
    write_run(tmp_path)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["least_cycle_ns"] == pytest.approx(24.0)


def test_low_supply_plan(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, sequence=LOW, supply=0.9, wrong={46})
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["least_cycle_ns"] == pytest.approx(48.0)


def test_plan_at_another_supply_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, sequence=LOW, supply=1.0)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


# ACCESS
def test_access_comes_from_the_read_at_50_ns(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, delays={50: 9e-9, 46: 12e-9})
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["access_ns"] == pytest.approx(9.1, abs=0.02)


def test_access_at_the_longest_period_where_50_ns_is_missing(monkeypatch):
    sequence = CYCLES[12]
    import sequence as plans
    monkeypatch.setattr(plans, "ACCESS_PERIOD", 47e-9)
    assert sequence.access_period() == pytest.approx(70e-9)
    monkeypatch.setattr(plans, "ACCESS_PERIOD", 50e-9)
    assert sequence.access_period() == pytest.approx(50e-9)


def test_wrong_read_at_50_ns_counts_until_the_sample(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, wrong={50})
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["access_ns"] == pytest.approx(49.5, abs=0.05)


def test_read_that_moves_nothing_leaves_the_access_unmeasured(tmp_path, monkeypatch, capsys):
    # The outputs hold the word of the read at 50 ns before it, as after a lost read.
    first = next(word for index, _, word in CYCLE.expected_reads() if index == index_at(50, "read"))
    write_run(tmp_path, initial=first)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status == 0 and "access_ns" not in values
    assert values["cells_changed"] == 0


# OVERRUN
def test_lost_write_that_leaves_its_row_counts_nothing(tmp_path, monkeypatch, capsys):
    lost = overrun_writes()[1]
    taken = default_taken(CYCLE) - {lost}
    write_run(tmp_path, taken=taken)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status == 0 and values["cells_changed"] == 0


def test_lost_write_that_reaches_its_row_counts_every_bit(tmp_path, monkeypatch, capsys):
    lost = overrun_writes()[1]
    taken = default_taken(CYCLE) - {lost}
    applied = {index for index in default_taken(CYCLE) if CYCLE.cycles[index][0] == "write"}
    write_run(tmp_path, taken=taken, applied=applied)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["cells_changed"] == COLUMNS


def test_taken_write_that_never_arrives_counts_every_bit(tmp_path, monkeypatch, capsys):
    missed = overrun_writes()[0]
    applied = {index for index in default_taken(CYCLE) if CYCLE.cycles[index][0] == "write"} - {missed}
    write_run(tmp_path, applied=applied)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["cells_changed"] == COLUMNS


@pytest.mark.parametrize("flips", [[(3, 5)], [(3, 5), (14, 0)]])
def test_changed_cell_outside_the_writes_counts(tmp_path, monkeypatch, capsys, flips):
    write_run(tmp_path, flips=flips)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["cells_changed"] == len(flips)


def test_order_of_taken_writes_sets_the_word(tmp_path, monkeypatch, capsys):
    # The falling list and the overrun both write row 0; the later, overrun word must stand.
    first = index_at(50, "write")
    assert CYCLE.cycles[first][1] == 0
    write_run(tmp_path, taken=default_taken(CYCLE) | {CYCLE.overrun_start})
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["cells_changed"] == 0
    memory = cycle.memory_after(CYCLE, [index in default_taken(CYCLE) | {CYCLE.overrun_start}
                                        for index in range(len(CYCLE.cycles))])
    assert memory[0] == CYCLE.cycles[CYCLE.overrun_start][2] != CYCLE.cycles[first][2]


def test_overrun_without_a_lost_edge_fails(tmp_path, monkeypatch, capsys):
    taken = {index for index, item in enumerate(CYCLE.cycles) if item[0] != "idle"}
    write_run(tmp_path, taken=taken)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_edges_lost_counts_every_access(tmp_path, monkeypatch, capsys):
    taken = default_taken(CYCLE) - {index_at(24, "read")}
    write_run(tmp_path, taken=taken)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["edges_lost"] == 17
    assert values["least_cycle_ns"] == pytest.approx(24.0)


def test_act_after_an_idle_edge_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, act_after_idle=True)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


# MISSING AND GARBLED INPUTS
def test_other_sequence_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, variant=2)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


@pytest.mark.parametrize("name", ["wwlen.txt", "act.txt", "cells.txt", "pattern.txt"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


@pytest.mark.parametrize("name", ["pattern.txt", "act.txt"])
def test_garbled_file_fails(tmp_path, monkeypatch, capsys, name):
    write_run(tmp_path)
    text = (tmp_path / name).read_text().splitlines()
    text[300] = text[300].replace("e", "x", 1)
    (tmp_path / name).write_text("\n".join(text))
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_garbled_cells_fail(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    text = (tmp_path / "cells.txt").read_text().splitlines()
    text[40] = text[40].split()[0] + " high"
    (tmp_path / "cells.txt").write_text("\n".join(text))
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


@pytest.mark.parametrize("name, keep", [("pattern.txt", 5000), ("act.txt", 8000)])
def test_truncated_run_fails(tmp_path, monkeypatch, capsys, name, keep):
    write_run(tmp_path)
    text = (tmp_path / name).read_text().splitlines()
    (tmp_path / name).write_text("\n".join(text[:keep]))
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_rising_periods_fail():
    with pytest.raises(MeasureError):
        cycle.least_cycle([(40e-9, []), (45e-9, [])])


# RESULT LINES
def test_least_cycle_of_log_reads_the_figure():
    text = "cycle: at 30 ns the read of row 7 had 16 wrong bits\nleast_cycle_ns = 32.0\ncells_changed = 0\n"
    assert cycle.least_cycle_of_log(text) == (32.0, False)


def test_least_cycle_of_log_takes_a_failed_longest_period_as_a_bound():
    text = "cycle: the longest period, 80 ns, failed\ncells_changed = 0\n"
    assert cycle.least_cycle_of_log(text) == (80.0, True)


@pytest.mark.parametrize("text", ["", "cycle: garbled\n", "least_cycle_ns = \n"])
def test_least_cycle_of_log_without_a_figure_fails(text):
    with pytest.raises((cycle.MeasureError, ValueError)):
        cycle.least_cycle_of_log(text)
