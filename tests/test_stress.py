import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import stress  # noqa: E402
from sequence import COLUMNS, ROWS, SEQUENCES, STRESS_WAIT  # noqa: E402

SUPPLY = 1.8
STRESS = SEQUENCES[4]


def ramp(time, start, before, after, width=0.2e-9):
    return before + (after - before) * np.clip((time - start) / width, 0, 1)


def write_run(folder, drops=(0.150, 0.150), flip=None, cells=None, wrong_read=False):
    time = np.unique(np.concatenate([np.linspace(0, STRESS.stop, 20001), [STRESS.first_edge - 1e-9]]))
    clock = np.zeros_like(time)
    for index in range(len(STRESS.cycles)):
        edge = STRESS.edge(index)
        clock = np.maximum(clock, ramp(time, edge - 0.25e-9, 0, SUPPLY, 0.5e-9) * (time < edge + 25e-9))
    outputs = np.zeros((COLUMNS, len(time)))
    for number, (index, row, word) in enumerate(STRESS.expected_reads()):
        edge = STRESS.edge(index)
        if wrong_read and number == 3:
            word ^= 0x10
        for bit in range(COLUMNS):
            outputs[bit] = np.where(time >= edge + 10e-9, ((word >> bit) & 1) * SUPPLY, outputs[bit])
    names = ["time", "v(vdd)", "v(clk)", "v(variant)"] + [f"v(q{c})" for c in range(COLUMNS)]
    columns = [time, np.full_like(time, SUPPLY), clock, np.full_like(time, STRESS.variant)] + list(outputs)
    np.savetxt(folder / "pattern.txt", np.array(columns).T, header=" ".join(names), comments="")

    # The drop moves linearly from the first value to the second across the window.
    start = STRESS.stress[0] + STRESS_WAIT
    share = np.clip((time - start) / (STRESS.first_edge - start), 0, 1)
    drop = np.where(time > STRESS.stress[0], drops[0] + (drops[1] - drops[0]) * share, 0.0)
    drop = np.where(time < start, 0.3, drop)
    columns = [time, np.full_like(time, SUPPLY), SUPPLY - drop]
    np.savetxt(folder / "rails.txt", np.array(columns).T, header="time v(vdd) v(xmacro.vdda)", comments="")

    _, memory = STRESS.replay()
    lines = ["node voltage"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            bit = (memory[row] >> column) & 1
            if flip == (row, column):
                bit ^= 1
            lines.append(f"xmacro.xarray.xr{row}c{column}_q {bit * SUPPLY:.4f}")
            lines.append(f"xmacro.xarray.xr{row}c{column}_qb {(1 - bit) * SUPPLY:.4f}")
    if cells is not None:
        lines = cells(lines)
    (folder / "cells.txt").write_text("\n".join(lines) + "\n")


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = stress.main()
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return status, values


def test_clean_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["bit_errors"] == [0]
    assert values["drop_mv"] == pytest.approx([150, 150], abs=0.5)


@pytest.mark.parametrize("drops", [(0.120, 0.170), (0.170, 0.120)])
def test_drop_least_and_greatest(tmp_path, monkeypatch, capsys, drops):
    write_run(tmp_path, drops=drops)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["drop_mv"] == pytest.approx([120, 170], abs=0.5)


def test_drop_before_wait_ends_is_ignored(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert max(values["drop_mv"]) < 200


def test_flipped_cell_counts(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, flip=(9, 4))
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["bit_errors"] == [1]


def test_written_row_is_expected_new_data(tmp_path, monkeypatch, capsys):
    # Row 3 holds the stress-mode write, so its preload value is now an error.
    def preload_row3(lines):
        result = []
        for line in lines:
            name, value = line.split()
            if name.startswith("xmacro.xarray.xr3c"):
                column = int(name.split("c")[-1].split("_")[0])
                bit = (3 + column) % 2
                high = name.endswith("_q")
                value = f"{(bit if high else 1 - bit) * SUPPLY:.4f}"
            result.append(f"{name} {value}")
        return result
    write_run(tmp_path, cells=preload_row3)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["bit_errors"][0] > 0


def test_wrong_read_counts(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, wrong_read=True)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["bit_errors"] == [1]


def test_missing_cell_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, cells=lambda lines: lines[:-1])
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_garbled_cell_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, cells=lambda lines: lines[:5] + ["xmacro.xarray.xr4c4_q 1.8?"] + lines[6:])
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_missing_rails_fail(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "rails.txt").unlink()
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values
