import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import read_path  # noqa: E402
from sequence import COLUMNS, SEQUENCES  # noqa: E402

SUPPLY = 1.0
SOLID = SEQUENCES[9]


def ramp(time, start, before, after, width):
    share = np.clip((time - start) / width, 0, 1)
    return before + (after - before) * share


def figures(folder, monkeypatch, capsys, run):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = read_path.main([run])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    return status, {name: float(value) for name, value in values.items()}


def save(path, names, columns):
    np.savetxt(path, np.array(columns).T, header=" ".join(names), comments="")


def test_solid_sequence_reads_zeros_then_ones():
    assert SOLID.expected_reads() == [(4, 5, 0x0000), (5, 10, 0xFFFF)]


# COLUMN BENCH
# PCHB rises over 2.0 to 2.2 ns, the wordline over 3.0 to 3.5 ns and SAE over 6.0 to 6.2 ns, so
# SAE is at half the supply 6.1 - 3.25 = 2.85 ns after the wordline. The falling lines fall from 3 ns.
def write_column(folder, zero_slope=0.1e9, one_slope=0.05e9, sense=((6.0e-9, 6.2e-9),), wordline=3.0e-9,
                 zero_line="v(bl_zero)", one_line="v(blb_one)", drop=None):
    time = np.unique(np.concatenate([np.linspace(0, 10e-9, 2001), np.linspace(0, 10e-9, 77)]))
    columns = {"time": time, "v(vdd)": np.full_like(time, SUPPLY),
               "v(pchb)": ramp(time, 2.0e-9, 0, SUPPLY, 0.2e-9),
               "v(wl)": ramp(time, wordline, 0, SUPPLY, 0.5e-9),
               "v(sae)": np.zeros_like(time)}
    for start, end in sense:
        columns["v(sae)"] += ramp(time, start, 0, SUPPLY, end - start) - ramp(time, start + 2e-9, 0, SUPPLY, 0.2e-9)
    for name in ("v(bl_zero)", "v(blb_zero)", "v(bl_one)", "v(blb_one)"):
        columns[name] = np.full_like(time, SUPPLY)
    columns[zero_line] = SUPPLY - zero_slope * np.clip(time - 3e-9, 0, None)
    columns[one_line] = SUPPLY - one_slope * np.clip(time - 3e-9, 0, None)
    if drop:
        del columns[drop]
    save(folder / "column.txt", list(columns), list(columns.values()))


def test_column_known_answer(tmp_path, monkeypatch, capsys):
    write_column(tmp_path)
    status, values = figures(tmp_path, monkeypatch, capsys, "column")
    assert status == 0
    assert values["split_zero_mv"] == pytest.approx(310, abs=0.5)
    assert values["split_one_mv"] == pytest.approx(155, abs=0.5)
    assert values["split_mv"] == pytest.approx(155, abs=0.5)
    assert values["wl_to_sae_ns"] == pytest.approx(2.85, abs=0.005)
    assert values["pchb_to_wl_ns"] == pytest.approx(1.15, abs=0.005)
    assert values["wl_rise_ns"] == pytest.approx(0.4, abs=0.005)
    assert values["sae_rise_ns"] == pytest.approx(0.16, abs=0.005)


@pytest.mark.parametrize("slopes, least", [((0.04e9, 0.08e9), 124), ((0.08e9, 0.04e9), 124)])
def test_column_least_of_either_order(tmp_path, monkeypatch, capsys, slopes, least):
    write_column(tmp_path, zero_slope=slopes[0], one_slope=slopes[1])
    status, values = figures(tmp_path, monkeypatch, capsys, "column")
    assert values["split_mv"] == pytest.approx(least, abs=0.5)
    assert min(values["split_zero_mv"], values["split_one_mv"]) == pytest.approx(least, abs=0.5)


def test_column_wrong_line_falling_is_negative(tmp_path, monkeypatch, capsys):
    write_column(tmp_path, zero_line="v(blb_zero)")
    status, values = figures(tmp_path, monkeypatch, capsys, "column")
    assert values["split_zero_mv"] == pytest.approx(-310, abs=0.5)
    assert values["split_mv"] == pytest.approx(-310, abs=0.5)


def test_column_two_sense_pulses_fail(tmp_path, monkeypatch, capsys):
    write_column(tmp_path, sense=((4.0e-9, 4.2e-9), (6.5e-9, 6.7e-9)))
    status, values = figures(tmp_path, monkeypatch, capsys, "column")
    assert status != 0 and not values


def test_column_no_sense_fails(tmp_path, monkeypatch, capsys):
    write_column(tmp_path, sense=())
    status, values = figures(tmp_path, monkeypatch, capsys, "column")
    assert status != 0 and not values


def test_column_wordline_after_sense_fails(tmp_path, monkeypatch, capsys):
    write_column(tmp_path, wordline=6.5e-9)
    status, values = figures(tmp_path, monkeypatch, capsys, "column")
    assert status != 0 and not values


def test_column_missing_line_fails(tmp_path, monkeypatch, capsys):
    write_column(tmp_path, drop="v(blb_one)")
    status, values = figures(tmp_path, monkeypatch, capsys, "column")
    assert status != 0 and not values


def test_column_missing_file_fails(tmp_path, monkeypatch, capsys):
    status, values = figures(tmp_path, monkeypatch, capsys, "column")
    assert status != 0 and not values


def test_column_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write_column(tmp_path)
    lines = (tmp_path / "column.txt").read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    (tmp_path / "column.txt").write_text("\n".join(lines))
    status, values = figures(tmp_path, monkeypatch, capsys, "column")
    assert status != 0 and not values


