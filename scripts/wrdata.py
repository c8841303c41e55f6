"""Reader of the column files that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""
import math
import os
import sys


class InputError(Exception):
    pass


def read_columns(path, required=(), minimum_rows=2):
    """Columns by name as lists of floats; anything missing, ragged, unparsed or not finite fails."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty")
    names = lines[0]
    if len(set(names)) != len(names):
        raise InputError(f"{path}: repeated column names {names}")
    missing = [name for name in required if name not in names]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise InputError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise InputError(f"{path}: line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise InputError(f"{path}: line {number}: {field!r} is not finite")
            columns[name].append(value)
    if len(lines) - 1 < minimum_rows:
        raise InputError(f"{path}: {len(lines) - 1} rows, expected at least {minimum_rows}")
    return columns


def print_figures(name, measure):
    """Runs measure on the run folder and prints its figures; a missing folder or bad input fails."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(folder)
    except InputError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}" if isinstance(value, int) else f"{figure} = {value:.4f}")
    return 0
