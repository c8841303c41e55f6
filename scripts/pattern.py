#!/usr/bin/env python3
"""Bit errors, access time, the bitline split at SAE and the WWLEN pulse width from a whole-macro run."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from sequence import COLUMNS, HALF, ROWS, SEQUENCES
from wrdata import InputError, read_columns

NODE = re.compile(r"xmacro\.xarray\.xr(\d+)c(\d+)_(q|qb)$")
STORED = 0.5  # least q - qb split of a cell at the end, share of the supply
SAMPLE_BEFORE_EDGE = 0.5e-9
SETTLED = 0.1  # largest distance from the expected rail, share of the supply
EDGE_TOLERANCE = 2e-9


class MeasureError(Exception):
    pass


class NotSensed(MeasureError):
    """A read whose SAE did not fire exactly once, so it has no split to measure."""


def read_table(path, names):
    """Columns of a wrdata file as arrays, time rising."""
    try:
        columns = read_columns(str(path), names)
    except InputError as error:
        raise MeasureError(str(error)) from None
    table = {name: np.array(values) for name, values in columns.items()}
    if "time" in table and np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path.name} time runs backwards")
    return table


def crossings(time, signal, level, rising):
    """Interpolated times at which signal passes level in one direction; level may be an array."""
    above = signal > level
    if rising:
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    level = np.broadcast_to(level, signal.shape)
    result = []
    for i in steps:
        span = signal[i + 1] - signal[i]
        share = (level[i] - signal[i]) / span if span else 0.0
        result.append(time[i] + share * (time[i + 1] - time[i]))
    return np.array(result)


def clock_edges(table, sequence):
    """Rising CLK edges at the pins, matched one to one with the sequence's edges."""
    time = table["time"]
    edges = crossings(time, table["v(clk)"], HALF * table["v(vdd)"], rising=True)
    planned = np.array([sequence.edge(i) for i in range(len(sequence.cycles))])
    if len(edges) != len(planned):
        raise MeasureError(f"{len(edges)} rising clock edges, the sequence has {len(planned)}")
    worst = np.max(np.abs(edges - planned))
    if worst > EDGE_TOLERANCE:
        raise MeasureError(f"a clock edge is {worst * 1e9:.1f} ns from its place in the sequence")
    return edges


def cycle_end(sequence, edges, index):
    """The next rising edge, or one period on for the last cycle."""
    return edges[index + 1] if index + 1 < len(edges) else edges[index] + sequence.period_of(index)


def each_read(table, sequence, edges):
    """Cycle index, wrong bits and clock-to-output time of every read, in the sequence's order.

    A bit that is wrong or unsettled at the sample point counts as an error, and its read as
    taking at least until the sample point, so a read that never completes shows as a slow one.
    A read in which no output moves and none is wrong has no time.
    """
    time = table["time"]
    results = []
    for index, row, word in sequence.expected_reads():
        start = edges[index]
        end = cycle_end(sequence, edges, index)
        sample = end - SAMPLE_BEFORE_EDGE
        if sample > time[-1]:
            raise MeasureError(f"the run stops before the read of row {row} at {start * 1e9:.0f} ns settles")
        supply = np.interp(sample, time, table["v(vdd)"])
        window = (time > start) & (time <= sample)
        errors = 0
        slowest = None
        for bit in range(COLUMNS):
            output = table[f"v(q{bit})"]
            expected = (word >> bit) & 1
            value = np.interp(sample, time, output)
            if abs(value - expected * supply) > SETTLED * supply:
                errors += 1
                slowest = sample - start
                continue
            passes = np.concatenate([crossings(time[window], output[window], HALF * supply, rising)
                                     for rising in (True, False)])
            if len(passes):
                access = passes.max() - start
                slowest = access if slowest is None else max(slowest, access)
        results.append((index, errors, slowest))
    return results


def read_checks(table, sequence, edges):
    """Bit errors and the worst clock-to-output time over every read."""
    results = each_read(table, sequence, edges)
    errors = sum(wrong for _, wrong, _ in results)
    times = [access for _, _, access in results if access is not None]
    return errors, max(times) if times else None


