#!/usr/bin/env python3
"""Array rail drop over the self-test's wait and bit errors through a stress entry and exit."""
import os
import re
import sys
from pathlib import Path

import numpy as np

from pattern import COLUMNS, MeasureError, clock_edges, read_checks, read_table
from sequence import ROWS, SEQUENCES, STRESS_WAIT

NODE = re.compile(r"xmacro\.xarray\.xr(\d+)c(\d+)_(q|qb)$")
SETTLED = 0.5  # least q - qb split, share of the supply


def rail_drop(folder, sequence):
    """Least and greatest VDD - VDDA from the end of the wait to the first clock edge."""
    table = read_table(folder / "rails.txt", ["time", "v(vdd)", "v(xmacro.vdda)"])
    start = sequence.stress[0] + STRESS_WAIT
    end = sequence.first_edge
    time = table["time"]
    if time[0] > start or time[-1] < end:
        raise MeasureError("rails.txt does not cover the end of the stress wait")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two rail points after the stress wait")
    drop = table["v(vdd)"][inside] - table["v(xmacro.vdda)"][inside]
    return drop.min(), drop.max()


def cell_errors(folder, memory, supply):
    """Cells whose stored nodes at the end differ from the preload and the writes."""
    path = folder / "cells.txt"
    if not path.is_file():
        raise MeasureError("cells.txt is missing")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["node", "voltage"]:
        raise MeasureError("cells.txt has no header")
    voltages = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        match = NODE.match(fields[0]) if len(fields) == 2 else None
        if not match:
            raise MeasureError(f"cells.txt line {number} is not a stored node")
        try:
            voltage = float(fields[1])
        except ValueError:
            raise MeasureError(f"cells.txt line {number} is not a number")
        key = (int(match.group(1)), int(match.group(2)), match.group(3))
        if key[0] >= ROWS or key[1] >= COLUMNS or key in voltages:
            raise MeasureError(f"cells.txt line {number} names a node twice or outside the array")
        voltages[key] = voltage
    if len(voltages) != 2 * ROWS * COLUMNS:
        raise MeasureError(f"cells.txt holds {len(voltages)} nodes, not {2 * ROWS * COLUMNS}")
    errors = 0
    for row in range(ROWS):
        for column in range(COLUMNS):
            split = voltages[(row, column, "q")] - voltages[(row, column, "qb")]
            if not (memory[row] >> column) & 1:
                split = -split
            if split < SETTLED * supply:
                errors += 1
    return errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["time", "v(vdd)", "v(clk)", "v(variant)"] + [f"v(q{c})" for c in range(COLUMNS)]
    try:
        table = read_table(folder / "pattern.txt", names)
        sequence = SEQUENCES[4]
        if int(round(float(np.median(table["v(variant)"])))) != sequence.variant:
            raise MeasureError("pattern.txt is not from the stress sequence")
        least, greatest = rail_drop(folder, sequence)
        edges = clock_edges(table, sequence)
        read_errors, _ = read_checks(table, sequence, edges)
        _, memory = sequence.replay()
        stored_errors = cell_errors(folder, memory, float(table["v(vdd)"][-1]))
    except MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"drop_mv = {least * 1e3:.1f}")
    print(f"drop_mv = {greatest * 1e3:.1f}")
    print(f"bit_errors = {read_errors + stored_errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
