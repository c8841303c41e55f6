import os
import sys

from wrdata import InputError, print_figures, read_columns

# The deck forces each storage node in turn and writes zero into each in turn.
# Every figure is the worse of the two halves.
NCURVES = {"ncurve_q": "v(xcell.q)", "ncurve_qb": "v(xcell.qb)"}
WRITES = {"write_q": ("v(xcell.q)", "v(xcell.qb)"), "write_qb": ("v(xcell.qb)", "v(xcell.q)")}
SUPPLY = "v(vdda)"
MINIMUM_ROWS = 20


def read_table(path):
    return read_columns(path, minimum_rows=MINIMUM_ROWS)


def column(table, name, path):
    if name not in table:
        raise InputError(f"{path}: no column {name}, has {sorted(table)}")
    return table[name]


def supply_of(table, path):
    supply = column(table, SUPPLY, path)
    low, high = min(supply), max(supply)
    if high - low > 1e-3 or low <= 0:
        raise InputError(f"{path}: supply not steady ({low:g} to {high:g} V)")
    return sum(supply) / len(supply)


def check_rising(values, path, name):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise InputError(f"{path}: {name} does not rise at every step")


def crossing(x0, x1, y0, y1):
    """Where the straight line between two points crosses zero."""
    if y1 == y0:
        return x0
    return x0 + (x1 - x0) * (0 - y0) / (y1 - y0)


def ncurve_margins(voltage, current):
    """SVNM (V) and SINM (A) of an N-curve, current taken into the forced node.

    The curve must start below zero, cross upwards at the stable read point and
    downwards at the trip point. Any other order is an error.
    """
    crossings = []
    for index in range(len(voltage) - 1):
        y0, y1 = current[index], current[index + 1]
        if y0 < 0 <= y1:
            crossings.append(("up", index, crossing(voltage[index], voltage[index + 1], y0, y1)))
        elif y0 > 0 >= y1:
            crossings.append(("down", index, crossing(voltage[index], voltage[index + 1], y0, y1)))
        if len(crossings) == 2:
            break
    if current[0] >= 0:
        raise InputError("N-curve does not start below zero (swapped sign or no read bump)")
    if len(crossings) < 2:
        raise InputError(f"N-curve has {len(crossings)} zero crossings, needs two")
    (first_edge, first_index, stable), (second_edge, second_index, trip) = crossings
    if (first_edge, second_edge) != ("up", "down"):
        raise InputError(f"N-curve crossings are {first_edge} then {second_edge}")
    peak = max(current[first_index + 1:second_index + 1])
    return trip - stable, peak


def write_flip(wordline, written, other, path):
    """Wordline voltage where the written node falls through the other node."""
    difference = [a - b for a, b in zip(written, other)]
    if difference[0] <= 0:
        raise InputError(f"{path}: the cell does not store one on the written node at the start")
    for index in range(len(difference) - 1):
        if difference[index] > 0 >= difference[index + 1]:
            return crossing(wordline[index], wordline[index + 1], difference[index], difference[index + 1])
    raise InputError(f"{path}: the cell never flips")


def measure(folder):
    figures = {}
    svnm, sinm, margin = [], [], []
    for name, node in NCURVES.items():
        path = os.path.join(folder, name)
        table = read_table(path)
        voltage = column(table, node, path)
        current = column(table, "iforce", path)
        supply_of(table, path)
        check_rising(voltage, path, node)
        try:
            span, peak = ncurve_margins(voltage, current)
        except InputError as error:
            raise InputError(f"{path}: {error}") from None
        side = name.split("_")[1]
        figures[f"svnm_{side}_mv"] = span * 1e3
        figures[f"sinm_{side}_ua"] = peak * 1e6
        svnm.append(span)
        sinm.append(peak)
    for name, (written, other) in WRITES.items():
        path = os.path.join(folder, name)
        table = read_table(path)
        wordline = column(table, "v(wl)", path)
        check_rising(wordline, path, "v(wl)")
        supply = supply_of(table, path)
        flip = write_flip(wordline, column(table, written, path), column(table, other, path), path)
        side = name.split("_")[1]
        figures[f"wm_{side}_mv"] = (supply - flip) * 1e3
        margin.append(supply - flip)
    figures["svnm_mv"] = min(svnm) * 1e3
    figures["sinm_ua"] = min(sinm) * 1e6
    figures["wm_mv"] = min(margin) * 1e3
    return figures


def main():
    return print_figures("ncurve", measure)


if __name__ == "__main__":
    sys.exit(main())