def smallest_split(folder, sequence, edges):
    """Least bitline split at SAE, signed so that a split towards the wrong value is negative."""
    names = ["time", "v(xmacro.sae)"] + [f"v(xmacro.bl{c})" for c in range(COLUMNS)] + \
            [f"v(xmacro.blb{c})" for c in range(COLUMNS)]
    table = read_table(folder / "split.txt", names)
    time = table["time"]
    supply = np.interp(time, *_supply(folder))
    rises = crossings(time, table["v(xmacro.sae)"], HALF * supply, rising=True)
    least = None
    for index, row, word in sequence.expected_reads():
        start = edges[index]
        end = cycle_end(sequence, edges, index)
        inside = rises[(rises > start) & (rises < end)]
        if len(inside) != 1:
            raise NotSensed(f"the read of row {row} at {start * 1e9:.0f} ns has {len(inside)} SAE pulses")
        for bit in range(COLUMNS):
            high = np.interp(inside[0], time, table[f"v(xmacro.bl{bit})"])
            low = np.interp(inside[0], time, table[f"v(xmacro.blb{bit})"])
            split = high - low if (word >> bit) & 1 else low - high
            least = split if least is None else min(least, split)
    return least


def write_enable_pulses(folder, sequence, edges):
    """Rises and falls of WWLEN at half the supply over the accesses, in pairs."""
    table = read_table(folder / "wwlen.txt", ["time", "v(xmacro.wwlen)"])
    # The run starts from uic with the control's nodes at zero, so WWLEN settles in its first
    # nanoseconds. Only the accesses count, from half a period before the first edge.
    accesses = table["time"] >= edges[0] - sequence.period_of(0) / 2
    if np.count_nonzero(accesses) < 2:
        raise MeasureError("wwlen.txt does not cover the accesses")
    time = table["time"][accesses]
    enable = table["v(xmacro.wwlen)"][accesses]
    level = HALF * np.interp(time, *_supply(folder))
    if enable[0] > level[0] or enable[-1] > level[-1]:
        raise MeasureError("WWLEN is high before the first access or at the end of the run")
    rises = crossings(time, enable, level, rising=True)
    falls = crossings(time, enable, level, rising=False)
    if len(rises) != len(falls) or np.any(falls <= rises):
        raise MeasureError("WWLEN rises and falls out of turn")
    return rises, falls


def own_write_pulse(sequence, edges, index, rises):
    """True when WWLEN rises within the write cycle index."""
    return bool(np.any((rises > edges[index]) & (rises < cycle_end(sequence, edges, index))))


def narrowest_write_pulse(folder, sequence, edges):
    """Least width of any WWLEN pulse, taken at half the supply.

    Every pulse counts, so a glitch in a read that reaches half the supply shows as a short pulse.
    A write cycle with no pulse of its own counts as a width of zero.
    """
    writes = [index for index, cycle in enumerate(sequence.cycles) if cycle[0] == "write"]
    if not writes:
        raise MeasureError("the sequence has no write")
    rises, falls = write_enable_pulses(folder, sequence, edges)
    widths = list(falls - rises)
    for index in writes:
        if not own_write_pulse(sequence, edges, index, rises):
            widths.append(0.0)
    return min(widths)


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
            if split < STORED * supply:
                errors += 1
    return errors


def _supply(folder):
    table = read_table(folder / "pattern.txt", ["time", "v(vdd)"])
    return table["time"], table["v(vdd)"]


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--split", action="store_true", help="also the bitline split at SAE")
    parser.add_argument("--wwl", action="store_true", help="also the narrowest WWLEN pulse")
    parser.add_argument("--cells", action="store_true",
                        help="also count every cell whose stored nodes at the end differ from the preload and the writes")
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["time", "v(vdd)", "v(clk)", "v(variant)"] + [f"v(q{c})" for c in range(COLUMNS)]
    try:
        table = read_table(folder / "pattern.txt", names)
        variant = int(round(float(np.median(table["v(variant)"]))))
        if variant not in SEQUENCES:
            raise MeasureError(f"unknown sequence {variant}")
        sequence = SEQUENCES[variant]
        edges = clock_edges(table, sequence)
        errors, access = read_checks(table, sequence, edges)
        stored = cell_errors(folder, sequence.replay()[1], float(table["v(vdd)"][-1])) if options.cells else 0
        split = None
        if options.split:
            # A read that SAE missed has no split, so the split row goes unmeasured and fails,
            # while the errors and access time still show what the run did.
            try:
                split = smallest_split(folder, sequence, edges)
            except NotSensed as error:
                print(f"pattern: {error}, so no split is given", file=sys.stderr)
        pulse = narrowest_write_pulse(folder, sequence, edges) if options.wwl else None
    except MeasureError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {errors + stored}")
    if errors:
        print(f"pattern: {errors} wrong bits, whose reads count as lasting until the sample point", file=sys.stderr)
    if stored:
        print(f"pattern: {stored} cells hold a value at the end that the preload and the writes did not leave",
              file=sys.stderr)
    if access is not None:
        print(f"t_access_ns = {access * 1e9:.3f}")
    if split is not None:
        print(f"split_mv = {split * 1e3:.1f}")
    if pulse is not None:
        print(f"wwl_pulse_ns = {pulse * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
