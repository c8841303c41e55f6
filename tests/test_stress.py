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


def rail(time, level=0.150, tau=0.5e-6, delay=0.0, pulses=()):
    """Drop that settles exponentially after STRESS rises, with flat-topped pulses to given values."""
    rise, fall = STRESS.stress
    start = rise + delay
    drop = np.where(time >= start, level * (1 - np.exp(-np.clip(time - start, 0, None) / tau)), 0.0)
    for start, value in pulses:
        top = (time >= start) & (time <= start + 1e-9)
        drop = np.where(top, value, drop)
    return np.where(time > fall + 1e-9, 0.0, drop)


def write_run(folder, flip=None, cells=None, wrong_read=False, **shape):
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

    columns = [time, np.full_like(time, SUPPLY), SUPPLY - rail(time, **shape)]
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


# A write that dips the rail and an access that lifts it, in both orders within the accesses
@pytest.mark.parametrize("order", [(0, 5), (5, 0)])
def test_drop_least_and_greatest(tmp_path, monkeypatch, capsys, order):
    high, low = (STRESS.edge(index) + 2e-9 for index in order)
    write_run(tmp_path, pulses=[(high, 0.185), (low, 0.120)])
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["drop_mv"] == pytest.approx([120, 185], abs=0.5)


def test_drop_in_the_last_stress_access_counts(tmp_path, monkeypatch, capsys):
    last = max(index for index, _, _ in STRESS.expected_reads() if STRESS.edge(index) < STRESS.stress[1])
    write_run(tmp_path, pulses=[(STRESS.edge(last) + 5e-9, 0.180)])
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["drop_mv"] == pytest.approx([150, 180], abs=0.5)


def test_drop_outside_the_interval_is_ignored(tmp_path, monkeypatch, capsys):
    # A spike during the wait counts for settling only, and the rail back at VDD after STRESS falls
    # is the normal mode's, so the least drop stays at the regulated value.
    wait_end = STRESS.stress[0] + STRESS_WAIT
    write_run(tmp_path, pulses=[(wait_end - 2e-9, 0.300)])
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["drop_mv"] == pytest.approx([150, 150], abs=0.5)


@pytest.mark.parametrize("tau", [0.5e-6, 1e-6])
def test_settling_of_an_exponential(tmp_path, monkeypatch, capsys, tau):
    write_run(tmp_path, tau=tau)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status == 0
    remainder = 0.150 * np.exp(-(STRESS.first_edge - STRESS.stress[0]) / tau)
    expected = tau * np.log(0.150 / (0.010 + remainder))
    assert values["settling_us"] == pytest.approx([expected * 1e6], rel=0.005)


def test_late_excursion_sets_settling(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, tau=0.2e-6, pulses=[(4e-6, 0.165)])
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["settling_us"] == pytest.approx([3.951], abs=0.002)


def test_rail_still_moving_after_the_wait(tmp_path, monkeypatch, capsys):
    # Settles from 5.0 us with 0.1 us, so it enters the band around the drop at the first edge
    # (5.25 us) at 5.19 us, 5.14 us after STRESS rose.
    write_run(tmp_path, tau=0.1e-6, delay=4.95e-6)
    status, values = figures(tmp_path, monkeypatch, capsys)
    final = 0.150 * (1 - np.exp(-2.5))
    expected = 4.95 + 0.1 * np.log(0.150 / (0.150 - final + 0.010))
    assert values["settling_us"] == pytest.approx([expected], abs=0.002)
    assert values["settling_us"][0] > STRESS_WAIT * 1e6


def test_rail_that_never_moves_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, level=0.0)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_flipped_cell_counts(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, flip=(9, 4))
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["bit_errors"] == [1]


def test_row_left_at_its_inverse_counts(tmp_path, monkeypatch, capsys):
    # Row 3 is written back to its preload in stress mode, so a row still holding the inverse is 16 errors.
    _, memory = STRESS.replay()
    inverse = memory[3] ^ 0xFFFF

    def row3_inverse(lines):
        result = []
        for line in lines:
            name, value = line.split()
            if name.startswith("xmacro.xarray.xr3c"):
                column = int(name.split("c")[-1].split("_")[0])
                bit = (inverse >> column) & 1
                value = f"{(bit if name.endswith('_q') else 1 - bit) * SUPPLY:.4f}"
            result.append(f"{name} {value}")
        return result
    write_run(tmp_path, cells=row3_inverse)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["bit_errors"] == [16]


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


def test_garbled_rails_fail(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    lines = (tmp_path / "rails.txt").read_text().split("\n")
    lines[5000] = lines[5000].replace("e", "x", 1)
    (tmp_path / "rails.txt").write_text("\n".join(lines))
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_rails_ending_before_stress_falls_fail(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    lines = (tmp_path / "rails.txt").read_text().split("\n")
    (tmp_path / "rails.txt").write_text("\n".join(lines[:18000]))
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values
