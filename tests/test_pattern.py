import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pattern  # noqa: E402
from sequence import COLUMNS, SEQUENCES  # noqa: E402

SUPPLY = 1.2
CASES = Path(__file__).resolve().parent / "cases"
SHORT = SEQUENCES[2]


def ramp(time, start, before, after, width=0.2e-9):
    share = np.clip((time - start) / width, 0, 1)
    return before + (after - before) * share


def write_run(folder, access=None, wrong=None, unsettled=None, drop_edge=False, splits=None):
    """A pattern.txt and split.txt for the short sequence with Q moving `access` after each read edge."""
    access = access or {}
    time = np.unique(np.concatenate([np.linspace(0, SHORT.stop, 4001),
                                     np.linspace(0, SHORT.stop, 157)]))
    clock = np.zeros_like(time)
    for index in range(len(SHORT.cycles)):
        if drop_edge and index == 5:
            continue
        edge = SHORT.edge(index)
        clock = np.maximum(clock, ramp(time, edge - 0.25e-9, 0, SUPPLY, 0.5e-9)
                           * (time < edge + SHORT.period / 2))
    outputs = np.zeros((COLUMNS, len(time)))
    previous = 0
    sense = np.zeros_like(time)
    bitline = np.full((COLUMNS, len(time)), SUPPLY)
    complement = np.full((COLUMNS, len(time)), SUPPLY)
    for number, (index, row, word) in enumerate(SHORT.expected_reads()):
        edge = SHORT.edge(index)
        delay = access.get(number, 10e-9)
        if wrong == number:
            word ^= 1
        for bit in range(COLUMNS):
            after = ((word >> bit) & 1) * SUPPLY
            if unsettled == number and bit == 3:
                after = 0.5 * SUPPLY
            before = ((previous >> bit) & 1) * SUPPLY
            outputs[bit] = np.where(time >= edge, ramp(time, edge + delay - 0.1e-9, before, after), outputs[bit])
            split = (splits or {}).get((number, bit), 0.2)
            falling = complement if (word >> bit) & 1 else bitline
            falling[bit] = np.where((time > edge + 5e-9) & (time < edge + 15e-9), SUPPLY - split, falling[bit])
        sense = np.maximum(sense, ramp(time, edge + 8e-9, 0, SUPPLY) * (time < edge + 12e-9))
        previous = word
    names = ["time", "v(vdd)", "v(clk)", "v(variant)"] + [f"v(q{c})" for c in range(COLUMNS)]
    columns = [time, np.full_like(time, SUPPLY), clock, np.full_like(time, SHORT.variant)] + list(outputs)
    np.savetxt(folder / "pattern.txt", np.array(columns).T, header=" ".join(names), comments="")
    names = ["time", "v(xmacro.sae)"] + [f"v(xmacro.bl{c})" for c in range(COLUMNS)] + \
            [f"v(xmacro.blb{c})" for c in range(COLUMNS)]
    columns = [time, sense] + list(bitline) + list(complement)
    np.savetxt(folder / "split.txt", np.array(columns).T, header=" ".join(names), comments="")


def write_enable(folder, widths=None, missing=None, glitch=None, stuck=False):
    """A wwlen.txt for the short sequence, each write raising WWLEN 6 ns after its edge."""
    widths = widths or {}
    time = np.unique(np.concatenate([np.linspace(0, SHORT.stop, 4001),
                                     np.linspace(0, SHORT.stop, 157)]))
    enable = np.zeros_like(time)
    writes = [index for index, cycle in enumerate(SHORT.cycles) if cycle[0] == "write"]
    pulses = [(SHORT.edge(index) + 6e-9, widths.get(number, 12e-9))
              for number, index in enumerate(writes) if number != missing]
    if glitch:
        pulses.append(glitch)
    for start, width in pulses:
        enable += ramp(time, start - 0.5e-9, 0, SUPPLY, 1e-9) - ramp(time, start + width - 0.5e-9, 0, SUPPLY, 1e-9)
    if stuck:
        enable = np.maximum(enable, ramp(time, SHORT.stop - 20e-9, 0, SUPPLY, 1e-9))
    np.savetxt(folder / "wwlen.txt", np.array([time, enable]).T, header="time v(xmacro.wwlen)", comments="")


