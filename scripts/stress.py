#!/usr/bin/env python3
"""Array rail drop through the stress accesses, its settling after entry, and bit errors through entry and exit."""
import os
import sys
from pathlib import Path

import numpy as np

from pattern import COLUMNS, MeasureError, cell_errors, clock_edges, read_checks, read_table
from sequence import SEQUENCES, STRESS_WAIT

SETTLE_BAND = 0.010  # settled drop, volts from its value at the first edge


def read_rails(folder, sequence):
    """VDD - VDDA from STRESS rising to STRESS falling."""
    table = read_table(folder / "rails.txt", ["time", "v(vdd)", "v(xmacro.vdda)"])
    time = table["time"]
    if time[0] > sequence.stress[0] or time[-1] < sequence.stress[1]:
        raise MeasureError("rails.txt does not cover the stress interval")
    return time, table["v(vdd)"] - table["v(xmacro.vdda)"]


def rail_drop(time, drop, sequence):
    """Least and greatest drop from the end of the wait through every access to STRESS falling."""
    inside = (time >= sequence.stress[0] + STRESS_WAIT) & (time <= sequence.stress[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two rail points after the stress wait")
    return drop[inside].min(), drop[inside].max()


def settling_time(time, drop, sequence):
    """Time from STRESS rising until the drop stays within SETTLE_BAND of its value at the first edge.

    The first edge comes after the wait, with the clock stopped until then, so a rail that is
    still moving at the end of the wait shows as a settling time longer than the wait.
    """
    rise, end = sequence.stress[0], sequence.first_edge
    if time[-1] < end:
        raise MeasureError("rails.txt ends before the first clock edge")
    inside = (time >= rise) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two rail points between STRESS rising and the first edge")
    times, offsets = time[inside], np.abs(drop[inside] - np.interp(end, time, drop))
    outside = np.nonzero(offsets > SETTLE_BAND)[0]
    if len(outside) == 0 or outside[0] != 0:
        raise MeasureError("the rail was within the settling band when STRESS rose")
    last = outside[-1]
    if last == len(times) - 1:
        return times[last] - rise
    share = (offsets[last] - SETTLE_BAND) / (offsets[last] - offsets[last + 1])
    return times[last] + share * (times[last + 1] - times[last]) - rise


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["time", "v(vdd)", "v(clk)", "v(variant)"] + [f"v(q{c})" for c in range(COLUMNS)]
    try:
        table = read_table(folder / "pattern.txt", names)
        sequence = SEQUENCES[4]
        if int(round(float(np.median(table["v(variant)"])))) != sequence.variant:
            raise MeasureError("pattern.txt is not from the stress sequence")
        time, drop = read_rails(folder, sequence)
        least, greatest = rail_drop(time, drop, sequence)
        settling = settling_time(time, drop, sequence)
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
    print(f"settling_us = {settling * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
