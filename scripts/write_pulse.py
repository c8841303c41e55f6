import os
import sys

from supply import interpolate
from wrdata import InputError, print_figures, read_columns

# The cell starts in its preset write and then takes one pulse in each direction.
PULSES = "pulses"
COLUMNS = {"enable": "v(enable)", "bl": "v(bl)", "blb": "v(blb)",
           "q": "v(xcell.q)", "qb": "v(xcell.qb)", "supply": "v(vdda)"}
PULSE_COUNT = 2
MINIMUM_ROWS = 20
SETTLED = 0.1  # highest zero after a write, share of the supply
RESOLVED = 0.5  # lowest one after a write, share of the supply
LEAST_SETTLE = 1e-9  # run time needed after the last pulse falls


def crossing(x0, x1, y0, y1):
    """Where the straight line between two points crosses zero."""
    if y1 == y0:
        return x0
    return x0 + (x1 - x0) * (0 - y0) / (y1 - y0)


def edges(time, signal, level):
    """Interpolated rising and falling passes of signal through level."""
    rising, falling = [], []
    for index in range(len(signal) - 1):
        y0, y1 = signal[index] - level, signal[index + 1] - level
        if y0 < 0 <= y1:
            rising.append(crossing(time[index], time[index + 1], y0, y1))
        elif y0 >= 0 > y1:
            falling.append(crossing(time[index], time[index + 1], y0, y1))
    return rising, falling


def holds(low, high, supply):
    """True when one node is at zero and the other on its way to one.

    The high node need only pass half the supply. The pair has decided by then, and at sf 0 C
    the 0.25 um pull-up takes some 20 ns more to finish the swing.
    """
    return low < SETTLED * supply and high > RESOLVED * supply


def write_pulses(path):
    """Success, flip time and width of the two pulses after the preset, by the node written.

    A pulse fails unless the cell held the opposite of its data when WWLEN rose and holds the data
    when the next pulse rises or the run ends. The flip time runs from WWLEN rising through half
    the supply to the written node falling through the other. The bitlines are read as WWLEN
    rises, before the cell can load them.
    """
    table = read_columns(path, ["time", *COLUMNS.values()], minimum_rows=MINIMUM_ROWS)
    signal = {name: table[vector] for name, vector in COLUMNS.items()}
    time = table["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise InputError(f"{path}: time does not rise at every step")
    supply = signal["supply"][-1]
    if supply <= 0 or max(signal["supply"]) - min(signal["supply"]) > 1e-3:
        raise InputError(f"{path}: supply not steady")
    if signal["enable"][0] < supply / 2:
        raise InputError(f"{path}: WWLEN is low at the start, so there is no preset")
    rising, falling = edges(time, signal["enable"], supply / 2)
    falling = falling[1:]
    if len(rising) != PULSE_COUNT or len(falling) != PULSE_COUNT:
        raise InputError(f"{path}: {len(rising)} WWLEN pulses after the preset, expected {PULSE_COUNT}")
    if any(fall <= rise for rise, fall in zip(rising, falling)):
        raise InputError(f"{path}: WWLEN falls before it rises")
    if time[-1] - falling[-1] < LEAST_SETTLE:
        raise InputError(f"{path}: the run stops {time[-1] - falling[-1]:g} s after the last pulse")

    results = {}
    for number in range(PULSE_COUNT):
        rise, fall = rising[number], falling[number]
        bl, blb = interpolate(time, signal["bl"], rise), interpolate(time, signal["blb"], rise)
        if bl < supply / 2 <= blb:
            written, other = "q", "qb"
        elif blb < supply / 2 <= bl:
            written, other = "qb", "q"
        else:
            raise InputError(f"{path}: bitlines not split as pulse {number + 1} rises")
        if written in results:
            raise InputError(f"{path}: two pulses write zero into {written}")
        end = rising[number + 1] if number + 1 < PULSE_COUNT else time[-1]
        before = holds(interpolate(time, signal[other], rise), interpolate(time, signal[written], rise), supply)
        after = holds(interpolate(time, signal[written], end), interpolate(time, signal[other], end), supply)
        flip = None
        difference = [a - b for a, b in zip(signal[written], signal[other])]
        for index in range(len(time) - 1):
            if time[index + 1] <= rise or time[index] >= end:
                continue
            if difference[index] > 0 >= difference[index + 1]:
                flip = crossing(time[index], time[index + 1], difference[index], difference[index + 1]) - rise
                break
        success = before and after and flip is not None
        results[written] = (success, flip if success else None, fall - rise)
    return results


def measure(folder):
    pulses = write_pulses(os.path.join(folder, PULSES))
    figures = {"write_failures": sum(1 for success, _, _ in pulses.values() if not success)}
    for side in ("q", "qb"):
        if pulses[side][1] is not None:
            figures[f"write_flip_{side}_ns"] = pulses[side][1] * 1e9
    if figures["write_failures"] == 0:
        figures["write_flip_ns"] = max(flip for _, flip, _ in pulses.values()) * 1e9
    figures["write_pulse_ns"] = min(width for _, _, width in pulses.values()) * 1e9
    return figures


def main():
    return print_figures("write_pulse", measure)


if __name__ == "__main__":
    sys.exit(main())