def figures(folder, monkeypatch, capsys, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = pattern.main(list(arguments))
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    return status, {name: float(value) for name, value in values.items()}


def test_clean_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    status, values = figures(tmp_path, monkeypatch, capsys, "--split")
    assert status == 0
    assert values["bit_errors"] == 0
    assert values["t_access_ns"] == pytest.approx(10.0, abs=0.1)
    assert values["split_mv"] == pytest.approx(200, abs=1)


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_slowest_read_wins(tmp_path, monkeypatch, capsys, order):
    write_run(tmp_path, access={order[0]: 8e-9, order[1]: 14e-9})
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["t_access_ns"] == pytest.approx(14.0, abs=0.1)


@pytest.mark.parametrize("order", [(2, 9), (9, 2)])
def test_smallest_split_wins(tmp_path, monkeypatch, capsys, order):
    write_run(tmp_path, splits={(order[0], 4): 0.15, (order[1], 7): 0.06})
    status, values = figures(tmp_path, monkeypatch, capsys, "--split")
    assert values["split_mv"] == pytest.approx(60, abs=1)


def test_wrong_way_split_is_negative(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, splits={(3, 2): -0.05})
    status, values = figures(tmp_path, monkeypatch, capsys, "--split")
    assert values["split_mv"] == pytest.approx(-50, abs=1)


def test_wrong_bit_counts_as_a_read_until_the_sample(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, wrong=4)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["bit_errors"] == 1
    assert values["t_access_ns"] == pytest.approx(SHORT.period * 1e9 - 0.5, abs=0.01)


def test_unsettled_bit_counts(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, unsettled=6)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["bit_errors"] == 1


def test_read_settling_after_next_edge_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, access={3: 52e-9})
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["bit_errors"] > 0
    assert values["t_access_ns"] >= SHORT.period * 1e9 - 0.5


