import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cycle  # noqa: E402
from pattern import MeasureError  # noqa: E402
from sequence import COLUMNS, SEQUENCES  # noqa: E402

SUPPLY = 1.0
CYCLE = SEQUENCES[cycle.CYCLE_VARIANT]


def ramp(time, start, before, after, width=0.2e-9):
    share = np.clip((time - start) / width, 0, 1)
    return before + (after - before) * share


def index_at(period, kind):
    """Cycle index of the write or read at a period in ns."""
    for index, item in enumerate(CYCLE.cycles):
        if item[0] == kind and round(CYCLE.period_of(index) * 1e9) == period:
            return index
    raise KeyError(period)


def write_run(folder, delays=None, wrong=(), missing=(), variant=None):
    """pattern.txt and wwlen.txt of the cycle sequence; reads and writes are named by their period in ns."""
    delays = delays or {}
    time = np.unique(np.concatenate([np.linspace(0, CYCLE.stop, 8001), np.linspace(0, CYCLE.stop, 313)]))
    clock = np.zeros_like(time)
    for index in range(len(CYCLE.cycles)):
        edge = CYCLE.edge(index)
        clock = np.maximum(clock, ramp(time, edge - 0.25e-9, 0, SUPPLY, 0.5e-9)
                           * (time < edge + CYCLE.period_of(index) / 2))
    outputs = np.zeros((COLUMNS, len(time)))
    previous = 0
    for index, row, word in CYCLE.expected_reads():
        period = round(CYCLE.period_of(index) * 1e9)
        edge = CYCLE.edge(index)
        if period in wrong:
            word ^= 1 << 6
        delay = delays.get(period, 6e-9)
        for bit in range(COLUMNS):
            before = ((previous >> bit) & 1) * SUPPLY
            after = ((word >> bit) & 1) * SUPPLY
            outputs[bit] = np.where(time >= edge, ramp(time, edge + delay, before, after), outputs[bit])
        previous = word
    enable = np.zeros_like(time)
    for index, item in enumerate(CYCLE.cycles):
        if item[0] == "write" and round(CYCLE.period_of(index) * 1e9) not in missing:
            start = CYCLE.edge(index) + 3e-9
            enable += ramp(time, start, 0, SUPPLY, 0.5e-9) - ramp(time, start + 6e-9, 0, SUPPLY, 0.5e-9)
    names = ["time", "v(vdd)", "v(clk)", "v(variant)"] + [f"v(q{c})" for c in range(COLUMNS)]
    columns = [time, np.full_like(time, SUPPLY), clock, np.full_like(time, variant or CYCLE.variant)] + list(outputs)
    np.savetxt(folder / "pattern.txt", np.array(columns).T, header=" ".join(names), comments="")
    np.savetxt(folder / "wwlen.txt", np.array([time, enable]).T, header="time v(xmacro.wwlen)", comments="")


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = cycle.main()
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    return status, {name: float(value) for name, value in values.items()}


def test_sequence_periods_fall_and_reads_toggle():
    reads = CYCLE.expected_reads()
    assert [round(CYCLE.period_of(index) * 1e9) for index, _, _ in reads][:3] == [50, 46, 44]
    assert all(first ^ second == 0xFFFF for (_, _, first), (_, _, second) in zip(reads, reads[1:]))
    assert CYCLE.edge(index_at(40, "read")) - CYCLE.edge(index_at(40, "write")) == pytest.approx(40e-9)


def test_every_period_passes(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["least_cycle_ns"] == pytest.approx(24.0)


def test_wrong_read_ends_the_cycle(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, wrong={30})
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["least_cycle_ns"] == pytest.approx(32.0)


def test_write_without_pulse_ends_the_cycle(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, missing={26})
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert values["least_cycle_ns"] == pytest.approx(28.0)


@pytest.mark.parametrize("read, write, least", [(36, 24, 38), (24, 36, 38)])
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


def test_longest_period_failing_gives_no_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, missing={50})
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status == 0 and not values


def test_other_sequence_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, variant=2)
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_missing_enable_file_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "wwlen.txt").unlink()
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    text = (tmp_path / "pattern.txt").read_text().splitlines()
    text[300] = text[300].replace("e", "x", 1)
    (tmp_path / "pattern.txt").write_text("\n".join(text))
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_truncated_run_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    text = (tmp_path / "pattern.txt").read_text().splitlines()
    (tmp_path / "pattern.txt").write_text("\n".join(text[:5000]))
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_rising_periods_fail():
    with pytest.raises(MeasureError):
        cycle.least_cycle([(40e-9, []), (45e-9, [])])
