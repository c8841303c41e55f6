import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import area  # noqa: E402

LEAF = """**.subckt leaf A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29
+ mult=1 m=1
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 mult=2 m=1
**.ends
"""
TOP = """.subckt top A Y VDD VSS
x1 A B VDD VSS leaf
x2 B Y VDD VSS leaf
xarray A VDD VSS array
cw B VSS 10f
.ends top
"""


def bodies(tmp_path, leaf=LEAF, top=TOP):
    (tmp_path / "leaf.spice").write_text(leaf)
    (tmp_path / "top.spice").write_text(top)
    return area.subcircuits([tmp_path / "leaf.spice", tmp_path / "top.spice"])


def test_one_leaf_known_area(tmp_path):
    active, mim = area.area(bodies(tmp_path), "leaf")
    single = (1 + 0.6) * (0.15 + 0.5 + 0.5)
    fingered = 2 * (1 + 0.6) * (2 * (0.15 + 0.5) + 0.5)
    assert active == pytest.approx(single + fingered)
    assert mim == 0


def test_copies_add_and_drawn_blocks_and_wires_are_left_out(tmp_path):
    leaf_area, _ = area.area(bodies(tmp_path), "leaf")
    active, _ = area.area(bodies(tmp_path), "top")
    assert active == pytest.approx(2 * leaf_area)


def test_mim_counted_apart(tmp_path):
    leaf = LEAF.replace("**.ends", "XC1 Y VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=20 MF=1 m=1\n**.ends")
    active, mim = area.area(bodies(tmp_path, leaf=leaf), "leaf")
    assert mim == pytest.approx(10.5 * 20.5)


def test_unknown_device_fails(tmp_path):
    leaf = LEAF.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet")
    with pytest.raises(area.AreaError):
        area.area(bodies(tmp_path, leaf=leaf), "leaf")


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(area.AreaError):
        area.area(bodies(tmp_path, top=TOP.replace("leaf\n", "other\n", 1)), "top")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(area.AreaError):
        area.subcircuits([tmp_path / "none.spice"])
