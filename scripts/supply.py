import argparse
import os
import re
import sys

from wrdata import InputError, read_columns

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?s?$", re.IGNORECASE)


def spice_time(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


CURRENT = re.compile(r"^i\(v(\w+)\)$")


def read_supplies(path):
    """Time, supply voltage and the current drawn from each source (positive), by source name.

    Every source of the file sits at the one supply voltage of its second column.
    """
    columns = read_columns(path)
    names = list(columns)
    if len(names) < 3 or names[0] != "time" or not names[1].startswith("v("):
        raise InputError(f"{path}: header {names}, expected time, supply voltage and supply currents")
    currents = {}
    for name in names[2:]:
        match = CURRENT.match(name)
        if not match:
            raise InputError(f"{path}: column {name} is not the current of a source")
        # ngspice counts a source's current into its positive node, so a delivering source reads negative
        currents[match.group(1)] = [-value for value in columns[name]]
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise InputError(f"{path}: time goes backwards")
    return time, columns[names[1]], currents


def read_supply(path):
    """Time, supply voltage and current drawn by the circuit (positive), from one source."""
    time, voltage, currents = read_supplies(path)
    if len(currents) != 1:
        raise InputError(f"{path}: {len(currents)} supply currents, expected one")
    return time, voltage, next(iter(currents.values()))


def interpolate(time, values, instant):
    for index in range(len(time) - 1):
        t0, t1 = time[index], time[index + 1]
        if t0 <= instant <= t1:
            if t1 == t0:
                return values[index + 1]
            return values[index] + (values[index + 1] - values[index]) * (instant - t0) / (t1 - t0)
    raise InputError(f"{instant:g} s is outside the data")


def window_average(time, values, start, stop):
    """Trapezoidal average over [start, stop], ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise InputError(f"window {start:g} to {stop:g} s is not inside the data ({time[0]:g} to {time[-1]:g} s)")
    if sum(1 for t in time if start <= t <= stop) < 2:
        raise InputError(f"fewer than two points between {start:g} and {stop:g} s")
    inside = [(t, v) for t, v in zip(time, values) if start < t < stop]
    points = [(start, interpolate(time, values, start))] + inside + [(stop, interpolate(time, values, stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["standby", "power"])
    parser.add_argument("--from", dest="start", type=spice_time, required=True)
    parser.add_argument("--to", dest="stop", type=spice_time, required=True)
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("supply: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        path = os.path.join(folder, "supply.txt")
        if arguments.mode == "standby":
            time, voltage, current = read_supply(path)
            average = window_average(time, current, arguments.start, arguments.stop)
            print(f"i_standby_ua = {average * 1e6:.6g}")
        else:
            # With a source for each block, each block's power is printed beside the total.
            time, voltage, currents = read_supplies(path)
            blocks = {name: window_average(time, [v * i for v, i in zip(voltage, current)],
                                           arguments.start, arguments.stop)
                      for name, current in currents.items()}
            print(f"p_uw = {sum(blocks.values()) * 1e6:.6g}")
            if len(blocks) > 1:
                for name, average in blocks.items():
                    print(f"p_{name}_uw = {average * 1e6:.6g}")
    except InputError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
