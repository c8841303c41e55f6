import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import decouple  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "decouple_two_nets" / "array.spice"


def capacitance(lines):
    """Whole capacitance of each net, coupling counted on both of its nets."""
    total = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "cC":
            value = decouple.farads(words[3], 0)
            for net in words[1:3]:
                total[net] = total.get(net, 0.0) + value
    return total


def test_each_net_keeps_its_capacitance():
    lines = CASE.read_text().split("\n")
    before, after = capacitance(lines), capacitance(decouple.decouple(lines))
    for net in ("BL", "BLB", "WL", "xr0c0_q"):
        assert after[net] == pytest.approx(before[net], rel=1e-6)
    assert after["BL"] == pytest.approx(4.0e-15)
    assert after["xr0c0_q"] == pytest.approx(4e-17)


def test_no_coupling_left_between_signal_nets():
    output = decouple.decouple(CASE.read_text().split("\n"))
    for line in output:
        words = line.split()
        if words and words[0][0] in "cC":
            assert {words[1].lower(), words[2].lower()} & decouple.SUPPLIES, line


def test_supply_capacitors_and_devices_kept():
    output = decouple.decouple(CASE.read_text().split("\n"))
    assert "Cw1 BL VSS 2.5e-15" in output
    assert "Cw3 BLB VDD 3e-15" in output
    assert any(line.startswith("X0 BL WL xr0c0_q") for line in output)
    assert output.index(".ends array") > max(i for i, line in enumerate(output) if line.startswith("Cground"))


def test_files(tmp_path):
    out = tmp_path / "decoupled.spice"
    assert decouple.main([str(CASE), str(out)]) == 0
    assert "Cground" in out.read_text()
    assert decouple.main([str(tmp_path / "none.spice"), str(out)]) == 1


@pytest.mark.parametrize("line", ["Cw9 BL BLB one", "Cw9 BL BLB 1e-15 m=2", "Cw9 BL 1e-15"])
def test_garbled_capacitor_fails(line):
    lines = CASE.read_text().split("\n")
    lines.insert(4, line)
    with pytest.raises(decouple.DecoupleError):
        decouple.decouple(lines)


def test_second_subcircuit_fails():
    lines = CASE.read_text().split("\n")
    with pytest.raises(decouple.DecoupleError):
        decouple.decouple(lines + [".subckt other A VSS", "C1 A B 1f", ".ends other"])
