import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("top", ROOT / "spice" / "vesta_retain.py")
top = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(top)


def subcircuits(text):
    """Ports and body lines of each subcircuit, comments and blank lines left out."""
    found = {}
    for match in re.finditer(r"^\.subckt (\S+) (.*?)\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL):
        body = [line for line in match.group(3).splitlines() if line.strip() and not line.startswith("*")]
        found[match.group(1)] = (match.group(2).split(), body)
    return found


def test_committed_netlist_is_the_generator_output():
    assert (ROOT / "spice" / "vesta_retain.spice").read_text() == top.netlist()


def test_twin_is_the_macro_with_its_supplies_split():
    found = subcircuits(top.netlist())
    ports, body = found["vesta_retain"]
    twin_ports, twin_body = found["vesta_retain_blocks"]
    supplies = list(top.BLOCKS.values())
    assert twin_ports == ports[:ports.index("VDD")] + supplies + ["VSS"]
    tied = [" ".join("VDD" if word in supplies else word for word in line.split()) for line in twin_body]
    assert tied == [" ".join(line.split()) for line in body]


@pytest.mark.parametrize("block, supply, instance", [
    ("header", "VDDHEADER", "xheader"), ("control", "VDDCONTROL", "xctrl"),
    ("decoder", "VDDDECODER", "xrowdec"), ("precharge", "VDDPRECHARGE", "xarray"),
    ("columns", "VDDCOLUMNS", "xsense15")])
def test_each_block_on_its_own_supply(block, supply, instance):
    _, twin_body = subcircuits(top.netlist())["vesta_retain_blocks"]
    users = {line.split()[0] for line in twin_body if supply in line.split()}
    assert instance in users
    others = set(top.BLOCKS.values()) - {supply}
    assert not any(other in line.split() for line in twin_body if line.split()[0] == instance for other in others)


def test_macro_ties_every_block_to_vdd():
    _, body = subcircuits(top.netlist())["vesta_retain"]
    assert not any(supply in line.split() for line in body for supply in top.BLOCKS.values())
