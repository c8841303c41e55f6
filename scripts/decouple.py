#!/usr/bin/env python3
"""Grounds the coupling capacitors of an extracted netlist, each net keeping its whole capacitance."""
import argparse
import re
import sys
from pathlib import Path

SUPPLIES = {"vss", "vdd", "vdda", "0"}
CAPACITOR = re.compile(r"^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:e[+-]?\d+)?)(a|f|p)?$", re.IGNORECASE)
SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12}


class DecoupleError(Exception):
    pass


def farads(text, number):
    match = VALUE.match(text)
    if not match:
        raise DecoupleError(f"line {number}: {text!r} is not a capacitance")
    return float(match.group(1)) * SCALE[match.group(2).lower() if match.group(2) else None]


def decouple(lines, ground="VSS"):
    """Lines with every capacitor between two signal nets moved to ground on both of its nets."""
    output, grounded = ["* Coupling grounded by scripts/decouple.py from the extraction below."], {}
    subcircuits = 0
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuits += 1
        if words and words[0].lower() == ".ends":
            for index, (net, value) in enumerate(grounded.items()):
                output.append(f"Cground{index} {net} {ground} {value:.6e}")
            grounded = {}
        if not words or words[0][0].lower() != "c":
            output.append(line)
            continue
        match = CAPACITOR.match(line.strip())
        if not match:
            raise DecoupleError(f"line {number} is not a two-terminal capacitor")
        _, first, second, text = match.groups()
        value = farads(text, number)
        if first.lower() in SUPPLIES or second.lower() in SUPPLIES or first == second:
            output.append(line)
            continue
        # A coupling capacitor is exact as a ground capacitor wherever its other net holds still,
        # and counts too much where both nets move the same way, as wordline pairs and
        # neighbouring bitlines do.
        for net in (first, second):
            grounded[net] = grounded.get(net, 0.0) + value
    if subcircuits != 1:
        raise DecoupleError(f"{subcircuits} subcircuits, expected one")
    if grounded:
        raise DecoupleError("capacitors after the last .ends")
    return output


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", type=Path)
    parser.add_argument("out", type=Path)
    options = parser.parse_args(arguments)
    try:
        if not options.extracted.is_file():
            raise DecoupleError(f"{options.extracted}: missing")
        lines = options.extracted.read_text().split("\n")
        output = decouple(lines)
    except DecoupleError as error:
        print(f"decouple: {error}", file=sys.stderr)
        return 1
    options.out.write_text("\n".join(output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