def test_read_without_sae_gives_no_split(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    table = np.loadtxt(tmp_path / "split.txt", skiprows=1)
    header = (tmp_path / "split.txt").read_text().split("\n")[0]
    edge = SHORT.edge(SHORT.expected_reads()[2][0])
    table[(table[:, 0] > edge) & (table[:, 0] < edge + SHORT.period), 1] = 0
    np.savetxt(tmp_path / "split.txt", table, header=header, comments="")
    status, values = figures(tmp_path, monkeypatch, capsys, "--split")
    assert status == 0
    assert "split_mv" not in values
    assert values["bit_errors"] == 0


def test_missing_clock_edge_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, drop_edge=True)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_missing_split_file_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "split.txt").unlink()
    status, values = figures(tmp_path, monkeypatch, capsys, "--split")
    assert status != 0 and not values


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    text = (tmp_path / "pattern.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "pattern.txt").write_text("\n".join(text))
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_truncated_run_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    text = (tmp_path / "pattern.txt").read_text().splitlines()
    (tmp_path / "pattern.txt").write_text("\n".join(text[:2000]))
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


# WWLEN PULSE WIDTH
def test_write_pulse_width(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    write_enable(tmp_path)
    status, values = figures(tmp_path, monkeypatch, capsys, "--split", "--wwl")
    assert status == 0
    assert values["wwl_pulse_ns"] == pytest.approx(12.0, abs=0.02)


def test_write_pulse_width_from_case(tmp_path, monkeypatch, capsys):
    # The sixth write of the case is 7.5 ns wide, the others 12 ns.
    write_run(tmp_path)
    shutil.copy(CASES / "pattern_wwlen" / "wwlen.txt", tmp_path / "wwlen.txt")
    status, values = figures(tmp_path, monkeypatch, capsys, "--wwl")
    assert status == 0
    assert values["wwl_pulse_ns"] == pytest.approx(7.5, abs=0.01)


def test_no_width_without_option(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    status, values = figures(tmp_path, monkeypatch, capsys, "--split")
    assert status == 0
    assert "wwl_pulse_ns" not in values


@pytest.mark.parametrize("order", [(1, 5), (5, 1)])
def test_narrowest_pulse_wins(tmp_path, monkeypatch, capsys, order):
    write_run(tmp_path)
    write_enable(tmp_path, widths={order[0]: 9e-9, order[1]: 6e-9})
    status, values = figures(tmp_path, monkeypatch, capsys, "--wwl")
    assert values["wwl_pulse_ns"] == pytest.approx(6.0, abs=0.02)


def test_glitch_in_a_read_counts(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    write_enable(tmp_path, glitch=(SHORT.edge(7) + 10e-9, 2e-9))
    status, values = figures(tmp_path, monkeypatch, capsys, "--wwl")
    assert values["wwl_pulse_ns"] == pytest.approx(2.0, abs=0.02)


def test_write_without_pulse_is_zero(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    write_enable(tmp_path, missing=6)
    status, values = figures(tmp_path, monkeypatch, capsys, "--wwl")
    assert status == 0
    assert values["wwl_pulse_ns"] == 0


def test_settling_at_the_start_is_not_a_pulse(tmp_path, monkeypatch, capsys):
    # The run starts from uic, and WWLEN settles within its first nanoseconds.
    write_run(tmp_path)
    write_enable(tmp_path, glitch=(0.0, 1e-9))
    status, values = figures(tmp_path, monkeypatch, capsys, "--wwl")
    assert status == 0
    assert values["wwl_pulse_ns"] == pytest.approx(12.0, abs=0.02)


def test_enable_high_as_accesses_start_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    write_enable(tmp_path, glitch=(SHORT.edge(0) - 30e-9, 10e-9))
    status, values = figures(tmp_path, monkeypatch, capsys, "--wwl")
    assert status != 0 and not values


def test_enable_high_at_end_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    write_enable(tmp_path, stuck=True)
    status, values = figures(tmp_path, monkeypatch, capsys, "--wwl")
    assert status != 0 and not values


def test_missing_enable_file_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    status, values = figures(tmp_path, monkeypatch, capsys, "--wwl")
    assert status != 0 and not values


def test_garbled_enable_file_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    write_enable(tmp_path)
    text = (tmp_path / "wwlen.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "wwlen.txt").write_text("\n".join(text))
    status, values = figures(tmp_path, monkeypatch, capsys, "--wwl")
    assert status != 0 and not values


# CELLS AT THE END
def write_cells(folder, memory, flips=(), middle=None, drop=None):
    """A cells.txt holding the given words, with some cells flipped, one at its midpoint, or one node left out."""
    lines = ["node voltage"]
    for row in range(16):
        for column in range(COLUMNS):
            bit = ((memory[row] >> column) & 1) ^ ((row, column) in flips)
            high, low = (bit * SUPPLY, (1 - bit) * SUPPLY) if middle != (row, column) else (0.55, 0.65)
            for side, level in (("q", high), ("qb", low)):
                if drop != (row, column, side):
                    lines.append(f"xmacro.xarray.xr{row}c{column}_{side} {level:.4f}")
    (folder / "cells.txt").write_text("\n".join(lines) + "\n")


def final_words():
    return SHORT.replay()[1]


def test_cells_as_written(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    write_cells(tmp_path, final_words())
    status, values = figures(tmp_path, monkeypatch, capsys, "--cells")
    assert status == 0
    assert values["bit_errors"] == 0


@pytest.mark.parametrize("flips", [((3, 0),), ((3, 1),), ((3, 0), (8, 7), (14, 15))])
def test_flipped_cells_in_rows_never_read_count(tmp_path, monkeypatch, capsys, flips):
    # Row 3 holds 1 in column 0 and 0 in column 1, so both directions of a flip are seen.
    write_run(tmp_path)
    write_cells(tmp_path, final_words(), flips=flips)
    status, values = figures(tmp_path, monkeypatch, capsys, "--cells")
    assert status == 0
    assert values["bit_errors"] == len(flips)


def test_cells_without_option_are_not_read(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    write_cells(tmp_path, final_words(), flips=((3, 0),))
    _, values = figures(tmp_path, monkeypatch, capsys)
    assert values["bit_errors"] == 0


def test_row_left_at_its_written_inverse_counts(tmp_path, monkeypatch, capsys):
    # Row 15 takes its inverse and then its checkerboard again; a lost second write leaves 16 wrong cells.
    words = list(final_words())
    words[15] ^= 0xFFFF
    write_run(tmp_path)
    write_cells(tmp_path, words)
    _, values = figures(tmp_path, monkeypatch, capsys, "--cells")
    assert values["bit_errors"] == 16


def test_cell_at_its_midpoint_counts(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    write_cells(tmp_path, final_words(), middle=(9, 4))
    _, values = figures(tmp_path, monkeypatch, capsys, "--cells")
    assert values["bit_errors"] == 1


def test_read_and_cell_errors_add(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, wrong=2)
    write_cells(tmp_path, final_words(), flips=((3, 0),))
    _, values = figures(tmp_path, monkeypatch, capsys, "--cells")
    assert values["bit_errors"] == 2


def test_missing_cells_fail(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    status, _ = figures(tmp_path, monkeypatch, capsys, "--cells")
    assert status == 1


def test_cell_node_left_out_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    write_cells(tmp_path, final_words(), drop=(12, 3, "qb"))
    status, _ = figures(tmp_path, monkeypatch, capsys, "--cells")
    assert status == 1


@pytest.mark.parametrize("text", ["", "node voltage\nxmacro.xarray.xr0c0_q high\n",
                                  "voltage node\n", "node voltage\nxmacro.xarray.xr16c0_q 1.2\n"])
def test_garbled_cells_fail(tmp_path, monkeypatch, capsys, text):
    write_run(tmp_path)
    (tmp_path / "cells.txt").write_text(text)
    status, _ = figures(tmp_path, monkeypatch, capsys, "--cells")
    assert status == 1