# WHOLE MACRO
# Each read's PCHB rises 2 ns after its edge, the wordline 3 ns and SAE 7 ns after it, all over
# 0.2 ns, and each column's falling line drops by its split between 4 and 6 ns.
def write_macro(folder, splits=None, wrong_way=(), sense_twice=None, drop=None):
    time = np.unique(np.concatenate([np.linspace(0, SOLID.stop, 6001), np.linspace(0, SOLID.stop, 113)]))
    clock = np.zeros_like(time)
    for index in range(len(SOLID.cycles)):
        edge = SOLID.edge(index)
        clock = np.maximum(clock, ramp(time, edge - 0.25e-9, 0, SUPPLY, 0.5e-9) * (time < edge + SOLID.period / 2))
    timing = {"v(xmacro.pchb)": np.zeros_like(time), "v(xmacro.sae)": np.zeros_like(time),
              "v(xmacro.wl5)": np.zeros_like(time), "v(xmacro.wl10)": np.zeros_like(time)}
    bitline = np.full((COLUMNS, len(time)), SUPPLY)
    complement = np.full((COLUMNS, len(time)), SUPPLY)
    for number, (index, row, word) in enumerate(SOLID.expected_reads()):
        edge = SOLID.edge(index)
        inside = (time < edge + 20e-9)
        timing["v(xmacro.pchb)"] += ramp(time, edge + 2e-9, 0, SUPPLY, 0.2e-9) * inside
        timing[f"v(xmacro.wl{row})"] += ramp(time, edge + 3e-9, 0, SUPPLY, 0.2e-9) * inside
        timing["v(xmacro.sae)"] += ramp(time, edge + 7e-9, 0, SUPPLY, 0.2e-9) * inside
        if sense_twice == number:
            timing["v(xmacro.sae)"] -= ramp(time, edge + 8e-9, 0, SUPPLY, 0.2e-9) * inside
            timing["v(xmacro.sae)"] += ramp(time, edge + 9e-9, 0, SUPPLY, 0.2e-9) * inside
        for bit in range(COLUMNS):
            split = (splits or {}).get((number, bit), 0.3)
            falling = complement if bool((word >> bit) & 1) != ((number, bit) in wrong_way) else bitline
            falling[bit] -= ramp(time, edge + 4e-9, 0, split, 2e-9) * inside
    pins = [time, np.full_like(time, SUPPLY), clock, np.full_like(time, SOLID.variant)]
    save(folder / "pattern.txt", ["time", "v(vdd)", "v(clk)", "v(variant)"], pins)
    if drop:
        del timing[drop]
    save(folder / "timing.txt", ["time"] + list(timing), [time] + list(timing.values()))
    names = ["time", "v(xmacro.sae)"] + [f"v(xmacro.bl{c})" for c in range(COLUMNS)] + \
            [f"v(xmacro.blb{c})" for c in range(COLUMNS)]
    save(folder / "split.txt", names, [time, timing.get("v(xmacro.sae)", np.zeros_like(time))]
         + list(bitline) + list(complement))


def test_macro_known_answer(tmp_path, monkeypatch, capsys):
    write_macro(tmp_path, splits={(0, 3): 0.25, (1, 12): 0.2})
    status, values = figures(tmp_path, monkeypatch, capsys, "macro")
    assert status == 0
    assert values["row5_split_mv"] == pytest.approx(250, abs=0.5)
    assert values["row5_split_column"] == 3
    assert values["row10_split_mv"] == pytest.approx(200, abs=0.5)
    assert values["row10_split_column"] == 12
    assert values["row5_wl_to_sae_ns"] == pytest.approx(4.0, abs=0.005)
    assert values["row10_pchb_to_wl_ns"] == pytest.approx(1.0, abs=0.005)
    assert values["row10_sae_rise_ns"] == pytest.approx(0.16, abs=0.005)


@pytest.mark.parametrize("columns", [(2, 9), (9, 2)])
def test_macro_least_column_in_either_order(tmp_path, monkeypatch, capsys, columns):
    write_macro(tmp_path, splits={(0, columns[0]): 0.2, (0, columns[1]): 0.1})
    status, values = figures(tmp_path, monkeypatch, capsys, "macro")
    assert values["row5_split_mv"] == pytest.approx(100, abs=0.5)
    assert values["row5_split_column"] == columns[1]


def test_macro_wrong_way_split_is_negative(tmp_path, monkeypatch, capsys):
    write_macro(tmp_path, wrong_way=[(1, 6)])
    status, values = figures(tmp_path, monkeypatch, capsys, "macro")
    assert values["row10_split_mv"] == pytest.approx(-300, abs=0.5)
    assert values["row10_split_column"] == 6
    assert values["row5_split_mv"] == pytest.approx(300, abs=0.5)


def test_macro_two_sense_pulses_fail(tmp_path, monkeypatch, capsys):
    write_macro(tmp_path, sense_twice=1)
    status, values = figures(tmp_path, monkeypatch, capsys, "macro")
    assert status != 0 and not values


def test_macro_missing_wordline_fails(tmp_path, monkeypatch, capsys):
    write_macro(tmp_path, drop="v(xmacro.wl10)")
    status, values = figures(tmp_path, monkeypatch, capsys, "macro")
    assert status != 0 and not values


def test_macro_missing_split_file_fails(tmp_path, monkeypatch, capsys):
    write_macro(tmp_path)
    (tmp_path / "split.txt").unlink()
    status, values = figures(tmp_path, monkeypatch, capsys, "macro")
    assert status != 0 and not values
