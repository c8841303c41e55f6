#!/usr/bin/env python3
"""Least cycle, access and overrun from a whole-macro run whose periods fall, then drop under the least cycle."""
import os
import sys
from pathlib import Path

import numpy as np

from pattern import (MeasureError, cell_errors, clock_edges, crossings, cycle_end, each_read, own_write_pulse,
                     read_table, write_enable_pulses)
from sequence import COLUMNS, CYCLES, HALF, ROWS, checker_word

CYCLE_FLOP = "v(xmacro.xctrl.act)"


# RESULT LINES
LEAST_LINE = "least_cycle_ns = "
LONGEST_FAILED = ("cycle: the longest period, ", " ns, failed")


def least_cycle_of_log(text):
    """Least cycle in ns from this script's own output, and whether it is only a bound because the
    longest period failed."""
    for line in text.splitlines():
        if line.startswith(LEAST_LINE):
            return float(line[len(LEAST_LINE):]), False
        if line.startswith(LONGEST_FAILED[0]) and line.endswith(LONGEST_FAILED[1]):
            return float(line[len(LONGEST_FAILED[0]):-len(LONGEST_FAILED[1])]), True
    raise MeasureError("no least cycle and no failed longest period in the log")


def period_results(table, folder, sequence, edges):
    """Each period of the falling list in the order run, with its failures as text."""
    rises, _ = write_enable_pulses(folder, sequence, edges)
    listed = range(sequence.overrun_start)
    failures = {}
    for index in listed:
        cycle = sequence.cycles[index]
        if cycle[0] == "write" and not own_write_pulse(sequence, edges, index, rises):
            failures.setdefault(index, []).append(f"the write of row {cycle[1]} had no WWLEN pulse")
    for index, wrong, _ in each_read(table, sequence, edges):
        if wrong and index in listed:
            failures.setdefault(index, []).append(f"the read of row {sequence.cycles[index][1]} had {wrong} wrong bits")

    # PERIODS IN RUN ORDER
    periods = []
    for index in listed:
        if sequence.cycles[index][0] == "idle":
            continue
        period = sequence.period_of(index)
        if not periods or periods[-1][0] != period:
            periods.append((period, []))
        periods[-1][1].extend(failures.get(index, []))
    return periods


def least_cycle(periods):
    """Shortest period down to which every period passed, or None where the first one failed.

    The periods must fall, so that a failure can only come after every longer one has run.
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


def access_time(table, sequence, edges):
    """Slowest clock-to-output time over the reads of the falling list at the access period, or None.

    A wrong bit counts as lasting until the sample point, as in the pattern bench. A read whose
    outputs already held its word, after an earlier read was lost, moves nothing and gives no time,
    so the access goes unmeasured and its row fails.
    """
    period = sequence.access_period()
    times = [access for index, _, access in each_read(table, sequence, edges)
             if index < sequence.overrun_start and abs(sequence.period_of(index) - period) < 1e-12]
    if not times:
        raise MeasureError(f"the sequence has no read at {period * 1e9:g} ns")
    if any(access is None for access in times):
        return None
    return max(times)


def accepted_edges(folder, sequence, edges, supply):
    """For each edge, whether the cycle flop took it: ACT rose after it and before the next edge.

    The run starts from uic, so ACT may stir before the first edge; only rises after it count.
    """
    table = read_table(folder / "act.txt", ["time", CYCLE_FLOP])
    time = table["time"]
    if len(time) < 2 or time[-1] < edges[-1]:
        raise MeasureError("act.txt does not cover the accesses")
    rises = crossings(time, table[CYCLE_FLOP], HALF * supply, rising=True)
    taken = []
    for index in range(len(edges)):
        inside = (rises > edges[index]) & (rises < cycle_end(sequence, edges, index))
        if np.count_nonzero(inside) > 1:
            raise MeasureError(f"ACT rose {np.count_nonzero(inside)} times after the edge at {edges[index] * 1e9:.1f} ns")
        taken.append(bool(inside.any()))
    for index, cycle in enumerate(sequence.cycles):
        if cycle[0] == "idle" and taken[index]:
            raise MeasureError(f"ACT rose after the idle edge at {edges[index] * 1e9:.1f} ns, with CEN high")
    return taken


def memory_after(sequence, taken):
    """The preload with every accepted write applied, in order."""
    if sequence.preload != "checker":
        raise MeasureError(f"unknown preload {sequence.preload}")
    memory = [checker_word(row) for row in range(ROWS)]
    for cycle, accepted in zip(sequence.cycles, taken):
        if cycle[0] == "write" and accepted:
            memory[cycle[1]] = cycle[2]
    return memory


def lost_edges(sequence, taken, start=0, end=None):
    """Accesses between start and end whose edge the cycle flop did not take."""
    end = len(sequence.cycles) if end is None else end
    return sum(1 for index in range(start, end) if sequence.cycles[index][0] != "idle" and not taken[index])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["time", "v(vdd)", "v(clk)", "v(variant)"] + [f"v(q{c})" for c in range(COLUMNS)]
    try:
        table = read_table(folder / "pattern.txt", names)
        variant = int(round(float(np.median(table["v(variant)"]))))
        if variant not in CYCLES:
            raise MeasureError(f"sequence {variant} ran, the cycle bench needs one of {sorted(CYCLES)}")
        sequence = CYCLES[variant]
        supply = float(np.median(table["v(vdd)"]))
        nearest = min(CYCLES.values(), key=lambda plan: abs(plan.supply - supply))
        if nearest is not sequence:
            raise MeasureError(f"the {sequence.supply:g} V plan ran at {supply:.3f} V")
        edges = clock_edges(table, sequence)
        periods = period_results(table, folder, sequence, edges)
        least = least_cycle(periods)
        access = access_time(table, sequence, edges)
        taken = accepted_edges(folder, sequence, edges, supply)
        overrun_lost = lost_edges(sequence, taken, sequence.overrun_start, sequence.overrun_end)
        if not overrun_lost:
            raise MeasureError(f"every edge of the overrun segment at {sequence.overrun * 1e9:g} ns was taken, "
                               "so it tests nothing")
        changed = cell_errors(folder, memory_after(sequence, taken), float(table["v(vdd)"][-1]))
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
    print(f"cycle: {overrun_lost} of the {sequence.overrun_end - sequence.overrun_start} edges of the overrun "
          f"segment at {sequence.overrun * 1e9:g} ns were lost", file=sys.stderr)
    if changed:
        print(f"cycle: {changed} cells differ from the preload with every accepted write", file=sys.stderr)
    # A run that fails at the longest period gives no least cycle, so its row fails as unmeasured.
    if least is None:
        print(f"cycle: the longest period, {periods[0][0] * 1e9:g} ns, failed", file=sys.stderr)
    else:
        print(f"least_cycle_ns = {least * 1e9:.1f}")
    if access is None:
        print(f"cycle: a read at {sequence.access_period() * 1e9:g} ns moved no output, so it gives no access time",
              file=sys.stderr)
    else:
        print(f"access_ns = {access * 1e9:.3f}")
    print(f"cells_changed = {changed}")
    print(f"edges_lost = {lost_edges(sequence, taken)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
