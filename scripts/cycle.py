#!/usr/bin/env python3
"""Least cycle time from a whole-macro run whose periods fall from one write and read to the next."""
import os
import sys
from pathlib import Path

import numpy as np

from pattern import MeasureError, clock_edges, each_read, own_write_pulse, read_table, write_enable_pulses
from sequence import COLUMNS, SEQUENCES

CYCLE_VARIANT = 8


def period_results(table, folder, sequence):
    """Each period of the accesses in the order run, with its failures as text."""
    edges = clock_edges(table, sequence)
    rises, _ = write_enable_pulses(folder, sequence, edges)
    failures = {}
    for index, cycle in enumerate(sequence.cycles):
        if cycle[0] == "write" and not own_write_pulse(sequence, edges, index, rises):
            failures.setdefault(index, []).append(f"the write of row {cycle[1]} had no WWLEN pulse")
    for index, wrong, _ in each_read(table, sequence, edges):
        if wrong:
            failures.setdefault(index, []).append(f"the read of row {sequence.cycles[index][1]} had {wrong} wrong bits")

    # PERIODS IN RUN ORDER
    periods = []
    for index, cycle in enumerate(sequence.cycles):
        if cycle[0] == "idle":
            continue
        period = sequence.period_of(index)
        if not periods or periods[-1][0] != period:
            periods.append((period, []))
        periods[-1][1].extend(failures.get(index, []))
    return periods


def least_cycle(periods):
    """Shortest period down to which every period passed, or None where the first one failed.

    The periods must fall, so that a failure can only come after every longer period has run.
    """
    lengths = [period for period, _ in periods]
    if not lengths:
        raise MeasureError("the sequence has no access")
    if any(later >= earlier for earlier, later in zip(lengths, lengths[1:])):
        raise MeasureError("the periods of the sequence do not fall")
    least = None
    for period, failures in periods:
        if failures:
            break
        least = period
    return least


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["time", "v(vdd)", "v(clk)", "v(variant)"] + [f"v(q{c})" for c in range(COLUMNS)]
    try:
        table = read_table(folder / "pattern.txt", names)
        variant = int(round(float(np.median(table["v(variant)"]))))
        if variant != CYCLE_VARIANT:
            raise MeasureError(f"sequence {variant} ran, the least cycle needs sequence {CYCLE_VARIANT}")
        periods = period_results(table, folder, SEQUENCES[variant])
        least = least_cycle(periods)
    except MeasureError as error:
        print(f"cycle: {error}", file=sys.stderr)
        return 1
    for period, failures in periods:
        if failures:
            print(f"cycle: at {period * 1e9:g} ns {', '.join(failures)}", file=sys.stderr)
            break
    else:
        print(f"cycle: every period passed, so the least cycle is at most {periods[-1][0] * 1e9:g} ns",
              file=sys.stderr)
    # A run that fails at the longest period gives no figure, so its row fails as unmeasured.
    if least is None:
        print(f"cycle: the longest period, {periods[0][0] * 1e9:g} ns, failed", file=sys.stderr)
        return 0
    print(f"least_cycle_ns = {least * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
