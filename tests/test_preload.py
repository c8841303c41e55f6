import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import preload  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def run(folder, monkeypatch, capsys, case, log="run.log"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = preload.main([str(CASES / case / "preload.inc"), "--log", log])
    return status, capsys.readouterr()


def table(values):
    return "node voltage\n" + "".join(f"{n} {v}\n" for n, v in values)


def make_run(tmp_path, values, log="Circuit: preload\n", before=None):
    (tmp_path / "preload.txt").write_text(table(values))
    (tmp_path / "stored.txt").write_text(table(values if before is None else before))
    (tmp_path / "run.log").write_text(log)
    return tmp_path


STORED = [("vdd", 1.2), ("xmacro.xarray.xr0c0_q", 0.0), ("xmacro.xarray.xr0c0_qb", 1.2),
          ("xmacro.xarray.xr0c1_q", 1.2), ("xmacro.xarray.xr0c1_qb", 0.001)]


def test_preloads_reached(tmp_path, monkeypatch, capsys):
    status, out = run(make_run(tmp_path, STORED), monkeypatch, capsys, "preload_two_cells")
    assert status == 0
    assert "4 nodes" in out.out and "2 cells" in out.out


def test_swapped_cell_fails(tmp_path, monkeypatch, capsys):
    values = [("vdd", 1.2), ("xmacro.xarray.xr0c0_q", 1.2), ("xmacro.xarray.xr0c0_qb", 0.0),
              ("xmacro.xarray.xr0c1_q", 1.2), ("xmacro.xarray.xr0c1_qb", 0.0)]
    status, out = run(make_run(tmp_path, values), monkeypatch, capsys, "preload_two_cells")
    assert status == 1
    assert "2 of 4" in out.err and "xr0c0_q" in out.err


def test_node_at_half_supply_fails(tmp_path, monkeypatch, capsys):
    # A cell that the preload missed sits near its metastable point.
    values = STORED[:3] + [("xmacro.xarray.xr0c1_q", 0.6), ("xmacro.xarray.xr0c1_qb", 0.6)]
    status, out = run(make_run(tmp_path, values), monkeypatch, capsys, "preload_two_cells")
    assert status == 1
    assert "xr0c1_q" in out.err


def test_missing_node_fails(tmp_path, monkeypatch, capsys):
    status, out = run(make_run(tmp_path, STORED[:4]), monkeypatch, capsys, "preload_two_cells")
    assert status == 1
    assert "xr0c1_qb" in out.err


def test_dropped_setting_in_log_fails(tmp_path, monkeypatch, capsys):
    log = "Warning : IC on non-existent node - xmacro.xarray.xr0c1_q, ignored\n"
    status, out = run(make_run(tmp_path, STORED, log), monkeypatch, capsys, "preload_two_cells")
    assert status == 1
    assert "dropped 1" in out.err


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    folder = make_run(tmp_path, STORED)
    (folder / "run.log").unlink()
    status, out = run(folder, monkeypatch, capsys, "preload_two_cells")
    assert status == 1


def test_missing_values_fail(tmp_path, monkeypatch, capsys):
    folder = make_run(tmp_path, STORED)
    (folder / "preload.txt").unlink()
    status, out = run(folder, monkeypatch, capsys, "preload_two_cells")
    assert status == 1
    assert "missing" in out.err


@pytest.mark.parametrize("text", ["", "vdd 1.2\n", "node voltage\nvdd one\n", "node voltage\nxmacro.xarray.xr0c0_q 0\n"])
def test_garbled_values_fail(tmp_path, monkeypatch, capsys, text):
    folder = make_run(tmp_path, STORED)
    (folder / "preload.txt").write_text(text)
    status, _ = run(folder, monkeypatch, capsys, "preload_two_cells")
    assert status == 1


def test_garbled_preload_file_fails(tmp_path, monkeypatch, capsys):
    status, out = run(make_run(tmp_path, STORED), monkeypatch, capsys, "preload_garbled")
    assert status == 1
    assert "not a preload" in out.err


# BEFORE THE FIRST EDGE
# Levels a cell may reach by then: the rail 150 mV low in stress mode, and a cell that flipped.
def test_cells_held_on_a_lowered_rail(tmp_path, monkeypatch, capsys):
    before = [("vdd", 1.6), ("xmacro.xarray.xr0c0_q", 0.0), ("xmacro.xarray.xr0c0_qb", 1.45),
              ("xmacro.xarray.xr0c1_q", 1.45), ("xmacro.xarray.xr0c1_qb", 0.0)]
    status, _ = run(make_run(tmp_path, STORED, before=before), monkeypatch, capsys, "preload_two_cells")
    assert status == 0


@pytest.mark.parametrize("flipped", [0, 1])
def test_cell_flipped_before_the_edge_fails(tmp_path, monkeypatch, capsys, flipped):
    # Each of the two cells, a zero and a one, flips alone, so a check that looks at one polarity fails.
    before = list(STORED)
    high, low = (1, 2) if flipped == 0 else (3, 4)
    before[high], before[low] = (before[high][0], 1.2 - before[high][1]), (before[low][0], 1.2 - before[low][1])
    status, out = run(make_run(tmp_path, STORED, before=before), monkeypatch, capsys, "preload_two_cells")
    assert status == 1
    assert "1 of 2 preloaded cells did not hold" in out.err
    assert f"xr0c{flipped}_q" in out.err


def test_cell_near_its_midpoint_before_the_edge_fails(tmp_path, monkeypatch, capsys):
    # A split of 0.55 V is under half of 1.2 V, one of 0.65 V is over it.
    before = STORED[:3] + [("xmacro.xarray.xr0c1_q", 0.875), ("xmacro.xarray.xr0c1_qb", 0.325)]
    status, _ = run(make_run(tmp_path, STORED, before=before), monkeypatch, capsys, "preload_two_cells")
    assert status == 1
    before = STORED[:3] + [("xmacro.xarray.xr0c1_q", 0.925), ("xmacro.xarray.xr0c1_qb", 0.275)]
    status, _ = run(make_run(tmp_path, STORED, before=before), monkeypatch, capsys, "preload_two_cells")
    assert status == 0


def test_missing_levels_before_the_edge_fail(tmp_path, monkeypatch, capsys):
    folder = make_run(tmp_path, STORED)
    (folder / "stored.txt").unlink()
    status, out = run(folder, monkeypatch, capsys, "preload_two_cells")
    assert status == 1
    assert "stored.txt is missing" in out.err


def test_node_missing_before_the_edge_fails(tmp_path, monkeypatch, capsys):
    status, out = run(make_run(tmp_path, STORED, before=STORED[:4]), monkeypatch, capsys, "preload_two_cells")
    assert status == 1
    assert "xr0c1_q" in out.err


@pytest.mark.parametrize("text", ["", "node voltage\nvdd 1.2 3\n", "node voltage\nxmacro.xarray.xr0c0_q 0\n"])
def test_garbled_levels_before_the_edge_fail(tmp_path, monkeypatch, capsys, text):
    folder = make_run(tmp_path, STORED)
    (folder / "stored.txt").write_text(text)
    status, _ = run(folder, monkeypatch, capsys, "preload_two_cells")
    assert status == 1


def test_preload_line_without_a_zero_fails(tmp_path, monkeypatch, capsys):
    status, out = run(make_run(tmp_path, STORED), monkeypatch, capsys, "preload_two_ones")
    assert status == 1
    assert "one and a zero" in out.err
