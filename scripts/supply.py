import argparse
import math
import os
import re
import sys

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?s?$", re.IGNORECASE)


class InputError(Exception):
    pass


def spice_time(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_supply(path):
    """Time, supply voltage and current drawn by the circuit (positive)."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty")
    header = lines[0]
    if len(header) != 3 or header[0] != "time":
        raise InputError(f"{path}: header {header}, expected time, supply voltage and supply current")
    time, voltage, current = [], [], []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise InputError(f"{path}: line {number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}: line {number} is not numbers: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}: line {number} is not finite")
        if time and values[0] < time[-1]:
            raise InputError(f"{path}: line {number} goes back in time")
        time.append(values[0])
        voltage.append(values[1])
        # ngspice counts a source's current into its positive node, so a delivering source reads negative
        current.append(-values[2])
    if len(time) < 2:
        raise InputError(f"{path}: fewer than two points")
    return time, voltage, current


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
        time, voltage, current = read_supply(os.path.join(folder, "supply.txt"))
        if arguments.mode == "standby":
            average = window_average(time, current, arguments.start, arguments.stop)
            print(f"i_standby_ua = {average * 1e6:.6g}")
        else:
            power = [v * i for v, i in zip(voltage, current)]
            average = window_average(time, power, arguments.start, arguments.stop)
            print(f"p_uw = {average * 1e6:.6g}")
    except InputError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
