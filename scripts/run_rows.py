#!/usr/bin/env python3
import argparse
import sys
import tomllib
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CLOSE = 1e-9


class RowsError(Exception):
    pass


# CONFIGURATION
def load(config):
    """Corners and rows of a configuration and the files it includes, paths from the project's root."""
    corners, rows, seen = {}, [], set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RowsError(f"{path}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(Path(name))
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        rows.extend(data.get("spec", []))

    read(Path(config))
    if not corners or not rows:
        raise RowsError(f"{config}: {len(corners)} corners and {len(rows)} rows")
    return corners, rows


def values(value):
    return value if isinstance(value, list) else [value]


def covers(row, corners, corner, point):
    """Whether a nominal run at corner and point, {parameter: value}, is one of the row's points.

    A row with samples is judged over mismatch, which a nominal run does not make. Supply and
    temperature default to the corner's own, and any other parameter must be stated by both.
    """
    if row.get("samples", 0):
        return False
    if corner not in row.get("corners", list(corners)):
        return False
    stated = dict(row.get("at", {}))
    run = dict(point)
    for name in ("vdd", "temp"):
        stated.setdefault(name, corners[corner][name])
        run.setdefault(name, corners[corner][name])
    if set(stated) != set(run):
        return False
    return all(any(abs(float(value) - float(run[name])) < CLOSE for value in values(stated[name]))
               for name in stated)


# SIGNOFF'S TABLE
def read_table(path):
    """Rows of signoff's spec/table.md as dictionaries keyed by its header."""
    if not path.is_file():
        raise RowsError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2 or split(lines[0]) != HEADER:
        raise RowsError(f"{path}: no table header")
    if set(lines[1].replace("|", "")) != {"-"}:
        raise RowsError(f"{path}: no rule under the header")
    table = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split(line)
        if len(cells) != len(HEADER):
            raise RowsError(f"{path} line {number}: {len(cells)} cells, expected {len(HEADER)}")
        table.append(dict(zip(HEADER, cells)))
    return table


def split(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def where_point(text):
    """Corner and parameters of a Where cell, such as 'tt vdd=1.2'."""
    words = text.split(",")[0].split()
    if not words:
        raise RowsError(f"where {text!r} names no corner")
    point = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        try:
            point[name] = float(value)
        except ValueError:
            raise RowsError(f"where {text!r}: {word!r} is not a parameter") from None
        if not equals:
            raise RowsError(f"where {text!r}: {word!r} is not a parameter")
    return words[0], point


# JUDGEMENT
def judge(config, folder, benches, corner, point):
    """Covered rows with their table line, and the rows of the benches that the run does not decide."""
    corners, rows = load(config)
    if corner not in corners:
        raise RowsError(f"{config} has no corner {corner}")
    abouts = [row.get("about", row["name"]) for row in rows]
    ours = [row for row in rows if row["figure"].split(".")[0] in benches]
    covered = [row for row in ours if covers(row, corners, corner, point)]
    if not covered:
        raise RowsError(f"no row of {', '.join(benches)} is stated at {corner} {format_point(point)}")
    table = read_table(Path(folder) / "spec" / "table.md")
    found = []
    for row in covered:
        about = row.get("about", row["name"])
        if abouts.count(about) != 1:
            raise RowsError(f"row {row['name']}: its text is shared with another row, so the table cannot name it")
        lines = [line for line in table if line["Row"] == about]
        if len(lines) != 1:
            raise RowsError(f"row {row['name']}: {len(lines)} lines in the table, expected one")
        line = lines[0]
        if not line["Where"]:
            raise RowsError(f"row {row['name']}: {line['Status']}, at no point")
        seen_corner, seen_point = where_point(line["Where"])
        if seen_corner != corner or set(seen_point) != set(point) or \
                any(abs(seen_point[name] - point[name]) > CLOSE for name in point):
            raise RowsError(f"row {row['name']} was judged at {line['Where']}, not at {corner} {format_point(point)}")
        found.append((row, line))
    others = [row["name"] for row in ours if row not in covered]
    return found, others


def holds(row, line):
    return line["Status"].startswith("met") or bool(row.get("stretch"))


def format_point(point):
    return " ".join(f"{name}={value:g}" for name, value in sorted(point.items()))


def parameter(text):
    name, equals, value = text.partition("=")
    try:
        return name, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Judges, from signoff's table of a nominal signoff sim run, only the rows stated at the run's point.")
    parser.add_argument("config")
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    parser.add_argument("--bench", action="append", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--at", type=parameter, action="append", default=[], help="as given to signoff sim")
    options = parser.parse_args(arguments)
    point = dict(options.at)
    try:
        found, others = judge(options.config, options.folder, options.bench, options.corner, point)
    except RowsError as error:
        print(f"run_rows: {error}", file=sys.stderr)
        return 1
    place = f"{options.corner} {format_point(point)}".strip()
    print(f"Rows stated at this run's point, {place}:")
    print("| Row | Worst | Unit | Limit | Status |")
    print("|---|---|---|---|---|")
    for row, line in found:
        print(f"| {row['name']} | {line['Worst']} | {line['Unit']} | {line['Limit']} | {line['Status']} |")
    if others:
        print(f"Judged by signoff sim at {place} too, but stated at other points, so not this run's: {', '.join(others)}")
    failed = [row["name"] for row, line in found if not holds(row, line)]
    if failed:
        print(f"run_rows: {', '.join(failed)} not met at {place}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
